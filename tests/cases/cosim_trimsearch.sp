Trim search through d_cosim

.param vdd=1.2
.csparam vdd={vdd}

* Clock and reset
vclk clk_cnt_a 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
vrst rst_n_a 0 PWL(0 0 12n 0 12.05n {vdd})

* Decision groups of 32, 16, 8, 4, 2 and 1 bits, written in by the test from the counts it replays
* GROUPS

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

* Search
asearch [clk_cnt rst_n q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28
+ q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7
+ q6 q5 q4 q3 q2 q1 q0]
+ [coarse1 coarse0 trim4 trim3 trim2 trim1 trim0 done] hopjit_search
.model hopjit_search d_cosim simulation="ivlng" sim_args=["build/rtl/hopjit_trimsearch.vvp"]
+ delay=10p

* Bridge out of the logic
aout [coarse1 coarse0 trim4 trim3 trim2 trim1 trim0 done] [k1 k0 t4 t3 t2 t1 t0 done_out] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

.control
set num_threads=1
tran 10p 140n
let trim = (16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0)) / vdd
let coarse_setting = (2*v(k1) + v(k0)) / vdd
let finished = v(done_out) / vdd
* Sum each bit's distance from its nearer rail, which is vdd/2 for an unknown bit.
let half = vdd / 2
let off_rail = 8*half - abs(v(k1)-half) - abs(v(k0)-half) - abs(v(t4)-half) - abs(v(t3)-half) - abs(v(t2)-half)
+ - abs(v(t1)-half) - abs(v(t0)-half) - abs(v(done_out)-half)
meas tran coarse_c00 find coarse_setting at=9n
meas tran trim_c00 find trim at=9n
meas tran done_c00 find finished at=9n
meas tran off_rail_c00 find off_rail at=9n
meas tran coarse_c01 find coarse_setting at=19n
meas tran trim_c01 find trim at=19n
meas tran done_c01 find finished at=19n
meas tran off_rail_c01 find off_rail at=19n
meas tran coarse_c02 find coarse_setting at=29n
meas tran trim_c02 find trim at=29n
meas tran done_c02 find finished at=29n
meas tran off_rail_c02 find off_rail at=29n
meas tran coarse_c03 find coarse_setting at=39n
meas tran trim_c03 find trim at=39n
meas tran done_c03 find finished at=39n
meas tran off_rail_c03 find off_rail at=39n
meas tran coarse_c04 find coarse_setting at=49n
meas tran trim_c04 find trim at=49n
meas tran done_c04 find finished at=49n
meas tran off_rail_c04 find off_rail at=49n
meas tran coarse_c05 find coarse_setting at=59n
meas tran trim_c05 find trim at=59n
meas tran done_c05 find finished at=59n
meas tran off_rail_c05 find off_rail at=59n
meas tran coarse_c06 find coarse_setting at=69n
meas tran trim_c06 find trim at=69n
meas tran done_c06 find finished at=69n
meas tran off_rail_c06 find off_rail at=69n
meas tran coarse_c07 find coarse_setting at=79n
meas tran trim_c07 find trim at=79n
meas tran done_c07 find finished at=79n
meas tran off_rail_c07 find off_rail at=79n
meas tran coarse_c08 find coarse_setting at=89n
meas tran trim_c08 find trim at=89n
meas tran done_c08 find finished at=89n
meas tran off_rail_c08 find off_rail at=89n
meas tran coarse_c09 find coarse_setting at=99n
meas tran trim_c09 find trim at=99n
meas tran done_c09 find finished at=99n
meas tran off_rail_c09 find off_rail at=99n
meas tran coarse_c10 find coarse_setting at=109n
meas tran trim_c10 find trim at=109n
meas tran done_c10 find finished at=109n
meas tran off_rail_c10 find off_rail at=109n
meas tran coarse_c11 find coarse_setting at=119n
meas tran trim_c11 find trim at=119n
meas tran done_c11 find finished at=119n
meas tran off_rail_c11 find off_rail at=119n
meas tran coarse_c12 find coarse_setting at=129n
meas tran trim_c12 find trim at=129n
meas tran done_c12 find finished at=129n
meas tran off_rail_c12 find off_rail at=129n
meas tran coarse_c13 find coarse_setting at=139n
meas tran trim_c13 find trim at=139n
meas tran done_c13 find finished at=139n
meas tran off_rail_c13 find off_rail at=139n
.endc

.end
