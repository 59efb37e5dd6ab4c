* fingers: split fingers, a swapped finger, shorted dummies, as Magic writes them
.subckt cell in out mid vdd vss
X0 out in vdd vdd sg13_lv_pmos ad=0.838p pd=6.46u as=0.888p ps=6.56u w=1.8u l=0.13u ng=3 pre_layout=0
Cfingers0 in out 1.2e-16
Cfingers1 in vdd 1.2e-16
X2 out in vss vss sg13_lv_nmos ad=0.294p pd=3.16u as=0.147p ps=1.58u w=0.6u l=0.13u ng=2 pre_layout=0
Cfingers2 in out 6e-17
Cfingers3 in vss 6e-17
X5 out in vss vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.26u pre_layout=0
Cfingers4 vdd vss 3.669e-16
X7 vss out mid vss sg13_lv_nmos ad=0 pd=0 as=0.1p ps=1.2u w=0.3u l=0.13u pre_layout=0
X8 in out vdd vdd sg13_lv_pmos ad=0.294p pd=2.18u as=0.294p ps=2.18u w=0.6u l=0.13u pre_layout=0
Xbuf out mid vdd vss hopjit_leaf
C0 out vss 1.5f
.ends cell
