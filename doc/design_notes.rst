Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that the design now carries. The last section keeps the CPU time of the CI runs before the last one, whose own figures are in the README.

Counter and co-simulation
-------------------------

Wide ports read as unknown
   The code read 31.5 with every output bit unknown. ngspice's Icarus shim moves each port as one 32-bit word, so the 63-bit decision port never arrived. The co-simulation top splits q into two ports (``tb/hopjit_cosim.sv``), and the netlist order of the nodes is unchanged.

A capital letter in the project's path
   In a clone whose folder name held a capital letter, the transfer and lead benches ran their whole transient with the counter dead and then failed on ngspice's warning of mismatched co-simulator port counts. ngspice lowercases the d_cosim path, so the absolute path to the compiled logic named a folder that does not exist. The benches copy the compiled logic into their run folder and name it by a lowercase relative path, and the co-simulation helper refuses a path with a capital.

Two Icarus instances crash ngspice
   A deck with one d_cosim instance for the counter and one for the trim search stopped with a segmentation fault. Icarus runs once per ngspice process, so both modules sit in one top (``hopjit_logic_cosim``).

Outputs one nanosecond late
   d_cosim has an output delay of its own, which defaults to 1 ns, and dac_bridge has no delay setting. The model sets ``delay=10p``.

A missing .vvp can hang ngspice
   With a wrong path to the compiled logic, ngspice usually warns about mismatched port counts and runs on with dead outputs, but about one run in six it hangs in the co-simulator's start-up. The co-simulation helper runs ngspice with a time-out and reports a run that does not finish as a failure, and signoff's own time-out covers the whole-circuit benches.

Measures failed on a vector named like a node
   A control vector named ``done``, the same as a digital node, made its measures fail with "out of interval". Control vectors now have names that no node has.

Icarus error lines voided the counter bench
   Icarus prints ``$error`` as a line that starts with ``ERROR:``, and signoff treats such a line as a failed run, so a bench that caught a slip would have reported a crash rather than a count. ``tb/counter.py`` echoes the bench's output indented and prints the figures itself.

Dummy clock loads unannotated
   The flow's dummy clock-tree loads drive no net, so OpenSTA lists them as drivers without parasitics. The flow's timing script accepts an unannotated driver only when its output has no net, and fails on any other.

Comparator and leaf buffer
--------------------------

Leaf edge too fast
   The first leaf buffer (0.6/0.3 um) gave a 57 ps rise, outside the 80 to 120 ps range, because it only followed the root driver's edge. A long, narrow pMOS (0.15/0.24 um) sets the rise from its own current, which stays between 101 and 117 ps over the corners and keeps the offset sigma within a factor of 1.41 between corners.

Set-reset latch at mid-rail
   The operating point alone left the NOR latch at mid-rail (q = 0.61 V). The comparator benches give q and the clock nets an initial condition, which names no internal node and so also serves an extracted netlist.

History-dependent offset
   A NAND latch placed straight on the StrongARM outputs moved the offset by 7.6 ps between a previous 0 and a previous 1 at tt. Matched inverters between the outputs and a NOR latch bring it to 0.01 ps.

Offset sigma with leaf-net wire and leaf-buffer mismatch
   With 0.7 fF of estimated wire on each leaf net and td read at the tree's leaves, which adds the leaf buffers' own mismatch, the 40-sample offset sigma was 13.8 ps at ss_cold. Its leaf buffers contributed about 6 ps and the comparator the rest. Leaf buffers of four and nine times the area alone made it worse (14.4 and 15.6 ps), because their drain capacitance slowed the leaf edge. Tails of 0.6 um with a 0.3/0.24 um leaf pMOS gave 7.9 ps at ss_cold but 2.8 ps at ff_hot, under the 3 ps limit. Tails of 0.3 um with a 0.6/0.48 um leaf pMOS and a 0.3/0.26 um leaf nMOS give 8.8 ps at ss_cold and 3.8 ps at ff_hot (step bench, schematic with estimated wire). The sigma changes by a factor of about 2.3 between those corners, because the leaf edge does.

Decision waited on the q route
   The decision took 2.47 ns at ss_cold and 2.50 ns at ss, 85 C, 1.08 V, within 1% of the specification's 2.5 ns. Probing the nodes at ss_cold showed that q was still 1.4 ns from 90% of the supply after the latch had flipped, because q was a node of the NOR latch and its 31 fF of drawn route and 1.55 fF capture pin rose through the latch's series pMOS. A q driver now sits behind the latch, one finger (0.6/0.13 um pMOS, 0.56/0.13 um nMOS) in each half, fed by the latch node that falls straight from set.

Slow regeneration near both thresholds
   At ss_cold the outputs hung between 0.45 and 0.6 V for about 0.7 ns while they regenerated, because there both latch nMOS and latch pMOS are barely above threshold, with a time constant near 290 ps. Tails of minimum length discharge the outputs sooner, and wider latch devices (0.56/0.26 um nMOS, 0.6/0.13 um pMOS) regenerate faster. With the q driver the decision takes 1.37 ns at ss_cold.

Latch at mid-rail behind the q driver
   With the q driver, the benches' initial condition on q no longer set the latch, which then started at mid-rail and moved the first offset at tt from -1.0 to -11.0 ps. The step and decision benches give the latch nodes (state and stateb) their values as well as q.

