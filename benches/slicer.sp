agrrx slicer: thr and trim DAC thresholds by a search at each measured code

.csparam vsupply = {vdd}
.csparam resistor_factor = {rfactor}
.csparam capacitor_factor = {cfactor}
.csparam wire_factor = {wirefactor}

* SEARCH CHANNEL
* The bench moves the slicer's differential input once a cycle, while clk is
* low, by a step that shrinks by 0.55 a cycle: up after a decision 0 and down
* after a 1, read from the SR latch. The steps sum to 0.6 V, and after 16
* cycles the input sits within 0.1 mV of the threshold. Inputs sit at the
* front end's output common mode at the corner, through 50 ohm per leg, with
* the lane's 3.8 fF of wiring per side (circuits/dfe.sp).
.subckt search clk track cm dacref vdd t6 t5 t4 t3 t2 t1 t0 h7 h6 h5 h4 h3 h2 h1 h0
Ctrack track 0 1p
Btrack 0 track I=1p*0.27*pow(0.55,floor((time-27.5p)/125p-0.25))/62.5p*(time>27.5p)
+ *(0.5-0.5*tanh((v(clk)-0.5*{vdd})/0.03))*tanh((0.5*{vdd}-v(q))/0.03)
Bsp sp 0 V=v(cm)+v(track)/2
Bsn sn 0 V=v(cm)-v(track)/2
Rsp sp inp 50
Rsn sn inn 50
Cwirep inp 0 {3.8f*wirefactor}
Cwiren inn 0 {3.8f*wirefactor}
Xslicer inp inn clk outp outn t6 t5 t4 t3 t2 t1 t0 h7 h6 h5 h4 h3 h2 h1 h0 dacref vdd 0 slicer
Xlatch outn outp q qb vdd 0 sr_latch
.ends search

* SUPPLY, BIAS AND DAC REFERENCE
Vdd vdd 0 {vdd}
Xbias nbias vdd 0 bias
Xref dacref vdd 0 slicer_ref

* FRONT END AT REST
* The transmitter holds both pads at its 0.45 V common mode through 50 ohm,
* and the gain stage's output common mode sets the search inputs'. The
* channel's few ohms of DC resistance are left out.
Vtxp txp 0 0.45
Vtxn txn 0 0.45
Rtxp txp padp 50
Rtxn txn padn 50
Xterm padp padn termp termn vcm 0 vdd 0 termination
Xctle termp termn ctlep ctlen vdd vdd vdd nbias vdd 0 ctle
Xgain ctlep ctlen fep fen nbias vdd 0 gain
Bfecm fecm 0 V=0.5*(v(fep)+v(fen))

* CLOCK, 8 GHZ, 50 OHM, 15 PS EDGES
Vclk clksrc 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)
Rclk clksrc clk 50

* CODES
Xthr_m127 clk k_thr_m127 fecm dacref vdd 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd search
Xthr_m1 clk k_thr_m1 fecm dacref vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd search
Xthr_p0 clk k_thr_p0 fecm dacref vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 search
Xthr_p1 clk k_thr_p1 fecm dacref vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd search
Xthr_p31 clk k_thr_p31 fecm dacref vdd 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd search
Xthr_p32 clk k_thr_p32 fecm dacref vdd 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 search
Xthr_p63 clk k_thr_p63 fecm dacref vdd 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd search
Xthr_p64 clk k_thr_p64 fecm dacref vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 search
Xthr_p126 clk k_thr_p126 fecm dacref vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 search
Xthr_p127 clk k_thr_p127 fecm dacref vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd search
Xtrim_m63 clk k_trim_m63 fecm dacref vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 search
Xtrim_m1 clk k_trim_m1 fecm dacref vdd vdd 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 search
Xtrim_p1 clk k_trim_p1 fecm dacref vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 search
Xtrim_p2 clk k_trim_p2 fecm dacref vdd 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 search
Xtrim_p31 clk k_trim_p31 fecm dacref vdd 0 0 vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 search
Xtrim_p32 clk k_trim_p32 fecm dacref vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 search
Xtrim_p62 clk k_trim_p62 fecm dacref vdd 0 vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 search
Xtrim_p63 clk k_trim_p63 fecm dacref vdd 0 vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 search

