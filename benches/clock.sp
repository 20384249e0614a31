agrrx clock path: 8 GHz over the capacitively driven wire to the slicer and latch clock pins

.csparam vsupply = {vdd}
.csparam resistor_factor = {rfactor}
.csparam capacitor_factor = {cfactor}

* SUPPLIES
* Both ramp in 200 ps and the run starts from uic, because the slicers and latches
* fail the operating point at -40 C. The clock path has its own supply so that its
* power excludes what the loads draw inside. The corner at 5 ns puts a time point
* exactly where the duty window starts.
Vclock vddclock 0 PWL(0 0 200p {vdd} 5n {vdd})
Vload vddload 0 PWL(0 0 200p {vdd} 5n {vdd})

* CLOCK SOURCE, 50 OHM PER LEG, 15 PS EDGES
* B sources draw the same trapezoids as PULSE sources but set no breakpoints, so the
* step is not cut after every edge.
Bsourcep sourcep 0 V=time<100p ? 0 : {vdd}*max(0,min(min((time-100p-125p*floor((time-100p)/125p))/15p,1),(77.5p-(time-100p-125p*floor((time-100p)/125p)))/15p))
Bsourcen sourcen 0 V=time<100p ? {vdd} : {vdd}-{vdd}*max(0,min(min((time-100p-125p*floor((time-100p)/125p))/15p,1),(77.5p-(time-100p-125p*floor((time-100p)/125p)))/15p))
Rsourcep sourcep ckp 50
Rsourcen sourcen ckn 50

* CLOCK PATH
Xdriver ckp ckn nearp nearn vddclock 0 clock_driver
Xwirep nearp farp 0 clock_wire
Xwiren nearn farn 0 clock_wire
Xreceiver farp farn clk clkb vddclock 0 clock_receiver

* CLOCK PIN LOADS
* Even slicers H and L and three latches on clk, the odd set on clkb. The data inputs sit
* at the gain stage's 0.5 V output with 10 mV of difference, so every decision goes one way.
* Each output carries 0.3 fF for the SR latch or demux input that follows.
Vinp inp 0 0.505
Vinn inn 0 0.495
Xbias nbias vddload 0 bias
Xref dacref vddload 0 slicer_ref
Xslicereh inp inn clk oehp oehn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dacref vddload 0 slicer
Xslicerel inp inn clk oelp oeln 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dacref vddload 0 slicer
Xsliceroh inp inn clkb oohp oohn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dacref vddload 0 slicer
Xslicerol inp inn clkb oolp ooln 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dacref vddload 0 slicer
Xlatche1 vddload 0 clk le1 le1b vddload 0 dfe_latch
Xlatche2 vddload 0 clk le2 le2b vddload 0 dfe_latch
Xlatche3 vddload 0 clk le3 le3b vddload 0 dfe_latch
Xlatcho1 vddload 0 clkb lo1 lo1b vddload 0 dfe_latch
Xlatcho2 vddload 0 clkb lo2 lo2b vddload 0 dfe_latch
Xlatcho3 vddload 0 clkb lo3 lo3b vddload 0 dfe_latch
Coehp oehp 0 {0.3f*wirefactor}
Coehn oehn 0 {0.3f*wirefactor}
Coelp oelp 0 {0.3f*wirefactor}
Coeln oeln 0 {0.3f*wirefactor}
Coohp oohp 0 {0.3f*wirefactor}
Coohn oohn 0 {0.3f*wirefactor}
Coolp oolp 0 {0.3f*wirefactor}
Cooln ooln 0 {0.3f*wirefactor}
Cle1 le1 0 {0.3f*wirefactor}
Cle1b le1b 0 {0.3f*wirefactor}
Cle2 le2 0 {0.3f*wirefactor}
Cle2b le2b 0 {0.3f*wirefactor}
Cle3 le3 0 {0.3f*wirefactor}
Cle3b le3b 0 {0.3f*wirefactor}
Clo1 lo1 0 {0.3f*wirefactor}
Clo1b lo1b 0 {0.3f*wirefactor}
Clo2 lo2 0 {0.3f*wirefactor}
Clo2b lo2b 0 {0.3f*wirefactor}
Clo3 lo3 0 {0.3f*wirefactor}
Clo3b lo3b 0 {0.3f*wirefactor}

