.subckt clock_driver ckp ckn wp wn vdd vss

* P LINE
Npdn dp ckp vss vss nmos_lvt l=20n nfin=32 $ about 400 ohm into Cc and the wire
Npup dp ckp vdd vdd pmos_lvt l=20n nfin=40 $ 5:4 puts the trip point near vdd/2
Cp dp wp {30f*cfactor}

* N LINE
Nndn dn ckn vss vss nmos_lvt l=20n nfin=32 $ about 400 ohm into Cc and the wire
Nnup dn ckn vdd vdd pmos_lvt l=20n nfin=40 $ 5:4 puts the trip point near vdd/2
Cn dn wn {30f*cfactor}

* WIRE LOAD
Cw1 dp vss {0.15f*wirefactor}
Cw2 dn vss {0.15f*wirefactor}
Cw3 wp vss {0.15f*wirefactor}
Cw4 wn vss {0.15f*wirefactor}
.ends clock_driver
