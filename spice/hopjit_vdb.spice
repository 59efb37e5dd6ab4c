* hopjit delay buffer

.subckt hopjit_vdb in out trim0 trim1 trim2 trim3 trim4 vbn vbp vdda vss
* starved input stage
* The pMOS equals the reference receiver's pMOS load, and the nMOS is four times its nMOS load.
* At 1.1 um the nMOS, not the starving device, set the falling ramp's current at ss and 1.08 V.
xin_p ramp in supply_p vdda sg13_lv_pmos w=2.2u l=0.13u ng=2
xin_n ramp in supply_n vss sg13_lv_nmos w=4.4u l=0.13u ng=4
* starving devices, 18 times the nMOS bias diode and 9 times the pMOS mirror
xstarve_p supply_p vbp vdda vdda sg13_lv_pmos w=72u l=0.26u ng=16
xstarve_n supply_n vbn vss vss sg13_lv_nmos w=9u l=0.26u ng=2

* restoring inverter, pMOS-heavy so the rising output leaves the falling ramp early
xout_p out ramp vdda vdda sg13_lv_pmos w=6u l=0.13u ng=4
xout_n out ramp vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* Trim loads are nMOS gates on the ramp with source and drain tied to a plate. A plate at vss
* gives the inversion capacitance, and a plate at vdda keeps the channel off and leaves only
* depletion and overlap. Units are 1 um long to keep that off-state share small.
xload0 plate0 ramp plate0 vss sg13_lv_nmos w=0.27u l=1u
xload1 plate1 ramp plate1 vss sg13_lv_nmos w=0.54u l=1u ng=2
xload2 plate2 ramp plate2 vss sg13_lv_nmos w=1.08u l=1u ng=4
xload3 plate3 ramp plate3 vss sg13_lv_nmos w=2.16u l=1u ng=8
xload4 plate4 ramp plate4 vss sg13_lv_nmos w=4.32u l=1u ng=16

* plate drivers, inverting, 0.54 um a unit so that every bit has the same RC
xplate0_p plate0 trim0 vdda vdda sg13_lv_pmos w=0.54u l=0.13u
xplate0_n plate0 trim0 vss vss sg13_lv_nmos w=0.54u l=0.13u
xplate1_p plate1 trim1 vdda vdda sg13_lv_pmos w=1.08u l=0.13u ng=2
xplate1_n plate1 trim1 vss vss sg13_lv_nmos w=1.08u l=0.13u ng=2
xplate2_p plate2 trim2 vdda vdda sg13_lv_pmos w=2.16u l=0.13u ng=4
xplate2_n plate2 trim2 vss vss sg13_lv_nmos w=2.16u l=0.13u ng=4
xplate3_p plate3 trim3 vdda vdda sg13_lv_pmos w=4.32u l=0.13u ng=8
xplate3_n plate3 trim3 vss vss sg13_lv_nmos w=4.32u l=0.13u ng=8
xplate4_p plate4 trim4 vdda vdda sg13_lv_pmos w=8.64u l=0.13u ng=16
xplate4_n plate4 trim4 vss vss sg13_lv_nmos w=8.64u l=0.13u ng=16

* bias decoupling at the starving gates, about 60 fF each
xdecouple_n vss vbn vss vss sg13_lv_nmos w=2u l=2u
xdecouple_p vdda vbp vdda vdda sg13_lv_pmos w=2u l=2u
.ends
