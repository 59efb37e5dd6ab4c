* The cells of bench step
* hopjit_drv, extracted by Magic
.subckt hopjit_drv in out vdda vss
X0 out n2 vdda vdda sg13_lv_pmos ad=0.98p pd=4.98u as=0.98p ps=4.98u w=2u l=0.13u pre_layout=0
X1 out n2 vdda vdda sg13_lv_pmos ad=0.98p pd=4.98u as=0.98p ps=4.98u w=2u l=0.13u pre_layout=0
X2 out n2 vss vss sg13_lv_nmos ad=0.98p pd=4.98u as=0.98p ps=4.98u w=2u l=0.13u pre_layout=0
X3 out n2 vdda vdda sg13_lv_pmos ad=0.98p pd=4.98u as=0.98p ps=4.98u w=2u l=0.13u pre_layout=0
X4 out n2 vdda vdda sg13_lv_pmos ad=0.98p pd=4.98u as=0.98p ps=4.98u w=2u l=0.13u pre_layout=0
X5 n1 in vdda vdda sg13_lv_pmos ad=0.784p pd=4.18u as=0.784p ps=4.18u w=1.6u l=0.13u pre_layout=0
X6 out n2 vdda vdda sg13_lv_pmos ad=0.98p pd=4.98u as=0.98p ps=4.98u w=2u l=0.13u pre_layout=0
X7 out n2 vss vss sg13_lv_nmos ad=0.98p pd=4.98u as=0.98p ps=4.98u w=2u l=0.13u pre_layout=0
X8 out n2 vdda vdda sg13_lv_pmos ad=0.98p pd=4.98u as=0.98p ps=4.98u w=2u l=0.13u pre_layout=0
X9 out n2 vdda vdda sg13_lv_pmos ad=0.98p pd=4.98u as=0.98p ps=4.98u w=2u l=0.13u pre_layout=0
X10 n2 n1 vdda vdda sg13_lv_pmos ad=1.225p pd=5.98u as=1.225p ps=5.98u w=2.5u l=0.13u pre_layout=0
X11 out n2 vss vss sg13_lv_nmos ad=0.98p pd=4.98u as=0.98p ps=4.98u w=2u l=0.13u pre_layout=0
X12 out n2 vss vss sg13_lv_nmos ad=0.98p pd=4.98u as=0.98p ps=4.98u w=2u l=0.13u pre_layout=0
X13 n2 n1 vdda vdda sg13_lv_pmos ad=1.225p pd=5.98u as=1.225p ps=5.98u w=2.5u l=0.13u pre_layout=0
X14 n1 in vss vss sg13_lv_nmos ad=0.392p pd=2.58u as=0.392p ps=2.58u w=0.8u l=0.13u pre_layout=0
X15 n2 n1 vss vss sg13_lv_nmos ad=1.225p pd=5.98u as=1.225p ps=5.98u w=2.5u l=0.13u pre_layout=0
X16 out n2 vdda vdda sg13_lv_pmos ad=0.98p pd=4.98u as=0.98p ps=4.98u w=2u l=0.13u pre_layout=0
Cw0 in n1 2.0531e-16
Cw1 in vdda 1.1556e-16
Cw2 in vss 3.6204e-16
Cw3 n1 n2 5.0542e-16
Cw4 n1 out 8.42e-18
Cw5 n1 vdda 4.8178e-16
Cw6 n1 vss 7.9426e-16
Cw7 n2 out 2.7333e-15
Cw8 n2 vdda 1.64033e-15
Cw9 n2 vss 2.18514e-15
Cw10 out vdda 2.63589e-15
Cw11 out vss 1.71694e-15
Cw12 vdda vss 4.5357e-16
.ends hopjit_drv

* hopjit_leaf, extracted by Magic
.subckt hopjit_leaf in out vdda vss
X0 out in vdda vdda sg13_lv_pmos ad=0.294p pd=2.18u as=0.294p ps=2.18u w=0.6u l=0.48u pre_layout=0
X1 out in vss vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.26u pre_layout=0
Cw0 in out 6.691e-17
Cw1 in vdda 1.0931e-16
Cw2 in vss 4.4403e-16
Cw3 out vdda 3.725e-17
Cw4 out vss 5.1458e-16
Cw5 vdda vss 2.7312e-16
.ends hopjit_leaf

