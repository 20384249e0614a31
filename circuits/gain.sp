.subckt gain inp inn outp outn nbias vdd vss
* LOADS
R1 vdd top {270*rfactor} $ holds the output common mode near 0.52 V at typical
R2 top outn {240*rfactor}
R3 top outp {240*rfactor}

* INPUT PAIR
Nin1 outn inp srcp vss nmos_lvt l=20n nfin=8 nf=28 $ weak inversion keeps the sources up
Nin2 outp inn srcn vss nmos_lvt l=20n nfin=8 nf=28 $ weak inversion keeps the sources up

* TAILS
* Stacks of three, like the CTLE tails, so the mirror ratio holds at every corner.
Ntail1 srcp nbias tail1b vss nmos_lvt l=20n nfin=4 nf=18 $ 0.24 mA keeps the limit inside the thr DAC's reach
Ntail1b tail1b nbias tail1c vss nmos_lvt l=20n nfin=4 nf=18 $ stack device, matches Ntail1
Ntail1c tail1c nbias vss vss nmos_lvt l=20n nfin=4 nf=18 $ stack device, matches Ntail1
Ntail2 srcn nbias tail2b vss nmos_lvt l=20n nfin=4 nf=18 $ 0.24 mA keeps the limit inside the thr DAC's reach
Ntail2b tail2b nbias tail2c vss nmos_lvt l=20n nfin=4 nf=18 $ stack device, matches Ntail2
Ntail2c tail2c nbias vss vss nmos_lvt l=20n nfin=4 nf=18 $ stack device, matches Ntail2

* DEGENERATION
R4 srcp srcn {40*rfactor}

* WIRES
Cw1 outp vss {0.15f*wirefactor}
Cw2 outn vss {0.15f*wirefactor}
Cw3 top vss {0.15f*wirefactor}
Cw4 srcp vss {0.15f*wirefactor}
Cw5 srcn vss {0.15f*wirefactor}
Cw6 tail1b vss {0.15f*wirefactor}
Cw7 tail1c vss {0.15f*wirefactor}
Cw8 tail2b vss {0.15f*wirefactor}
Cw9 tail2c vss {0.15f*wirefactor}
.ends gain
