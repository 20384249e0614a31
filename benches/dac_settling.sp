agrrx DAC settling: thr and trim code steps on four slicers sharing one DAC reference, and power-up

* SUPPLY RAMP AND CLOCKS
* The supply ramps as in the lane. The clocks start after the ramp.
Vdd vdd 0 pwl(0 0 200p {vdd})
Xbias nbias vdd 0 bias
Xref dacref vdd 0 slicer_ref
Vclk clksrc 0 pulse(0 {vdd} 250p 15p 15p 47.5p 125p)
Rclk clksrc clk 50
Vclkb clkbsrc 0 pulse({vdd} 0 250p 15p 15p 47.5p 125p)
Rclkb clkbsrc clkb 50

* FRONT END AT REST
* The slicers sit on the gain stage's output at its common mode, with the
* transmitter holding both pads at 0.45 V through 50 ohm.
Vtxp txp 0 0.45
Vtxn txn 0 0.45
Rtxp txp padp 50
Rtxn txn padn 50
Xterm padp padn termp termn vcm 0 vdd 0 termination
Xctle termp termn ctlep ctlen vdd vdd vdd nbias vdd 0 ctle
Xgain ctlep ctlen sp sn nbias vdd 0 gain
Cwirep sp 0 {3.8f*wirefactor}
Cwiren sn 0 {3.8f*wirefactor}

* CODE STEPS
* Each step's pins move in 20 ps, as from the logic's flip-flops. The times
* and codes are agrrx/settling.py's EVENTS.
.param t1=4n t2=7n t3=10n t4=13n
Vhi hi 0 pwl(0 0 200p {vdd})

* SLICER A, thr +40 TO -38 AT t1, trim 31 TO 32 AT t4
Va7 a7 0 pwl(0 0 {t1} 0 {t1+20p} {vdd})
Va3 a3 0 pwl(0 0 200p {vdd} {t1} {vdd} {t1+20p} 0)
Va21 a21 0 pwl(0 0 {t1} 0 {t1+20p} {vdd})
Vat5 at5 0 pwl(0 0 {t4} 0 {t4+20p} {vdd})
Vat4 at4 0 pwl(0 0 200p {vdd} {t4} {vdd} {t4+20p} 0)
Xsa sp sn clk ao ab 0 at5 at4 at4 at4 at4 at4 a7 0 hi 0 a3 a21 a21 0 dacref vdd 0 slicer

* SLICER B, thr 63 TO 64 AT t2
Vb6 b6 0 pwl(0 0 {t2} 0 {t2+20p} {vdd})
Vb5 b5 0 pwl(0 0 200p {vdd} {t2} {vdd} {t2+20p} 0)
Xsb sp sn clk bo bb 0 0 0 0 0 0 0 0 b6 b5 b5 b5 b5 b5 b5 dacref vdd 0 slicer

* SLICER C, thr 0 TO 127 AT t3
Vc c 0 pwl(0 0 {t3} 0 {t3+20p} {vdd})
Xsc sp sn clkb co cb 0 0 0 0 0 0 0 0 c c c c c c c dacref vdd 0 slicer

* SLICER D, thr -100, trim -63 TO +63 AT t4
Vd6 d6 0 pwl(0 0 200p {vdd} {t4} {vdd} {t4+20p} 0)
Xsd sp sn clkb do db d6 hi hi hi hi hi hi hi hi hi 0 0 hi 0 0 dacref vdd 0 slicer

* LATCH LOADS
Xla ao ab aq aqb vdd 0 sr_latch
Xlb bo bb bq bqb vdd 0 sr_latch
Xlc co cb cq cqb vdd 0 sr_latch
Xld do db dq dqb vdd 0 sr_latch

* The run starts from zero, as the lane does.
.options reltol=1e-3 rshunt=1e9 klu noopiter gminsteps=0
.control
tran 2p 19n uic
rusage time
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(xsa.gp) v(xsa.gn) v(xsb.gp) v(xsb.gn) v(xsc.gp) v(xsc.gn) v(xsd.gp) v(xsd.gn) v(xsa.th0s) v(xsa.th1s) v(xsa.th2s) v(xsa.th3s) v(xsa.th4s) v(xsa.th5s) v(xsa.th6s) v(xsb.th0s) v(xsb.th1s) v(xsb.th2s) v(xsb.th3s) v(xsb.th4s) v(xsb.th5s) v(xsb.th6s) v(xsc.th0s) v(xsc.th1s) v(xsc.th2s) v(xsc.th3s) v(xsc.th4s) v(xsc.th5s) v(xsc.th6s) v(xsd.th0s) v(xsd.th1s) v(xsd.th2s) v(xsd.th3s) v(xsd.th4s) v(xsd.th5s) v(xsd.th6s)
.endc

.end
