hopjit comparator decision time and hold

.include $ROOT/tb/clocks.inc
.include $ROOT/tb/loads.inc
.param rise=200p edge={edge_ps*1p} period={period_ns*1n} fall={rise+period/2}
* Tight step control, because the default lets the found offset drift by up to 0.5 ps.
.option num_threads=1 trtol=1 reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* two clock cycles, edges moved by each run
vclkr srcr 0 pwl(0 0 {rise} 0 {rise+edge} {vdd} {fall} {vdd} {fall+edge} 0
+ {rise+period} 0 {rise+period+edge} {vdd} {fall+period} {vdd} {fall+period+edge} 0)
vclks srcs 0 pwl(0 0 {rise} 0 {rise+edge} {vdd} {fall} {vdd} {fall+edge} 0
+ {rise+period} 0 {rise+period+edge} {vdd} {fall+period} {vdd} {fall+period+edge} 0)
rsrcr srcr inr {source_ohm}
rsrcs srcs ins {source_ohm}

* root drivers
xdrvr inr rootr vdda 0 hopjit_drv
xdrvs ins roots vdda 0 hopjit_drv

* tree load of the drawn core, lumped: wire, the coupling within the pair and the 63 other leaves
* They are one m=63 instance because a load needs no mismatch draw of its own.
* Each drives a comparator input and its drawn leaf net, matched on the leaf's edge and delay.
cwirer rootr 0 {tree_wire_ff*1f}
cwires roots 0 {tree_wire_ff*1f}
cpair rootr roots {tree_pair_ff*1f}
xotherr rootr otherr vdda 0 hopjit_leaf m=63
xothers roots others vdda 0 hopjit_leaf m=63
cotherr otherr 0 {63*(comparator_input_ff+leaf_wire_ff)*1f}
cothers others 0 {63*(comparator_input_ff+leaf_wire_ff)*1f}

* leaf buffers and comparator, each drawn
xleafr rootr clkr vdda 0 hopjit_leaf
xleafs roots clks vdda 0 hopjit_leaf
xcmp clkr clks q vddc 0 hopjit_tcmp

* the tile's own share of each leaf net (its ground shield), which neither cell holds
cshieldr clkr 0 {tile_shield_ff*1f}
cshields clks 0 {tile_shield_ff*1f}

* counter capture pin and the estimated q route to the core's edge
ccapture q 0 {capture_ff*1f}
cqroute q 0 {q_route_ff*1f}

* settled with both clocks low and a decision of 0
* The operating point alone leaves the set-reset latch at mid-rail, which moved the first offset by
* 10 ps, so the latch is given as well as q. Extraction keeps the schematic's inner net names.
.ic v(q)=0 v(xcmp.state)=0 v(xcmp.stateb)={vdd} v(clkr)=0 v(clks)=0 v(rootr)={vdd} v(roots)={vdd}

.control
save rootr roots clkr clks q vdda
let large = 30e-12
let offsets = vector(2)
let flips = vector(2)
let index = 0

* select the PWL times that each shift moves
let edgesr = @vclkr[pwl]
let edgess = @vclks[pwl]
let firstcycle = 0 * edgess
let secondrise = 0 * edgess
let secondfall = 0 * edgess
let firstcycle[2] = 1
let firstcycle[4] = 1
let firstcycle[6] = 1
let firstcycle[8] = 1
let secondrise[10] = 1
let secondrise[12] = 1
let secondfall[14] = 1
let secondfall[16] = 1
let first = 0
let skew = 0
let fallr = 0
let falls = 0

* bisect on the second edge after a large first skew of each sign
* The PWLs are altered in place, because a reset would reparse the deck on every trial.
foreach previous -1 1
  let lo = -20e-12
  let hi = 20e-12
  let tdlo = 0
  let tdhi = 0
  let movedlo = 0
  let movedhi = 0
  let first = $previous * large
  repeat 12
    let skew = (lo + hi) / 2
    let moved = edgess + first * firstcycle + skew * secondrise
    alter @vclks[pwl] = moved
    tran 2p 15.1n 0 50p
    let half = v(vdda)[0] / 2
    meas tran tr when v(rootr)=$&half fall=2
    meas tran ts when v(roots)=$&half fall=2
    * q is read where the counter captures it, at the second falling edge
    meas tran qend find v(q) at=15n
    let td = ts - tr
    if qend > half
      let hi = skew
      let tdhi = td
      let movedhi = 1
    else
      let lo = skew
      let tdlo = td
      let movedlo = 1
    end
    destroy all
  end
  * fail when one end never moved
  if movedlo = 0 or movedhi = 0
    echo "error: no decision flip within the skew range"
    quit 1
  end
  let offsets[index] = (tdlo + tdhi) / 2
  let flips[index] = (lo + hi) / 2
  let ps = offsets[index] * 1e12
  echo "offset after a decision of $previous: $&ps ps"
  let index = index + 1
