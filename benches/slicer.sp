agrrx slicer: DAC thresholds, offset, decision time and supply current

* CORNER
.param vdd=0.7 rfactor=1.0 cfactor=1.0 wirefactor=1.0
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm

.include ../circuits/bias.sp
.include ../circuits/slicer.sp
.include ../circuits/sr_latch.sp
.include ../circuits/dfe_mux.sp

.csparam vsupply = {vdd}

* SUPPLIES AND BIAS
Vdds vdds 0 {vdd}
Vddl vdd 0 {vdd}
Xbias nbias vdd 0 bias

* INPUT, 0.5 V COMMON MODE, 50 OHM PER LEG
Vinp srcp modp dc 0.5
Vinn srcn modn dc 0.5
Vmodp modp 0 pulse(0 0 108p 15p 15p 110p 250p)
Vmodn modn 0 pulse(0 0 108p 15p 15p 110p 250p)
Rinp srcp inp 50
Rinn srcn inn 50

* CLOCK, 8 GHZ, 50 OHM, 15 PS EDGES
Vclk clksrc 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)
Rclk clksrc clk 50

* CODES
Vthr7 thr7 0 dc 0
Vthr6 thr6 0 dc 0
Vthr5 thr5 0 dc 0
Vthr4 thr4 0 dc 0
Vthr3 thr3 0 dc 0
Vthr2 thr2 0 dc 0
Vthr1 thr1 0 dc 0
Vthr0 thr0 0 dc 0
Vtrim5 trim5 0 dc 0
Vtrim4 trim4 0 dc 0
Vtrim3 trim3 0 dc 0
Vtrim2 trim2 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim0 trim0 0 dc 0

* SLICER, SR LATCH AND MUX LOAD
Xslicer inp inn clk outp outn trim5 trim4 trim3 trim2 trim1 trim0 thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0 nbias vdds 0 slicer
Xsr outn outp q qb vdd 0 sr_latch
Xmux q qb vdd 0 vdd 0 0 d db vdd 0 dfe_mux
Cd d 0 0.4f $ next latch input, 3 fins
Cdb db 0 0.4f

* The SR latch can fail the operating point at -40 C without a start value,
* and a 1 Gohm shunt on every node (0.7 nA at most) keeps the slicer's
* high-impedance nodes defined.
.option rshunt=1e9
.nodeset v(q)=0 v(qb)={vdd}

.control
set noaskquit
let failures = 0
let ran = 0

* THRESHOLD SEARCH
* Each entry is dac*1000 + code + 500, dac 1 being thr and dac 2 trim. A
* search runs 12 bisection steps over +-0.6 V. Every run stops at 205 ps, late
* in the second evaluation (clk mid-rise at 152.5 ps), and reads outp - outn.
let table = vector(17)
let table[0] = 1500
let table[1] = 1501
let table[2] = 1499
let table[3] = 1508
let table[4] = 1492
let table[5] = 1532
let table[6] = 1468
let table[7] = 1564
let table[8] = 1436
let table[9] = 1627
let table[10] = 1373
let table[11] = 2501
let table[12] = 2499
let table[13] = 2508
let table[14] = 2492
let table[15] = 2531
let table[16] = 2469
let found = vector(17)
let tsample = 205e-12
let out_of_range = 0

let entry = 0
while entry lt 17
  let dac = floor(table[entry] / 1000)
  let code = table[entry] - 1000 * dac - 500
  let rest = abs(code)
  let negative = code lt 0
  let bits = vector(7)
  let bit = 0
  while bit lt 7
    let bits[bit] = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  let thrbits = bits * (dac = 1) * vsupply
  let trimbits = bits * (dac = 2) * vsupply
  let thrsign = negative * (dac = 1) * vsupply
  let trimsign = negative * (dac = 2) * vsupply
  alter vthr0 dc = thrbits[0]
  alter vthr1 dc = thrbits[1]
  alter vthr2 dc = thrbits[2]
  alter vthr3 dc = thrbits[3]
  alter vthr4 dc = thrbits[4]
  alter vthr5 dc = thrbits[5]
  alter vthr6 dc = thrbits[6]
  alter vthr7 dc = thrsign
  alter vtrim0 dc = trimbits[0]
  alter vtrim1 dc = trimbits[1]
  alter vtrim2 dc = trimbits[2]
  alter vtrim3 dc = trimbits[3]
  alter vtrim4 dc = trimbits[4]
  alter vtrim5 dc = trimsign

  let low = -0.6
  let high = 0.6
  let step = 0
  while step lt 12
    let middle = (low + high) / 2
    let vp = 0.5 + middle / 2
    let vn = 0.5 - middle / 2
    alter vinp dc = vp
    alter vinn dc = vn
    let ran = 0
    let decision = 0
    tran 1p 205p
    let ran = time[length(time) - 1] gt tsample - 1e-13
    let decision = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
    if ran = 0
      echo "error: search run failed at entry $&entry"
      let failures = failures + 1
    end
    if decision gt 0
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end

  * A threshold beyond the search range means the slicer never decides the
  * other way: the DAC current exceeds what the input pair can answer.
  if abs(middle) gt 0.59
    let out_of_range = out_of_range + 1
  end
  let found[entry] = middle * 1000
  let entry = entry + 1
end

