.subckt demux_stage d ck q0 q1 vdd vss

* CLOCK BUFFER
Nbuf1n ckb ck vss vss nmos_lvt l=20n nfin=3 $ 6 fins on the clock pin, fanout 4 into ckb
Nbuf1p ckb ck vdd vdd pmos_lvt l=20n nfin=3 $ p and n fins are about equally strong
Nbuf2n cki ckb vss vss nmos_lvt l=20n nfin=4 $ 15 clock fins on cki, fanout 2
Nbuf2p cki ckb vdd vdd pmos_lvt l=20n nfin=4 $ matches the n side
Cckb ckb vss {0.15f*wirefactor}
Ccki cki vss {0.15f*wirefactor}

* EARLY BIT, OPEN WHILE CK HIGH
* The early bit is passed from storage node to storage node, clocked CMOS style, so that
* clock skew between cki and ckb cannot race a bit through two latches.
Nfall_dn fall_n d vss vss nmos_lvt l=20n nfin=2 $ data device, 2 fins for the next latch and keeper
Nfall_cn fall cki fall_n vss nmos_lvt l=20n nfin=2 $ clock device next to the output, same size as data
Nfall_cp fall ckb fall_p vdd pmos_lvt l=20n nfin=2 $ clock device next to the output
Nfall_dp fall_p d vdd vdd pmos_lvt l=20n nfin=2 $ data device, mirrors the n stack
Nfall_in fall_b fall vss vss nmos_lvt l=20n nfin=1 $ keeper inverter, one fin is enough
Nfall_ip fall_b fall vdd vdd pmos_lvt l=20n nfin=1 $ keeper inverter
Nfall_kn1 fall_kn fall_b vss vss nmos_lvt l=20n nfin=1 $ keeper is off while open, minimum size
Nfall_kn2 fall ckb fall_kn vss nmos_lvt l=20n nfin=1 $ keeper clock device
Nfall_kp2 fall cki fall_kp vdd pmos_lvt l=20n nfin=1 $ keeper clock device
Nfall_kp1 fall_kp fall_b vdd vdd pmos_lvt l=20n nfin=1 $ keeper is off while open, minimum size
Cfall fall vss {0.15f*wirefactor}
Cfall_b fall_b vss {0.15f*wirefactor}
Cfall_n fall_n vss {0.15f*wirefactor}
Cfall_p fall_p vss {0.15f*wirefactor}
Cfall_kn fall_kn vss {0.15f*wirefactor}
Cfall_kp fall_kp vss {0.15f*wirefactor}

* EARLY BIT, OPEN WHILE CK LOW
Nlow0_dn low0_n fall vss vss nmos_lvt l=20n nfin=2 $ data device, 2 fins as in every input stack
Nlow0_cn low0 ckb low0_n vss nmos_lvt l=20n nfin=2 $ clock device next to the output
Nlow0_cp low0 cki low0_p vdd pmos_lvt l=20n nfin=2 $ clock device next to the output
Nlow0_dp low0_p fall vdd vdd pmos_lvt l=20n nfin=2 $ data device, mirrors the n stack
Nlow0_in low0_b low0 vss vss nmos_lvt l=20n nfin=1 $ keeper inverter
Nlow0_ip low0_b low0 vdd vdd pmos_lvt l=20n nfin=1 $ keeper inverter
Nlow0_kn1 low0_kn low0_b vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum size
Nlow0_kn2 low0 cki low0_kn vss nmos_lvt l=20n nfin=1 $ keeper clock device
Nlow0_kp2 low0 ckb low0_kp vdd pmos_lvt l=20n nfin=1 $ keeper clock device
Nlow0_kp1 low0_kp low0_b vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum size
Clow0 low0 vss {0.15f*wirefactor}
Clow0_b low0_b vss {0.15f*wirefactor}
Clow0_n low0_n vss {0.15f*wirefactor}
Clow0_p low0_p vss {0.15f*wirefactor}
Clow0_kn low0_kn vss {0.15f*wirefactor}
Clow0_kp low0_kp vss {0.15f*wirefactor}