Offset sigma spread over the corners
   The 40-sample sigma at ff, -40 C, 1.32 V stays about 2.7 times smaller than at ss, 85 C, 1.08 V. Shifting one device's threshold by 20 mV gave 0.13 to 0.36 ps/mV for a tail and 0.08 to 0.28 ps/mV for a latch nMOS between those corners. The supply alone accounts for 1.6 times, temperature and process for about 1.3 times each. Leaf pMOS from 0.3/0.24 to 0.9/0.48 um left the ratio between 2.6 and 2.75, because the leaf's edge follows the tree's (the root falls in 236 ps at ff_cold and 498 ps at ss_hot). Doubling the latch nMOS area, whose own spread is the larger, trimmed the ratio by a few percent, and the tails' width sets the sigma inside the window that remains. Over 200 samples the sigma is 3.25 ps at ff_cold and 9.00 ps at ss_hot, a ratio of 2.77, so no tail width puts both corners inside 3.6 to 10 ps with room. With 0.5 um tails ff_cold sat only 8% above the specification's 3 ps, so that a 40-sample draw there falls under 3 ps about one time in four. Tails of 0.4 um gave 4.01 and 11.24 ps, and the 0.45 um tails now drawn give 3.79 and 10.56 ps (``make montecarlo``, doc/montecarlo.rst), which balances the chance of a 40-sample draw leaving 3 to 12 ps at the two crossings. Each redraw moves the 200-sample figures by about 5%, because Magic orders the extracted devices differently and ngspice draws mismatch in netlist order. The wider offsets at ss_cold cost the model's SNR gain there, and narrowing the ratio itself needs a root-driver edge that varies less over supply and temperature.

Delay buffer and bias
---------------------

Switched MIM trim went negative
   With MIM capacitors behind series nMOS switches, the floating bottom plate dipped to -0.5 V on the falling ramp and turned the off switch on in reverse. The trim loads are now nMOS gates whose source and drain plate is driven by a small inverter for each bit, so no node floats.

Ramp node unfinished at ff_hot
   With a pMOS starving ratio of 2.25 the ramp node did not finish rising at ff_hot and trim 31, so the next edge came early. The ratio was raised to 9.

Bias lost regulation at ss_cold
   Below 0.97 V at ss_cold the bias loop lost regulation and a separate vbp diode branch collapsed, so the 100 us ramp settled in 5.12 us. A wider follower and reference, with vbp taken from the mirror gate, bring it to 2.48 us.

Bias headroom with bcs resistors
   At ss, -40 C, 1.08 V with bcs resistors the 100 us ramp settled in 4.88 us (``make crossed`` on 97df99e). The 4 um mirror's gate drop left the follower 53 mV there, so the bias current followed the supply until about 1.03 V. The mirror, load and copy are now 8 um and the starving pMOS 72 um, which keeps the ratio of 9 and leaves the follower 117 mV. On a copy of the deck at that corner the ramp settled in 0.7 us, the bias current moved by 0.6%, and at the sign-off corners, in ``signoff sim`` runs of the startup, stability and trim benches on the schematic, start-up read 0 us, the phase margin 80.0 to 92.0 degrees and the largest trim step 5.83 ps.

Delay at the centre code above its target
   The delay buffer takes 150 ps at trim 16 at tt, above the 100 ps target of the plan. The lead is a fixed time, so the delay at trim 0 at ss_cold (126 ps) must stay 15 ps under the typical delay at trim 16. With the starving devices fully on, trim 0 at ss_cold still took about 105 ps with this input stage, load and trim, so one starved stage and a bias whose current rises at the cold corner were kept. A bias that follows inverter drive needs a 6.3 ps LSB to reach at ff_hot, which becomes 9 ps at ss_cold, over the 8 ps limit.

Coarse select slower than the units it switched
   The first coarse range put tristate-inverter multiplexers after the restoring inverter, with units of 0.3 um inverters. At ff, -40 C, 1.32 V with bcs resistors the select alone added 136 ps at coarse 0, and one unit took 92 ps, because each tristate drives through two series devices and the output one carried out's 25 fF. Two merge gates replace the multiplexers, a NAND that passes the later rising edge of the direct path and of the coarse0 unit and a NOR that does the same on the inverted clock for coarse1. A unit that is off is held at the level that lets the direct path through. With 12 um series pMOS on out, coarse 0 adds 49 ps to the delay at trim 0 at ff, -40 C, 1.32 V and 113 ps at ss, 85 C, 1.08 V (trim bench, against the buffer without the coarse range). Placing the merges ahead of the starved stage instead added more, because the NOR then drove the starved inverter's input.

Coarse unit longer than the fine span at ss, -40 C, 1.08 V
   With units of 54 ps at ff, -40 C, 1.32 V, a coarse step at ss, -40 C, 1.08 V took 130 to 138 ps against a fine span of 131 ps, so trim 31 of one setting fell 7.4 ps short of trim 0 of the next. Full-swing gates slow down 2.45 times from the fast corner to that point, while the starved stage's span there is near its smallest, because the bias current rises at the cold corner. A poly resistor in each unit did not help (1.9 times between the same points, most of it from the gates), because the resistor's own temperature coefficient is negative. The trim loads and plate drivers are now a ninth larger (0.3 um a unit), and the units are sized to about 113 ps at that point and 47 ps at the fast one, which leaves the overlap 18.2 ps there with bcs resistors. The fine trim's largest step is then 7.77 ps, at ff, 85 C, 1.32 V with wcs resistors.