* THRESHOLDS IN MV
let value = found[0]
echo "offset_mv = $&value"
let value = found[1]
echo "thr_mv_p1 = $&value"
let value = found[2]
echo "thr_mv_m1 = $&value"
let value = found[3]
echo "thr_mv_p8 = $&value"
let value = found[4]
echo "thr_mv_m8 = $&value"
let value = found[5]
echo "thr_mv_p32 = $&value"
let value = found[6]
echo "thr_mv_m32 = $&value"
let value = found[7]
echo "thr_mv_p64 = $&value"
let value = found[8]
echo "thr_mv_m64 = $&value"
let value = found[9]
echo "thr_mv_p127 = $&value"
let value = found[10]
echo "thr_mv_m127 = $&value"
let value = found[11]
echo "trim_mv_p1 = $&value"
let value = found[12]
echo "trim_mv_m1 = $&value"
let value = found[13]
echo "trim_mv_p8 = $&value"
let value = found[14]
echo "trim_mv_m8 = $&value"
let value = found[15]
echo "trim_mv_p31 = $&value"
let value = found[16]
echo "trim_mv_m31 = $&value"
echo "codes_out_of_range = $&out_of_range"

* STEP AND FULL SCALE
* The step is taken between codes -1 and +1, the mean step from full scale.
let thr_step = (found[1] - found[2]) / 2
let thr_full = (found[9] - found[10]) / 2
let thr_mean_step = thr_full / 127
let trim_step = (found[11] - found[12]) / 2
let trim_full = (found[15] - found[16]) / 2
let trim_mean_step = trim_full / 31
echo "thr_step_mv = $&thr_step"
echo "thr_full_scale_mv = $&thr_full"
echo "thr_mean_step_mv = $&thr_mean_step"
echo "trim_step_mv = $&trim_step"
echo "trim_full_scale_mv = $&trim_full"
echo "trim_mean_step_mv = $&trim_mean_step"

* MONOTONICITY
* thr in code order -127 -64 -32 -8 -1 0 1 8 32 64 127, trim -31 -8 -1 0 1 8 31
let order = vector(11)
let order[0] = found[10]
let order[1] = found[8]
let order[2] = found[6]
let order[3] = found[4]
let order[4] = found[2]
let order[5] = found[0]
let order[6] = found[1]
let order[7] = found[3]
let order[8] = found[5]
let order[9] = found[7]
let order[10] = found[9]
let thr_monotonic = 1
let index = 0
while index lt 10
  if order[index + 1] le order[index]
    let thr_monotonic = 0
  end
  let index = index + 1
end
let order[0] = found[16]
let order[1] = found[14]
let order[2] = found[12]
let order[3] = found[0]
let order[4] = found[11]
let order[5] = found[13]
let order[6] = found[15]
let trim_monotonic = 1
let index = 0
while index lt 6
  if order[index + 1] le order[index]
    let trim_monotonic = 0
  end
  let index = index + 1
end
echo "thr_monotonic = $&thr_monotonic"
echo "trim_monotonic = $&trim_monotonic"

* DECISION TIME AT CODE 0
* Overdrive is counted from the code-0 threshold in both directions, and the
* slower direction is reported. The time runs from the clk mid-rise to the
* falling output at half the supply.
alter vthr0 dc = 0
alter vthr1 dc = 0
alter vthr2 dc = 0
alter vthr3 dc = 0
alter vthr4 dc = 0
alter vthr5 dc = 0
alter vthr6 dc = 0
alter vthr7 dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = 0
let overdrive = vector(4)
let overdrive[0] = 0.010
let overdrive[1] = -0.010
let overdrive[2] = 0.100
let overdrive[3] = -0.100
let delay = vector(4)
let half = vsupply / 2
let run = 0
while run lt 4
  let vdiff = found[0] / 1000 + overdrive[run]
  let vp = 0.5 + vdiff / 2
  let vn = 0.5 - vdiff / 2
  alter vinp dc = vp
  alter vinn dc = vn
  let delay[run] = 1
  let wrong = 1
  tran 0.2p 215p
  meas tran tclock when v(clk)=$&half rise=2
  if overdrive[run] gt 0
    meas tran tout when v(outn)=$&half fall=1 from=150p
    let wrong = v(outp)[length(time) - 1] lt half
  else
    meas tran tout when v(outp)=$&half fall=1 from=150p
    let wrong = v(outn)[length(time) - 1] lt half
  end
  let delay[run] = tout - tclock
  let this = delay[run]
  if wrong
    let failures = failures + 1
    echo "error: wrong or missing decision in run $&run"
  end
  if this gt 60e-12
    let failures = failures + 1
    echo "error: no decision time in run $&run"
  end
  if this le 0
    let failures = failures + 1
    echo "error: decision time not measured in run $&run"
  end
  destroy all
  let run = run + 1
end
let pair = vector(2)
let pair[0] = delay[0]
let pair[1] = delay[1]
let tdec_10 = 1e12 * vecmax(pair)
let pair[0] = delay[2]
let pair[1] = delay[3]
let tdec_100 = 1e12 * vecmax(pair)
echo "tdec_ps_10mv = $&tdec_10"
echo "tdec_ps_100mv = $&tdec_100"

* SUPPLY CURRENT
* Data alternates between +100 mV and -100 mV at every decision, code 0.
alter vinp dc = 0.5
alter vinn dc = 0.5
alter @vmodp[pulse] = [ 0.05 -0.05 108p 15p 15p 110p 250p ]
alter @vmodn[pulse] = [ -0.05 0.05 108p 15p 15p 110p 250p ]
let islice = 1
tran 0.5p 770p
meas tran islice avg i(vdds) from=250p to=750p
let islicer_ua = -1e6 * islice
let pslicer_uw = islicer_ua * vsupply
echo "islicer_ua = $&islicer_ua"
echo "pslicer_uw = $&pslicer_uw"
if islicer_ua le 0
  let failures = failures + 1
  echo "error: supply current not measured"
end

echo "failures = $&failures"
if failures gt 0
  quit 1
end
quit 0
.endc
.end