* hopjit_tcmp, extracted by Magic
.subckt hopjit_tcmp clkr clks q vddc vss
X0 set outr vddc vddc sg13_lv_pmos ad=0.1185p pd=1.58u as=0.1185p ps=1.58u w=0.15u l=0.13u pre_layout=0
X1 vddc reset nq1 vddc sg13_lv_pmos ad=0.294p pd=2.18u as=0.294p ps=2.18u w=0.6u l=0.13u pre_layout=0
X2 tailr clkr vss vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.26u pre_layout=0
X3 set outr vss vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
X4 outr outs vddc vddc sg13_lv_pmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
X5 qb q nb1 vddc sg13_lv_pmos ad=0.294p pd=2.18u as=0.294p ps=2.18u w=0.6u l=0.13u pre_layout=0
X6 vddc outr outs vddc sg13_lv_pmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
X7 qb set vss vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
X8 q qb vss vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
X9 tails outr outs vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.26u pre_layout=0
X10 midr clkr vddc vddc sg13_lv_pmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
X11 vss reset q vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
X12 vddc outs reset vddc sg13_lv_pmos ad=0.1185p pd=1.58u as=0.1185p ps=1.58u w=0.15u l=0.13u pre_layout=0
X13 midr clks outr vddc sg13_lv_pmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
X14 vss q qb vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
X15 vddc clks mids vddc sg13_lv_pmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
X16 vss outs reset vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
X17 vss clks tails vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.26u pre_layout=0
X18 nb1 set vddc vddc sg13_lv_pmos ad=0.294p pd=2.18u as=0.294p ps=2.18u w=0.6u l=0.13u pre_layout=0
X19 outr outs tailr vss sg13_lv_nmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.26u pre_layout=0
X20 outs clkr mids vddc sg13_lv_pmos ad=0.147p pd=1.58u as=0.147p ps=1.58u w=0.3u l=0.13u pre_layout=0
X21 nq1 qb q vddc sg13_lv_pmos ad=0.294p pd=2.18u as=0.294p ps=2.18u w=0.6u l=0.13u pre_layout=0
Cw0 clkr midr 1.448e-17
Cw1 clkr mids 5.773e-17
Cw2 clkr outr 2.48e-18
Cw3 clkr outs 5.419e-17
Cw4 clkr tailr 1.791e-17
Cw5 clkr vddc 1.2917e-16
Cw6 clkr vss 8.2942e-16
Cw7 clks midr 1.317e-17
Cw8 clks mids 6.434e-17
Cw9 clks outr 4.716e-17
Cw10 clks outs 3.24e-18
Cw11 clks tails 1.848e-17
Cw12 clks vddc 1.2917e-16
Cw13 clks vss 8.2839e-16
Cw14 midr mids 1.629e-16
Cw15 midr nb1 1.294e-17
Cw16 midr nq1 1.294e-17
Cw17 midr outr 6.0751e-16
Cw18 midr outs 9.198e-17
Cw19 midr q 6.9088e-16
Cw20 midr qb 2.277e-17
Cw21 midr reset 2.431e-17
Cw22 midr set 2.431e-17
Cw23 midr tailr 1.73e-18
Cw24 midr tails 2.63e-18
Cw25 midr vddc 3.3142e-16
Cw26 midr vss 4.5236e-16
Cw27 mids outr 1.0643e-16
Cw28 mids outs 6.9567e-16
Cw29 mids q 3.208e-17
Cw30 mids qb 6.6766e-16
Cw31 mids reset 2.298e-17
Cw32 mids set 2.3e-17
Cw33 mids tailr 4.328e-17
Cw34 mids tails 3.29e-17
Cw35 mids vddc 7.182e-17
Cw36 mids vss 1.06143e-15
Cw37 nb1 outr 1.01e-18
Cw38 nb1 q 5.2e-18
Cw39 nb1 qb 2.606e-17
Cw40 nb1 set 2.77e-18
Cw41 nb1 vddc 7.079e-17
Cw42 nb1 vss 1.665e-17
Cw43 nq1 q 3.699e-17
Cw44 nq1 qb 1.41e-18
Cw45 nq1 reset 2.77e-18
Cw46 nq1 vddc 7.079e-17
Cw47 nq1 vss 1.396e-17
Cw48 outr outs 7.633e-16
Cw49 outr q 6.6327e-16
Cw50 outr qb 2.292e-17
Cw51 outr reset 2.8416e-16
Cw52 outr set 4.9495e-16
Cw53 outr tailr 1.33e-17
Cw54 outr tails 6.05e-18
Cw55 outr vddc 2.7356e-16
Cw56 outr vss 9.45e-16
Cw57 outs q 2.677e-17
Cw58 outs qb 6.613e-16
Cw59 outs reset 4.9387e-16
Cw60 outs set 2.8538e-16
Cw61 outs tailr 9.06e-18
Cw62 outs tails 1.33e-17
Cw63 outs vddc 2.6526e-16
Cw64 outs vss 9.8078e-16
Cw65 q qb 2.4427e-16
Cw66 q reset 1.6045e-16
Cw67 q set 4.236e-17
Cw68 q vddc 2.0074e-16
Cw69 q vss 8.031e-16
Cw70 qb reset 3.393e-17
Cw71 qb set 5.964e-17
Cw72 qb vddc 9.22e-17
Cw73 qb vss 6.361e-16
Cw74 reset set 1.83e-18
Cw75 reset vddc 1.3018e-16
Cw76 reset vss 4.7078e-16
Cw77 set vddc 1.3018e-16
Cw78 set vss 4.8846e-16
Cw79 tailr vddc 1.568e-17
Cw80 tailr vss 2.5266e-16
Cw81 tails vddc 1.568e-17
Cw82 tails vss 2.5746e-16
Cw83 vddc vss 9.5563e-16
.ends hopjit_tcmp