* The run starts from the operating point with clk low, where every StrongARM
* is precharged. Source stepping finds it at every corner, while the first
* Newton iteration and gmin stepping meet a singular matrix on the model's
* internal nodes at ss_0p665v_m40c.
.ic v(k_thr_m127)=0 v(k_thr_m1)=0 v(k_thr_p0)=0 v(k_thr_p1)=0 v(k_thr_p31)=0 v(k_thr_p32)=0 v(k_thr_p63)=0 v(k_thr_p64)=0 v(k_thr_p126)=0
.ic v(k_thr_p127)=0 v(k_trim_m63)=0 v(k_trim_m1)=0 v(k_trim_p1)=0 v(k_trim_p2)=0 v(k_trim_p31)=0 v(k_trim_p32)=0 v(k_trim_p62)=0 v(k_trim_p63)=0
.nodeset v(xthr_m127.q)=0 v(xthr_m127.qb)={vdd} v(xthr_m127.outp)={vdd} v(xthr_m127.outn)={vdd}
.nodeset v(xthr_m1.q)=0 v(xthr_m1.qb)={vdd} v(xthr_m1.outp)={vdd} v(xthr_m1.outn)={vdd}
.nodeset v(xthr_p0.q)=0 v(xthr_p0.qb)={vdd} v(xthr_p0.outp)={vdd} v(xthr_p0.outn)={vdd}
.nodeset v(xthr_p1.q)=0 v(xthr_p1.qb)={vdd} v(xthr_p1.outp)={vdd} v(xthr_p1.outn)={vdd}
.nodeset v(xthr_p31.q)=0 v(xthr_p31.qb)={vdd} v(xthr_p31.outp)={vdd} v(xthr_p31.outn)={vdd}
.nodeset v(xthr_p32.q)=0 v(xthr_p32.qb)={vdd} v(xthr_p32.outp)={vdd} v(xthr_p32.outn)={vdd}
.nodeset v(xthr_p63.q)=0 v(xthr_p63.qb)={vdd} v(xthr_p63.outp)={vdd} v(xthr_p63.outn)={vdd}
.nodeset v(xthr_p64.q)=0 v(xthr_p64.qb)={vdd} v(xthr_p64.outp)={vdd} v(xthr_p64.outn)={vdd}
.nodeset v(xthr_p126.q)=0 v(xthr_p126.qb)={vdd} v(xthr_p126.outp)={vdd} v(xthr_p126.outn)={vdd}
.nodeset v(xthr_p127.q)=0 v(xthr_p127.qb)={vdd} v(xthr_p127.outp)={vdd} v(xthr_p127.outn)={vdd}
.nodeset v(xtrim_m63.q)=0 v(xtrim_m63.qb)={vdd} v(xtrim_m63.outp)={vdd} v(xtrim_m63.outn)={vdd}
.nodeset v(xtrim_m1.q)=0 v(xtrim_m1.qb)={vdd} v(xtrim_m1.outp)={vdd} v(xtrim_m1.outn)={vdd}
.nodeset v(xtrim_p1.q)=0 v(xtrim_p1.qb)={vdd} v(xtrim_p1.outp)={vdd} v(xtrim_p1.outn)={vdd}
.nodeset v(xtrim_p2.q)=0 v(xtrim_p2.qb)={vdd} v(xtrim_p2.outp)={vdd} v(xtrim_p2.outn)={vdd}
.nodeset v(xtrim_p31.q)=0 v(xtrim_p31.qb)={vdd} v(xtrim_p31.outp)={vdd} v(xtrim_p31.outn)={vdd}
.nodeset v(xtrim_p32.q)=0 v(xtrim_p32.qb)={vdd} v(xtrim_p32.outp)={vdd} v(xtrim_p32.outn)={vdd}
.nodeset v(xtrim_p62.q)=0 v(xtrim_p62.qb)={vdd} v(xtrim_p62.outp)={vdd} v(xtrim_p62.outn)={vdd}
.nodeset v(xtrim_p63.q)=0 v(xtrim_p63.qb)={vdd} v(xtrim_p63.outp)={vdd} v(xtrim_p63.outn)={vdd}
.options reltol=1e-3 rshunt=1e9 klu noopiter gminsteps=0

