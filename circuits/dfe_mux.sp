.subckt dfe_mux h hb l lb sel force1 force0 d db vdd vss

* SELECT DECODE
* sel settles one UI before the data it selects, so the decode sits
* outside the critical path and only the pass gates carry data.
Nf0n force0b force0 vss vss nmos_lvt l=20n nfin=1 $ static
Nf0p force0b force0 vdd vdd pmos_lvt l=20n nfin=1 $ static
Nf1n force1b force1 vss vss nmos_lvt l=20n nfin=1 $ static
Nf1p force1b force1 vdd vdd pmos_lvt l=20n nfin=1 $ static
Nsxp selx sel vdd vdd pmos_lvt l=20n nfin=1 $ light load on the latch output
Nsxq selx force0b vdd vdd pmos_lvt l=20n nfin=1 $ static input
Nsxn selx sel sx vss nmos_lvt l=20n nfin=1 $ light load on the latch output
Nsxm sx force0b vss vss nmos_lvt l=20n nfin=1 $ static input
Nphp pickh selx vdd vdd pmos_lvt l=20n nfin=1 $ drives four pass gates
Nphq pickh force1b vdd vdd pmos_lvt l=20n nfin=1 $ static input
Nphn pickh selx ph vss nmos_lvt l=20n nfin=2 $ series pair
Nphm ph force1b vss vss nmos_lvt l=20n nfin=2 $ series pair
Npln pickl pickh vss vss nmos_lvt l=20n nfin=1 $ drives four pass gates
Nplp pickl pickh vdd vdd pmos_lvt l=20n nfin=2 $ balances the rise

* PASS GATES
Nhn h pickh d vss nmos_lvt l=20n nfin=2 $ SR latch drives the latch input directly
Nhp h pickl d vdd pmos_lvt l=20n nfin=2 $ passes the high level
Nln l pickl d vss nmos_lvt l=20n nfin=2 $ matches the H gate
Nlp l pickh d vdd pmos_lvt l=20n nfin=2 $ matches the H gate
Nhbn hb pickh db vss nmos_lvt l=20n nfin=2 $ matches the H gate
Nhbp hb pickl db vdd pmos_lvt l=20n nfin=2 $ matches the H gate
Nlbn lb pickl db vss nmos_lvt l=20n nfin=2 $ matches the H gate
Nlbp lb pickh db vdd pmos_lvt l=20n nfin=2 $ matches the H gate

* WIRE LOAD
Cw1 d vss {0.15f*wirefactor}
Cw2 db vss {0.15f*wirefactor}
Cw3 force0b vss {0.15f*wirefactor}
Cw4 force1b vss {0.15f*wirefactor}
Cw5 selx vss {0.15f*wirefactor}
Cw6 sx vss {0.15f*wirefactor}
Cw7 pickh vss {0.15f*wirefactor}
Cw8 ph vss {0.15f*wirefactor}
Cw9 pickl vss {0.15f*wirefactor}
.ends dfe_mux
