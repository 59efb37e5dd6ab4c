hopjit drawn core skew: arrival spread of the two trees at the leaves
.include $ROOT/tb/clocks.inc

* step limit of the transient, halved once to show that the figure has settled
.param step_ps=2
.csparam step_ps={step_ps}

* supplies
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* one clock into both root drivers, each through the source resistance
vclk src 0 pulse(0 {vdd} 1n {edge_ps*1p} {edge_ps*1p} {period_ns*0.5n} {period_ns*1n})
rref src inr {source_ohm}
rsmp src ins {source_ohm}
xcore inr ins q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 vdda vddc 0 hopjit_core

* counter capture pins
cq0 q0 0 1.55f
cq1 q1 0 1.55f
cq2 q2 0 1.55f
cq3 q3 0 1.55f
cq4 q4 0 1.55f
cq5 q5 0 1.55f
cq6 q6 0 1.55f
cq7 q7 0 1.55f
cq8 q8 0 1.55f
cq9 q9 0 1.55f
cq10 q10 0 1.55f
cq11 q11 0 1.55f
cq12 q12 0 1.55f
cq13 q13 0 1.55f
cq14 q14 0 1.55f
cq15 q15 0 1.55f
cq16 q16 0 1.55f
cq17 q17 0 1.55f
cq18 q18 0 1.55f
cq19 q19 0 1.55f
cq20 q20 0 1.55f
cq21 q21 0 1.55f
cq22 q22 0 1.55f
cq23 q23 0 1.55f
cq24 q24 0 1.55f
cq25 q25 0 1.55f
cq26 q26 0 1.55f
cq27 q27 0 1.55f
cq28 q28 0 1.55f
cq29 q29 0 1.55f
cq30 q30 0 1.55f
cq31 q31 0 1.55f
cq32 q32 0 1.55f
cq33 q33 0 1.55f
cq34 q34 0 1.55f
cq35 q35 0 1.55f
cq36 q36 0 1.55f
cq37 q37 0 1.55f
cq38 q38 0 1.55f
cq39 q39 0 1.55f
cq40 q40 0 1.55f
cq41 q41 0 1.55f
cq42 q42 0 1.55f
cq43 q43 0 1.55f
cq44 q44 0 1.55f
cq45 q45 0 1.55f
cq46 q46 0 1.55f
cq47 q47 0 1.55f
cq48 q48 0 1.55f
cq49 q49 0 1.55f
cq50 q50 0 1.55f
cq51 q51 0 1.55f
cq52 q52 0 1.55f
cq53 q53 0 1.55f
cq54 q54 0 1.55f
cq55 q55 0 1.55f
cq56 q56 0 1.55f
cq57 q57 0 1.55f
cq58 q58 0 1.55f
cq59 q59 0 1.55f
cq60 q60 0 1.55f
cq61 q61 0 1.55f
cq62 q62 0 1.55f

.option method=gear klu reltol=1e-4
.control
set num_threads=1
save v(vdda) v(inr)

* tree leaves of the 63 counted comparators, in leaf order; a bare 000001 would be read as a number
set paths = ( t000000 t000001 t000010 t000011 t000100 t000101 t000110 t000111 t001000 t001001 t001010 t001011 t001100 t001101 t001110 t001111 t010000 t010001 t010010 t010011 t010100 t010101 t010110 t010111 t011000 t011001 t011010 t011011 t011100 t011101 t011110 t011111 t100000 t100001 t100010 t100011 t100100 t100101 t100110 t100111 t101000 t101001 t101010 t101011 t101100 t101101 t101110 t101111 t110000 t110001 t110010 t110011 t110100 t110101 t110110 t110111 t111000 t111001 t111010 t111011 t111100 t111101 t111110 )
let index = 0
foreach path $paths
  save v(xcore.lr$&index) v(xcore.ls$&index) v(xcore.xtreer_$path) v(xcore.xtrees_$path)
  let index = index + 1
end
let limit = step_ps * 1e-12
tran 1p 2.5n 0 $&limit

* sampling minus reference arrival at each counted leaf; the drivers invert, so the tree leaves fall
let level = v(vdda)[0] / 2
let index = 0
let late = -1
let early = 1
let tree_late = -1
let tree_early = 1
foreach path $paths
  meas tran ar when v(xcore.lr$&index)=$&level rise=1
  meas tran as when v(xcore.ls$&index)=$&level rise=1
  meas tran tr when v(xcore.xtreer_$path)=$&level fall=1
  meas tran ts when v(xcore.xtrees_$path)=$&level fall=1
  let difference = as - ar
  let tree_difference = ts - tr
  echo "leaf $&index: $&difference s at the buffer outputs, $&tree_difference s at the tree leaves"
  if difference > late
    let late = difference
  end
  if difference < early
    let early = difference
  end
  if tree_difference > tree_late
    let tree_late = tree_difference
  end
  if tree_difference < tree_early
    let tree_early = tree_difference
  end
  let index = index + 1
end

let variation_ps = (late - early) * 1e12
let tree_variation_ps = (tree_late - tree_early) * 1e12
echo "variation_ps = $&variation_ps"
echo "tree_variation_ps = $&tree_variation_ps"
rusage time
.endc
.end