.control
tran 1p 2027.5p
rusage time

* THRESHOLDS IN MV
* Each is the mean input at the clk rises of cycles 14 and 15.
let failures = 0
meas tran thr_m127_a find v(k_thr_m127) at=1777.5p
meas tran thr_m127_b find v(k_thr_m127) at=1902.5p
let thr_m127 = 500 * (thr_m127_a + thr_m127_b)
meas tran thr_m1_a find v(k_thr_m1) at=1777.5p
meas tran thr_m1_b find v(k_thr_m1) at=1902.5p
let thr_m1 = 500 * (thr_m1_a + thr_m1_b)
meas tran thr_p0_a find v(k_thr_p0) at=1777.5p
meas tran thr_p0_b find v(k_thr_p0) at=1902.5p
let thr_p0 = 500 * (thr_p0_a + thr_p0_b)
meas tran thr_p1_a find v(k_thr_p1) at=1777.5p
meas tran thr_p1_b find v(k_thr_p1) at=1902.5p
let thr_p1 = 500 * (thr_p1_a + thr_p1_b)
meas tran thr_p31_a find v(k_thr_p31) at=1777.5p
meas tran thr_p31_b find v(k_thr_p31) at=1902.5p
let thr_p31 = 500 * (thr_p31_a + thr_p31_b)
meas tran thr_p32_a find v(k_thr_p32) at=1777.5p
meas tran thr_p32_b find v(k_thr_p32) at=1902.5p
let thr_p32 = 500 * (thr_p32_a + thr_p32_b)
meas tran thr_p63_a find v(k_thr_p63) at=1777.5p
meas tran thr_p63_b find v(k_thr_p63) at=1902.5p
let thr_p63 = 500 * (thr_p63_a + thr_p63_b)
meas tran thr_p64_a find v(k_thr_p64) at=1777.5p
meas tran thr_p64_b find v(k_thr_p64) at=1902.5p
let thr_p64 = 500 * (thr_p64_a + thr_p64_b)
meas tran thr_p126_a find v(k_thr_p126) at=1777.5p
meas tran thr_p126_b find v(k_thr_p126) at=1902.5p
let thr_p126 = 500 * (thr_p126_a + thr_p126_b)
meas tran thr_p127_a find v(k_thr_p127) at=1777.5p
meas tran thr_p127_b find v(k_thr_p127) at=1902.5p
let thr_p127 = 500 * (thr_p127_a + thr_p127_b)
meas tran trim_m63_a find v(k_trim_m63) at=1777.5p
meas tran trim_m63_b find v(k_trim_m63) at=1902.5p
let trim_m63 = 500 * (trim_m63_a + trim_m63_b)
meas tran trim_m1_a find v(k_trim_m1) at=1777.5p
meas tran trim_m1_b find v(k_trim_m1) at=1902.5p
let trim_m1 = 500 * (trim_m1_a + trim_m1_b)
meas tran trim_p1_a find v(k_trim_p1) at=1777.5p
meas tran trim_p1_b find v(k_trim_p1) at=1902.5p
let trim_p1 = 500 * (trim_p1_a + trim_p1_b)
meas tran trim_p2_a find v(k_trim_p2) at=1777.5p
meas tran trim_p2_b find v(k_trim_p2) at=1902.5p
let trim_p2 = 500 * (trim_p2_a + trim_p2_b)
meas tran trim_p31_a find v(k_trim_p31) at=1777.5p
meas tran trim_p31_b find v(k_trim_p31) at=1902.5p
let trim_p31 = 500 * (trim_p31_a + trim_p31_b)
meas tran trim_p32_a find v(k_trim_p32) at=1777.5p
meas tran trim_p32_b find v(k_trim_p32) at=1902.5p
let trim_p32 = 500 * (trim_p32_a + trim_p32_b)
meas tran trim_p62_a find v(k_trim_p62) at=1777.5p
meas tran trim_p62_b find v(k_trim_p62) at=1902.5p
let trim_p62 = 500 * (trim_p62_a + trim_p62_b)
meas tran trim_p63_a find v(k_trim_p63) at=1777.5p
meas tran trim_p63_b find v(k_trim_p63) at=1902.5p
let trim_p63 = 500 * (trim_p63_a + trim_p63_b)

