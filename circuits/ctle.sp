.subckt ctle inp inn outp outn boost2 boost1 boost0 nbias vdd vss
* LOADS
R1 vdd outn {333*rfactor}
R2 vdd outp {333*rfactor}

* INPUT PAIR
Nin1 outn inp srcp vss nmos_lvt l=20n nfin=8 nf=60 $ weak inversion for gm, Vgs 0.27 V leaves tail headroom
Nin2 outp inn srcn vss nmos_lvt l=20n nfin=8 nf=60 $ weak inversion for gm, Vgs 0.27 V leaves tail headroom

* TAILS
Ntail1 srcp nbias vss vss nmos_lvt l=20n nfin=2 nf=33 $ 0.6 mA at Vds 0.18 V
Ntail2 srcn nbias vss vss nmos_lvt l=20n nfin=2 nf=33 $ 0.6 mA at Vds 0.18 V

* DEGENERATION
R3 srcp srcn {650*rfactor}
C1 srcp srcn {46f*cfactor}

* BOOST CAPACITORS
C2 srcp cap0p {40f*cfactor}
C3 srcn cap0n {40f*cfactor}
Nsw0p cap0p boost0 vss vss nmos_lvt l=20n nfin=8 nf=16 $ 40 ohm against 40 fF
Nsw0n cap0n boost0 vss vss nmos_lvt l=20n nfin=8 nf=16 $ 40 ohm against 40 fF
C4 srcp cap1p {80f*cfactor}
C5 srcn cap1n {80f*cfactor}
Nsw1p cap1p boost1 vss vss nmos_lvt l=20n nfin=8 nf=32 $ 20 ohm against 80 fF
Nsw1n cap1n boost1 vss vss nmos_lvt l=20n nfin=8 nf=32 $ 20 ohm against 80 fF
C6 srcp cap2p {160f*cfactor}
C7 srcn cap2n {160f*cfactor}
Nsw2p cap2p boost2 vss vss nmos_lvt l=20n nfin=8 nf=64 $ 10 ohm against 160 fF
Nsw2n cap2n boost2 vss vss nmos_lvt l=20n nfin=8 nf=64 $ 10 ohm against 160 fF

* WIRES
Cw1 outp vss {0.15f*wirefactor}
Cw2 outn vss {0.15f*wirefactor}
Cw3 srcp vss {0.15f*wirefactor}
Cw4 srcn vss {0.15f*wirefactor}
Cw5 cap0p vss {0.15f*wirefactor}
Cw6 cap0n vss {0.15f*wirefactor}
Cw7 cap1p vss {0.15f*wirefactor}
Cw8 cap1n vss {0.15f*wirefactor}
Cw9 cap2p vss {0.15f*wirefactor}
Cw10 cap2n vss {0.15f*wirefactor}
.ends ctle
