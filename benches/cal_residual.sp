agrrx cal residual: live PRBS7 through the board channel with cal asserted, residual at the slicer inputs

.include $ROOT/benches/parts/board_channel.sp

.csparam resistor_factor = {rfactor}
.csparam capacitor_factor = {cfactor}
.csparam wire_factor = {wirefactor}

* PATTERN
.csparam seed = 127
.csparam bits = 160
.csparam ui = 62.5p
.csparam edge = 20p
.csparam lead = 0.5n
.csparam tx_cm = 0.45
.csparam tx_swing = 0.4

* SUPPLY AND CONTROLS
* Top boost gives the ctle its largest high-frequency gain, the worst case for a residual.
Vsup vdd 0 {vdd}
Vcal cal 0 {vdd}
Vb2 boost2 0 {vdd}
Vb1 boost1 0 {vdd}
Vb0 boost0 0 {vdd}

* TRANSMITTER
* Open-circuit levels per leg, 400 mVppd into a matched load. The pattern is written by the control section.
Vtxp txsp 0 pwl(0 0.45 1n 0.45)
Vtxn txsn 0 pwl(0 0.45 1n 0.45)
Rtxp txsp txp 50
Rtxn txsn txn 50
Ctxp txp 0 150f
Ctxn txn 0 150f
Xchannel txp txn padp padn board_channel
Cpadp padp 0 150f
Cpadn padn 0 150f

* FRONT END
Xterm padp padn tp tn vcm cal vdd 0 termination
Xbias nbias vdd 0 bias
Xctle tp tn cp cn boost2 boost1 boost0 nbias vdd 0 ctle
Xgain cp cn sp sn nbias vdd 0 gain

* SLICER LOADS
* Four slicers held in evaluation, where the input pairs conduct and load the most,
* and the lane's 3.8 fF of wiring per side (circuits/dfe.sp). Two thr codes sit at
* +16 and two at -16, as h1 would, so that every latch is decided.
Vslicers vdds 0 {vdd}
Xref dacref vdds 0 slicer_ref
Xslicer1 sp sn vdds q1p q1n 0 0 0 0 0 0 0 0 0 0 vdds 0 0 0 0 dacref vdds 0 slicer
Xslicer2 sp sn vdds q2p q2n 0 0 0 0 0 0 0 vdds 0 0 vdds 0 0 0 0 dacref vdds 0 slicer
Xslicer3 sp sn vdds q3p q3n 0 0 0 0 0 0 0 0 0 0 vdds 0 0 0 0 dacref vdds 0 slicer
Xslicer4 sp sn vdds q4p q4n 0 0 0 0 0 0 0 vdds 0 0 vdds 0 0 0 0 dacref vdds 0 slicer
Cwirep sp 0 {3.8f*wirefactor}
Cwiren sn 0 {3.8f*wirefactor}

* A 1 Gohm shunt on every node lets the operating point converge with four latches at -40 C.
* It moves vcm by less than 0.1 mV.
.options rshunt=1e9

.control
set noaskquit
echo "rfactor = $&resistor_factor"
echo "cfactor = $&capacitor_factor"
echo "wirefactor = $&wire_factor"

* PRBS7 PATTERN
* x^7 + x^6 + 1 from a Fibonacci register, register bit k at index k
let register = vector(7)
let k = 0
while k < 7
  let register[k] = floor(seed/2^k) - 2*floor(seed/2^(k+1))
  let k = k + 1
end
let count = 2 + 4*bits
let wavep = vector(count)
let waven = vector(count)
let wavep[0] = 0
let wavep[1] = tx_cm
let waven[0] = 0
let waven[1] = tx_cm
let previous = 0
let index = 0
while index < bits
  let bit = register[6] + register[5] - 2*register[6]*register[5]
  let k = 6
  while k > 0
    let register[k] = register[k-1]
    let k = k - 1
  end
  let register[0] = bit
  let level = (2*bit - 1)*tx_swing/2
  let start = lead + index*ui
  let point = 2 + 4*index
  let wavep[point] = start
  let wavep[point+1] = tx_cm + previous
  let wavep[point+2] = start + edge
  let wavep[point+3] = tx_cm + level
  let waven[point] = start
  let waven[point+1] = tx_cm - previous
  let waven[point+2] = start + edge
  let waven[point+3] = tx_cm - level
  let previous = level
  let index = index + 1
end
alter @vtxp[pwl] = wavep
alter @vtxn[pwl] = waven

* RESIDUAL WITH CAL ASSERTED
* The channel's flight time is about 2 ns, so the window opens 3 ns after the
* first bit and holds about 110 bits.
let tstop = lead + bits*ui
let tsettle = lead + 3n
tran 2p $&tstop 0 2p
let residual = v(sp) - v(sn)
meas tran residual_high max residual from=$&tsettle to=$&tstop
meas tran residual_low min residual from=$&tsettle to=$&tstop
let pad_swing = v(padp) - v(padn)
meas tran pad_high max pad_swing from=$&tsettle to=$&tstop
let residual_mv = 1000*max(abs(residual_high), abs(residual_low))
let pad_mv = 1000*pad_high
print residual_mv pad_mv

* RESIDUAL PER LEG
* Each slicer input against its own quiet level, taken before the first bit
* reaches the pads. A leak that moves both legs alike cancels in the
* difference above and shows here.
let tquiet = lead + 1n
meas tran quiet_p avg v(sp) from=0 to=$&tquiet
meas tran quiet_n avg v(sn) from=0 to=$&tquiet
let leg_p = v(sp) - quiet_p
let leg_n = v(sn) - quiet_n
meas tran leg_p_high max leg_p from=$&tsettle to=$&tstop
meas tran leg_p_low min leg_p from=$&tsettle to=$&tstop
meas tran leg_n_high max leg_n from=$&tsettle to=$&tstop
meas tran leg_n_low min leg_n from=$&tsettle to=$&tstop
let residual_leg_p_mv = 1000*max(abs(leg_p_high), abs(leg_p_low))
let residual_leg_n_mv = 1000*max(abs(leg_n_high), abs(leg_n_low))
let residual_leg_mv = max(residual_leg_p_mv, residual_leg_n_mv)
print residual_leg_p_mv residual_leg_n_mv residual_leg_mv
set closed = "$&residual_mv"

* SAME PATTERN WITH CAL RELEASED
* A short run shows that the data reaches the slicers once cal is low, so a
* small residual cannot come from a dead front end.
alter vcal dc=0
destroy all
let topen = tsettle + 1.5n
tran 2p $&topen 0 2p
rusage time
let open = v(sp) - v(sn)
meas tran open_high max open from=$&tsettle to=$&topen
let open_mv = 1000*open_high
print open_mv

* The share of the open signal left with cal high, as the model applies it
let cal_leak = $closed/open_mv
print cal_leak
.endc
.end
