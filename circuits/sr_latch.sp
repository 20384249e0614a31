.subckt sr_latch s r q qb vdd vss

* SET SIDE
Nsp q s vdd vdd pmos_lvt l=20n nfin=2 $ fast rise of q on a falling s
Nfp q qb vdd vdd pmos_lvt l=20n nfin=1 $ feedback only
Nfn q qb nq vss nmos_lvt l=20n nfin=2 $ late input next to the output
Nsn nq s vss vss nmos_lvt l=20n nfin=2 $ series pair

* RESET SIDE
Nrp qb r vdd vdd pmos_lvt l=20n nfin=2 $ fast rise of qb on a falling r
Nbp qb q vdd vdd pmos_lvt l=20n nfin=1 $ feedback only
Nbn qb q nqb vss nmos_lvt l=20n nfin=2 $ late input next to the output
Nrn nqb r vss vss nmos_lvt l=20n nfin=2 $ series pair

* WIRE LOAD
Cw1 q vss {0.15f*wirefactor}
Cw2 qb vss {0.15f*wirefactor}
Cw3 nq vss {0.15f*wirefactor}
Cw4 nqb vss {0.15f*wirefactor}
.ends sr_latch
