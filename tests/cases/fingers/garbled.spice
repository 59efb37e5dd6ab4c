* fingers: a device line that lost its bulk net, as a cut-off copy leaves it
.subckt cell in out vdd vss
X0 out in vdd vdd sg13_lv_pmos ad=0.294p pd=2.18u as=0.294p ps=2.18u w=0.6u l=0.13u pre_layout=0
X1 out in vdd sg13_lv_pmos ad=0.294p pd=2.18u as=0.294p ps=2.18u w=0.6u l=0.13u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
.ends cell