Trim bench CPU time with the coarse range
   The coarse gates add 26 devices to the trim bench's 64, and the coarse settings six edges to its 32, so the run took 75% longer with a 20 ps largest step. Most of its time points were the idle steps between edges at that limit. Against a run with a 5 ps largest step, 20 ps and 100 ps moved the 32 delays by at most 1.32 and 1.26 ps, so the bench now takes 100 ps steps.

Lead searches ended on trim 0 at two crossings
   With the coarse bits tried at trim 0, the lead bench at 267 ps ended on coarse 3, trim 0 at ff, -40 C, 1.32 V with bcs resistors, and on coarse 1, trim 0 at ff, 85 C, 1.08 V. In both the centre lay between trims 0 and 1 of the coarse setting that the search had chosen, because a coarse setting is kept whenever its trim 0 is still early, and the bench's circuit has no mismatch, so it counts 0 or 63 and the search was counted as out of reach. The coarse bits are now tried at trim 2, so the fine search ends at least two steps above trim 0, and the overlap row asks that trim 31 of each setting reach trim 2 of the next.

Layout
------

Resistance extraction lumped the trees' capacitance
   With Magic's resistance extraction, each tree's coupling capacitance landed on a few of its nodes, one of them a leaf-buffer gate, so the two matched trees looked 17 ps apart and the skew read 19 ps. The core is extracted for capacitance only, and ``layout/tree_rc.py`` splits each tree net into its drawn segments with the kit's typical sheet and via resistance and spreads Magic's capacitance over them by wire area.

Tree-leaf labels on one net
   With no wire in the drawn schematic, the 64 labels of one tree name a single net in Magic's netlist. They become separate nodes only in the netlist that ``layout/tree_rc.py`` writes, which the benches probe.

Neighbouring leaf nets coupled
   Each lr coupled 25 aF to the left neighbour's ls, which switches with it, while the end columns faced a static dummy, so the skew spread was 1.2 to 1.7 ps. A grounded Metal1 line on every tile boundary brought it to 0.40 to 0.48 ps.

q band coupled into the row above
   Unused stretches of the q band coupled about 12 aF into the next row's leaf nets, and one track had a gap at the column 3 to 4 boundary. The stretches are filled and tied to vdda.

Crossing tracks of the comparator unequal
   With the crossing tracks in the order outr, outs, midr, mids, midr coupled 2.1 fF to outs but mids only 0.05 fF to outr, and outs carried 1.6 fF more than outr. The tracks are ordered so that each net's mirror lies as far from the middle track on the other side (mids, qb, outs, set and reset, outr, q, midr), which leaves outr and outs within 0.1 fF.

Drawn comparator slower and wider in offset
   On the drawn comparator the offset sigma was 13.3 ps at ss_cold and the decision took 2.69 ns, against 8.4 ps and 2.04 ns for the schematic with the same loads. Twelve samples rerun without the wire capacitance gave 9.6 ps, and with the kit's default junction areas 9.0 ps, against 15.1 ps, so both the crossing tracks (about 4 fF on each output) and the 0.49 um source and drain extensions count. Tails and latch nMOS of twice the length give 8.4 ps and 2.47 ns at ss_cold. Longer latch pMOS (11.1 ps) and wider inverter pMOS (11.9 ps) did not help. The column pitch grew from 1.32 to 1.45 um for the longer devices, and a column whose two devices differ in length joins its pMOS pad to the nMOS pad's via by a Metal1 jog, because two vias 130 nm apart merged.

q read before the capture
   With 31 fF of drawn q route, q was still rising 2.2 ns after the edge, so the step bench's bisection, which read q there, mistook a slow decision for a later offset, and the decision bench read a history of 12 ps. Both benches now read q where the counter captures it, at the falling edge, and the history is 0.13 ps.

Hold check blind to a sagging decision
   The hold check looked for a mid-rail crossing after the last time q reached its level, so a decision that sagged at the falling edges and came back passed. It now starts where q first reaches its level and counts any excursion out of the valid logic levels (20 and 80 % of the supply, as the transfer bench reads q).

Reach lost at ff, -40 C and 1.32 V
   At ff and -40 C trim 31 reached 151 ps where 169 ps was needed, and at ss and 85 C the margin down was 7.6 ps. The 1.1 um input nMOS, not the starving device, set the falling ramp's current at ss and 1.08 V, so the delay changed 1.6 times over the supply range. A 4.4 um input nMOS, trim loads 1.8 times larger and a 6/2 um restoring inverter leave at least 9.1 ps each way at every corner, temperature and supply. The receiver then drives 3.3 um more gate than the reference side, an offset of about 1 ps that the lead absorbs.

Resistor crossing sets the top of the lead range
   With best-case resistors the bias current at ss is the highest of all, so ss, -40 C and 1.32 V with bcs resistors is the fastest case at trim 31. The lead range that every crossing can centre is 149 to 171 ps, against 183 ps at the top without the resistor crossings.

Latch tracks beside the outputs
   With the q driver at the axis, the latch's crossing tracks grew longer and coupled 1.2 fF each into outr and outs on Metal2, so the held state kicked the outputs and the offset moved by 0.46 to 0.64 ps between a previous 0 and a previous 1. The latch's tracks now run on Metal3 over Metal2 landings, and each has landings at the mirror of the other's, which leaves 0.79 and 0.80 fF and a history of 0.14 to 0.26 ps over the sign-off and crossed corners.

