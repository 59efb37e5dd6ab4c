* hopjit clock receiver

.subckt hopjit_rx in out vdda vss
* first stage, small to keep the pin under 10 fF
xmp1 n1 in vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmn1 n1 in vss vss sg13_lv_nmos w=0.3u l=0.13u

* taper about 2.6x a stage
xmp2 n2 n1 vdda vdda sg13_lv_pmos w=1.6u l=0.13u
xmn2 n2 n1 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmp3 n3 n2 vdda vdda sg13_lv_pmos w=4u l=0.13u
xmn3 n3 n2 vss vss sg13_lv_nmos w=2u l=0.13u

* output stage, sized for a 60 ps edge into about 30 fF at ss_cold
xmp4 out n3 vdda vdda sg13_lv_pmos w=10u l=0.13u ng=4
xmn4 out n3 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
.ends
