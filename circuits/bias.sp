.subckt bias nbias vdd vss
* CORE
Ncore1 ncore ncore vss vss nmos_lvt l=20n nfin=4 $ weak inversion at 2.5 uA/fin
Ncore2 pbias ncore rsrc vss nmos_lvt l=20n nfin=16 $ four times Ncore1 puts n Ut ln 4 across R1
R1 rsrc vss {6000*rfactor}
Ncore3 pbias pbias vdd vdd pmos_lvt l=20n nfin=4 $ mirror diode at 10 uA
Ncore4 ncore pbias vdd vdd pmos_lvt l=20n nfin=4 $ matches Ncore3

* START-UP
* R2 leaves no zero-current solution, so the operating point is unique even at -40 C.
R2 vdd ncore {2meg*rfactor}
R3 vdd kick {200k*rfactor}
Nsense kick ncore vss vss nmos_lvt l=20n nfin=2 $ pulls kick low once the core runs
Nkick pbias kick ncore vss nmos_lvt l=20n nfin=1 $ forces current into Ncore1 from zero

* OUTPUT
Nout nbias pbias vdd vdd pmos_lvt l=20n nfin=16 $ four times the core current
Nref nbias nbias vss vss nmos_lvt l=20n nfin=4 $ 40 uA at 10 uA/fin sets nbias

* DECOUPLING
* 100 fF is seven times the mirror gates on nbias, and lets the reference settle
* within 3 ns of power-up at every corner; 500 fF took 10 ns at ss_0p665v_m40c.
C1 nbias vss {100f*cfactor}

* WIRES
Cw1 nbias vss {0.15f*wirefactor}
Cw2 ncore vss {0.15f*wirefactor}
Cw3 pbias vss {0.15f*wirefactor}
Cw4 rsrc vss {0.15f*wirefactor}
Cw5 kick vss {0.15f*wirefactor}
.ends bias