Wide devices against the rules
   A 0.6 um nMOS at the comparator's nMOS row came 0.28 um from the substrate tap's pSD (pSD.j, 0.30 um), so the wide nMOS are 0.56 um. A latch nMOS of 0.28 um length left 0.19 um of Activ to the next column (Act.b, 0.21 um), so it is 0.26 um long. The leaf net's poly jog was raised to 75 nm above the 0.55 um tails.

Gaps beside wide lines under the rule
   Each 0.5 um tree wire stood 0.23 um from its 0.4 um shield, and the S leaf's 0.4 um Metal3 strap 0.21 um from the edge of the leaf shield's opening, against the 0.24 um that Mn.e asks beside a line wider than 0.39 um over a run of more than 1 um: 192 places on Metal3 to Metal5 of the core. The kit's deck, which signoff runs, reported none of them. Both gaps are 0.25 um now; the shields moved 20 nm out, which took 24 and 26 fF (3.5 and 3.7%) off the 675 and 695 fF that Magic extracts on the R and S trees and left the 170 fF between the trees as it was.

Whole circuit
-------------

First sweep step late after the operating point
   In the CI run of 5219fe8 the transfer bench stopped at tt sample 1 and ss_cold sample 2 because td did not rise at every sweep step. The first step, the first cycle after the operating point, read 2.4 and 5.8 ps later at the array than the steps after it gave by their trend, while the later steps were regular. In the search decks of the same run the first two cycles, at one setting, differed by 0.5 to 2.0 ps. The sweep now runs its first step twice and judges the second. Read that way from the same waveforms, the five samples that had waveforms spanned 63 codes with no decrease and steps of at most 2.70 ps. In the CI run of 68e2b97, which judges the sweep that way, all six samples spanned 63 codes with no decrease and steps of at most 2.69 ps. The cause of the slow first edge was not found.

No operating point at ss_cold sample 1
   With the coarse range in the delay buffer, ngspice draws the core's mismatch after 26 more devices, so each sample of the whole circuit is a new draw. At ss_cold sample 1 the transfer bench's search deck stopped before its first time point, because KLU found no operating point by direct iteration, gmin stepping, source stepping or the transient operating point, each time reporting a singular matrix (first at a PSP internal node of a leaf buffer, then at a latch node or a tree node). KLU has no absolute pivot tolerance. A larger gmin, a relative pivot of 1e-2, longer stepping, a shunt on every node, a nodeset on every latch and a finer transient operating point all failed, while Sparse solved it by dynamic gmin stepping in 89 s. A rerun with KLU from Sparse's node voltages as a nodeset failed too, with every node voltage undefined. When the operating point failed, the transfer and lead benches then solved it alone with Sparse and ran the deck again with KLU from those node voltages as initial conditions (``uic``), which skips KLU's own operating point (replaced since, in the entry below). On that sample the search then ran through, with no hold change and no counter error. In the CI run of 5219fe8 the same start left the first two cycles of the sweep disturbed (td +45.8 and -18.1 ps where the trend of the later steps gives about -32 and -30 ps), so the start from initial conditions needs more settling before its first edge than one warm-up cycle gives. In the search deck of that sample, started the same way with the first edge at 2 ns, the first two cycles at one setting read +161.3 and +123.1 ps. With the first edge moved to 42 ns by hand they read +116.6 and +116.3 ps, and every later cycle agreed with the 2 ns run within 0.1 ps. A deck started from initial conditions then held its clocks and reset 40 ns later (``SETTLE_NS``), ran as ``search_ic``, ``sweep_ic`` or ``lead_ic`` beside the failed log, and its waveforms were read with the 40 ns taken off their time axis. In ``signoff sim signoff/hopjit.toml transfer --corner ss_cold --samples 2`` on that change (schematic clock path, extracted core) both decks of sample 1 took this start. The search's first two cycles at one setting read +117.08 and +116.09 ps, against +105.65 and +103.64 ps in sample 2, whose KLU operating point held, and the sweep's first three steps after its warm-up cycle read td -32.18, -29.89 and -27.39 ps at the tree leaves, 2.29 and 2.50 ps apart. Both samples spanned 63 codes with no decrease and steps of at most 2.53 and 2.69 ps. The start cost sample 1 about 170 s in the search and 125 s in the sweep (3086 s in all, against 2793 s for sample 2). The bridges also put the search logic's unknown coarse and trim bits at 0 rather than at mid-rail, so that the operating point holds no gate chain of the coarse range at mid-rail.

No operating point at ss_cold sample 2, and Sparse that did not end
   In the CI run of a51143c (the delay buffer of 09a5be3, the extractions with their parallel fingers merged) KLU found no operating point for the search deck of ss_cold sample 2, at the longest lead. Its first Newton iteration reported a singular matrix at the PSP noise node of a leaf buffer's nMOS, and direct iteration, dynamic and true gmin stepping, source stepping and the transient operating point all ended with every node voltage undefined. The Sparse fallback of the entry above then ran dynamic gmin stepping for over 40 minutes and was stopped with the CI run. In four runs of the deck's operating point alone, a shunt of 1 Tohm on every node, gmin 1e-11 and longer stepping (itl1 500, 50 gmin and source steps) failed as KLU alone did. The same circuit with the kit's nominal sections in place of its mismatch sections solved in 3.5 s by dynamic gmin stepping, and the circuit with mismatch, given those node voltages as .nodeset, solved in 3.2 s by direct iteration. A mismatch draw moves each node little from the nominal circuit's operating point, which puts Newton inside its region of convergence at once. When the operating point fails, the transfer and lead benches now solve the nominal circuit's operating point alone (``search_op``, ``sweep_op``), and run the deck again as ``search_ns`` or ``sweep_ns`` with those node voltages as .nodeset. The deck keeps its own operating point and time axis, so the 40 ns start from initial conditions and the Sparse run are gone. A deck whose operating point fails also from the nominal node voltages fails the bench.