end

let offset_ps = mean(offsets) * 1e12
let history_ps = abs(offsets[1] - offsets[0]) * 1e12
echo "offset_ps = $&offset_ps"
echo "history_ps = $&history_ps"

let settle = 0
let holderrors = 0
let tderror = 0
let edge = 0

* decide 5 ps either side of the offset, starting from the opposite decision
foreach sign 1 -1
  let target = mean(offsets) + $sign * 5e-12
  let skew = mean(flips) + $sign * 5e-12
  let first = 0 - $sign * large

  * correct the source skew until td at the comparator matches, and keep the best skew run
  * A skew moved by a few fs can land on another time grid and move td by 0.08 ps, so the runs
  * below take a skew that was simulated, over their own length.
  let bestmiss = 1
  let bestskew = skew
  repeat 4
    let moved = edgess + first * firstcycle + skew * secondrise
    alter @vclks[pwl] = moved
    alter @vclkr[pwl] = edgesr
    tran 2p 20.4n 0 50p
    let half = v(vdda)[0] / 2
    meas tran tr when v(rootr)=$&half fall=2
    meas tran ts when v(roots)=$&half fall=2
    let miss = target - (ts - tr)
    if abs(miss) < bestmiss
      let bestmiss = abs(miss)
      let bestskew = skew
    end
    let skew = skew + miss
    destroy all
  end
  let skew = bestskew

  * let each clock fall first in turn, 0.5 ns apart
  foreach fallr 0 0.5e-9
    let falls = 0.5e-9 - $fallr
    let moved = edgess + first * firstcycle + skew * secondrise + falls * secondfall
    alter @vclks[pwl] = moved
    let moved = edgesr + $fallr * secondfall
    alter @vclkr[pwl] = moved
    tran 2p 20.4n 0 50p
    let supply = v(vdda)[0]
    let half = supply / 2
    let low = 0.1 * supply
    let high = 0.9 * supply
    meas tran tr when v(rootr)=$&half fall=2
    meas tran ts when v(roots)=$&half fall=2

    * settling counts from the later edge at the comparator's own inputs
    meas tran br when v(clkr)=$&half rise=2
    meas tran bs when v(clks)=$&half rise=2
    let later = br
    if bs > br
      let later = bs
    end
    if $sign > 0
      meas tran tq when v(q)=$&high rise=last td=10n
      meas tran tfirst when v(q)=$&high rise=1 td=10n
    else
      meas tran tq when v(q)=$&low fall=last td=10n
      meas tran tfirst when v(q)=$&low fall=1 td=10n
    end

    * count a hold error when q leaves the valid logic levels (the transfer bench's 20 and 80 %)
    * after it first reached its level, which also catches a decision that sags and comes back
    meas tran qmin min v(q) from=$&tfirst to=20.4n
    meas tran qmax max v(q) from=$&tfirst to=20.4n
    if ($sign > 0 and qmin < 0.8 * supply) or ($sign < 0 and qmax > 0.2 * supply)
      let holderrors = holderrors + 1
    end
    if tq - later > settle
      let settle = tq - later
    end
    if abs(ts - tr - target) > tderror
      let tderror = abs(ts - tr - target)
    end
    if edge = 0
      meas tran t10 when v(clkr)=$&low rise=2
      meas tran t90 when v(clkr)=$&high rise=2
      let edge = t90 - t10
    end
    echo "td offset $sign x 5 ps, falls delayed $fallr s (reference) and $&falls s (sampling): q first at its level at $&tfirst s, settled at $&tq s, within $&qmin to $&qmax V after the first"
    destroy all
  end
end

* fail when td missed its target
if tderror > 0.05e-12
  echo "error: td missed its target by $&tderror s"
  quit 1
end

let settle_ns = settle * 1e9
let hold_errors = holderrors
let leaf_edge_ps = edge * 1e12
echo "settle_ns = $&settle_ns"
echo "hold_errors = $&hold_errors"
echo "leaf_edge_ps = $&leaf_edge_ps"
.endc

.end
