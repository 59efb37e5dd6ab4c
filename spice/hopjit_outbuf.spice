* hopjit clock output buffer

.subckt hopjit_outbuf in out vdda vss
* small input, so the receiver and delay buffer see little of the outside load
xmp1 n1 in vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmn1 n1 in vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp2 out n1 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
xmn2 out n1 vss vss sg13_lv_nmos w=2u l=0.13u
.ends
