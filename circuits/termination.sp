.subckt termination padp padn outp outn vcm cal vdd vss
* TERMINATION
R1 padp vcm {50*rfactor}
R2 padn vcm {50*rfactor}

* COMMON MODE
R3 vdd vcm {10k*rfactor}
R4 vcm vss {18k*rfactor}
C1 vcm vss {1p*cfactor}

* CAL INVERTER
Ninvp calb cal vdd vdd pmos_lvt l=20n nfin=2 $ static, 256 fins of gate on calb
Ninvn calb cal vss vss nmos_lvt l=20n nfin=2 $ static, 256 fins of gate on calb

* SERIES GATES
Nserp1 padp cal outp vdd pmos_lvt l=20n nfin=8 nf=12 $ 125 ohm at 0.45 V common mode
Nsern1 padp calb outp vss nmos_lvt l=20n nfin=8 nf=4 $ carries the low end of the swing
Nserp2 padn cal outn vdd pmos_lvt l=20n nfin=8 nf=12 $ 125 ohm at 0.45 V common mode
Nsern2 padn calb outn vss nmos_lvt l=20n nfin=8 nf=4 $ carries the low end of the swing

* SHUNT GATES
Nshp1 outp calb vcm vdd pmos_lvt l=20n nfin=8 nf=12 $ 125 ohm to vcm
Nshn1 outp cal vcm vss nmos_lvt l=20n nfin=8 nf=4 $ paired with the PMOS
Nshp2 outn calb vcm vdd pmos_lvt l=20n nfin=8 nf=12 $ 125 ohm to vcm
Nshn2 outn cal vcm vss nmos_lvt l=20n nfin=8 nf=4 $ paired with the PMOS

* WIRES
Cw1 outp vss {0.15f*wirefactor}
Cw2 outn vss {0.15f*wirefactor}
Cw3 vcm vss {0.15f*wirefactor}
Cw4 calb vss {0.15f*wirefactor}
.ends termination
