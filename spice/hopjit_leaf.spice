* hopjit leaf buffer

.subckt hopjit_leaf in out vdda vss
* A long, narrow pMOS sets a 100 to 120 ps rise into the comparator from its own current rather than the tree's edge.
* That keeps the offset sigma within a factor of 1.4 over the corners.
xmp out in vdda vdda sg13_lv_pmos w=0.15u l=0.24u
xmn out in vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
