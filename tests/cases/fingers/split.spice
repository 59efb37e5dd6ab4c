* fingers: split fingers, a swapped finger, shorted dummies, as Magic writes them
.subckt cell in out mid vdd vss
X0 out in vdd vdd sg13_lv_pmos ad=0.294p pd=2.18u as=0.294p ps=2.18u w=0.6u l=0.13u pre_layout=0
X1 vdd in out vdd sg13_lv_pmos ad=0.3p pd=2.2u as=0.25p ps=2.1u w=0.6u l=0.13u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.147p pd=1.58u as=1.14144n ps=6.02254m w=0.3u l=0.26u pre_layout=0
X4 out in vss vss sg13_lv_nmos ad=0.147p pd=1.58u as=0 ps=0 w=0.3u l=0.13u pre_layout=0
X5 out in vss vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.26u pre_layout=0
X6 vdd vdd vdd vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.26u pre_layout=0
X7 mid out vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0 ps=0 w=0.3u l=0.13u pre_layout=0
X8 in out vdd vdd sg13_lv_pmos ad=0.294p pd=2.18u as=0.294p ps=2.18u w=0.6u l=0.13u
+ pre_layout=0
X9 out in vdd vdd sg13_lv_pmos ad=0.294p pd=2.18u as=0.294p ps=2.18u w=0.6u l=0.13u pre_layout=0
Xbuf out mid vdd vss hopjit_leaf
C0 out vss 1.5f
.ends cell
