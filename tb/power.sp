hopjit power at 100 MHz
.include $ROOT/tb/clocks.inc
.include $ROOT/tb/loads.inc
.include $ROOT/spice/hopjit_top.spice

* supplies, one source a domain
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* clocks, clk_in dithered by a few ps around the lead
* The warm-up edge lies on the other side of the offset from the next, so every q toggles in both averaged cycles.
vref refsrc 0 pulse(0 {vdd} 2n {edge_ps*1p} {edge_ps*1p} {period_ns*0.5n-edge_ps*1p} {period_ns*1n})
rref refsrc clk_ref {source_ohm}
vin insrc 0 pwl(
+ 0 0
+ {2n-lead_ps*1p+-9p} 0 {2n-lead_ps*1p+-9p+edge_ps*1p} {vdd} {2n-lead_ps*1p+-9p+5n} {vdd} {2n-lead_ps*1p+-9p+5n+edge_ps*1p} 0
+ {12n-lead_ps*1p+7p} 0 {12n-lead_ps*1p+7p+edge_ps*1p} {vdd} {12n-lead_ps*1p+7p+5n} {vdd} {12n-lead_ps*1p+7p+5n+edge_ps*1p} 0
+ {22n-lead_ps*1p+-13p} 0 {22n-lead_ps*1p+-13p+edge_ps*1p} {vdd} {22n-lead_ps*1p+-13p+5n} {vdd} {22n-lead_ps*1p+-13p+5n+edge_ps*1p} 0
+ {32n-lead_ps*1p+21p} 0 {32n-lead_ps*1p+21p+edge_ps*1p} {vdd} {32n-lead_ps*1p+21p+5n} {vdd} {32n-lead_ps*1p+21p+5n+edge_ps*1p} 0)
rin insrc clk_in {source_ohm}

* coarse 1 and trim 17, the setting nearest the nominal lead at tt
vtrimhi trimhi 0 {vdd}
rtrim4 trimhi trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 trimhi trim0 1k
rcoarse1 0 coarse1 1k
rcoarse0 trimhi coarse0 1k

xtop clk_ref clk_in trim0 trim1 trim2 trim3 trim4 coarse0 coarse1 clk_adc clk_cnt q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 vdda vddc 0 hopjit_top

* loads: ADC sampler, counter clock tree, counter capture pins
cadc clk_adc 0 20f
ccnt clk_cnt 0 20f
cq0 q0 0 {capture_ff*1f}
cq1 q1 0 {capture_ff*1f}
cq2 q2 0 {capture_ff*1f}
cq3 q3 0 {capture_ff*1f}
cq4 q4 0 {capture_ff*1f}
cq5 q5 0 {capture_ff*1f}
cq6 q6 0 {capture_ff*1f}
cq7 q7 0 {capture_ff*1f}
cq8 q8 0 {capture_ff*1f}
cq9 q9 0 {capture_ff*1f}
cq10 q10 0 {capture_ff*1f}
cq11 q11 0 {capture_ff*1f}
cq12 q12 0 {capture_ff*1f}
cq13 q13 0 {capture_ff*1f}
cq14 q14 0 {capture_ff*1f}
cq15 q15 0 {capture_ff*1f}
cq16 q16 0 {capture_ff*1f}
cq17 q17 0 {capture_ff*1f}
cq18 q18 0 {capture_ff*1f}
cq19 q19 0 {capture_ff*1f}
cq20 q20 0 {capture_ff*1f}
cq21 q21 0 {capture_ff*1f}
cq22 q22 0 {capture_ff*1f}
cq23 q23 0 {capture_ff*1f}
cq24 q24 0 {capture_ff*1f}
cq25 q25 0 {capture_ff*1f}
cq26 q26 0 {capture_ff*1f}
cq27 q27 0 {capture_ff*1f}
cq28 q28 0 {capture_ff*1f}
cq29 q29 0 {capture_ff*1f}
cq30 q30 0 {capture_ff*1f}
cq31 q31 0 {capture_ff*1f}
cq32 q32 0 {capture_ff*1f}
cq33 q33 0 {capture_ff*1f}
cq34 q34 0 {capture_ff*1f}
cq35 q35 0 {capture_ff*1f}
cq36 q36 0 {capture_ff*1f}
cq37 q37 0 {capture_ff*1f}
cq38 q38 0 {capture_ff*1f}
cq39 q39 0 {capture_ff*1f}
cq40 q40 0 {capture_ff*1f}
cq41 q41 0 {capture_ff*1f}
cq42 q42 0 {capture_ff*1f}
cq43 q43 0 {capture_ff*1f}
cq44 q44 0 {capture_ff*1f}
cq45 q45 0 {capture_ff*1f}
cq46 q46 0 {capture_ff*1f}
cq47 q47 0 {capture_ff*1f}
cq48 q48 0 {capture_ff*1f}
cq49 q49 0 {capture_ff*1f}
cq50 q50 0 {capture_ff*1f}
cq51 q51 0 {capture_ff*1f}
cq52 q52 0 {capture_ff*1f}
cq53 q53 0 {capture_ff*1f}
cq54 q54 0 {capture_ff*1f}
cq55 q55 0 {capture_ff*1f}
cq56 q56 0 {capture_ff*1f}
cq57 q57 0 {capture_ff*1f}
cq58 q58 0 {capture_ff*1f}
cq59 q59 0 {capture_ff*1f}
cq60 q60 0 {capture_ff*1f}
cq61 q61 0 {capture_ff*1f}
cq62 q62 0 {capture_ff*1f}

* reltol 1e-4 as in the transfer bench, because the default stopped on a too small step at trim4
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vdda) i(vddc) v(vdda) v(clk_ref)
tran 10p 32n 0 200p

* average over two whole cycles after the first
meas tran ia avg i(vdda) from=12n to=32n
meas tran ic avg i(vddc) from=12n to=32n
let supply = v(vdda)[0]
let vdda_mw = -ia * supply * 1e3
let vddc_mw = -ic * supply * 1e3
let total_mw = vdda_mw + vddc_mw
echo "vdda_mw = $&vdda_mw"
echo "vddc_mw = $&vddc_mw"
echo "total_mw = $&total_mw"
.endc
.end
