Population counter through d_cosim

.param vdd=1.2
.csparam vdd={vdd}

* Clock and reset
* Reset again at 127 ns, between captures, to show that the clear is asynchronous.
vclk clk_cnt_a 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
vrst rst_n_a 0 PWL(0 0 12n 0 12.05n {vdd} 127n {vdd} 127.05n 0 131n 0 131.05n {vdd})

* Decision groups of 32, 16, 8, 4, 2 and 1 bits
* Apply counts 63 0 63 32 31 1 45 17 62 5 40 22 50 9, one a cycle from 11 ns.
vgroup5 group5 0 PWL(0 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 31n 0 31.05n {vdd} 51n {vdd}
+ 51.05n 0 71n 0 71.05n {vdd} 81n {vdd} 81.05n 0 91n 0 91.05n {vdd} 101n {vdd} 101.05n 0
+ 111n 0 111.05n {vdd} 121n {vdd} 121.05n 0 131n 0 131.05n {vdd} 141n {vdd} 141.05n 0)
vgroup4 group4 0 PWL(0 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 31n 0 31.05n {vdd} 41n {vdd}
+ 41.05n 0 51n 0 51.05n {vdd} 61n {vdd} 61.05n 0 81n 0 81.05n {vdd} 101n {vdd} 101.05n 0
+ 121n 0 121.05n {vdd} 141n {vdd} 141.05n 0)
vgroup3 group3 0 PWL(0 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 31n 0 31.05n {vdd} 41n {vdd}
+ 41.05n 0 51n 0 51.05n {vdd} 61n {vdd} 61.05n 0 71n 0 71.05n {vdd} 81n {vdd} 81.05n 0 91n 0
+ 91.05n {vdd} 101n {vdd} 101.05n 0 111n 0 111.05n {vdd} 121n {vdd} 121.05n 0 141n 0
+ 141.05n {vdd})
vgroup2 group2 0 PWL(0 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 31n 0 31.05n {vdd} 41n {vdd}
+ 41.05n 0 51n 0 51.05n {vdd} 61n {vdd} 61.05n 0 71n 0 71.05n {vdd} 81n {vdd} 81.05n 0 91n 0
+ 91.05n {vdd} 111n {vdd} 111.05n 0 121n 0 121.05n {vdd} 131n {vdd} 131.05n 0)
vgroup1 group1 0 PWL(0 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 31n 0 31.05n {vdd} 41n {vdd}
+ 41.05n 0 51n 0 51.05n {vdd} 61n {vdd} 61.05n 0 91n 0 91.05n {vdd} 101n {vdd} 101.05n 0
+ 121n 0 121.05n {vdd} 141n {vdd} 141.05n 0)
vgroup0 group0 0 PWL(0 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 31n 0 31.05n {vdd} 41n {vdd}
+ 41.05n 0 51n 0 51.05n {vdd} 91n {vdd} 91.05n 0 101n 0 101.05n {vdd} 111n {vdd} 111.05n 0
+ 141n 0 141.05n {vdd})

* Bridge into the logic
actl [clk_cnt_a rst_n_a] [clk_cnt rst_n] bridge_in
aq [group5 group5 group5 group5 group5 group5 group5 group5 group5 group5 group5
+ group5 group5 group5 group5 group5 group5 group5 group5 group5 group5 group5
+ group5 group5 group5 group5 group5 group5 group5 group5 group5 group5 group4
+ group4 group4 group4 group4 group4 group4 group4 group4 group4 group4 group4
+ group4 group4 group4 group4 group3 group3 group3 group3 group3 group3 group3
+ group3 group2 group2 group2 group2 group1 group1 group0]
+ [q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43
+ q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23
+ q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Counter
acounter [clk_cnt rst_n q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28
+ q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7
+ q6 q5 q4 q3 q2 q1 q0]
+ [code5 code4 code3 code2 code1 code0] hopjit_counter
.model hopjit_counter d_cosim simulation="ivlng" sim_args=["build/rtl/hopjit_popcount.vvp"]
+ delay=10p

* Bridge out of the logic
acode [code5 code4 code3 code2 code1 code0] [c5 c4 c3 c2 c1 c0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

.control
set num_threads=1
tran 10p 160n
let code = (32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / vdd
* Sum each bit's distance from its nearer rail, which is vdd/2 for an unknown bit.
let half = vdd / 2
let off_rail = 6*half - abs(v(c5)-half) - abs(v(c4)-half) - abs(v(c3)-half)
+ - abs(v(c2)-half) - abs(v(c1)-half) - abs(v(c0)-half)
meas tran early_c00 find code at=2.5n
meas tran late_c00 find code at=9n
meas tran off_rail_c00 find off_rail at=9n
meas tran early_c01 find code at=12.5n
meas tran late_c01 find code at=19n
meas tran off_rail_c01 find off_rail at=19n
meas tran early_c02 find code at=22.5n
meas tran late_c02 find code at=29n
meas tran off_rail_c02 find off_rail at=29n
meas tran early_c03 find code at=32.5n
meas tran late_c03 find code at=39n
meas tran off_rail_c03 find off_rail at=39n
meas tran early_c04 find code at=42.5n
meas tran late_c04 find code at=49n
meas tran off_rail_c04 find off_rail at=49n
meas tran early_c05 find code at=52.5n
meas tran late_c05 find code at=59n
meas tran off_rail_c05 find off_rail at=59n
meas tran early_c06 find code at=62.5n
meas tran late_c06 find code at=69n
meas tran off_rail_c06 find off_rail at=69n
meas tran early_c07 find code at=72.5n
meas tran late_c07 find code at=79n
meas tran off_rail_c07 find off_rail at=79n
meas tran early_c08 find code at=82.5n
meas tran late_c08 find code at=89n
meas tran off_rail_c08 find off_rail at=89n
meas tran early_c09 find code at=92.5n
meas tran late_c09 find code at=99n
meas tran off_rail_c09 find off_rail at=99n
meas tran early_c10 find code at=102.5n
meas tran late_c10 find code at=109n
meas tran off_rail_c10 find off_rail at=109n
meas tran early_c11 find code at=112.5n
meas tran late_c11 find code at=119n
meas tran off_rail_c11 find off_rail at=119n
meas tran early_c12 find code at=122.5n
meas tran late_c12 find code at=129n
meas tran off_rail_c12 find off_rail at=129n
meas tran early_c13 find code at=132.5n
meas tran late_c13 find code at=139n
meas tran off_rail_c13 find off_rail at=139n
meas tran early_c14 find code at=142.5n
meas tran late_c14 find code at=149n
meas tran off_rail_c14 find off_rail at=149n
meas tran early_c15 find code at=152.5n
meas tran late_c15 find code at=159n
meas tran off_rail_c15 find off_rail at=159n
.endc

.end
