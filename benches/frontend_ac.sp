agrrx front end ac: termination, ctle and gain from a 100-ohm source into four slicer loads
.param vdd=0.7 rfactor=1.0 cfactor=1.0 wirefactor=1.0
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/termination.sp
.include ../circuits/bias.sp
.include ../circuits/ctle.sp
.include ../circuits/gain.sp
.include ../circuits/slicer.sp

* SUPPLY AND CONTROLS
.param code=0
Vsup vdd 0 {vdd}
Vcal cal 0 0
Vb2 boost2 0 {vdd*floor(code/4)}
Vb1 boost1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 boost0 0 {vdd*(code-2*floor(code/2))}

* SOURCE AND PADS
* The source floats, so the receiver's vcm sets the pad common mode as in an AC-coupled link.
Vsp srcp mid dc 0 ac 0.5
Vsn srcn mid dc 0 ac 0.5 180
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
* Four slicers held in evaluation, where the input pairs conduct and load the most,
* and 4 fF of wiring per side. Two thresholds sit at +48 mV and two at -48 mV (code 16,
* as h1 would), so that every latch is decided.
Vslicers vdds 0 {vdd}
Xslicer1 sp sn vdds q1p q1n 0 0 0 0 0 0 0 0 0 vdds 0 0 0 0 nbias vdds 0 slicer
Xslicer2 sp sn vdds q2p q2n 0 0 0 0 0 0 vdds 0 0 vdds 0 0 0 0 nbias vdds 0 slicer
Xslicer3 sp sn vdds q3p q3n 0 0 0 0 0 0 0 0 0 vdds 0 0 0 0 nbias vdds 0 slicer
Xslicer4 sp sn vdds q4p q4n 0 0 0 0 0 0 vdds 0 0 vdds 0 0 0 0 nbias vdds 0 slicer
Cwirep sp 0 4f
Cwiren sn 0 4f

* A 1 Gohm shunt on every node lets the operating point converge with four latches at -40 C.
* It moves vcm by less than 0.1 mV.
.options rshunt=1e9

.control
op
let front_current_ma = -i(Vsup)*1000
let vcm_v = v(vcm)
let nbias_v = v(nbias)
let ctle_in_cm_v = (v(tp)+v(tn))/2
let ctle_tail_vds_v = (v(xctle.srcp)+v(xctle.srcn))/2
let ctle_out_cm_v = (v(cp)+v(cn))/2
let gain_tail_vds_v = (v(xgain.srcp)+v(xgain.srcn))/2
let gain_out_cm_v = (v(sp)+v(sn))/2
print front_current_ma vcm_v nbias_v ctle_in_cm_v ctle_tail_vds_v ctle_out_cm_v gain_tail_vds_v gain_out_cm_v

* Gains are taken against half the source voltage, the wave a matched 100-ohm load would see.
foreach bits 0 1 2 3 4 5 6 7
  alterparam code = $bits
  reset
  destroy all
  ac dec 40 1e6 100e9
  let gain_db = db((v(sp)-v(sn))/0.5)
  meas ac dc_gain find gain_db at=1e6
  meas ac gain_8g find gain_db at=8e9
  let peaking = gain_8g-dc_gain
  echo "dc_gain_db_b$bits = $&dc_gain"
  echo "gain_8g_db_b$bits = $&gain_8g"
  echo "peak_db_b$bits = $&peaking"
end

* The gain stage alone, from the ctle output
let stage_db = db((v(sp)-v(sn))/(v(cp)-v(cn)))
meas ac stage_dc find stage_db at=1e6
let stage_corner = stage_dc-3
meas ac stage_bw when stage_db=stage_corner fall=1
let gain_stage_db = stage_dc
let gain_stage_bw_ghz = stage_bw/1e9
print gain_stage_db gain_stage_bw_ghz
.endc
.end