Trim search never left reset
   The first whole-circuit run held trim at 0 and found no comparator set in any cycle. Icarus sees no negedge of a reset that is already low at time 0, so the search and counter registers stayed unknown and the outputs never moved. The bench now starts rst_n high and pulls it low after time 0, and the analysis fails when the search logic does not hold 16 after its first capture.

Lead taken from the delay buffer alone
   The bench lead was first set to the delay buffer's own delay at trim 16. In the whole circuit the sampling path and the reference path do not differ by exactly that delay, because the buffer's output edge differs from the receiver's and the comparators load each leaf differently as td changes (about 10 ps over the sweep). The lead is set from the whole circuit, and the trim bench judges the reach from the buffer delay that the lead asks for.

Sparse refactored at ss_cold
   Every whole-circuit bench ran about ten times slower at ss_cold than at tt with the same number of iterations. The Sparse solver spent 90% of the run refactoring the matrix, because the nodes that only off devices touch have almost no conductance at -40 C. The benches now use KLU, which gave the same figures in a tenth of the time. KLU is kept out of .noise runs, which it breaks.

Sweep short of +30 ps for an off-centre draw
   In another mismatch draw at ss_cold the search left td at -7.5 ps at the tree leaves (trim 7, code 29), and the sweep, fixed at plus and minus 51.2 ps of pin skew, ended at +29.2 ps, so the bench stopped short of the judged range and the Code rows could not be judged. The coupled tree pair passes only 0.71 to 0.78 of a pin skew to the array, so a sweep fixed about zero pin skew covers plus and minus 30 ps only for a centre within a few ps of zero. The bench now runs the search in one transient and the sweep in a second, with the trim held at the found code by fixed sources while the counter stays co-simulated. The pin skews are placed from the td that the search read at zero pin skew, so that a gain of 0.71 carries td 1.5 ps past both ends, which takes 29 steps of 3.2 ps in place of 33.

Centre td read at the other trial
   centre_td_ps was read in the search's last cycle, which runs at the second of the last two trials whichever of them the search keeps, so it could be one trim step away from the chosen trim. It is now read in the cycle that ran at the chosen trim and counted centre_code, and the sweep is placed from it.

Counter input budget short of the decision
   The counter's constraints budgeted q 3.0 ns after the rising edge of clk_cnt, which is tapped at the reference root driver's input. A comparator may take 2.5 ns to decide after the later of its two clock inputs, and over the judged td range the latest of those inputs came 0.686 ns after the tap at ss_cold in the transfer bench, so q could settle 3.19 ns after the edge. ``tb/insertion.sp`` (the clock path and the extracted core, no mismatch) puts ss at 1.08 V and 85 C 0.041 ns later than ss_cold, the slowest of the corners and crossings. q was then budgeted 3.23 ns, the specification's decision limit plus 0.73 ns. The comparator with the q driver loads the trees more, and on it the transfer bench read the latest input up to 0.701 ns after the tap at ss_cold (sample seeds 7 and 11) and ``tb/insertion.sp`` 0.040 ns more at ss, 1.08 V and 85 C, so q is now budgeted 3.25 ns.

Model
-----

Plain reconstruction coefficients
   With the truncated coefficients of the stochastic-TDC jitter-compensation paper (section III, equation 28), the model at sigma 6 ps, noise 0.3 ps and seed 1 gained 14.5 dB, against 19.8 dB with the same taps under a Kaiser window (beta 8). The plain filter ripples by -1.93% at fi/fs = 0.38 and leaves that error in the table; the windowed one ripples by -0.014%.

Slow convergence of the outer codes
   With a fixed step of 2^-13 from a table of zeros, an entry settles only after about 2^13 of its own updates, and the codes at large td are hit once in hundreds of cycles. In the CI run of 6d859a7 the model bench's gain at 2, 4 and 8 M samples rose 12.6, 16.7 and 17.9 dB at tt and 9.6, 12.8 and 15.3 dB at ss_cold, so Correction was read before the table had converged. Each entry now starts as the least-squares fit of its own updates, with weight 1/S(m), S(m) being the sum of g^2 over them, and takes the fixed step once a/P is the larger weight (the gear start, see the datasheet's back-end calibration). In ``signoff sim signoff/hopjit.toml model --corner tt,ss_cold,ff_hot -j 2`` on 5eac48b, which is the model, the gain moved by at most 0.03 dB from 2 to 8 M samples at every corner and sample. The bench now fails when the gain moves by more than 0.5 dB from 4 to 8 M samples, and ``make convergence`` runs both updates on one record of 128 M samples (doc/convergence.rst). Its run on 5eac48b, also the model, found the fixed step within 0.1 dB of the gear start only after 64 M samples at the ss_cold offsets and 128 M at the tt offsets.

Least-squares start at a zero crossing of Du
   The first gear start reset an entry at its first update to (Dr - Di) / g. When that update fell near a zero crossing of Du, the entry read far off until its next update. On a 1 ps TDC with no noise, seed 1, code 17 read 134 ps against a conditional mean of -16 ps at 2 M samples, and that one sample carried 92% of the window's residual error, so the gain was 19.07 dB against 20.11 dB. S(m) now starts at 1 rather than 0, about half the g^2 of one update with a full-scale tone (the power of g is about 2.3 at fi/fs = 0.38).

