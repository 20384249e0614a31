.subckt rx_lane padp padn ckp ckn ck4 ck2 ck1
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ boost2 boost1 boost0 cal
+ trim_eh6 trim_eh5 trim_eh4 trim_eh3 trim_eh2 trim_eh1 trim_eh0 thr_eh7 thr_eh6 thr_eh5 thr_eh4 thr_eh3 thr_eh2 thr_eh1 thr_eh0
+ trim_el6 trim_el5 trim_el4 trim_el3 trim_el2 trim_el1 trim_el0 thr_el7 thr_el6 thr_el5 thr_el4 thr_el3 thr_el2 thr_el1 thr_el0
+ trim_oh6 trim_oh5 trim_oh4 trim_oh3 trim_oh2 trim_oh1 trim_oh0 thr_oh7 thr_oh6 thr_oh5 thr_oh4 thr_oh3 thr_oh2 thr_oh1 thr_oh0
+ trim_ol6 trim_ol5 trim_ol4 trim_ol3 trim_ol2 trim_ol1 trim_ol0 thr_ol7 thr_ol6 thr_ol5 thr_ol4 thr_ol3 thr_ol2 thr_ol1 thr_ol0
+ force_e1 force_e0 force_o1 force_o0 vdd vss

* DATA PATH
Xterm padp padn tp tn vcm cal vdd vss termination
Xbias nbias vdd vss bias
Xctle tp tn cp cn boost2 boost1 boost0 nbias vdd vss ctle
Xgain cp cn sp sn nbias vdd vss gain

* CLOCK PATH
Xdriver ckp ckn wpa wna vdd vss clock_driver
Xwirep wpa wpb vss clock_wire
Xwiren wna wnb vss clock_wire
Xreceiver wpb wnb clk clkb vdd vss clock_receiver

* DFE
Xdfe sp sn clk clkb even odd
+ trim_eh6 trim_eh5 trim_eh4 trim_eh3 trim_eh2 trim_eh1 trim_eh0 thr_eh7 thr_eh6 thr_eh5 thr_eh4 thr_eh3 thr_eh2 thr_eh1 thr_eh0
+ trim_el6 trim_el5 trim_el4 trim_el3 trim_el2 trim_el1 trim_el0 thr_el7 thr_el6 thr_el5 thr_el4 thr_el3 thr_el2 thr_el1 thr_el0
+ trim_oh6 trim_oh5 trim_oh4 trim_oh3 trim_oh2 trim_oh1 trim_oh0 thr_oh7 thr_oh6 thr_oh5 thr_oh4 thr_oh3 thr_oh2 thr_oh1 thr_oh0
+ trim_ol6 trim_ol5 trim_ol4 trim_ol3 trim_ol2 trim_ol1 trim_ol0 thr_ol7 thr_ol6 thr_ol5 thr_ol4 thr_ol3 thr_ol2 thr_ol1 thr_ol0
+ force_e1 force_e0 force_o1 force_o0 nbias vdd vss dfe

* DEMUX
* The even and odd streams change on the same CLK edge, so bit 2i of the
* word is the even stream's q(i) and bit 2i+1 the odd stream's.
Xdemuxe even ck4 ck2 ck1 d0 d2 d4 d6 d8 d10 d12 d14 vdd vss demux
Xdemuxo odd ck4 ck2 ck1 d1 d3 d5 d7 d9 d11 d13 d15 vdd vss demux
.ends rx_lane
