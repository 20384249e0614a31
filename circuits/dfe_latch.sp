.subckt dfe_latch d db clk q qb vdd vss

* CLOCKED INPUT PAIR
Nds qb d foot vss nmos_lvt l=20n nfin=5 $ pulls qb under the 2-fin keeper early in the loop
Ndr q db foot vss nmos_lvt l=20n nfin=5 $ matches Nds
Nclk foot clk vss vss nmos_lvt l=20n nfin=4 $ shared, only one side conducts; 6 fins gained 0.5 ps for more clock load

* STORAGE
Npq q qb vdd vdd pmos_lvt l=20n nfin=2 $ raises q into the other mux's select and the retiming latch
Nnq q qb vss vss nmos_lvt l=20n nfin=1 $ keeper
Npqb qb q vdd vdd pmos_lvt l=20n nfin=2 $ matches Npq
Nnqb qb q vss vss nmos_lvt l=20n nfin=1 $ keeper

* WIRE LOAD
Cw1 q vss {0.15f*wirefactor}
Cw2 qb vss {0.15f*wirefactor}
Cw3 foot vss {0.15f*wirefactor}
.ends dfe_latch