Noise referred to the tail gates at threshold
   Referred to the tail gates at the instant the tails reach threshold, the comparator's noise read about 10 ps, because the tails barely conduct then. Referred through the leaf slope halfway through the decision window, it read 15 ps at ss_cold, where the leaf edge has nearly settled (0.54 mV/ps). The estimate now takes the charge noise on the outputs over the window, from the tail threshold until the latch pMOS turn on, and converts it with the outputs' split per fC and per ps of skew, both measured in transient.

Window start at ff_hot
   At ff_hot the outputs' mean fell a pMOS threshold before the series precharge had turned off, because the tails overpower it there. The noise window opens at the tail threshold, not at the end of precharge.

Correction does not see the comparator's sizing
   A planted circuit fault had to move the SNR gain under 10 dB. The model gains at least 10 dB for any offset sigma from 1 to 72 ps, and with comparator noise up to about 4 ps, because the table calibrates whatever steps the offsets give. Three leaf-buffer slips were run through the model bench at ss_cold on a copy of the project: a 0.9/0.48 um pMOS (a faster edge) moved the Step sigma by only 8% at tt and ff_hot, a 0.6/1.2 um pMOS gave sigma 11.2 to 13.2 ps, noise 1.29 ps and a gain of 12.2 to 13.3 dB, and a 0.3/1.2 um pMOS gave sigma 14.6 to 16.4 ps, noise 1.9 ps and 10.7 to 11.6 dB. A 0.3/1.6 um pMOS put an offset beyond the step deck's bisection range of plus and minus 60 ps, so the bench failed before the gain fell. These gains were read with the fixed step at 8 M samples, before the gear start, and have not been rerun with it. A fault aimed at the Agreement row would rerun two whole-circuit transfer samples at tt, about 45 CPU minutes, which the CI budget does not hold. The model bench therefore also holds the offset sigma of its own 40-sample run to the Step row's 3 to 12 ps at ss_cold (row ``model_offset_sigma``), because the model must be built from a comparator that meets its specification. The planted fault ``tails_minimum_size`` draws both tails at 0.15/0.13 um, and on the step bench at ss_cold it widened the 40-sample sigma from 7.6 to 14.8 ps.

Scenario 2 table stalled on the paper's low-pass
   In scenario 2 the table holds the cycle jitter, fitted from y = e1[k] g[k-1] - e2[k-1] g[k] against h = g[k] g[k-1]. JE2 sees sample k through equation 41 of the stochastic-TDC jitter-compensation paper (section VI), so its error is JE1's plus hr[1] T(m) g[k], and the residual y - T h is y0 - T (h + hr[1] g[k]^2). The paper's low-pass correlates that residual with h and so converges at E[h (h + hr[1] g[k]^2)]. On a 1 ps TDC with no noise, seed 1 and 4 M samples, that came to 0.8% of E[h^2] at fi/fs = 0.38 (hr[1] = 0.935, cos 2 pi 0.38 = -0.73), and the fixed point solved per entry over the record lay 76 ps rms from the conditional means of the cycle jitter. Without JE2 the entries' slope was 0.8% of the conversion gain, because the neighbour tap cancels the cycle jitter there. The table is now fitted on r = h + hr[1] (g[k]^2 + g[k-1]^2) / 2, the part of the regressor that is symmetric in g[k] and g[k-1]. Its fixed point is the same, because the other part averages out against it. On the same record the slope came within 0.2% of the conversion gain of equation 36. The entries also carry a common offset of about 1.7 ps, which the reconstruction filter's ripple leaves through x[k] g[k-1] - x[k-1] g[k], a constant for a tone, and which shifts every sample's correction alike.

Benches
-------

Bias loop broken in one deck with the whole bias
   At ss_cold with the receiver input high, the operating point failed when the broken and the unbroken bias sat in one deck. The stability bench runs them in two decks.

KLU restored by reset
   ngspice's ``reset`` applies the deck's ``.option klu`` again, so the stability bench sets ``option sparse`` after every reset for its Sparse cross-check of the ac runs.

Voltage injection alone at the follower's gate
   The follower's gate capacitance is about 6.6 times that of the sense node, so voltage injection alone levels off near 6.6 and never crosses unity. Both injections are needed (Middlebrook's double injection).

Deck parameters inside .control
   ngspice can't read deck parameters in ``.control`` ("RHS vdd/2 invalid"). The benches take the supply from a node (``v(vdda)``) or pass values in with ``.csparam``.

Offset drift with the step size
   With a 20 ps step limit and default step control, the offset that the bisection found moved by up to 0.5 ps against a 2 ps reference. The comparator benches set ``trtol=1 reltol=1e-4`` with a 50 ps limit, which stays within 0.03 ps.

Bisection trials of the step deck
   The model bench and the transfer bench each run the step deck 40 times, which brought the sign-off to 191 and 201 CPU minutes in two CI runs of the same decks. Ten bisection trials in place of twelve leave a bracket of 0.12 ps, and they moved the Step row's 40-sample sigma by 0.0014, 0.0005 and 0.0035 ps at tt, ss_cold and ff_hot, while each run took about 14% less time.

