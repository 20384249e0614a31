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

* NO KICKBACK BALANCE
* The drain overlap of Nsp and Nrp is left unbalanced. A 45 aF capacitor from
* each output to the opposite slicer output cancelled the mux's select step
* when it fell inside the slicer's evaluation, but the low output also moves
* with the slicer's common-mode dip every cycle, and through that capacitor
* the slicer's threshold followed its previous decision by 1 to 2 mV. The
* select decode now switches at least 6 ps before the clock's mid-rise at
* ss_0p665v_125c with doubled wires.

* WIRE LOAD
Cw1 q vss {0.15f*wirefactor}
Cw2 qb vss {0.15f*wirefactor}
Cw3 nq vss {0.15f*wirefactor}
Cw4 nqb vss {0.15f*wirefactor}
.ends sr_latch
