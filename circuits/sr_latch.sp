.subckt sr_latch s r q qb vdd vss

* SET SIDE
Nsp q s vdd vdd pmos_lvt l=20n nfin=4 $ first loop stage, charges the pass gates and latch input
Nfp q qb vdd vdd pmos_lvt l=20n nfin=1 $ feedback only
Nfn q qb nq vss nmos_lvt l=20n nfin=4 $ second loop stage, late input next to the output
Nsn nq s vss vss nmos_lvt l=20n nfin=3 $ holds q low against Nsp while s dips with the slicer's common mode

* RESET SIDE
Nrp qb r vdd vdd pmos_lvt l=20n nfin=4 $ matches Nsp
Nbp qb q vdd vdd pmos_lvt l=20n nfin=1 $ feedback only
Nbn qb q nqb vss nmos_lvt l=20n nfin=4 $ matches Nfn
Nrn nqb r vss vss nmos_lvt l=20n nfin=3 $ matches Nsn

* KICKBACK BALANCE
* When the mux switches to this latch, the latch input shares its charge with q
* or qb, and the step reaches the slicer output through the drain overlap of
* Nsp or Nrp while the slicer is still deciding. An equal capacitance onto the
* other slicer output makes the step common mode. Without it a 4-fin Nsp
* missed +-20 mV bits.
Ckq q r {0.045f*cfactor} $ drain overlap of Nsp, 42 to 48 aF over the corners
Ckqb qb s {0.045f*cfactor} $ matches Ckq

* WIRE LOAD
Cw1 q vss {0.15f*wirefactor}
Cw2 qb vss {0.15f*wirefactor}
Cw3 nq vss {0.15f*wirefactor}
Cw4 nqb vss {0.15f*wirefactor}
.ends sr_latch
