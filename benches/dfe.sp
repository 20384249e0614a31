agrrx dfe: unrolled loop, latches and retiming at inner-eye amplitude, worst select pattern

.include $ROOT/circuits/dfe.sp

.csparam vsupply = {vdd}
.csparam resistor_factor = {rfactor}
.csparam capacitor_factor = {cfactor}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vbias biassup 0 {vdd}
Xbias nbias biassup 0 bias

* CLOCKS, 8 GHZ, 50 OHM, 15 PS EDGES
* CLK mid-rise at 27.5 ps + k*125 ps, CLKB mid-rise 62.5 ps later.
Vclk clksrc 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)
Vclkb clkbsrc 0 pulse({vdd} 0 20p 15p 15p 47.5p 125p)
Rclk clksrc clk 50
Rclkb clkbsrc clkb 50

* DATA, 16 GB/S, 50 OHM PER LEG
* One post-cursor of h1 = 70 mV and a main cursor of 50 mV give the four
* class levels +-120 mV and +-20 mV, so each slicer sees about +-40 mV around
* its own threshold. Bit n is flat from 8.75 ps + n*62.5 ps for 47.5 ps, centred
* 5 ps after its sampling clock. The 48 bits are a PRBS7 segment that holds
* the select case of both phases at least twice: a bit between -h1 and +h1
* followed by a clear bit of the other phase.
.param main=0.05 h1=0.07
.param l11={(h1+main)/2} l10={(h1-main)/2} l01={(main-h1)/2} l00={-(h1+main)/2}
Vdatap srcp 0 pwl(
+ 0 {0.5+l00} 8.75p {0.5+l00} 56.25p {0.5+l00} 71.25p {0.5+l00} 118.75p {0.5+l00}
+ 133.75p {0.5+l01} 181.25p {0.5+l01} 196.25p {0.5+l11} 243.75p {0.5+l11}
+ 258.75p {0.5+l11} 306.25p {0.5+l11} 321.25p {0.5+l10} 368.75p {0.5+l10}
+ 383.75p {0.5+l01} 431.25p {0.5+l01} 446.25p {0.5+l10} 493.75p {0.5+l10}
+ 508.75p {0.5+l01} 556.25p {0.5+l01} 571.25p {0.5+l10} 618.75p {0.5+l10}
+ 633.75p {0.5+l00} 681.25p {0.5+l00} 696.25p {0.5+l01} 743.75p {0.5+l01}
+ 758.75p {0.5+l11} 806.25p {0.5+l11} 821.25p {0.5+l11} 868.75p {0.5+l11}
+ 883.75p {0.5+l11} 931.25p {0.5+l11} 946.25p {0.5+l11} 993.75p {0.5+l11}
+ 1008.75p {0.5+l10} 1056.25p {0.5+l10} 1071.25p {0.5+l01} 1118.75p {0.5+l01}
+ 1133.75p {0.5+l10} 1181.25p {0.5+l10} 1196.25p {0.5+l00} 1243.75p {0.5+l00}
+ 1258.75p {0.5+l00} 1306.25p {0.5+l00} 1321.25p {0.5+l00} 1368.75p {0.5+l00}
+ 1383.75p {0.5+l01} 1431.25p {0.5+l01} 1446.25p {0.5+l11} 1493.75p {0.5+l11}
+ 1508.75p {0.5+l11} 1556.25p {0.5+l11} 1571.25p {0.5+l10} 1618.75p {0.5+l10}
+ 1633.75p {0.5+l00} 1681.25p {0.5+l00} 1696.25p {0.5+l00} 1743.75p {0.5+l00}
+ 1758.75p {0.5+l01} 1806.25p {0.5+l01} 1821.25p {0.5+l10} 1868.75p {0.5+l10}
+ 1883.75p {0.5+l00} 1931.25p {0.5+l00} 1946.25p {0.5+l01} 1993.75p {0.5+l01}
+ 2008.75p {0.5+l10} 2056.25p {0.5+l10} 2071.25p {0.5+l00} 2118.75p {0.5+l00}
+ 2133.75p {0.5+l01} 2181.25p {0.5+l01} 2196.25p {0.5+l11} 2243.75p {0.5+l11}
+ 2258.75p {0.5+l10} 2306.25p {0.5+l10} 2321.25p {0.5+l01} 2368.75p {0.5+l01}
+ 2383.75p {0.5+l11} 2431.25p {0.5+l11} 2446.25p {0.5+l10} 2493.75p {0.5+l10}
+ 2508.75p {0.5+l01} 2556.25p {0.5+l01} 2571.25p {0.5+l10} 2618.75p {0.5+l10}
+ 2633.75p {0.5+l01} 2681.25p {0.5+l01} 2696.25p {0.5+l11} 2743.75p {0.5+l11}
+ 2758.75p {0.5+l10} 2806.25p {0.5+l10} 2821.25p {0.5+l01} 2868.75p {0.5+l01}
+ 2883.75p {0.5+l11} 2931.25p {0.5+l11} 2946.25p {0.5+l11} 2993.75p {0.5+l11} )
Vdatan srcn 0 pwl(
+ 0 {0.5-l00} 8.75p {0.5-l00} 56.25p {0.5-l00} 71.25p {0.5-l00} 118.75p {0.5-l00}
+ 133.75p {0.5-l01} 181.25p {0.5-l01} 196.25p {0.5-l11} 243.75p {0.5-l11}
+ 258.75p {0.5-l11} 306.25p {0.5-l11} 321.25p {0.5-l10} 368.75p {0.5-l10}
+ 383.75p {0.5-l01} 431.25p {0.5-l01} 446.25p {0.5-l10} 493.75p {0.5-l10}
+ 508.75p {0.5-l01} 556.25p {0.5-l01} 571.25p {0.5-l10} 618.75p {0.5-l10}
+ 633.75p {0.5-l00} 681.25p {0.5-l00} 696.25p {0.5-l01} 743.75p {0.5-l01}
+ 758.75p {0.5-l11} 806.25p {0.5-l11} 821.25p {0.5-l11} 868.75p {0.5-l11}
+ 883.75p {0.5-l11} 931.25p {0.5-l11} 946.25p {0.5-l11} 993.75p {0.5-l11}
+ 1008.75p {0.5-l10} 1056.25p {0.5-l10} 1071.25p {0.5-l01} 1118.75p {0.5-l01}
+ 1133.75p {0.5-l10} 1181.25p {0.5-l10} 1196.25p {0.5-l00} 1243.75p {0.5-l00}
+ 1258.75p {0.5-l00} 1306.25p {0.5-l00} 1321.25p {0.5-l00} 1368.75p {0.5-l00}
+ 1383.75p {0.5-l01} 1431.25p {0.5-l01} 1446.25p {0.5-l11} 1493.75p {0.5-l11}
+ 1508.75p {0.5-l11} 1556.25p {0.5-l11} 1571.25p {0.5-l10} 1618.75p {0.5-l10}
+ 1633.75p {0.5-l00} 1681.25p {0.5-l00} 1696.25p {0.5-l00} 1743.75p {0.5-l00}
+ 1758.75p {0.5-l01} 1806.25p {0.5-l01} 1821.25p {0.5-l10} 1868.75p {0.5-l10}
+ 1883.75p {0.5-l00} 1931.25p {0.5-l00} 1946.25p {0.5-l01} 1993.75p {0.5-l01}
+ 2008.75p {0.5-l10} 2056.25p {0.5-l10} 2071.25p {0.5-l00} 2118.75p {0.5-l00}
+ 2133.75p {0.5-l01} 2181.25p {0.5-l01} 2196.25p {0.5-l11} 2243.75p {0.5-l11}
+ 2258.75p {0.5-l10} 2306.25p {0.5-l10} 2321.25p {0.5-l01} 2368.75p {0.5-l01}
+ 2383.75p {0.5-l11} 2431.25p {0.5-l11} 2446.25p {0.5-l10} 2493.75p {0.5-l10}
+ 2508.75p {0.5-l01} 2556.25p {0.5-l01} 2571.25p {0.5-l10} 2618.75p {0.5-l10}
+ 2633.75p {0.5-l01} 2681.25p {0.5-l01} 2696.25p {0.5-l11} 2743.75p {0.5-l11}
+ 2758.75p {0.5-l10} 2806.25p {0.5-l10} 2821.25p {0.5-l01} 2868.75p {0.5-l01}
+ 2883.75p {0.5-l11} 2931.25p {0.5-l11} 2946.25p {0.5-l11} 2993.75p {0.5-l11} )
Rdatap srcp inp 50
Rdatan srcn inn 50

