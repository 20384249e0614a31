agrrx front end: termination, CTLE and gain stage into four slicers, pads to slicer input

.csparam vsupply = {vdd}
.csparam resistor_factor = {rfactor}
.csparam capacitor_factor = {cfactor}
.csparam wire_factor = {wirefactor}

* SUPPLY AND CONTROLS
.param code=0
Vsup vdd 0 {vdd}
Vcal cal 0 0
Vb2 boost2 0 {vdd*floor(code/4)}
Vb1 boost1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 boost0 0 {vdd*(code-2*floor(code/2))}

* SOURCE AND PADS
* The source floats, so the receiver's vcm sets the pad common mode as in an
* AC-coupled link. The n leg follows the p leg, so one DC sweep moves the
* differential input and one AC source drives it.
Vsp srcp mid dc 0 ac 0.5
Bsn srcn mid v=-v(srcp,mid)
Rsp srcp padp 50
Rsn srcn padn 50
Cpadp padp 0 150f
Cpadn padn 0 150f

* FRONT END
Xterm padp padn tp tn vcm cal vdd 0 termination
Xbias nbias vdd 0 bias
Xctle tp tn cp cn boost2 boost1 boost0 nbias vdd 0 ctle
Xgain cp cn sp sn nbias vdd 0 gain

* SLICER LOADS
* Four slicers held in evaluation, where the input pairs conduct and load the
* most, and the lane's 3.8 fF of wiring per side (circuits/dfe.sp). Two thr
* codes sit at +16 and two at -16, as h1 would, so that every latch is decided.
Vslicers vdds 0 {vdd}
Xref dacref vdds 0 slicer_ref
Xslicer1 sp sn vdds q1p q1n 0 0 0 0 0 0 0 0 0 0 vdds 0 0 0 0 dacref vdds 0 slicer
Xslicer2 sp sn vdds q2p q2n 0 0 0 0 0 0 0 vdds 0 0 vdds 0 0 0 0 dacref vdds 0 slicer
Xslicer3 sp sn vdds q3p q3n 0 0 0 0 0 0 0 0 0 0 vdds 0 0 0 0 dacref vdds 0 slicer
Xslicer4 sp sn vdds q4p q4n 0 0 0 0 0 0 0 vdds 0 0 vdds 0 0 0 0 dacref vdds 0 slicer
Cwirep sp 0 {3.8f*wirefactor}
Cwiren sn 0 {3.8f*wirefactor}

* A 1 Gohm shunt on every node lets the operating point converge with four
* latches at -40 C. It moves vcm by less than 0.1 mV.
.options rshunt=1e9

.control
set noaskquit
echo "rfactor = $&resistor_factor"
echo "cfactor = $&capacitor_factor"
echo "wirefactor = $&wire_factor"

* OPERATING POINT
op
let front_current_ma = -i(Vsup)*1000
let vcm_v = v(vcm)
let slicer_common_mode_v = (v(sp)+v(sn))/2
print front_current_ma vcm_v slicer_common_mode_v

* AC PER BOOST
* Gains are taken against half the source voltage, the wave a matched 100-ohm
* load would see. The extremes over the codes are kept in the const plot,
* because destroy removes every other.
setplot const
let dc_gain_db_min = 1e3
let dc_gain_db_max = -1e3
foreach bits 0 1 2 3 4 5 6 7
  alterparam code = $bits
  rusage time
  reset
  ac dec 40 1e6 100e9
  let gain_db = db((v(sp)-v(sn))/0.5)
  let ctle_db = db((v(cp)-v(cn))/(v(tp)-v(tn)))
  meas ac gain_low find gain_db at=1e6
  meas ac gain_high find gain_db at=8e9
  meas ac ctle_low find ctle_db at=1e6
  meas ac ctle_high find ctle_db at=8e9
  let peaking = gain_high-gain_low
  let ctle_peaking = ctle_high-ctle_low
  echo "dc_gain_db_b$bits = $&gain_low"
  echo "peak_db_b$bits = $&peaking"
  echo "ctle_peak_db_b$bits = $&ctle_peaking"
  set value = "$&gain_low"
  destroy all
  setplot const
  let dc_gain_db_min = min(dc_gain_db_min, $value)
  let dc_gain_db_max = max(dc_gain_db_max, $value)
end
let dc_gain_spread_db = dc_gain_db_max - dc_gain_db_min
print dc_gain_db_min dc_gain_db_max dc_gain_spread_db

* LIMIT FROM THE DC SWEEP
* vin is the open-circuit differential source, 161 points over +-0.8 V with
* point 80 at zero. The fit is y = A tanh(G vin / A): G is the slope at zero by
* Richardson's extrapolation of two central differences, A the least-squares
* best on a grid from the largest output to three times it, then refined.
alterparam code = 7
rusage time
reset
dc vsp -0.4 0.4 0.005
rusage time
let vin = 2*v(srcp,mid)
let vout = v(sp)-v(sn)
let centre = 80
if abs(vin[centre]) > 1e-6
  echo "error: the DC sweep has no point at zero"
  quit 1
end
let vout = vout - vout[centre]
let h = vin[centre+1] - vin[centre]
let near = (vout[centre+1] - vout[centre-1])/(2*h)
let far = (vout[centre+2] - vout[centre-2])/(4*h)
let slope = (4*near - far)/3
if slope <= 0
  echo "error: the front end does not rise with its input"
  quit 1
end
let top = vecmax(abs(vout))
let best_limit = top
let best_error = 1e9
let k = 0
while k <= 400
  let trial = top*(1 + 2*k/400)
  let error = mean((vout - trial*tanh(slope*vin/trial))^2)
  if error < best_error
    let best_error = error
    let best_limit = trial
  end
  let k = k + 1
end
let coarse = best_limit
let k = -100
while k <= 100
  let trial = coarse*(1 + k*0.005/100)
  let error = mean((vout - trial*tanh(slope*vin/trial))^2)
  if error < best_error
    let best_error = error
    let best_limit = trial
  end
  let k = k + 1
end
let limit_mv = 1000*best_limit
let limit_fit_error_pct = 100*sqrt(best_error)/best_limit
let small_signal_gain = slope
print limit_mv limit_fit_error_pct small_signal_gain
.endc
.end
