* hopjit H-tree root driver

.subckt hopjit_drv in out vdda vss
* three stages, so the tree wire carries the inverted clock
xmp1 n1 in vdda vdda sg13_lv_pmos w=1.6u l=0.13u
xmn1 n1 in vss vss sg13_lv_nmos w=0.8u l=0.13u
xmp2 n2 n1 vdda vdda sg13_lv_pmos w=5u l=0.13u ng=2
xmn2 n2 n1 vss vss sg13_lv_nmos w=2.5u l=0.13u
* about 250 fF of wire and leaf inputs behind it
xmp3 out n2 vdda vdda sg13_lv_pmos w=16u l=0.13u ng=8
xmn3 out n2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends
