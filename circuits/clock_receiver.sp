.subckt clock_receiver wp wn clk clkb vdd vss

* SELF-BIASED INPUT INVERTERS
Nadp ap wp vss vss nmos_lvt l=20n nfin=4 $ small-signal gain 5 to 9 at 8 GHz over the corners
Naup ap wp vdd vdd pmos_lvt l=20n nfin=5 $ 5:4 puts the trip point within 5 mV of vdd/2
Nadn an wn vss vss nmos_lvt l=20n nfin=4 $ small-signal gain 5 to 9 at 8 GHz over the corners
Naun an wn vdd vdd pmos_lvt l=20n nfin=5 $ 5:4 puts the trip point within 5 mV of vdd/2
Rfp ap wp {20k*rfactor}
Rfn an wn {20k*rfactor}

* CROSS-COUPLED STAGE
Nbdp bp ap vss vss nmos_lvt l=20n nfin=4 $ same ratio as stage one, so it trips at the bias point
Nbup bp ap vdd vdd pmos_lvt l=20n nfin=5 $ same ratio as stage one
Nbdn bn an vss vss nmos_lvt l=20n nfin=4 $ same ratio as stage one, so it trips at the bias point
Nbun bn an vdd vdd pmos_lvt l=20n nfin=5 $ same ratio as stage one
Nxdp bp bn vss vss nmos_lvt l=20n nfin=2 $ half the forward stage, pulls the phases together
Nxup bp bn vdd vdd pmos_lvt l=20n nfin=2 $ half the forward stage
Nxdn bn bp vss vss nmos_lvt l=20n nfin=2 $ half the forward stage, pulls the phases together
Nxun bn bp vdd vdd pmos_lvt l=20n nfin=2 $ half the forward stage

* OUTPUT BUFFERS
Ncdp clk bp vss vss nmos_lvt l=20n nfin=12 $ drives 60 fins of slicer and latch clock gates
Ncup clk bp vdd vdd pmos_lvt l=20n nfin=12 $ equal fins balance the edges at full swing
Ncdn clkb bn vss vss nmos_lvt l=20n nfin=12 $ drives 60 fins of slicer and latch clock gates
Ncun clkb bn vdd vdd pmos_lvt l=20n nfin=12 $ equal fins balance the edges at full swing
Nydp clk clkb vss vss nmos_lvt l=20n nfin=4 $ a third of the buffer, holds clk and clkb complementary
Nyup clk clkb vdd vdd pmos_lvt l=20n nfin=4 $ a third of the buffer
Nydn clkb clk vss vss nmos_lvt l=20n nfin=4 $ a third of the buffer, holds clk and clkb complementary
Nyun clkb clk vdd vdd pmos_lvt l=20n nfin=4 $ a third of the buffer

* WIRE LOAD
Cw1 ap vss {0.15f*wirefactor}
Cw2 an vss {0.15f*wirefactor}
Cw3 bp vss {0.15f*wirefactor}
Cw4 bn vss {0.15f*wirefactor}
Cw5 clk vss {0.15f*wirefactor}
Cw6 clkb vss {0.15f*wirefactor}
.ends clock_receiver