* CODES
* H slicers take thr +56 and L slicers -56, with trim at 0. Code 56 sits at
* 74 to 87 mV over the four corners, and the same code is kept at every
* corner. Codes near the top of the thr DAC are avoided because its steps
* grow there.
.param hi={vdd} lo=0
Vhi hi 0 {hi}
Vlo lo 0 {lo}

* DFE
Xdfe inp inn clk clkb even odd
+ lo lo lo lo lo lo lo lo lo hi hi hi lo lo lo
+ lo lo lo lo lo lo lo hi lo hi hi hi lo lo lo
+ lo lo lo lo lo lo lo lo lo hi hi hi lo lo lo
+ lo lo lo lo lo lo lo hi lo hi hi hi lo lo lo
+ lo lo lo lo nbias vdd 0 dfe

* LOAD
* Each stream drives the first demux flip-flop, estimated at 0.85 fF of gate and 0.15 fF of wire.
Ceven even 0 {0.85f+0.15f*wirefactor}
Codd odd 0 {0.85f+0.15f*wirefactor}

* Storage nodes need start values, and at ss_0p665v_m40c the operating point
* also needs a 1 Gohm shunt on every node (0.7 nA at most per node). The odd
* slicers start in evaluation (clkb high), so their outputs get the decision of
* the first bit: without it the operating point failed at ff_0p735v_m40c.
.option rshunt=1e9
.nodeset v(xdfe.eh)=0 v(xdfe.ehb)={vdd} v(xdfe.el)=0 v(xdfe.elb)={vdd}
.nodeset v(xdfe.oh)=0 v(xdfe.ohb)={vdd} v(xdfe.ol)=0 v(xdfe.olb)={vdd}
.nodeset v(xdfe.qe)=0 v(xdfe.qeb)={vdd} v(xdfe.qo)=0 v(xdfe.qob)={vdd}
.nodeset v(xdfe.re)=0 v(xdfe.re_b)={vdd} v(even)=0 v(xdfe.even_b)={vdd}
.nodeset v(odd)=0 v(xdfe.odd_b)={vdd} v(xdfe.dummy_q)=0 v(xdfe.dummy_qb)={vdd}
.nodeset v(xdfe.soh_p)=0 v(xdfe.soh_n)={vdd} v(xdfe.sol_p)=0 v(xdfe.sol_n)={vdd}

