.subckt slicer_ref dacref vdd vss

* DRIVE REPLICA
* A stack with its gates at vdd copies the drive of the StrongARM's clocked
* devices, whose integration gain falls as they get stronger, so the thr
* DAC's full scale spreads less over the corners than the bias block's
* current would let it.
Nrep1 rp vdd rs1 vss nmos_lvt l=20n nfin=64 $ 600 uA at typical through the stack
Nrep2 rs1 vdd rs2 vss nmos_lvt l=20n nfin=64 $ matches Nrep1
Nrep3 rs2 vdd rs3 vss nmos_lvt l=20n nfin=64 $ matches Nrep1
Nrep4 rs3 vdd vss vss nmos_lvt l=20n nfin=64 $ matches Nrep1

* MIRROR
* 150 mV across the source resistors keeps the mirror's error near 1%.
Rpd vdd pd {250*rfactor}
Npd rp rp pd vdd pmos_lvt l=20n nfin=256 $ mirror input
Rpm vdd pm {250*rfactor}
Npm dacref rp pm vdd pmos_lvt l=20n nfin=256 $ matches Npd

* DAC DIODE
* The thr unit sources of all four slicers take their gates from this diode.
* Their source resistors, smaller per fin than the diode's 416 kohm, run them
* at twice its current density. The reference must charge the four gate
* lines from power-up within the lane's settle. With 200 fF lines at
* typical, 300 uA took 4 ns to come within a step at thr 40 and 600 uA 3 ns.
Ndio dacref dacref ds vss nmos_lvt l=20n nfin=2048 $ 0.29 uA a fin at typical
Rdio ds vss {203*rfactor}

* DECOUPLING
* The decoupling holds the line against the four slicers' switching. Each
* slicer's gate line adds 100 fF behind 1 kohm.
Cdec dacref vss {100f*cfactor}

* WIRES
Cw1 dacref vss {0.15f*wirefactor}
Cw2 rp vss {0.15f*wirefactor}
Cw3 rs1 vss {0.15f*wirefactor}
Cw4 rs2 vss {0.15f*wirefactor}
Cw5 rs3 vss {0.15f*wirefactor}
Cw6 pd vss {0.15f*wirefactor}
Cw7 pm vss {0.15f*wirefactor}
Cw8 ds vss {0.15f*wirefactor}
.ends slicer_ref
