.subckt dfe_mux h hb l lb sel force1 force0 d db vdd vss

* SELECT DECODE
* sel is the other phase's decision and arrives within a few ps of this phase's
* clock edge at the slow corners, so it reaches the pass gates through one AOI
* stage (pickl) and one inverter (pickh). force1 wins over force0.
Nf0n force0b force0 vss vss nmos_lvt l=20n nfin=1 $ static
Nf0p force0b force0 vdd vdd pmos_lvt l=20n nfin=1 $ static
Nsln pickl sel sn vss nmos_lvt l=20n nfin=4 $ drives four pass gates and the pickh inverter
Nslm sn force0b vss vss nmos_lvt l=20n nfin=8 $ static gate, wide to shorten the stack
Nslp pickl sel sp vdd pmos_lvt l=20n nfin=4 $ matches Nsln
Nfhp sp force1 vdd vdd pmos_lvt l=20n nfin=8 $ static gate, wide to shorten the stack
Nfhn pickl force1 vss vss nmos_lvt l=20n nfin=1 $ static
Nflp pickl force0b sp vdd pmos_lvt l=20n nfin=1 $ static
Nphn pickh pickl vss vss nmos_lvt l=20n nfin=4 $ drives four pass gates
Nphp pickh pickl vdd vdd pmos_lvt l=20n nfin=4 $ drives four pass gates

* PASS GATES
Nhn h pickh d vss nmos_lvt l=20n nfin=3 $ low resistance into the 5-fin latch input and wire
Nhp h pickl d vdd pmos_lvt l=20n nfin=3 $ matches Nhn
Nln l pickl d vss nmos_lvt l=20n nfin=3 $ matches the H gate
Nlp l pickh d vdd pmos_lvt l=20n nfin=3 $ matches the H gate
Nhbn hb pickh db vss nmos_lvt l=20n nfin=3 $ matches the H gate
Nhbp hb pickl db vdd pmos_lvt l=20n nfin=3 $ matches the H gate
Nlbn lb pickl db vss nmos_lvt l=20n nfin=3 $ matches the H gate
Nlbp lb pickh db vdd pmos_lvt l=20n nfin=3 $ matches the H gate

* WIRE LOAD
Cw1 d vss {0.15f*wirefactor}
Cw2 db vss {0.15f*wirefactor}
Cw3 force0b vss {0.15f*wirefactor}
Cw4 sn vss {0.15f*wirefactor}
Cw5 sp vss {0.15f*wirefactor}
Cw6 pickh vss {0.15f*wirefactor}
Cw7 pickl vss {0.15f*wirefactor}
.ends dfe_mux
