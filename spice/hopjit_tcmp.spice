* hopjit timing comparator

.subckt hopjit_tcmp clkr clks q vddc vss
* split tail, one per leaf
* Small on purpose, because the tails' threshold mismatch over the leaf slope sets most of the time offset.
* Minimum length discharges the outputs sooner than 0.3/0.26 um. The width centres the sigma between
* ff, -40 C, 1.32 V and ss, 85 C, 1.08 V, where 0.5 um left 3.25 ps and 0.4 um 11.2 ps (200 samples).
xtailr tailr clkr vss vss sg13_lv_nmos w=0.45u l=0.13u
xtails tails clks vss vss sg13_lv_nmos w=0.45u l=0.13u

* cross-coupled latch
* The latch nMOS mismatch spreads over the corners more than the tails' (3.4 against 2.7 times from
* ff, -40 C, 1.32 V to ss, 85 C, 1.08 V), so they have about twice the area of the tails.
xlatnr outr outs tailr vss sg13_lv_nmos w=0.56u l=0.26u
xlatns outs outr tails vss sg13_lv_nmos w=0.56u l=0.26u
xlatpr outr outs vddc vddc sg13_lv_pmos w=0.6u l=0.13u
xlatps outs outr vddc vddc sg13_lv_pmos w=0.6u l=0.13u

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
xnorsp1 pstate reset vddc vddc sg13_lv_pmos w=0.6u l=0.13u
xnorsp2 state stateb pstate vddc sg13_lv_pmos w=0.6u l=0.13u
xnorsn1 state reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xnorsn2 state stateb vss vss sg13_lv_nmos w=0.3u l=0.13u
xnorbp1 pstateb set vddc vddc sg13_lv_pmos w=0.6u l=0.13u
xnorbp2 stateb state pstateb vddc sg13_lv_pmos w=0.6u l=0.13u
xnorbn1 stateb set vss vss sg13_lv_nmos w=0.3u l=0.13u
xnorbn2 stateb state vss vss sg13_lv_nmos w=0.3u l=0.13u

* q driver, one finger in each half
* On the latch itself, q's 33 fF of route and capture pin took 1.4 ns to rise through the series pMOS.
* One instance of both halves, because its mismatch does not matter
xoutp q stateb vddc vddc sg13_lv_pmos w=1.2u l=0.13u ng=2
xoutn q stateb vss vss sg13_lv_nmos w=1.12u l=0.13u ng=2
.ends
