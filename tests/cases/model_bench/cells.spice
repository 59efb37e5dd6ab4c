* Comparator and leaf buffer in the form of Magic's extraction, for the device lookup of the noise bench
.subckt hopjit_leaf in out vdda vss
X0 out in vss vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.26u pre_layout=0
X1 out in vdda vdda sg13_lv_pmos ad=0.294p pd=2.18u as=0.294p ps=2.18u w=0.6u l=0.48u pre_layout=0
.ends

.subckt hopjit_tcmp clkr clks q vddc vss
X0 set outr vddc vddc sg13_lv_pmos ad=0.1185p pd=1.58u as=0.1185p ps=1.58u w=0.15u l=0.13u pre_layout=0
X1 tailr clkr vss vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.26u pre_layout=0
X2 tails clks vss vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.26u pre_layout=0
X3 outr outs vddc vddc sg13_lv_pmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
X4 vddc outr outs vddc sg13_lv_pmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
X5 outr outs tailr vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.26u pre_layout=0
X6 tails outr outs vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.26u pre_layout=0
X7 set outr vss vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
Cw0 clkr outs 5.419e-17
Cw1 midr outr 6.0751e-16
.ends
