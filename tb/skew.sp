hopjit skew: leaf arrival spread of the two trees
.include $ROOT/tb/clocks.inc
.include $ROOT/tb/loads.inc

* supplies
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* one clock into both trees, each behind its own receiver
vclk src 0 pulse(0 {vdd} 1n {edge_ps*1p} {edge_ps*1p} {period_ns*0.5n} {period_ns*1n})
rref src inr {source_ohm}
rsmp src ins {source_ohm}
xrxr inr clkr vdda 0 hopjit_rx
xrxs ins clks vdda 0 hopjit_rx

* receiver loads as in the top level
xoutr clkr outr vdda 0 hopjit_outbuf
xouts clks outs vdda 0 hopjit_outbuf
cor outr 0 20f
cos outs 0 20f

xcore clkr clks q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 vdda vddc 0 hopjit_core

* counter capture pins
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

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdda) v(clkr) v(clks) v(xcore.lr0) v(xcore.ls0)
+ v(xcore.lr1) v(xcore.ls1) v(xcore.lr2) v(xcore.ls2) v(xcore.lr3) v(xcore.ls3) v(xcore.lr4) v(xcore.ls4) v(xcore.lr5) v(xcore.ls5) v(xcore.lr6) v(xcore.ls6) v(xcore.lr7) v(xcore.ls7)
+ v(xcore.lr8) v(xcore.ls8) v(xcore.lr9) v(xcore.ls9) v(xcore.lr10) v(xcore.ls10) v(xcore.lr11) v(xcore.ls11) v(xcore.lr12) v(xcore.ls12) v(xcore.lr13) v(xcore.ls13) v(xcore.lr14) v(xcore.ls14) v(xcore.lr15) v(xcore.ls15)
+ v(xcore.lr16) v(xcore.ls16) v(xcore.lr17) v(xcore.ls17) v(xcore.lr18) v(xcore.ls18) v(xcore.lr19) v(xcore.ls19) v(xcore.lr20) v(xcore.ls20) v(xcore.lr21) v(xcore.ls21) v(xcore.lr22) v(xcore.ls22) v(xcore.lr23) v(xcore.ls23)
+ v(xcore.lr24) v(xcore.ls24) v(xcore.lr25) v(xcore.ls25) v(xcore.lr26) v(xcore.ls26) v(xcore.lr27) v(xcore.ls27) v(xcore.lr28) v(xcore.ls28) v(xcore.lr29) v(xcore.ls29) v(xcore.lr30) v(xcore.ls30) v(xcore.lr31) v(xcore.ls31)
+ v(xcore.lr32) v(xcore.ls32) v(xcore.lr33) v(xcore.ls33) v(xcore.lr34) v(xcore.ls34) v(xcore.lr35) v(xcore.ls35) v(xcore.lr36) v(xcore.ls36) v(xcore.lr37) v(xcore.ls37) v(xcore.lr38) v(xcore.ls38) v(xcore.lr39) v(xcore.ls39)
+ v(xcore.lr40) v(xcore.ls40) v(xcore.lr41) v(xcore.ls41) v(xcore.lr42) v(xcore.ls42) v(xcore.lr43) v(xcore.ls43) v(xcore.lr44) v(xcore.ls44) v(xcore.lr45) v(xcore.ls45) v(xcore.lr46) v(xcore.ls46) v(xcore.lr47) v(xcore.ls47)
+ v(xcore.lr48) v(xcore.ls48) v(xcore.lr49) v(xcore.ls49) v(xcore.lr50) v(xcore.ls50) v(xcore.lr51) v(xcore.ls51) v(xcore.lr52) v(xcore.ls52) v(xcore.lr53) v(xcore.ls53) v(xcore.lr54) v(xcore.ls54) v(xcore.lr55) v(xcore.ls55)
+ v(xcore.lr56) v(xcore.ls56) v(xcore.lr57) v(xcore.ls57) v(xcore.lr58) v(xcore.ls58) v(xcore.lr59) v(xcore.ls59) v(xcore.lr60) v(xcore.ls60) v(xcore.lr61) v(xcore.ls61) v(xcore.lr62) v(xcore.ls62)
tran 1p 4n 0 5p

* arrival of the first rising edge at each counted leaf
let level = v(vdda)[0] / 2
meas tran root_r when v(clkr)=$&level rise=1
let index = 0
let late = -1
let early = 1
let sum = 0
while index < 63
  meas tran arr$&index when v(xcore.lr$&index)=$&level rise=1
  meas tran ars$&index when v(xcore.ls$&index)=$&level rise=1
  let difference = ars$&index - arr$&index
  if difference > late
    let late = difference
  end
  if difference < early
    let early = difference
  end
  let sum = sum + arr$&index
  let index = index + 1
end

let variation_ps = (late - early) * 1e12
let tree_delay_ps = (sum / 63 - root_r) * 1e12
echo "variation_ps = $&variation_ps"
echo "tree_delay_ps = $&tree_delay_ps"
.endc
.end
