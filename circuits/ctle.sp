.subckt ctle inp inn outp outn boost2 boost1 boost0 nbias vdd vss
* LOADS
R1 vdd outn {333*rfactor}
R2 vdd outp {333*rfactor}

* INPUT PAIR
Nin1 outn inp srcp vss nmos_lvt l=20n nfin=8 nf=60 $ weak inversion for gm, Vgs 0.27 V leaves tail headroom
Nin2 outp inn srcn vss nmos_lvt l=20n nfin=8 nf=60 $ weak inversion for gm, Vgs 0.27 V leaves tail headroom

* TAILS
* Each tail is a stack of three, three times as wide as a single 66-fin tail,
* so it carries the same current from the same nbias with 2.5 times less
* current error. The pair passes 85% of a tail's error on to its output,
* because its gm times R3 is about 11.
Ntail1 srcp nbias tail1b vss nmos_lvt l=20n nfin=6 nf=33 $ 0.6 mA at Vds 0.18 V
Ntail1b tail1b nbias tail1c vss nmos_lvt l=20n nfin=6 nf=33 $ stack device, matches Ntail1
Ntail1c tail1c nbias vss vss nmos_lvt l=20n nfin=6 nf=33 $ stack device, matches Ntail1
Ntail2 srcn nbias tail2b vss nmos_lvt l=20n nfin=6 nf=33 $ 0.6 mA at Vds 0.18 V
Ntail2b tail2b nbias tail2c vss nmos_lvt l=20n nfin=6 nf=33 $ stack device, matches Ntail2
Ntail2c tail2c nbias vss vss nmos_lvt l=20n nfin=6 nf=33 $ stack device, matches Ntail2

* DEGENERATION
* The stacked tails no longer shunt R3 with a low output resistance, so R3 is
* 600 ohm instead of 650 to hold the DC gain.
R3 srcp srcn {600*rfactor} $ DC gain -0.16 dB across the CTLE at typical
C1 srcp srcn {56f*cfactor} $ boost 0 peaks 3.5 dB at ff cold, the lowest corner

* BOOST CAPACITORS
C2 srcp cap0p {26f*cfactor} $ boost 7 peaks 9.6 dB at ss cold, the highest corner
C3 srcn cap0n {26f*cfactor} $ boost 7 peaks 9.6 dB at ss cold, the highest corner
Nsw0p cap0p boost0 vss vss nmos_lvt l=20n nfin=8 nf=10 $ 64 ohm against 26 fF
Nsw0n cap0n boost0 vss vss nmos_lvt l=20n nfin=8 nf=10 $ 64 ohm against 26 fF
C4 srcp cap1p {52f*cfactor} $ twice C2 for a binary code
C5 srcn cap1n {52f*cfactor} $ twice C2 for a binary code
Nsw1p cap1p boost1 vss vss nmos_lvt l=20n nfin=8 nf=20 $ 32 ohm against 52 fF
Nsw1n cap1n boost1 vss vss nmos_lvt l=20n nfin=8 nf=20 $ 32 ohm against 52 fF
C6 srcp cap2p {104f*cfactor} $ four times C2 for a binary code
C7 srcn cap2n {104f*cfactor} $ four times C2 for a binary code
Nsw2p cap2p boost2 vss vss nmos_lvt l=20n nfin=8 nf=40 $ 16 ohm against 104 fF
Nsw2n cap2n boost2 vss vss nmos_lvt l=20n nfin=8 nf=40 $ 16 ohm against 104 fF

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
Cw11 tail1b vss {0.15f*wirefactor}
Cw12 tail1c vss {0.15f*wirefactor}
Cw13 tail2b vss {0.15f*wirefactor}
Cw14 tail2c vss {0.15f*wirefactor}
.ends ctle