Offsets beyond the bisection range
   Under the planted fault ``tails_minimum_size`` the model bench's sample 2 at ss_cold drew two comparators at -42.6 and -45.0 ps, beyond the plus and minus 60 ps of pin skew (about 40 ps of td at the leaves) that the step deck bisected, so that run ended with an error and signoff did not count the fault as caught (CI run of 57415c2). When one end of the bracket never moves, the deck now bisects the next 120 ps on that side, up to plus and minus 180 ps. A comparator inside the first bracket costs no extra trial. With the fix, ``signoff sim signoff/hopjit.toml model --corner ss_cold --samples 2`` on a copy with the fault applied read 14.84 and 16.08 ps, and both fail ``model_offset_sigma``.

trtol of the whole-circuit decks
   ngspice lowers trtol to 1 by itself when a deck holds XSPICE devices, so the transfer and lead decks, with their d_cosim counter, had run at trtol 1 all along, and the tighter run of their accuracy pair had differed from them only in reltol and the step limit. Restoring trtol 7 (``set xtrtol=7``) halved the time points, and trap integration cut them by a quarter, but against reltol 3e-5 with a 50 ps limit, on the first 14 cycles of ss_cold sample 1, td at the tree leaves moved by up to 2.8 ps with trtol 7 (1.2 ps already in the first cycles, nearly all of it on the sampling side, which passes the delay buffer) and by 0.56 ps with trap, where the bench's own control stays within 0.23 ps over the cycles in which both runs held the same trim (in cycle 2 the two runs counted 31 and 32 at td 0.08 ps apart, so their searches took different branches for cycles 3 to 7 and ended on the same trim). The decks now write ``trtol=1`` themselves, so that their step control does not rest on ngspice's rule.

td missed its target in the decision bench
   At ss_cold the decision bench stopped with td 0.0775 ps from its target. The last correction moved the skew by 7.5 fs, and that skew, which had not been simulated, landed on another time grid and moved td by 0.08 ps. The correction runs now have the length of the settling runs, and the settling runs take the best skew that was simulated.

Sigma of 40 samples moved with the drawing
   Tails of 0.45, 0.47 and 0.55 um gave 40-sample sigmas at ff_cold of 4.08, 2.59 and 3.19 ps with the same seeds, which no trend in width explains. ngspice draws the mismatch of each instance in netlist order, and Magic's order of the devices changes with the layout, so each redraw is another set of 40 draws, with about 11% standard error on its sigma. Sizes are compared over 200 samples (``make montecarlo``).

Thresholds fixed in volts
   Edge thresholds of 0.12 and 1.08 V were wrong at ss_cold, whose supply is 1.08 V. Every threshold is taken from ``v(vdda)``.

Measure window at the end of the run
   ``meas find at=2.5n`` with a 2.5 ns run failed at ss_cold as out of interval. q is read at 2.4 ns.

String tests in .control
   ``if $order = r`` compared vectors, not strings, so both falling-edge orders ran the same case. The loop runs over a numeric fall delay.

Vectors lost across analyses
   Vectors made before a ``tran`` disappear from the new plot, so worst-case values across analyses are carried in ``set`` variables.

Transfer step control with the coarse range
   The transfer bench's step-control pair was run again on tt sample 1 of the CI run of 68e2b97: its search deck (10 cycles) and its sweep deck stopped after the warm-up cycle and six steps, with reltol 3e-5 and a 50 ps limit in place of 1e-4 and 200 ps, against the same decks' waveforms from that run, read with the bench's own functions. td at the tree leaves moved by up to 0.287 ps in the search and 0.308 ps in the sweep (its fourth step, at td -26.2 ps), and by up to 0.18 ps at the leaf-buffer outputs. Every cycle held the same setting in both runs, and every code agreed except the search's second cycle (34 against 33, td 0.14 ps apart), after which both searches took the same branch. Before the coarse range the same pair, on ss_cold sample 1, moved td by 0.24 ps. 0.308 ps is 0.008 ps over a tenth of the 3 ps step that the Code rows judge. The two parts were then run apart on the same decks, four runs side by side: against the 3e-5 and 50 ps reference, a 100 ps limit at reltol 1e-4 moved td by up to 0.305 ps (search) and 0.256 ps (sweep), and reltol 5e-5 with the 200 ps limit by up to 0.080 and 0.161 ps, with every code equal to the reference's. So reltol sets the move, and 5e-5 leaves it about half of a tenth of the step. Those runs took 980 s and 616 s against 836 s and 536 s for the 100 ps limit at reltol 1e-4, about 15% more. Not fixed yet: the transfer and lead decks still run at reltol 1e-4, because the change needs a CI run of its own, and it adds about 15% to the transfer and lead benches of a CI run that already misses its budget. The pair stands on ``signoff/pending``. The tighter runs took 1049 s (search) and 677 s (seven sweep cycles) on one core, against 812 s for the whole search at the bench's own control. Both runs also read the sweep's warm-up cycle 2.4 ps later than the first judged cycle at the same skew, so the late first edge after the operating point is not an artefact of the step control.

Transfer plot after the coarse range
   ``make plots`` stopped on the CI run of 68e2b97 with "29 sweep lines, no sweep steps planned", because the transfer bench's plan line now names the coarse setting ("sweep: coarse 0 trim 16 held, ...") and ``scripts/plot_transfer.py`` still looked for "sweep: trim 16 held". Its pattern now reads the coarse setting too, and doc/transfer.png was redrawn from that run. No test runs the plot script.

