.subckt slicer_ref dacref vdd vss

* DRIVE REPLICA
* A stack with its gates at vdd copies the drive of the StrongARM's clocked
* devices, whose integration gain falls as they get stronger, so the thr
* DAC's full scale spreads less over the corners than the bias block's
* current would let it.
Nrep1 rp vdd rs1 vss nmos_lvt l=20n nfin=16 $ 150 uA at typical through the stack
Nrep2 rs1 vdd rs2 vss nmos_lvt l=20n nfin=16 $ matches Nrep1
Nrep3 rs2 vdd rs3 vss nmos_lvt l=20n nfin=16 $ matches Nrep1
Nrep4 rs3 vdd vss vss nmos_lvt l=20n nfin=16 $ matches Nrep1

* MIRROR
* 150 mV across the source resistors keeps the mirror's error near 1%.
Rpd vdd pd {1k*rfactor}
Npd rp rp pd vdd pmos_lvt l=20n nfin=64 $ mirror input
Rpm vdd pm {1k*rfactor}
Npm dacref rp pm vdd pmos_lvt l=20n nfin=64 $ matches Npd

* DAC DIODE
* The thr unit sources of all four slicers take their gates from this diode.
* Their source resistors, smaller per fin than the diode's 416 kohm, run them
* at twice its current density.
Ndio dacref dacref ds vss nmos_lvt l=20n nfin=512 $ 0.29 uA a fin at typical
Rdio ds vss {812*rfactor}

* DECOUPLING
* The decoupling holds the line against the four slicers' switching. Each
* slicer's gate line adds 2 pF behind its decode switches, so the line takes
* longer to settle at power-up than the diode alone would.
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
