* hopjit timing comparator

.subckt hopjit_tcmp clkr clks q vddc vss
* split tail, one per leaf
* Small on purpose, because the tails' threshold mismatch over the leaf slope sets most of the time offset.
* Drawn, the comparator's wiring doubles the sigma of minimum tails, so they are twice the length.
xtailr tailr clkr vss vss sg13_lv_nmos w=0.3u l=0.26u
xtails tails clks vss vss sg13_lv_nmos w=0.3u l=0.26u

* cross-coupled latch
* The drawn outputs carry about 4 fF of wire, over which the latch nMOS mismatch becomes a large
* time offset, so they are twice the length too.
xlatnr outr outs tailr vss sg13_lv_nmos w=0.3u l=0.26u
xlatns outs outr tails vss sg13_lv_nmos w=0.3u l=0.26u
xlatpr outr outs vddc vddc sg13_lv_pmos w=0.3u l=0.13u
xlatps outs outr vddc vddc sg13_lv_pmos w=0.3u l=0.13u

* precharge only while both leaves are low
* The stacks are mirrored so that each leaf drives one top and one bottom gate.
* At 0.3 um a series pair recharges its output well within the low half-cycle.
xprer1 midr clkr vddc vddc sg13_lv_pmos w=0.3u l=0.13u
xprer2 outr clks midr vddc sg13_lv_pmos w=0.3u l=0.13u
xpres1 mids clks vddc vddc sg13_lv_pmos w=0.3u l=0.13u
xpres2 outs clkr mids vddc sg13_lv_pmos w=0.3u l=0.13u

* matched inverters
* A weak pMOS puts the threshold low, to keep the losing side's common-mode dip away from the latch.
* They also hide the latch's input capacitance, which depends on its state, from the outputs.
xinvpr set outr vddc vddc sg13_lv_pmos w=0.15u l=0.13u
xinvnr set outr vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvps reset outs vddc vddc sg13_lv_pmos w=0.15u l=0.13u
xinvns reset outs vss vss sg13_lv_nmos w=0.3u l=0.13u

* NOR set-reset latch
* series pMOS at twice the nMOS width for a balanced q edge into the capture pin
xnorqp1 nq1 reset vddc vddc sg13_lv_pmos w=0.6u l=0.13u
xnorqp2 q qb nq1 vddc sg13_lv_pmos w=0.6u l=0.13u
xnorqn1 q reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xnorqn2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xnorbp1 nb1 set vddc vddc sg13_lv_pmos w=0.6u l=0.13u
xnorbp2 qb q nb1 vddc sg13_lv_pmos w=0.6u l=0.13u
xnorbn1 qb set vss vss sg13_lv_nmos w=0.3u l=0.13u
xnorbn2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
