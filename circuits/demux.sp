.subckt demux d ck4 ck2 ck1 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* LEVEL 1, 4 GHZ
Xlevel1 d ck4 bits0246 bits1357 vdd vss demux_stage

* LEVEL 2, 2 GHZ
Xlevel2_even bits0246 ck2 bits04 bits26 vdd vss demux_stage
Xlevel2_odd bits1357 ck2 bits15 bits37 vdd vss demux_stage

* LEVEL 3, 1 GHZ
Xlevel3_04 bits04 ck1 q0 q4 vdd vss demux_stage
Xlevel3_26 bits26 ck1 q2 q6 vdd vss demux_stage
Xlevel3_15 bits15 ck1 q1 q5 vdd vss demux_stage
Xlevel3_37 bits37 ck1 q3 q7 vdd vss demux_stage

* ROUTES BETWEEN STAGES
Cbits0246 bits0246 vss {0.15f*wirefactor}
Cbits1357 bits1357 vss {0.15f*wirefactor}
Cbits04 bits04 vss {0.15f*wirefactor}
Cbits26 bits26 vss {0.15f*wirefactor}
Cbits15 bits15 vss {0.15f*wirefactor}
Cbits37 bits37 vss {0.15f*wirefactor}

.ends demux
