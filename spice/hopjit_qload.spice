* hopjit dummy decision load

.subckt hopjit_qload in out vddc vss
* about the 1.55 fF of the counter's capture pin
xmp out in vddc vddc sg13_lv_pmos w=1u l=0.13u
xmn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