.options klu

.control
* The receiver's self-bias and the wire's coupling capacitors settle slowest at
* ss_0p665v_125c with doubled wires, where the duty of a period is 0.045% above its
* final value at 4 ns and 0.008% at 5 ns, so the figures come from 16 periods after 5 ns.
* A 1.5 ps step moved the duty by 0.037% at ss_0p665v_m40c, so the step stays at 1 ps.
tran 0.1p 7n 0 1p uic
rusage time

* STEADY STATE, 5 TO 7 NS
let half = vsupply / 2
meas tran farp_mean avg v(farp) from=5n to=7n
meas tran farp_pp pp v(farp) from=5n to=7n
meas tran farn_pp pp v(farn) from=5n to=7n
meas tran clock_current avg i(vclock) from=5n to=7n

* INSERTION AND SKEW
* The path is timed in two steps through the far end. Each step is shorter than a period,
* so the matching clk edge is found even when the total passes 125 ps.
meas tran source_rise when v(ckp)=$&half rise=1 td=5n
meas tran far_fall when v(farp)=$&farp_mean fall=1 td=$&source_rise
meas tran clk_rise when v(clk)=$&half rise=1 td=$&far_fall
meas tran clk_fall when v(clk)=$&half fall=1 td=$&clk_rise
let early = clk_rise - 40p
meas tran clkb_fall when v(clkb)=$&half fall=1 td=$&early
let early = clk_fall - 40p
meas tran clkb_rise when v(clkb)=$&half rise=1 td=$&early

* DUTY CYCLE OVER 16 PERIODS
* Each time step counts by the share of it spent above vdd/2 on a straight line between
* its points, so the result does not snap to the time step.
let last = length(time) - 1
let step = (time[1,last] - time[0,last - 1]) * (time[0,last - 1] ge 5n)
let left = v(clk)[0,last - 1] - half
let right = v(clk)[1,last] - half
let above = (left + right + abs(right - left)) / (2 * abs(right - left) + 1e-12)
let share = above * (above gt 0) * (above lt 1) + (above ge 1)
let duty_clk = 100 * mean(share * step) / mean(step)
let left = v(clkb)[0,last - 1] - half
let right = v(clkb)[1,last] - half
let above = (left + right + abs(right - left)) / (2 * abs(right - left) + 1e-12)
let share = above * (above gt 0) * (above lt 1) + (above ge 1)
let duty_clkb = 100 * mean(share * step) / mean(step)

* FIGURES
let insertion = 1e12 * (clk_rise - source_rise)
let skew_rise = 1e12 * (clkb_fall - clk_rise)
let skew_fall = 1e12 * (clkb_rise - clk_fall)
let swing_p = 1000 * farp_pp
let swing_n = 1000 * farn_pp
let power = -1e6 * clock_current * vsupply
echo "duty_pct = $&duty_clk"
echo "duty_pct = $&duty_clkb"
echo "insertion_ps = $&insertion"
echo "swing_mv = $&swing_p"
echo "swing_mv = $&swing_n"
echo "power_uw = $&power"
echo "skew_ps = $&skew_rise"
echo "skew_ps = $&skew_fall"
echo "rfactor = $&resistor_factor"
echo "cfactor = $&capacitor_factor"

* SOURCE POWER
* What the bench's 8 GHz source delivers through its 50 ohm into the
* drivers' inputs. It is left out of power_uw and of the lane's energy per bit.
let source_power = (v(sourcep) * (v(sourcep) - v(ckp)) + v(sourcen) * (v(sourcen) - v(ckn))) / 50
meas tran source_average avg source_power from=5n to=7n
let source_uw = 1e6 * source_average
echo "source_power_uw = $&source_uw"
.endc

.end
