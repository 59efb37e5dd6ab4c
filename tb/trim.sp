hopjit delay buffer trim sweep

.include $ROOT/tb/clocks.inc
.param vdd=1.2
.csparam half={vdd/2}
.csparam lowest={lead_min_ps - (lead_ps - vdb_centre_ps)}
.csparam highest={lead_max_ps - (lead_ps - vdb_centre_ps)}

* supply
vdda vdda 0 {vdd}

* The clock starts high and the trim steps in the middle of each high phase, away from both
* edges, so code c is measured on the rising edge at (c + 1) x 10 ns.
vclk src 0 pwl(0 {vdd} 25p {vdd} 4.975n {vdd} 5.025n 0 9.975n 0 10.025n {vdd}) r=25p
rclk src clk 100
xrx clk in vdda 0 hopjit_rx

* fine codes 0 to 31 from the code counter, then trims 0 and 31 in turn under every bit
vtrim0 code0 ends pulse(0 {vdd} 12.45n 100p 100p 9.9n 20n 16)
vtrim1 code1 ends pulse(0 {vdd} 22.45n 100p 100p 19.9n 40n 8)
vtrim2 code2 ends pulse(0 {vdd} 42.45n 100p 100p 39.9n 80n 4)
vtrim3 code3 ends pulse(0 {vdd} 82.45n 100p 100p 79.9n 160n 2)
vtrim4 code4 ends pulse(0 {vdd} 162.45n 100p 100p 159.9n 320n 1)
vends ends 0 pulse(0 {vdd} 332.45n 100p 100p 9.9n 20n 3)

* coarse 1, 2 and 3 for two edges each after the fine sweep
vcoarse0 setting0 0 pwl(0 0 322.45n 0 322.55n {vdd} 342.45n {vdd} 342.55n 0 362.45n 0 362.55n {vdd})
vcoarse1 setting1 0 pwl(0 0 342.45n 0 342.55n {vdd})

* every bit through 1 kOhm
rtrim0 code0 trim0 1k
rtrim1 code1 trim1 1k
rtrim2 code2 trim2 1k
rtrim3 code3 trim3 1k
rtrim4 code4 trim4 1k
rcoarse0 setting0 coarse0 1k
rcoarse1 setting1 coarse1 1k

* delay buffer and its bias
xbias vbn vbp vdda 0 hopjit_bias
xvdb in out trim0 trim1 trim2 trim3 trim4 coarse0 coarse1 vbn vbp vdda 0 hopjit_vdb

* estimated wire from the buffer's output to the root driver and the clk_adc buffer
csmp out 0 15f

* sampling tree root with 260 fF of estimated wire and 64 leaf inputs
xdrv out root vdda 0 hopjit_drv
cwire root 0 260f
xleaves root leafout vdda 0 hopjit_leaf m=64

* clk_adc buffer with an estimated pin and route load
xadc out clk_adc vdda 0 hopjit_outbuf
cadc clk_adc 0 50f

* The default reltol put about 1 ps of noise on single trim steps. A largest step of 100 ps left
* the delays as close to a 5 ps run as 20 ps did (within 1.3 ps), and pays for the coarse edges.
* Against reltol 1e-5 with a 5 ps limit at ff with wcs, the fine steps moved by at most 0.35 ps
* and the coarse steps and their overlap by at most 2.3 ps.
.option reltol=1e-4

.control
set num_threads=1
save in out
echo "running 32 trim codes at coarse 0 and the trim ends at coarse 1 to 3 in one transient"
tran 1p 382n 0 100p

* measure each code on its own rising edge
let delay = vector(32)
let code = 0
while code < 32
  let edge = code + 1
  meas tran tcode$&code trig v(in) val=$&half rise=$&edge targ v(out) val=$&half rise=$&edge
  let delay[code] = tcode$&code * 1e12
  let value = delay[code]
  if code < 10
    echo "delay_ps_0$&code = $&value"
  else
    echo "delay_ps_$&code = $&value"
  end
  let code = code + 1
end

* steps between neighbouring codes
let step_max = -1e9
let step_min = 1e9
let code = 1
while code < 32
  let below = code - 1
  let step = delay[code] - delay[below]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let code = code + 1
end
let centre = delay[16]
let down = delay[16] - delay[0]
let up = delay[31] - delay[16]
echo "lsb_max_ps = $&step_max"
echo "lsb_min_ps = $&step_min"
echo "d0_ps = $&centre"
echo "reach_down_ps = $&down"
echo "reach_up_ps = $&up"

* Each coarse edge is found after the falling edge before it, so that a glitch on the output
* while a select changes cannot shift the count of rising edges.
let low = vector(4)
let high = vector(4)
let low[0] = delay[0]
let high[0] = delay[31]
let setting = 1
while setting < 4
  let edge = 31 + 2 * setting
  let after = edge * 10e-9 - 3e-9
  meas tran tlow$&setting trig v(in) val=$&half td=$&after rise=1 targ v(out) val=$&half td=$&after rise=1
  let low[setting] = tlow$&setting * 1e12
  let after = after + 10e-9
  meas tran thigh$&setting trig v(in) val=$&half td=$&after rise=1 targ v(out) val=$&half td=$&after rise=1
  let high[setting] = thigh$&setting * 1e12
  let setting = setting + 1
end

* ends of every coarse setting
let value = low[0]
echo "coarse0_trim00_ps = $&value"
let value = high[0]
echo "coarse0_trim31_ps = $&value"
let value = low[1]
echo "coarse1_trim00_ps = $&value"
let value = high[1]
echo "coarse1_trim31_ps = $&value"
let value = low[2]
echo "coarse2_trim00_ps = $&value"
let value = high[2]
echo "coarse2_trim31_ps = $&value"
let value = low[3]
echo "coarse3_trim00_ps = $&value"
let value = high[3]
echo "coarse3_trim31_ps = $&value"

* coarse steps at both trim ends, and the overlap of each setting with the next
* The search tries the coarse bits at trim 2, so each setting must reach the next one's trim 2.
* The fine stage sits ahead of the coarse gates, so trim 2 adds the same delay at every setting.
let lift = delay[2] - delay[0]
let coarse_min = 1e9
let coarse_max = -1e9
let overlap = 1e9
let setting = 1
while setting < 4
  let below = setting - 1
  let steps = vector(2)
  let steps[0] = low[setting] - low[below]
  let steps[1] = high[setting] - high[below]
  if vecmin(steps) < coarse_min
    let coarse_min = vecmin(steps)
  end
  if vecmax(steps) > coarse_max
    let coarse_max = vecmax(steps)
  end
  if high[below] - low[setting] - lift < overlap
    let overlap = high[below] - low[setting] - lift
  end
  let setting = setting + 1
end
echo "coarse_step_min_ps = $&coarse_min"
echo "coarse_step_max_ps = $&coarse_max"
echo "coarse_overlap_ps = $&overlap"

* room left around the window's ends for 15 ps of path mismatch
let margin_down = lowest - 15 - low[0]
let margin_up = high[3] - highest - 15
echo "margin_down_ps = $&margin_down"
echo "margin_up_ps = $&margin_up"
rusage time
.endc

.end
