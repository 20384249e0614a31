.subckt dfe_latch d db clk q qb vdd vss

* CLOCKED INPUT PAIR
Nds qb d foot vss nmos_lvt l=20n nfin=3 $ overpowers the one-fin keeper
Ndr q db foot vss nmos_lvt l=20n nfin=3 $ matches Nds
Nclk foot clk vss vss nmos_lvt l=20n nfin=4 $ shared, only one side conducts

* STORAGE
Npq q qb vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak against the input pair
Nnq q qb vss vss nmos_lvt l=20n nfin=1 $ keeper
Npqb qb q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak against the input pair
Nnqb qb q vss vss nmos_lvt l=20n nfin=1 $ keeper

* WIRE LOAD
Cw1 q vss {0.15f*wirefactor}
Cw2 qb vss {0.15f*wirefactor}
Cw3 foot vss {0.15f*wirefactor}
.ends dfe_latch
