.subckt slicer inp inn clk outp outn trim5 trim4 trim3 trim2 trim1 trim0 thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0 nbias vdd vss

* INPUT PAIR AND TAIL
Ninp dip inp tail vss nmos_lvt l=20n nfin=8 $ about 0.6 fF per input, 0.4 mS while integrating
Ninn din inn tail vss nmos_lvt l=20n nfin=8 $ matches Ninp
Ntail tail clk vss vss nmos_lvt l=20n nfin=16 $ pair current with a small drop

* REGENERATION
Nlatn outn outp dip vss nmos_lvt l=20n nfin=4 $ half the pair, keeps outputs light
Nlatp outp outn din vss nmos_lvt l=20n nfin=4 $ matches Nlatn
Nlpn outn outp vdd vdd pmos_lvt l=20n nfin=2 $ holds the high output
Nlpp outp outn vdd vdd pmos_lvt l=20n nfin=2 $ matches Nlpn

* PRECHARGE
Nprn outn clk vdd vdd pmos_lvt l=20n nfin=2 $ restores the output in half a period
Nprp outp clk vdd vdd pmos_lvt l=20n nfin=2 $ matches Nprn
Nprdp dip clk vdd vdd pmos_lvt l=20n nfin=3 $ also carries a fifth of the DAC current
Nprdn din clk vdd vdd pmos_lvt l=20n nfin=3 $ matches Nprdp

* TRIM DAC BIAS, 1.67 UA PER FIN
Nbref pbias nbias vss vss nmos_lvt l=20n nfin=1 $ 10 uA reference
Nbpd pbias pbias vdd vdd pmos_lvt l=20n nfin=2 $ mirror input
Nbpm nloc pbias vdd vdd pmos_lvt l=20n nfin=2 $ 10 uA into the unit diode
Nbdio nloc nloc vss vss nmos_lvt l=20n nfin=6 $ six fins share 10 uA
Cnloc nloc vss {20f*cfactor}

* THR DAC BIAS, 1.4 UA PER FIN AT TYPICAL
* The thr units are biased from a resistor to vdd, not from the bias block. The
* bias block's current rises with temperature while the clocked pair is
* strongest at ff_0p735v_m40c, so full scale ran from 217 mV there to beyond the
* input range at ss_0p665v_125c. The resistor gives 1.7 uA a fin at
* ff_0p735v_m40c and 1.2 uA at ss_0p665v_125c.
Rthr vdd nthr {39k*rfactor} $ 11 uA at typical, code 127 at 270 mV
Nbdt nthr nthr vss vss nmos_lvt l=20n nfin=8 $ eight fins share 11 uA
Cnthr nthr vss {20f*cfactor} $ matches Cnloc

* SIGN DECODE
* The sign bit picks which side's arrays get the unit bias on their gates.
* Both sides keep the same bits switched, so the integrating nodes see equal
* capacitance at every code.
Nthin thr7b thr7 vss vss nmos_lvt l=20n nfin=1 $ static level, minimum size
Nthip thr7b thr7 vdd vdd pmos_lvt l=20n nfin=1 $ static level, minimum size
Nthbnn nthr thr7b thbn vss nmos_lvt l=20n nfin=1 $ static, gate node only
Nthbnp nthr thr7 thbn vdd pmos_lvt l=20n nfin=1 $ static, gate node only
Nthbnz thbn thr7 vss vss nmos_lvt l=20n nfin=1 $ turns the din array off
Nthbpn nthr thr7 thbp vss nmos_lvt l=20n nfin=1 $ static, gate node only
Nthbpp nthr thr7b thbp vdd pmos_lvt l=20n nfin=1 $ static, gate node only
Nthbpz thbp thr7b vss vss nmos_lvt l=20n nfin=1 $ turns the dip array off
Ntrin trim5b trim5 vss vss nmos_lvt l=20n nfin=1 $ static level, minimum size
Ntrip trim5b trim5 vdd vdd pmos_lvt l=20n nfin=1 $ static level, minimum size
Ntrbnn nloc trim5b trbn vss nmos_lvt l=20n nfin=1 $ static, gate node only
Ntrbnp nloc trim5 trbn vdd pmos_lvt l=20n nfin=1 $ static, gate node only
Ntrbnz trbn trim5 vss vss nmos_lvt l=20n nfin=1 $ turns the din array off
Ntrbpn nloc trim5 trbp vss nmos_lvt l=20n nfin=1 $ static, gate node only
Ntrbpp nloc trim5b trbp vdd pmos_lvt l=20n nfin=1 $ static, gate node only
Ntrbpz trbp trim5b vss vss nmos_lvt l=20n nfin=1 $ turns the dip array off

