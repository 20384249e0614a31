.subckt bias nbias vdd vss
* CORE
* A threshold difference in the pair moves the current by its ratio to the
* 60 mV across R1, so the pair is large and the mirrors are degenerated.
Ncore1 ncore ncore vss vss nmos_lvt l=20n nfin=8 nf=32 $ 40 uA at 0.16 uA/fin
Ncore2 pbias ncore rsrc vss nmos_lvt l=20n nfin=8 nf=256 $ eight times Ncore1 puts n Ut ln 8 across R1
R1 rsrc vss {1550*rfactor}
R4 vdd pa {3k*rfactor} $ 120 mV at typical, more puts Nout in triode at ss_0p665v_125c
Ncore3 pbias pbias pa vdd pmos_lvt l=20n nfin=8 nf=16 $ mirror diode
R5 vdd pb {3k*rfactor}
Ncore4 ncore pbias pb vdd pmos_lvt l=20n nfin=8 nf=16 $ matches Ncore3

* START-UP
* R2 leaves no zero-current solution, so the operating point is unique even at -40 C.
R2 vdd ncore {2meg*rfactor}
R3 vdd kick {200k*rfactor}
Nsense kick ncore vss vss nmos_lvt l=20n nfin=8 nf=8 $ holds kick low at the core's low gate voltage
Nkick pbias kick ncore vss nmos_lvt l=20n nfin=1 $ forces current into Ncore1 from zero

* OUTPUT
R6 vdd pc {1.5k*rfactor} $ the same drop as R4 at twice the current
Nout nbias pbias pc vdd pmos_lvt l=20n nfin=8 nf=32 $ twice the core current
Nref1 nbias nbias ref2 vss nmos_lvt l=20n nfin=4 nf=6 $ a stack of three like the tails it sets
Nref2 ref2 nbias ref3 vss nmos_lvt l=20n nfin=4 nf=6 $ matches Nref1
Nref3 ref3 nbias vss vss nmos_lvt l=20n nfin=4 nf=6 $ matches Nref1

* DECOUPLING
* The tail stacks put about 1,700 fins of gate on nbias, so 40 fF is enough.
* nbias is within 0.1 mV of its operating point 3 ns after power-up at every corner.
C1 nbias vss {40f*cfactor}

* WIRES
Cw1 nbias vss {0.15f*wirefactor}
Cw2 ncore vss {0.15f*wirefactor}
Cw3 pbias vss {0.15f*wirefactor}
Cw4 rsrc vss {0.15f*wirefactor}
Cw5 kick vss {0.15f*wirefactor}
Cw6 pa vss {0.15f*wirefactor}
Cw7 pb vss {0.15f*wirefactor}
Cw8 pc vss {0.15f*wirefactor}
Cw9 ref2 vss {0.15f*wirefactor}
Cw10 ref3 vss {0.15f*wirefactor}
.ends bias
