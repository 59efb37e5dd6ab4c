hopjit comparator time offset

.include $ROOT/tb/clocks.inc
.include $ROOT/tb/loads.inc
* Tight step control, because the default lets the found offset drift by up to 0.5 ps.
.option num_threads=1 trtol=1 reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* clocks, the sampling edge moved by each trial
vclkr srcr 0 pwl(0 0 200p 0 {200p+edge_ps*1p} {vdd})
vclks srcs 0 pwl(0 0 200p 0 {200p+edge_ps*1p} {vdd})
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
let lo = -60e-12
let hi = 60e-12
let tdlo = 0
let tdhi = 0
let bufferlo = 0
let bufferhi = 0
let movedlo = 0
let movedhi = 0
let trial = 0
let edges = @vclks[pwl]
let moved = edges

* bisect on the source skew
* q is read 4.8 ns after the edge, where the counter captures it on the falling edge.
* td is read at the tree's leaves ahead of the leaf buffers, where the comparator's kick does not reach.
* Altering the PWL in place avoids a reset, which would reparse the deck on every trial.
* Ten trials leave a 0.12 ps bracket. Twelve moved the 40-sample sigma by at most 0.004 ps.
* An offset beyond +-60 ps of pin skew (td about +-43 ps, 3.5 sigma of a slipped 12 ps comparator)
* never moves one end, so a second pass bisects the next 120 ps on that side, up to +-180 ps.
let pass = 0
while pass < 2
  let pass = pass + 1
  repeat 10
    let trial = trial + 1
    let mid = (lo + hi) / 2
    let moved[2] = edges[2] + mid
    let moved[4] = edges[4] + mid
    alter @vclks[pwl] = moved
    tran 2p 5.1n 0 50p
    let half = v(vdda)[0] / 2
    meas tran tr when v(rootr)=$&half fall=1
    meas tran ts when v(roots)=$&half fall=1
    meas tran br when v(clkr)=$&half rise=1
    meas tran bs when v(clks)=$&half rise=1
    meas tran qend find v(q) at=5n
    let td = ts - tr
    let tdbuffer = bs - br
    if qend > half
      let hi = mid
      let tdhi = td
      let bufferhi = tdbuffer
      let movedhi = 1
    else
      let lo = mid
      let tdlo = td
      let bufferlo = tdbuffer
      let movedlo = 1
    end
    echo "trial $&trial skew $&mid td $&td q $&qend"
    destroy all
  end
  if movedlo = 1 and movedhi = 1
    break
  end
  if movedhi = 0
    let lo = hi
    let hi = hi + 120e-12
  else
    let hi = lo
    let lo = lo - 120e-12
  end
end

* fail when one end never moved
if movedlo = 0 or movedhi = 0
  echo "error: no decision flip within the skew range"
  quit 1
end

let offset_ps = (tdlo + tdhi) / 2 * 1e12
echo "offset_ps = $&offset_ps"

* the same offset at the leaf-buffer outputs, which leaves out the leaf buffers' mismatch
let offset_buffer_ps = (bufferlo + bufferhi) / 2 * 1e12
echo "offset_buffer_ps = $&offset_buffer_ps"
.endc

.end