* The array drains fall with the integrating nodes after every decision, and
* the decoupling keeps that kick off the array gates.
Cthbn thbn vss {20f*cfactor}
Cthbp thbp vss {20f*cfactor}
Ctrbn trbn vss {10f*cfactor}
Ctrbp trbp vss {10f*cfactor}

* DAC STEERING
* The arrays conduct all the time. While clk is low most of their current is
* dumped to vdd, so the integrating nodes still precharge. Sources that start
* at every clock edge deliver a switching charge far larger than one step.
Nckn clkl clk vss vss nmos_lvt l=20n nfin=4 $ fast fall of clkl at the clk edge
Nckp clkl clk vdd vdd pmos_lvt l=20n nfin=3 $ drives 32 fins of dump gate
Nstn din vdd tn vss nmos_lvt l=20n nfin=4 $ cascode, a fifth of the dump
Nstp dip vdd tp vss nmos_lvt l=20n nfin=4 $ matches Nstn
Ndmn vdd clkl tn vss nmos_lvt l=20n nfin=16 $ takes four fifths while clk is low
Ndmp vdd clkl tp vss nmos_lvt l=20n nfin=16 $ matches Ndmn

* THRESHOLD DAC, DIN SIDE
Nthn0 tn thr0 thn0 vss nmos_lvt l=20n nfin=1 $ 1.4 uA
Nthn0a thn0 thbn vss vss nmos_lvt l=20n nfin=1 $ one unit
Nthn1 tn thr1 thn1 vss nmos_lvt l=20n nfin=1 $ 2.8 uA
Nthn1a thn1 thbn vss vss nmos_lvt l=20n nfin=2 $ two units
Nthn2 tn thr2 thn2 vss nmos_lvt l=20n nfin=1 $ 5.5 uA
Nthn2a thn2 thbn vss vss nmos_lvt l=20n nfin=4 $ four units
Nthn3 tn thr3 thn3 vss nmos_lvt l=20n nfin=1 $ 11 uA
Nthn3a thn3 thbn vss vss nmos_lvt l=20n nfin=8 $ eight units
Nthn4 tn thr4 thn4 vss nmos_lvt l=20n nfin=1 $ 22 uA
Nthn4a thn4 thbn vss vss nmos_lvt l=20n nfin=16 $ 16 units
Nthn5 tn thr5 thn5 vss nmos_lvt l=20n nfin=2 $ 44 uA
Nthn5a thn5 thbn vss vss nmos_lvt l=20n nfin=32 $ 32 units
Nthn6 tn thr6 thn6 vss nmos_lvt l=20n nfin=4 $ 88 uA
Nthn6a thn6 thbn vss vss nmos_lvt l=20n nfin=64 $ 64 units

* THRESHOLD DAC, DIP SIDE
Nthp0 tp thr0 thp0 vss nmos_lvt l=20n nfin=1 $ 1.4 uA
Nthp0a thp0 thbp vss vss nmos_lvt l=20n nfin=1 $ one unit
Nthp1 tp thr1 thp1 vss nmos_lvt l=20n nfin=1 $ 2.8 uA
Nthp1a thp1 thbp vss vss nmos_lvt l=20n nfin=2 $ two units
Nthp2 tp thr2 thp2 vss nmos_lvt l=20n nfin=1 $ 5.5 uA
Nthp2a thp2 thbp vss vss nmos_lvt l=20n nfin=4 $ four units
Nthp3 tp thr3 thp3 vss nmos_lvt l=20n nfin=1 $ 11 uA
Nthp3a thp3 thbp vss vss nmos_lvt l=20n nfin=8 $ eight units
Nthp4 tp thr4 thp4 vss nmos_lvt l=20n nfin=1 $ 22 uA
Nthp4a thp4 thbp vss vss nmos_lvt l=20n nfin=16 $ 16 units
Nthp5 tp thr5 thp5 vss nmos_lvt l=20n nfin=2 $ 44 uA
Nthp5a thp5 thbp vss vss nmos_lvt l=20n nfin=32 $ 32 units
Nthp6 tp thr6 thp6 vss nmos_lvt l=20n nfin=4 $ 88 uA
Nthp6a thp6 thbp vss vss nmos_lvt l=20n nfin=64 $ 64 units

