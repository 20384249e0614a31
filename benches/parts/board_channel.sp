.subckt board_channel inp inn outp outn
* Coupled RLGC ladder with skin effect (series R-L ladder) and dielectric loss (shunt G-C branches),
* lumped into 16 short sections ahead of a lossless 50 ohm line per leg that carries the flight time

* LOSS SECTIONS
Xsec1 inp inn s1p s1n board_channel_section $ 0 to 19 mm
Xsec2 s1p s1n s2p s2n board_channel_section $ 19 to 38 mm
Xsec3 s2p s2n s3p s3n board_channel_section $ 38 to 56 mm
Xsec4 s3p s3n s4p s4n board_channel_section $ 56 to 75 mm
Xsec5 s4p s4n s5p s5n board_channel_section $ 75 to 94 mm
Xsec6 s5p s5n s6p s6n board_channel_section $ 94 to 113 mm
Xsec7 s6p s6n s7p s7n board_channel_section $ 113 to 131 mm
Xsec8 s7p s7n s8p s8n board_channel_section $ 131 to 150 mm
Xsec9 s8p s8n s9p s9n board_channel_section $ 150 to 169 mm
Xsec10 s9p s9n s10p s10n board_channel_section $ 169 to 188 mm
Xsec11 s10p s10n s11p s11n board_channel_section $ 188 to 206 mm
Xsec12 s11p s11n s12p s12n board_channel_section $ 206 to 225 mm
Xsec13 s12p s12n s13p s13n board_channel_section $ 225 to 244 mm
Xsec14 s13p s13n s14p s14n board_channel_section $ 244 to 263 mm
Xsec15 s14p s14n s15p s15n board_channel_section $ 263 to 281 mm
Xsec16 s15p s15n s16p s16n board_channel_section $ 281 to 300 mm

* FLIGHT TIME
* The lines carry 1.9 ns because the ladder and its loss add about 0.14 ns to the 50% step delay.
Tp s16p 0 outp 0 z0=50 td=1.9n rel=10
Tn s16n 0 outn 0 z0=50 td=1.9n rel=10
.ends board_channel

.subckt board_channel_section ap an bp bn

* SHUNT AND MUTUAL CAPACITANCE
Cpg ap 0 27f
Cng an 0 27f
Cpn ap an 3f

* COUPLED SERIES INDUCTANCE
Lp ap p1 230p
Ln an n1 230p
Kpn Lp Ln 0.13 $ odd mode 200 pH against 33 fF, 50 ohm with the dielectric branches

* SKIN LADDER P
Rp0 p1 p2 0.075 $ 1.2 ohm dc per leg
Rp1 p2 p3 0.87
Lp1 p2 p3 1.4n $ 0.1 GHz corner
Rp2 p3 p4 0.72
Lp2 p3 p4 230p $ 0.5 GHz corner
Rp3 p4 p5 2.1
Lp3 p4 p5 134p $ 2.5 GHz corner
Rp4 p5 p6 4.3
Lp4 p5 p6 55p $ 12.5 GHz corner
Rp5 p6 bp 13
Lp5 p6 bp 33p $ 62.5 GHz corner

* SKIN LADDER N
Rn0 n1 n2 0.075
Rn1 n2 n3 0.87
Ln1 n2 n3 1.4n
Rn2 n3 n4 0.72
Ln2 n3 n4 230p
Rn3 n4 n5 2.1
Ln3 n4 n5 134p
Rn4 n5 n6 4.3
Ln4 n5 n6 55p
Rn5 n6 bn 13
Ln5 n6 bn 33p

* DIELECTRIC BRANCHES P
Rpd1 bp pd1 5.7k
Cpd1 pd1 0 56f $ 0.5 GHz corner
Rpd2 bp pd2 1.5k
Cpd2 pd2 0 42f $ 2.5 GHz corner
Rpd3 bp pd3 330
Cpd3 pd3 0 39f $ 12.5 GHz corner
Rpd4 bp pd4 44
Cpd4 pd4 0 58f $ 62.5 GHz corner

* DIELECTRIC BRANCHES N
Rnd1 bn nd1 5.7k
Cnd1 nd1 0 56f
Rnd2 bn nd2 1.5k
Cnd2 nd2 0 42f
Rnd3 bn nd3 330
Cnd3 nd3 0 39f
Rnd4 bn nd4 44
Cnd4 nd4 0 58f
.ends board_channel_section
