hopjit comparator time offset

.include $ROOT/tb/clocks.inc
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

* estimated tree load, 260 fF of wire and the 63 other leaves
* They are one m=63 instance because a load needs no mismatch draw of its own.
* Each drives a comparator input of about 1.2 fF, matched on the leaf's edge and delay.
cwirer rootr 0 260f
cwires roots 0 260f
xotherr rootr otherr vdda 0 hopjit_leaf m=63
xothers roots others vdda 0 hopjit_leaf m=63
cotherr otherr 0 75f
cothers others 0 75f

* leaves and comparator
xleafr rootr clkr vdda 0 hopjit_leaf
xleafs roots clks vdda 0 hopjit_leaf
xcmp clkr clks q vddc 0 hopjit_tcmp
ccapture q 0 1.55f

* settled with both clocks low and a decision of 0
* The operating point alone leaves the set-reset latch at mid-rail, so q is given.
.ic v(q)=0 v(clkr)=0 v(clks)=0 v(rootr)={vdd} v(roots)={vdd}

.control
save clkr clks q vdda
let lo = -60e-12
let hi = 60e-12
let tdlo = 0
let tdhi = 0
let movedlo = 0
let movedhi = 0
let trial = 0
let edges = @vclks[pwl]
let moved = edges

* bisect on the source skew
* Altering the PWL in place avoids a reset, which would reparse the deck on every trial.
repeat 12
  let trial = trial + 1
  let mid = (lo + hi) / 2
  let moved[2] = edges[2] + mid
  let moved[4] = edges[4] + mid
  alter @vclks[pwl] = moved
  tran 2p 2.5n 0 50p
  let half = v(vdda)[0] / 2
  meas tran tr when v(clkr)=$&half rise=1
  meas tran ts when v(clks)=$&half rise=1
  meas tran qend find v(q) at=2.4n
  let td = ts - tr
  if qend > half
    let hi = mid
    let tdhi = td
    let movedhi = 1
  else
    let lo = mid
    let tdlo = td
    let movedlo = 1
  end
  echo "trial $&trial skew $&mid td $&td q $&qend"
  destroy all
end

* fail when one end never moved
if movedlo = 0 or movedhi = 0
  echo "error: no decision flip within the skew range"
  quit 1
end

let offset_ps = (tdlo + tdhi) / 2 * 1e12
echo "offset_ps = $&offset_ps"
.endc

.end
