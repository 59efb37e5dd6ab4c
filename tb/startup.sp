hopjit bias start-up from a supply ramp

.param vdd=1.2 ramp=1u quiet=10u
.csparam full={vdd}
.csparam half={vdd/2}
.csparam hold={quiet}

* supply at vdd for the op, ramped from zero after 100 ns in the transients
vdda vdda 0 dc {vdd} pwl(0 0 100n 0 {100n+ramp} {vdd})
vsense vdda vddbias 0

* clock held low for a quiet window after the ramp, then 20 cycles
vclk src 0 pwl(0 0 25p 0 4.975n 0 5.025n {vdd} 9.975n {vdd} 10.025n 0) r=25p td={100n+ramp+quiet}
rclk src clk 100
xrx clk in vdda 0 hopjit_rx

* coarse 1 and trim 16, the setting of the nominal lead at tt, each bit through 1 kOhm
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 vdda trim4 1k
rcoarse0 vdda coarse0 1k
rcoarse1 0 coarse1 1k

* bias on its own supply branch, and the delay buffer it feeds
xbias vbn vbp vddbias 0 hopjit_bias
xvdb in out trim0 trim1 trim2 trim3 trim4 coarse0 coarse1 vbn vbp vdda 0 hopjit_vdb

* estimated wire from the buffer's output to the root driver and the clk_adc buffer
csmp out 0 15f

* sampling tree root with its estimated load, and the clk_adc buffer
xdrv out root vdda 0 hopjit_drv
cwire root 0 260f
xleaves root leafout vdda 0 hopjit_leaf m=64
xadc out clk_adc vdda 0 hopjit_outbuf
cadc clk_adc 0 50f

.control
set num_threads=1

* Turn off the transient fallback of the op, so that an op that does not converge stops
* the run instead of handing back a state that may be the dead one.
optran 1 1 1 0 1u 0

* live bias current at full supply
echo "op at full supply"
op
let live = i(vsense)
echo "bias_live_ua = $&live"
set live = "$&live"

* Each transient gets a plot of its own, so the worst values are carried in variables.
set settle_worst = 0
set ratio_worst = 1
set toggles_worst = 1e9
set failed = 0
foreach length 1u 100u
  echo "transient with a $length supply ramp"
  alterparam ramp = $length
  reset
  let tstop = 100n + $length + hold + 200n
  let tmax = $length / 50
  if tmax > 20n
    let tmax = 20n
  end
  save vdda in out i(vsense)
  tran 1n $&tstop 0 $&tmax
  let tclock = 100n + $length + hold
  let live = $live

  * time the supply crosses 90 %
  let t90 = vecmin(time + (v(vdda) lt 0.9 * full) * 1)

  * final current, the mean of the last microsecond before the clock starts
  let current = i(vsense)
  let window = (time ge tclock - 1u) * (time lt tclock)
  let final = mean(current * window) / mean(window)

  * last time outside 5 % of the final value
  let outside = (abs(current - final) gt 0.05 * final) * (time ge t90) * (time lt tclock)
  let tlast = vecmax(time * outside)
  let settle = (tlast - t90) * 1e6
  if settle < 0
    let settle = 0
  end

  * transitions of the buffer input and output with the clock running
  let points = length(time)
  let last = points - 1
  let before = points - 2
  let running = time[1,$&last] ge tclock + 20n
  let high_in = v(in) gt half
  let high_out = v(out) gt half
  let edges_in = mean(abs(high_in[1,$&last] - high_in[0,$&before]) * running) * last
  let edges_out = mean(abs(high_out[1,$&last] - high_out[0,$&before]) * running) * last

  let ratio = final / live
  echo "ramp $length: settle $&settle us, final/live $&ratio, input edges $&edges_in, output edges $&edges_out"

  * a dead bias looks settled, so judge it against the live current and a running output
  let failed = $failed
  if abs(ratio - 1) gt 0.05
    let failed = 1
  end
  if edges_out lt edges_in - 2
    let failed = 1
  end
  if live lt 1u
    let failed = 1
  end
  set failed = "$&failed"

  * keep the worst of the two ramps
  let worst = $settle_worst
  if settle gt worst
    set settle_worst = "$&settle"
  end
  let worst = $ratio_worst
  if abs(ratio - 1) gt abs(worst - 1)
    set ratio_worst = "$&ratio"
  end
  let worst = $toggles_worst
  if edges_out lt worst
    set toggles_worst = "$&edges_out"
  end
  rusage time
end

if $failed gt 0
  set settle_worst = 999
end
echo "settle_us = $settle_worst"
echo "bias_live_ratio = $ratio_worst"
echo "vdb_toggles = $toggles_worst"
.endc

.end
