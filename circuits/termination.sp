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

* DRAIN-TO-SOURCE COUPLING
* The model card leaves cdsp at zero, so the contacts and M1 straps that face
* each other across every gate are added here at 0.024 fF a finger of 8 fins.
* They are a layout parasitic and follow wirefactor like the wire loads. With
* cal high the ones across the series gates carry a live input to the CTLE.
Cdsp1 padp outp {12*0.024f*wirefactor} $ across Nserp1
Cdsn1 padp outp {4*0.024f*wirefactor} $ across Nsern1
Cdsp2 padn outn {12*0.024f*wirefactor} $ across Nserp2
Cdsn2 padn outn {4*0.024f*wirefactor} $ across Nsern2
Cdshp1 outp vcm {12*0.024f*wirefactor} $ across Nshp1
Cdshn1 outp vcm {4*0.024f*wirefactor} $ across Nshn1
Cdshp2 outn vcm {12*0.024f*wirefactor} $ across Nshp2
Cdshn2 outn vcm {4*0.024f*wirefactor} $ across Nshn2

* WIRES
Cw1 outp vss {0.15f*wirefactor}
Cw2 outn vss {0.15f*wirefactor}
Cw3 vcm vss {0.15f*wirefactor}
Cw4 calb vss {0.15f*wirefactor}
.ends termination