.control
set noaskquit
let failures = 0
let half = vsupply / 2
let ran = 0
tran 0.5p 3150p
rusage time
let ran = time[length(time) - 1] gt 3.149e-9
if ran eq 0
  echo "error: transient stopped early"
  quit 1
end

compose sent values 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1

* ERRORS
* Bits 2k and 2k+1 leave the retiming latches after CLK rise k+1 and are read
* at 237.5 ps + k*125 ps, 85 ps after that edge. The first four pairs are
* skipped while the select loop settles from its start values.
let errors_even = 0
let errors_odd = 0
let compared = 0
let k = 4
while k lt 24
  let at = 237.5e-12 + 125e-12 * k
  let level_even = -10
  let level_odd = -10
  meas tran level_even find v(even) at=$&at
  meas tran level_odd find v(odd) at=$&at
  if level_even lt -5
    echo "error: even output not read at pair $&k"
    let failures = failures + 1
  end
  if level_odd lt -5
    echo "error: odd output not read at pair $&k"
    let failures = failures + 1
  end
  let bit_even = level_even gt half
  let bit_odd = level_odd gt half
  if bit_even ne sent[2 * k]
    let errors_even = errors_even + 1
  end
  if bit_odd ne sent[2 * k + 1]
    let errors_odd = errors_odd + 1
  end
  let compared = compared + 2
  let k = k + 1
end
let errors = errors_even + errors_odd
echo "errors_even = $&errors_even"
echo "errors_odd = $&errors_odd"
echo "errors = $&errors"
echo "bits_compared = $&compared"

* HOLD
* Shortest time between two crossings of half the supply after 600 ps.
let hold = vector(2)
let stream = 0
while stream lt 2
  let shortest = 1
  let previous = -1
  let crossings = 0
  let m = 1
  while m lt 60
    let crossing = -1
    if stream eq 0
      meas tran crossing when v(even)=$&half cross=$&m
    else
      meas tran crossing when v(odd)=$&half cross=$&m
    end
    if crossing lt 0
      break
    end
    if crossing gt 600e-12
      if previous gt 600e-12
        let interval = crossing - previous
        if interval lt shortest
          let shortest = interval
        end
      end
      let crossings = crossings + 1
    end
    let previous = crossing
    let m = m + 1
  end
  if crossings lt 4
    echo "error: too few transitions to measure hold on stream $&stream"
    let failures = failures + 1
  end
  let hold[stream] = shortest * 1e12
  let stream = stream + 1
end
let value = hold[0]
echo "hold_ps_even = $&value"
let value = hold[1]
echo "hold_ps_odd = $&value"

* LOOP TIMING
* From the clock mid-rise at the pin (CLK for the even loop, CLKB for the odd
* loop) to the next crossing of the phase's own D-latch output, worst case
* after 300 ps.
let clock_start = -1
let clockb_start = -1
meas tran clock_start when v(clk)=$&half rise=1
meas tran clockb_start when v(clkb)=$&half rise=1
if clock_start lt 0
  echo "error: no clk edge"
  let failures = failures + 1
