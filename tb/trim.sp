hopjit delay buffer trim sweep

.include $ROOT/tb/clocks.inc
.param vdd=1.2
.csparam half={vdd/2}
.csparam typical={vdb_centre_ps}

* supply
vdda vdda 0 {vdd}

* The clock starts high and the trim steps in the middle of each high phase, away from both
* edges, so code c is measured on the rising edge at (c + 1) x 10 ns.
vclk src 0 pwl(0 {vdd} 25p {vdd} 4.975n {vdd} 5.025n 0 9.975n 0 10.025n {vdd}) r=25p
rclk src clk 100
xrx clk in vdda 0 hopjit_rx

* trim bits from the code counter, each through 1 kOhm
vtrim0 code0 0 pulse(0 {vdd} 12.45n 100p 100p 9.9n 20n)
vtrim1 code1 0 pulse(0 {vdd} 22.45n 100p 100p 19.9n 40n)
vtrim2 code2 0 pulse(0 {vdd} 42.45n 100p 100p 39.9n 80n)
vtrim3 code3 0 pulse(0 {vdd} 82.45n 100p 100p 79.9n 160n)
vtrim4 code4 0 pulse(0 {vdd} 162.45n 100p 100p 159.9n 320n)
rtrim0 code0 trim0 1k
rtrim1 code1 trim1 1k
rtrim2 code2 trim2 1k
rtrim3 code3 trim3 1k
rtrim4 code4 trim4 1k

* delay buffer and its bias
xbias vbn vbp vdda 0 hopjit_bias
xvdb in out trim0 trim1 trim2 trim3 trim4 vbn vbp vdda 0 hopjit_vdb

* estimated wire from the buffer's output to the root driver and the clk_adc buffer
csmp out 0 15f

* sampling tree root with 260 fF of estimated wire and 64 leaf inputs
xdrv out root vdda 0 hopjit_drv
cwire root 0 260f
xleaves root leafout vdda 0 hopjit_leaf m=64

* clk_adc buffer with an estimated pin and route load
xadc out clk_adc vdda 0 hopjit_outbuf
cadc clk_adc 0 50f

* The default reltol put about 1 ps of noise on single trim steps.
.option reltol=1e-4

.control
set num_threads=1
save in out
echo "running 32 trim codes in one transient"
tran 1p 322n 0 20p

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

* room left around the typical centre for 15 ps of path mismatch
let margin_down = typical - 15 - delay[0]
let margin_up = delay[31] - typical - 15
echo "margin_down_ps = $&margin_down"
echo "margin_up_ps = $&margin_up"
rusage time
.endc

.end
