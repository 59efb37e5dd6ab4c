* hopjit leaf buffer

.subckt hopjit_leaf in out vdda vss
* A long pMOS sets the rise into the comparator from its own current rather than the tree's edge.
* Both devices are four times the area of a 0.15/0.24 pMOS, because the leaf buffers' own delay
* mismatch adds to the comparator's offset and dominated it at ss_cold.
xmp out in vdda vdda sg13_lv_pmos w=0.6u l=0.48u
xmn out in vss vss sg13_lv_nmos w=0.3u l=0.26u
.ends