* TRIM DAC, DIN SIDE
Ntrn0 tn trim0 trn0 vss nmos_lvt l=20n nfin=1 $ 1.7 uA
Ntrn0a trn0 trbn vss vss nmos_lvt l=20n nfin=1 $ one unit
Ntrn1 tn trim1 trn1 vss nmos_lvt l=20n nfin=1 $ 3.3 uA
Ntrn1a trn1 trbn vss vss nmos_lvt l=20n nfin=2 $ two units
Ntrn2 tn trim2 trn2 vss nmos_lvt l=20n nfin=1 $ 6.7 uA
Ntrn2a trn2 trbn vss vss nmos_lvt l=20n nfin=4 $ four units
Ntrn3 tn trim3 trn3 vss nmos_lvt l=20n nfin=1 $ 13 uA
Ntrn3a trn3 trbn vss vss nmos_lvt l=20n nfin=8 $ eight units
Ntrn4 tn trim4 trn4 vss nmos_lvt l=20n nfin=1 $ 27 uA
Ntrn4a trn4 trbn vss vss nmos_lvt l=20n nfin=16 $ 16 units

* TRIM DAC, DIP SIDE
Ntrp0 tp trim0 trp0 vss nmos_lvt l=20n nfin=1 $ 1.7 uA
Ntrp0a trp0 trbp vss vss nmos_lvt l=20n nfin=1 $ one unit
Ntrp1 tp trim1 trp1 vss nmos_lvt l=20n nfin=1 $ 3.3 uA
Ntrp1a trp1 trbp vss vss nmos_lvt l=20n nfin=2 $ two units
Ntrp2 tp trim2 trp2 vss nmos_lvt l=20n nfin=1 $ 6.7 uA
Ntrp2a trp2 trbp vss vss nmos_lvt l=20n nfin=4 $ four units
Ntrp3 tp trim3 trp3 vss nmos_lvt l=20n nfin=1 $ 13 uA
Ntrp3a trp3 trbp vss vss nmos_lvt l=20n nfin=8 $ eight units
Ntrp4 tp trim4 trp4 vss nmos_lvt l=20n nfin=1 $ 27 uA
Ntrp4a trp4 trbp vss vss nmos_lvt l=20n nfin=16 $ 16 units

* WIRE LOAD
Cw1 outp vss {0.15f*wirefactor}
Cw2 outn vss {0.15f*wirefactor}
Cw3 dip vss {0.15f*wirefactor}
Cw4 din vss {0.15f*wirefactor}
Cw5 tail vss {0.15f*wirefactor}
Cw6 tn vss {0.15f*wirefactor}
Cw7 tp vss {0.15f*wirefactor}
Cw8 clkl vss {0.15f*wirefactor}
Cw9 pbias vss {0.15f*wirefactor}
Cw10 nloc vss {0.15f*wirefactor}
Cw41 nthr vss {0.15f*wirefactor}
Cw11 thr7b vss {0.15f*wirefactor}
Cw12 trim5b vss {0.15f*wirefactor}
Cw13 thbn vss {0.15f*wirefactor}
Cw14 thbp vss {0.15f*wirefactor}
Cw15 trbn vss {0.15f*wirefactor}
Cw16 trbp vss {0.15f*wirefactor}
Cw17 thn0 vss {0.15f*wirefactor}
Cw18 thn1 vss {0.15f*wirefactor}
Cw19 thn2 vss {0.15f*wirefactor}
Cw20 thn3 vss {0.15f*wirefactor}
Cw21 thn4 vss {0.15f*wirefactor}
Cw22 thn5 vss {0.15f*wirefactor}
Cw23 thn6 vss {0.15f*wirefactor}
Cw24 thp0 vss {0.15f*wirefactor}
Cw25 thp1 vss {0.15f*wirefactor}
Cw26 thp2 vss {0.15f*wirefactor}
Cw27 thp3 vss {0.15f*wirefactor}
Cw28 thp4 vss {0.15f*wirefactor}
Cw29 thp5 vss {0.15f*wirefactor}
Cw30 thp6 vss {0.15f*wirefactor}
Cw31 trn0 vss {0.15f*wirefactor}
Cw32 trn1 vss {0.15f*wirefactor}
Cw33 trn2 vss {0.15f*wirefactor}
Cw34 trn3 vss {0.15f*wirefactor}
Cw35 trn4 vss {0.15f*wirefactor}
Cw36 trp0 vss {0.15f*wirefactor}
Cw37 trp1 vss {0.15f*wirefactor}
Cw38 trp2 vss {0.15f*wirefactor}
Cw39 trp3 vss {0.15f*wirefactor}
Cw40 trp4 vss {0.15f*wirefactor}
.ends slicer