* A threshold beyond 0.55 V means the slicer never decided the other way.
let found = vector(18)
let found[0] = thr_m127
let found[1] = thr_m1
let found[2] = thr_p0
let found[3] = thr_p1
let found[4] = thr_p31
let found[5] = thr_p32
let found[6] = thr_p63
let found[7] = thr_p64
let found[8] = thr_p126
let found[9] = thr_p127
let found[10] = trim_m63
let found[11] = trim_m1
let found[12] = trim_p1
let found[13] = trim_p2
let found[14] = trim_p31
let found[15] = trim_p32
let found[16] = trim_p62
let found[17] = trim_p63
let out_of_range = vecmax(abs(found)) gt 550
let failures = failures + out_of_range

* FULL SCALE
let thr_full_scale_mv_p127 = thr_p127 - thr_p0
let thr_full_scale_mv_m127 = thr_p0 - thr_m127
let trim_full_scale_mv_p63 = trim_p63 - thr_p0
let trim_full_scale_mv_m63 = thr_p0 - trim_m63
let sides = vector(2)
let sides[0] = trim_full_scale_mv_p63
let sides[1] = trim_full_scale_mv_m63
let trim_range_mv = vecmin(sides)

* STEPS
* thr at the sign change, the carries into bits 5, 6 and 7 and the top code,
* trim at the sign change, 1 to 2, the carry into bit 5 and the top code
let thr_steps = vector(5)
let thr_steps[0] = thr_p0 - thr_m1
let thr_steps[1] = thr_p1 - thr_p0
let thr_steps[2] = thr_p32 - thr_p31
let thr_steps[3] = thr_p64 - thr_p63
let thr_steps[4] = thr_p127 - thr_p126
let trim_steps = vector(5)
let trim_steps[0] = thr_p0 - trim_m1
let trim_steps[1] = trim_p1 - thr_p0
let trim_steps[2] = trim_p2 - trim_p1
let trim_steps[3] = trim_p32 - trim_p31
let trim_steps[4] = trim_p63 - trim_p62
let thr_step_min_mv = vecmin(thr_steps)
let thr_step_max_mv = vecmax(thr_steps)
let trim_step_min_mv = vecmin(trim_steps)
let trim_step_max_mv = vecmax(trim_steps)

* FIGURES
meas tran slicer_cm_v avg v(fecm) from=1777.5p to=1902.5p
let rfactor = resistor_factor
let cfactor = capacitor_factor
let wirefactor = wire_factor
echo "rfactor = $&rfactor"
echo "cfactor = $&cfactor"
echo "wirefactor = $&wirefactor"
echo "slicer_cm_v = $&slicer_cm_v"
echo "thr_full_scale_mv_p127 = $&thr_full_scale_mv_p127"
echo "thr_full_scale_mv_m127 = $&thr_full_scale_mv_m127"
echo "thr_step_min_mv = $&thr_step_min_mv"
echo "thr_step_max_mv = $&thr_step_max_mv"
echo "trim_full_scale_mv_p63 = $&trim_full_scale_mv_p63"
echo "trim_full_scale_mv_m63 = $&trim_full_scale_mv_m63"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "out_of_range = $&out_of_range"

* THRESHOLD TABLE
echo "thr_m127_mv = $&thr_m127"
echo "thr_m1_mv = $&thr_m1"
echo "thr_p0_mv = $&thr_p0"
echo "thr_p1_mv = $&thr_p1"
echo "thr_p31_mv = $&thr_p31"
echo "thr_p32_mv = $&thr_p32"
echo "thr_p63_mv = $&thr_p63"
echo "thr_p64_mv = $&thr_p64"
echo "thr_p126_mv = $&thr_p126"
echo "thr_p127_mv = $&thr_p127"
echo "trim_m63_mv = $&trim_m63"
echo "trim_m1_mv = $&trim_m1"
echo "trim_p1_mv = $&trim_p1"
echo "trim_p2_mv = $&trim_p2"
echo "trim_p31_mv = $&trim_p31"
echo "trim_p32_mv = $&trim_p32"
echo "trim_p62_mv = $&trim_p62"
echo "trim_p63_mv = $&trim_p63"
if failures gt 0
  quit 1
end
.endc

.end
