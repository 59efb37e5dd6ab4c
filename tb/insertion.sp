hopjit clock insertion: reference root to the comparators' clock inputs
.include $ROOT/tb/clocks.inc
.include $ROOT/tb/loads.inc

* step limit of the transient, as the skew deck's
.param step_ps=2
.csparam step_ps={step_ps}

* supplies
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* one clock into both receivers, so that td is near zero at the array
vclk src 0 pulse(0 {vdd} 1n {edge_ps*1p} {edge_ps*1p} {period_ns*0.5n} {period_ns*1n})
rref src clk_ref {source_ohm}
rin src clk_in {source_ohm}

* receivers and output buffers as in the top, the delay buffer left out
xrxr clk_ref rr vdda 0 hopjit_rx
xrxs clk_in smp vdda 0 hopjit_rx
xdrvcnt rr clk_cnt vdda 0 hopjit_outbuf
xdrvadc smp clk_adc vdda 0 hopjit_outbuf
cwrr rr 0 {clock_wire_ff*1f}
cwsmp smp 0 {clock_wire_ff*1f}
ccnt clk_cnt 0 20f
cadc clk_adc 0 20f

* array and the counter's capture pins
xcore rr smp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 vdda vddc 0 hopjit_core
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

.option method=gear klu reltol=1e-4
.control
set num_threads=1
save v(vdda) v(rr) v(clk_cnt)
let index = 0
while index < 64
  save v(xcore.lr$&index) v(xcore.ls$&index)
  let index = index + 1
end
let limit = step_ps * 1e-12
tran 1p 2.5n 0 $&limit

* latest comparator clock input after the reference root's input, where clk_cnt is tapped
let level = v(vdda)[0] / 2
meas tran troot when v(rr)=$&level rise=1
meas tran tcount when v(clk_cnt)=$&level rise=1
let latest = 0
let index = 0
while index < 64
  meas tran ar when v(xcore.lr$&index)=$&level rise=1
  meas tran as when v(xcore.ls$&index)=$&level rise=1
  if ar > latest
    let latest = ar
  end
  if as > latest
    let latest = as
  end
  let index = index + 1
end

let insertion_ns = (latest - troot) * 1e9
let clk_cnt_ns = (tcount - troot) * 1e9
echo "insertion_ns = $&insertion_ns"
echo "clk_cnt_ns = $&clk_cnt_ns"
rusage time
.endc
.end
