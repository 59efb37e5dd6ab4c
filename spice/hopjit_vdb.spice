* hopjit delay buffer

.subckt hopjit_vdb in out trim0 trim1 trim2 trim3 trim4 coarse0 coarse1 vbn vbp vdda vss
* starved input stage
* The pMOS equals the reference receiver's pMOS load, and the nMOS is four times its nMOS load.
* At 1.1 um the nMOS, not the starving device, set the falling ramp's current at ss and 1.08 V.
xin_p ramp in supply_p vdda sg13_lv_pmos w=2.2u l=0.13u ng=2
xin_n ramp in supply_n vss sg13_lv_nmos w=4.4u l=0.13u ng=4
* starving devices, 18 times the nMOS bias diode and 9 times the pMOS mirror
xstarve_p supply_p vbp vdda vdda sg13_lv_pmos w=72u l=0.26u ng=16
xstarve_n supply_n vbn vss vss sg13_lv_nmos w=9u l=0.26u ng=2

* restoring inverter, pMOS-heavy so the rising output leaves the falling ramp early
* It drives only the first coarse merge and the coarse0 unit, so it is faster than it was on out.
xout_p fine ramp vdda vdda sg13_lv_pmos w=6u l=0.13u ng=4
xout_n fine ramp vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* Trim loads are nMOS gates on the ramp with source and drain tied to a plate. A plate at vss
* gives the inversion capacitance, and a plate at vdda keeps the channel off and leaves only
* depletion and overlap. Units are 1 um long to keep that off-state share small.
* The unit is 0.3 um so that the fine span at ss, -40 C, 1.08 V with bcs resistors holds a coarse
* unit with room, while the largest step stays under 8 ps at ff, 85 C.
xload0 plate0 ramp plate0 vss sg13_lv_nmos w=0.3u l=1u
xload1 plate1 ramp plate1 vss sg13_lv_nmos w=0.6u l=1u ng=2
xload2 plate2 ramp plate2 vss sg13_lv_nmos w=1.2u l=1u ng=4
xload3 plate3 ramp plate3 vss sg13_lv_nmos w=2.4u l=1u ng=8
xload4 plate4 ramp plate4 vss sg13_lv_nmos w=4.8u l=1u ng=16

* plate drivers, inverting, 0.6 um a unit so that every bit has the same RC
xplate0_p plate0 trim0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xplate0_n plate0 trim0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xplate1_p plate1 trim1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=2
xplate1_n plate1 trim1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
xplate2_p plate2 trim2 vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=4
xplate2_n plate2 trim2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4
xplate3_p plate3 trim3 vdda vdda sg13_lv_pmos w=4.8u l=0.13u ng=8
xplate3_n plate3 trim3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8
xplate4_p plate4 trim4 vdda vdda sg13_lv_pmos w=9.6u l=0.13u ng=16
xplate4_n plate4 trim4 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=16

* bias decoupling at the starving gates, about 60 fF each
xdecouple_n vss vbn vss vss sg13_lv_nmos w=2u l=2u
xdecouple_p vdda vbp vdda vdda sg13_lv_pmos w=2u l=2u

* Coarse range. Each bit adds full-swing gates after the restoring inverter. A merge gate
* passes the later rising clock edge of the direct path and of its unit, and a unit that is
* off sits at the level that lets the direct path through, so it does not toggle. The falling
* edge takes the direct path at every setting, so the high phase of out is shorter by the coarse
* delay. The select changes glitch-free in the high phase, where both merge inputs agree.
* Units are sized so that one unit stays about 19 ps under the fine span at ss, -40 C, 1.08 V
* with bcs resistors, where full-swing gates are slowest against the starved stage (113 against
* 132 ps there, 47 against 131 ps at ff, -40 C, 1.32 V).

* coarse0 unit, a NOR gate and an inverter, held high while coarse0 is low
* The inverter's pMOS is 1.9 um to drive the merge's 6 um nMOS, so that the first coarse step
* matches the other two.
xgate0_pa gate0_p coarse0_b vdda vdda sg13_lv_pmos w=1.4u l=0.13u
xgate0_pb gate0 fine gate0_p vdda sg13_lv_pmos w=1.4u l=0.13u
xgate0_na gate0 coarse0_b vss vss sg13_lv_nmos w=0.8u l=0.13u
xgate0_nb gate0 fine vss vss sg13_lv_nmos w=0.8u l=0.13u
xlate0_p late0 gate0 vdda vdda sg13_lv_pmos w=1.9u l=0.13u
xlate0_n late0 gate0 vss vss sg13_lv_nmos w=0.7u l=0.13u
xselect0_p coarse0_b coarse0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xselect0_n coarse0_b coarse0 vss vss sg13_lv_nmos w=0.15u l=0.13u

* coarse0 merge, a NAND whose output falls with the later of fine and late0
* The nMOS carry the timed edge, so they are wide and the pMOS are small.
xmerge0_pa mid fine vdda vdda sg13_lv_pmos w=1.5u l=0.13u
xmerge0_pb mid late0 vdda vdda sg13_lv_pmos w=1.5u l=0.13u
xmerge0_na mid fine merge0_n vss sg13_lv_nmos w=6u l=0.13u ng=3
xmerge0_nb merge0_n late0 vss vss sg13_lv_nmos w=6u l=0.13u ng=3

* coarse1 units, a NAND gate and three inverters, held low while coarse1 is low
* The two middle inverters are wider than the coarse0 unit's so that this chain is two units.
* The direct path through the coarse1 merge is quicker than the late1 edge, which must also
* charge the inner node, so the last nMOS is 1 um to keep the second coarse step equal to the
* others.
xgate1_pa gate1 mid vdda vdda sg13_lv_pmos w=1.5u l=0.13u
xgate1_pb gate1 coarse1 vdda vdda sg13_lv_pmos w=1.5u l=0.13u
xgate1_na gate1 mid gate1_n vss sg13_lv_nmos w=1u l=0.13u
xgate1_nb gate1_n coarse1 vss vss sg13_lv_nmos w=1u l=0.13u
xlate1a_p late1a gate1 vdda vdda sg13_lv_pmos w=1.6u l=0.13u
xlate1a_n late1a gate1 vss vss sg13_lv_nmos w=0.8u l=0.13u
xlate1b_p late1b late1a vdda vdda sg13_lv_pmos w=1.6u l=0.13u
xlate1b_n late1b late1a vss vss sg13_lv_nmos w=0.8u l=0.13u
xlate1_p late1 late1b vdda vdda sg13_lv_pmos w=1.4u l=0.13u
xlate1_n late1 late1b vss vss sg13_lv_nmos w=1u l=0.13u

* coarse1 merge, a NOR whose output rises with the later fall of mid and late1
* The series pMOS drive out and its 25 fF, as the restoring inverter did, so they are 12 um each.
* mid drives the pMOS next to out, so that on the direct path late1 holds the inner node at vdda
* and the timed edge charges out alone. This takes about 25 ps off the direct path at ss, 85 C.
xmerge1_pa merge1_p late1 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=6
xmerge1_pb out mid merge1_p vdda sg13_lv_pmos w=12u l=0.13u ng=6
xmerge1_na out mid vss vss sg13_lv_nmos w=1u l=0.13u
xmerge1_nb out late1 vss vss sg13_lv_nmos w=1u l=0.13u
.ends
