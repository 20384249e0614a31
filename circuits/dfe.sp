.subckt dfe inp inn clk clkb even odd
+ trim_eh6 trim_eh5 trim_eh4 trim_eh3 trim_eh2 trim_eh1 trim_eh0 thr_eh7 thr_eh6 thr_eh5 thr_eh4 thr_eh3 thr_eh2 thr_eh1 thr_eh0
+ trim_el6 trim_el5 trim_el4 trim_el3 trim_el2 trim_el1 trim_el0 thr_el7 thr_el6 thr_el5 thr_el4 thr_el3 thr_el2 thr_el1 thr_el0
+ trim_oh6 trim_oh5 trim_oh4 trim_oh3 trim_oh2 trim_oh1 trim_oh0 thr_oh7 thr_oh6 thr_oh5 thr_oh4 thr_oh3 thr_oh2 thr_oh1 thr_oh0
+ trim_ol6 trim_ol5 trim_ol4 trim_ol3 trim_ol2 trim_ol1 trim_ol0 thr_ol7 thr_ol6 thr_ol5 thr_ol4 thr_ol3 thr_ol2 thr_ol1 thr_ol0
+ force_e1 force_e0 force_o1 force_o0 nbias vdd vss

* DAC REFERENCE
Xref dacref vdd vss slicer_ref

* SLICERS
Xseh inp inn clk seh_p seh_n
+ trim_eh6 trim_eh5 trim_eh4 trim_eh3 trim_eh2 trim_eh1 trim_eh0 thr_eh7 thr_eh6 thr_eh5 thr_eh4 thr_eh3 thr_eh2 thr_eh1 thr_eh0
+ dacref vdd vss slicer
Xsel inp inn clk sel_p sel_n
+ trim_el6 trim_el5 trim_el4 trim_el3 trim_el2 trim_el1 trim_el0 thr_el7 thr_el6 thr_el5 thr_el4 thr_el3 thr_el2 thr_el1 thr_el0
+ dacref vdd vss slicer
Xsoh inp inn clkb soh_p soh_n
+ trim_oh6 trim_oh5 trim_oh4 trim_oh3 trim_oh2 trim_oh1 trim_oh0 thr_oh7 thr_oh6 thr_oh5 thr_oh4 thr_oh3 thr_oh2 thr_oh1 thr_oh0
+ dacref vdd vss slicer
Xsol inp inn clkb sol_p sol_n
+ trim_ol6 trim_ol5 trim_ol4 trim_ol3 trim_ol2 trim_ol1 trim_ol0 thr_ol7 thr_ol6 thr_ol5 thr_ol4 thr_ol3 thr_ol2 thr_ol1 thr_ol0
+ dacref vdd vss slicer

* INPUT ROUTE
* The gain stage's output runs past the four slicers' input pairs, placed in a
* row at about 5.5 um a slicer, so each side is about 22 um of signal wire at
* the platform's 0.173 fF/um.
Cwirep inp vss {3.8f*wirefactor}
Cwiren inn vss {3.8f*wirefactor}

* SR LATCHES
Xreh seh_n seh_p eh ehb vdd vss sr_latch
Xrel sel_n sel_p el elb vdd vss sr_latch
Xroh soh_n soh_p oh ohb vdd vss sr_latch
Xrol sol_n sol_p ol olb vdd vss sr_latch

* SELECTION
* Each phase's mux is selected by the other phase's latch, which holds
* through this phase's evaluation.
Xmuxe eh ehb el elb qo force_e1 force_e0 de deb vdd vss dfe_mux
Xmuxo oh ohb ol olb qe force_o1 force_o0 do dob vdd vss dfe_mux
Xlate de deb clk qe qeb vdd vss dfe_latch
Xlato do dob clkb qo qob vdd vss dfe_latch

* RETIMING
* Both streams change after the same CLK rising edge and hold for 125 ps.
Xrte1 qe qeb clkb re re_b vdd vss dfe_latch
Xrte2 re re_b clk even even_b vdd vss dfe_latch
Xrto qo qob clk odd odd_b vdd vss dfe_latch

* CLOCK LOAD BALANCE
Xdummy vss vdd clkb dummy_q dummy_qb vdd vss dfe_latch
.ends dfe