Transfer step control judged on the rows' own figures
   The earlier pair compared td at a fixed pin skew, which no row reads. ``scripts/step_control.py`` now reruns the transfer bench's own search and sweep decks from a sign-off run folder with another step control and reads both runs with the bench's functions. The sweep of every control is run on the bench's own plan, so that the stimulus is the same. Against reltol 3e-5 with a 50 ps limit, a control must leave the coarse setting, the trim, ``code_span`` and ``code_decreases`` equal, and the centre td, the mean and sigma of a normal fit of code against td (63 times the normal distribution function, least squares), the largest td step and the td of the room cycle within 0.3 ps. The pairs below ran on sample 1 of each corner of ``signoff sim signoff/hopjit.toml transfer --corner tt,ss_cold,ff_hot --samples 2`` on 237ec81 (the searches at the shortest lead, 267 ps), whose core extraction still held one device a finger.

   .. list-table::
      :header-rows: 1

      * - Control
        - tt
        - ss_cold
        - ff_hot
        - CPU time of search and sweep, one core
      * - gear, reltol 1e-4, trtol 1, 200 ps (the bench's own)
        - holds, largest move 0.182 ps (room td)
        - holds, largest move 0.261 ps (largest td step)
        - holds, largest move 0.196 ps (room td)
        - 503 + 1374 s at tt, 662 + 1566 s at ss_cold, 483 + 1338 s at ff_hot
      * - trap, reltol 1e-4, trtol 1, 200 ps
        - holds, largest move 0.153 ps
        - misses: the search chose trim 5 where the reference chose trim 4 (centre td 3.24 ps off), and on the bench's sweep plan the largest td step moved 0.311 ps and the room td 0.374 ps
        - holds, largest move 0.173 ps
        - 394 + 1019 s at tt, 384 + 1078 s at ss_cold, 361 + 983 s at ff_hot, about 27% less
      * - gear, reltol 1e-4, trtol 7 (``set xtrtol=7``), 200 ps
        - misses on the search: centre td 0.336 ps off
        - not run
        - not run
        - 300 s for the search at tt, about 40% less
      * - gear, reltol 3e-5, trtol 1, 50 ps (reference)
        -
        -
        -
        - 763 + 1963 s at tt, 840 + 2093 s at ss_cold, 739 + 1994 s at ff_hot

   The bench keeps its own control, the cheapest that holds at all three corners. Its centre code differed from the reference's at ss_cold (29 against 27, with td 0.055 ps apart), which is not judged, because a comparator whose offset lies within a small part of a picosecond of td decides either way, as a level crossing of the sweep does. ngspice does not allow a looser control only in the stretch between the decisions and the next rising edge: in a test deck, ``stop when``, ``option reltol`` and ``resume`` left the count of accepted time points unchanged (898 with and without the change), because the tolerances are copied into the circuit only when an analysis starts.

CPU time of earlier runs
------------------------

The CI runs below did not all run on one machine, so their times compare only through benches that were run side by side.

Run of 6d859a7
   CI took 31.9 minutes and 193.5 CPU minutes.

Machine of the cff67a7 run
   On the machine of the cff67a7 run, the lead bench at tt took 826 s on 6d859a7 and 964 s on the comparator of e34be74, run side by side, against 481 to 514 s in the CI run of 6d859a7. That machine therefore runs 1.6 to 2.1 times slower than the one of the 6d859a7 run.

Run of cff67a7
   CI took 59.4 minutes and 353 CPU minutes. Each whole-circuit cycle costs about 17% more than on 6d859a7, because the q drivers and the wider latch add 15% to the core's devices.

Run of 5219fe8
   With the coarse search and the jittery-clock model, CI took 90.2 minutes and 521 CPU minutes, 337 of them in the transfer samples. It ran on a machine that took about 35% longer for the unchanged decision bench than the run of cff67a7 did.

Where the whole circuit spends its time
   In the CI run of 68e2b97 (86.3 minutes and 508 CPU minutes) the transfer samples took 327 CPU minutes and the lead runs 79, by the run folders' file times. In the sweep of tt sample 2, ngspice's own count in its log gave 1896 of the 2248 s of the transient to loading the matrix, that is to evaluating the PSP devices, over 72,463 Newton iterations on 22,574 time points, 6,020 of them rejected.

Run of f36acf2
   CI took 30.1 minutes and 169.7 CPU minutes (user 168.2, system 1.5) on 8 cores, 135 of them in the six transfer samples (1205 to 1522 s each by their own count). The cuts made for the budget of 40 minutes and 200 CPU minutes were these. The lead bench left CI for ``make crossed``, which saved its 79 CPU minutes of the 68e2b97 run, and power averages two cycles after one warm-up cycle in place of nine cycles (428 s in that run, 60 s in this one). Every simulated extraction has its parallel fingers merged and its shorted dummies dropped (the core from 1988 to 1806 devices), which took about 7% off the skew bench. Trap integration and trtol 7 on the transfer decks would have saved 27% and 40% of those runs, and were not kept because they missed the step-control pair (Transfer step control judged on the rows' own figures). This machine ran the benches that did not change since the run of 68e2b97 2.0 times (flow, 297 against 148 s) to 3.0 times (stability, 29 to 39 against 11 to 12 s) faster, so most of the fall from 508 to 170 CPU minutes is the machine's, and on the machine of the 68e2b97 run this sign-off would take about 340 to 510 CPU minutes.

Run of b69ee06
   CI took 35.4 minutes and 196.8 CPU minutes (user 195.1, system 1.7) on 8 cores, on the circuit and decks of f36acf2, 157.4 of them in the six transfer samples (1383 to 1803 s each by the run folders' file times).