end
if clockb_start lt 0
  echo "error: no clkb edge"
  let failures = failures + 1
end
let loop = vector(2)
let stream = 0
while stream lt 2
  let longest = 0
  let crossings = 0
  let m = 1
  while m lt 60
    let crossing = -1
    if stream eq 0
      meas tran crossing when v(xdfe.qe)=$&half cross=$&m
      let edge = clock_start
    else
      meas tran crossing when v(xdfe.qo)=$&half cross=$&m
      let edge = clockb_start
    end
    if crossing lt 0
      break
    end
    if crossing gt 300e-12
      let periods = floor((crossing - edge) / 125e-12)
      let latency = crossing - edge - periods * 125e-12
      if latency gt longest
        let longest = latency
      end
      let crossings = crossings + 1
    end
    let m = m + 1
  end
  if crossings lt 4
    echo "error: too few transitions to time loop $&stream"
    let failures = failures + 1
  end
  let loop[stream] = longest * 1e12
  let stream = stream + 1
end
let value = loop[0]
echo "loop_ps_even = $&value"
let value = loop[1]
echo "loop_ps_odd = $&value"
let loop_ps = vecmax(loop)
let loop_margin = 62.5 - loop_ps
echo "loop_ps = $&loop_ps"
echo "loop_margin_ps = $&loop_margin"

* RETIMED STREAMS
* From the CLK mid-rise at the pin to the next crossing of each retimed
* stream, worst case after 600 ps. The lane's latency budget adds this to the
* clock insertion.
let retime = vector(2)
let stream = 0
while stream lt 2
  let longest = 0
  let crossings = 0
  let m = 1
  while m lt 60
    let crossing = -1
    if stream eq 0
      meas tran crossing when v(even)=$&half cross=$&m
    else
      meas tran crossing when v(odd)=$&half cross=$&m
    end
    if crossing lt 0
      break
    end
    if crossing gt 600e-12
      let periods = floor((crossing - clock_start) / 125e-12)
      let delay = crossing - clock_start - periods * 125e-12
      if delay gt longest
        let longest = delay
      end
      let crossings = crossings + 1
    end
    let m = m + 1
  end
  if crossings lt 4
    echo "error: too few transitions to time retimed stream $&stream"
    let failures = failures + 1
  end
  let retime[stream] = longest * 1e12
  let stream = stream + 1
end
let value = retime[0]
echo "retime_ps_even = $&value"
let value = retime[1]
echo "retime_ps_odd = $&value"

* POWER
* Whole dfe level from vdd over the compared bits, bias reference excluded.
let supply = 1
meas tran supply avg i(vdd) from=737.5p to=3112.5p
let pdfe_uw = -1e6 * supply * vsupply
echo "pdfe_uw = $&pdfe_uw"
if pdfe_uw le 0
  echo "error: supply current not measured"
  let failures = failures + 1
end

* BIAS BLOCK
* The bias block has its own supply here, so its current adds to pdfe_uw
* without overlap. The front end bench counts it again inside front_current_ma.
let bias_supply = 1
meas tran bias_supply avg i(vbias) from=737.5p to=3112.5p
let bias_current_ua = -1e6 * bias_supply
echo "bias_current_ua = $&bias_current_ua"
if bias_current_ua le 0
  echo "error: bias current not measured"
  let failures = failures + 1
end

* THR DAC
* The thr units draw their code's current from vdd all the time, so the
* slicers here draw more at codes +-56 than the lane's at its trained codes.
* Each unit's current is its source node over its resistor (slicer.sp's
* 13.93 kohm over 2^bit, times rfactor), summed over every bit of the four
* slicers. An operating point at code 0 would need no resistor values, but it
* fails at ss_0p665v_m40c.
let dac = 0 * time
foreach slicer seh sel soh sol
  foreach bit 0 1 2 3 4 5 6
    let dac = dac + v(xdfe.x{$slicer}.th{$bit}s) * 2^$bit / (13.93e3 * resistor_factor)
  end
end
let dac_average = 0
meas tran dac_average avg dac from=737.5p to=3112.5p
let dac_current_ua = 1e6 * dac_average
let dac_units = 4 * 56
echo "dac_units = $&dac_units"
echo "dac_current_ua = $&dac_current_ua"
if dac_current_ua le 0
  echo "error: thr DAC current not measured"
  let failures = failures + 1
end

echo "rfactor = $&resistor_factor"
echo "cfactor = $&capacitor_factor"
echo "failures = $&failures"
if failures gt 0
  quit 1
end
quit 0
.endc
.end