* LATE BIT, OPEN WHILE CK LOW
Nlow1_dn low1_n d vss vss nmos_lvt l=20n nfin=2 $ data device, same as the early bit for equal setup
Nlow1_cn low1 ckb low1_n vss nmos_lvt l=20n nfin=2 $ clock device next to the output
Nlow1_cp low1 cki low1_p vdd pmos_lvt l=20n nfin=2 $ clock device next to the output
Nlow1_dp low1_p d vdd vdd pmos_lvt l=20n nfin=2 $ data device, mirrors the n stack
Nlow1_in low1_b low1 vss vss nmos_lvt l=20n nfin=2 $ keeper inverter also drives the output latch
Nlow1_ip low1_b low1 vdd vdd pmos_lvt l=20n nfin=2 $ keeper inverter also drives the output latch
Nlow1_kn1 low1_kn low1_b vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum size
Nlow1_kn2 low1 cki low1_kn vss nmos_lvt l=20n nfin=1 $ keeper clock device
Nlow1_kp2 low1 ckb low1_kp vdd pmos_lvt l=20n nfin=1 $ keeper clock device
Nlow1_kp1 low1_kp low1_b vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum size
Clow1 low1 vss {0.15f*wirefactor}
Clow1_b low1_b vss {0.15f*wirefactor}
Clow1_n low1_n vss {0.15f*wirefactor}
Clow1_p low1_p vss {0.15f*wirefactor}
Clow1_kn low1_kn vss {0.15f*wirefactor}
Clow1_kp low1_kp vss {0.15f*wirefactor}

* OUTPUT LATCHES, OPEN WHILE CK HIGH
Nhigh0_dn high0_n low0 vss vss nmos_lvt l=20n nfin=2 $ data device
Nhigh0_cn high0 cki high0_n vss nmos_lvt l=20n nfin=2 $ clock device next to the output
Nhigh0_cp high0 ckb high0_p vdd pmos_lvt l=20n nfin=2 $ clock device next to the output
Nhigh0_dp high0_p low0 vdd vdd pmos_lvt l=20n nfin=2 $ data device, mirrors the n stack
Nhigh0_in high0_b high0 vss vss nmos_lvt l=20n nfin=1 $ keeper inverter
Nhigh0_ip high0_b high0 vdd vdd pmos_lvt l=20n nfin=1 $ keeper inverter
Nhigh0_kn1 high0_kn high0_b vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum size
Nhigh0_kn2 high0 ckb high0_kn vss nmos_lvt l=20n nfin=1 $ keeper clock device
Nhigh0_kp2 high0 cki high0_kp vdd pmos_lvt l=20n nfin=1 $ keeper clock device
Nhigh0_kp1 high0_kp high0_b vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum size
Chigh0 high0 vss {0.15f*wirefactor}
Chigh0_b high0_b vss {0.15f*wirefactor}
Chigh0_n high0_n vss {0.15f*wirefactor}
Chigh0_p high0_p vss {0.15f*wirefactor}
Chigh0_kn high0_kn vss {0.15f*wirefactor}
Chigh0_kp high0_kp vss {0.15f*wirefactor}

Nhigh1_dn high1_n low1_b vss vss nmos_lvt l=20n nfin=2 $ data device
Nhigh1_cn high1 cki high1_n vss nmos_lvt l=20n nfin=2 $ clock device next to the output
Nhigh1_cp high1 ckb high1_p vdd pmos_lvt l=20n nfin=2 $ clock device next to the output
Nhigh1_dp high1_p low1_b vdd vdd pmos_lvt l=20n nfin=2 $ data device, mirrors the n stack
Nhigh1_in high1_b high1 vss vss nmos_lvt l=20n nfin=1 $ keeper inverter
Nhigh1_ip high1_b high1 vdd vdd pmos_lvt l=20n nfin=1 $ keeper inverter
Nhigh1_kn1 high1_kn high1_b vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum size
Nhigh1_kn2 high1 ckb high1_kn vss nmos_lvt l=20n nfin=1 $ keeper clock device
Nhigh1_kp2 high1 cki high1_kp vdd pmos_lvt l=20n nfin=1 $ keeper clock device
Nhigh1_kp1 high1_kp high1_b vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum size
Chigh1 high1 vss {0.15f*wirefactor}
Chigh1_b high1_b vss {0.15f*wirefactor}
Chigh1_n high1_n vss {0.15f*wirefactor}
Chigh1_p high1_p vss {0.15f*wirefactor}
Chigh1_kn high1_kn vss {0.15f*wirefactor}
Chigh1_kp high1_kp vss {0.15f*wirefactor}

* OUTPUT DRIVERS
Nout0n q0 high0 vss vss nmos_lvt l=20n nfin=3 $ next stage input is 8 fins plus wire, fanout 3
Nout0p q0 high0 vdd vdd pmos_lvt l=20n nfin=3 $ matches the n side
Nout1n q1 high1 vss vss nmos_lvt l=20n nfin=3 $ same as q0 so both outputs move together
Nout1p q1 high1 vdd vdd pmos_lvt l=20n nfin=3 $ matches the n side
Cq0 q0 vss {0.15f*wirefactor}
Cq1 q1 vss {0.15f*wirefactor}

.ends demux_stage
