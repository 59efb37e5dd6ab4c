Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan. They worked concrete cases through it by reading and arithmetic. A second reading of the plan later added cases C1 to C4, a review of the first circuit, which reran the transfer deck of ss_cold sample 1 with several step controls, added D1 to D7, and a review of the model and logic step, with other fixed-seed draws of the whole circuit, the comparator and the model, added E1 to E10. The review of the jittery-clock step read the landed design as netlists, benches and model code, ran it on mismatch draws and model cases that CI had not used, and then read the plan for the later steps once more. It added F1 to F9 and, like the reviews before it, changed no limit of the specification. Each row below gives the failing case, its severity, the fix that the design carries and the bench or run that covers it. Where the part is not built yet, the row names the step that will build it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With each comparator side precharged by its own clock, leaves that fall more than about 60 ps apart let the side still evaluating see the other output rise, and the latch flips before the capture. The code reads 0 or 63 whatever td is.
     - serious
     - Both sides are precharged only while both leaves are low, through series pMOS gated by both leaves and mirrored so that each clock sees the same load.
     - decision bench, ``hold_errors`` with falling edges 0.5 ns apart in both orders. The transfer bench reads q at the capture and again before the next rising edge and counts a change as a code decrease.
   * - R2
     - A tree of plain wire under its root driver becomes one node in a capacitance-only extraction, so the Skew row reads 0 ps for any layout. Ideal wire R and C in the core's schematic would also fail LVS.
     - serious
     - Each tree ends in 64 leaf buffers, so the drawn load of each leaf reaches the figure. Estimated wire R and C leave the schematic once the core is drawn, and the 128 leaf nets are labelled in the top cell.
     - skew row of the drawn core's configuration (``signoff/hopjit_core.toml``) on the extracted core, its LVS, and the planted layout fault ``leaf_net_jog``.
   * - R3
     - A 4 ps LSB with 120 ps of range left a 3% window over corners, and a beta-multiplier bias runs out of trim at -40 C while the search stops silently on an end code.
     - serious
     - LSB at most 8 ps at every corner, reach to centre the code with 3 sigma of path mismatch to spare, switched-capacitor trim, a bias that tracks inverter drive, and a transfer bench that fails when the search ends on trim 0 or 31 more than 8 codes from the centre.
     - trim bench at three corners (largest LSB and reach each way), transfer bench ``trim`` and ``centre_code``.
   * - R4
     - A capture on the falling edge with the code register on the rising edge left 5 ns for the 63-input adder tree, which needs 4.8 to 6.3 ns at the slow corner with the derate.
     - serious
     - Every counter register is clocked on the falling edge of clk_cnt, which gives the adder tree a whole cycle.
     - counter co-simulation test and the counter's self-checking bench (one-cycle latency), and the OpenROAD flow's slack rows at the slow and fast Liberty corners with a 5% derate.
   * - R5
     - Comparing the transistors' 63 offsets with one independent random draw missed 30% in 12 to 15% of seed sets with no design fault, and a 3 ps grid only gave spans of 6, 9 or 12 ps.
     - serious
     - The model's span comes from its expected transfer curve (1.324 sigma), and the transistor span is interpolated between sweep points.
     - agreement row at tt on both samples (the transfer bench makes its own 40-sample comparator run), and a model test where offsets spaced exactly 1 ps give a span of 31 ps.
   * - R6
     - The paper's table update divides by a filter output that crosses zero twice a period, so the calibrated SNR was 26 to 60 dB worse than without calibration. The plain reconstruction filter ripples by 1.9% at 0.38.
     - serious
     - Normalized LMS update of the table without the division, 8 M samples, and windowed reconstruction coefficients.
     - model bench, gain at 2, 4 and 8 M samples at every corner; model tests of the block update against the per-sample form, and of a uniform 1 ps TDC that gains at least 10 dB after 8 M samples. The jittery-clock model keeps its update free of any division too (a regression of e1[k] g[k-1] - e2[k-1] g[k] on a symmetric product of g[k] and g[k-1]), covered by the row ``jittery_clock`` and ``tests/test_jittery.py``.
   * - R7
     - The CPU budget assumed too few Newton iterations per simulated ns and too few planted faults.
     - minor
     - Trim search and sweep in one transient, q read only at the capture, faults on the short benches.
     - the CPU time of every bench is measured on one core and recorded in the README.
   * - C1
     - A NAND latch directly on the StrongARM outputs loads them unequally according to the last decision, which gives an offset of about 2 ps that depends on history and costs most of the SNR gain. No bench saw it.
     - serious
     - Matched inverters sit between the StrongARM outputs and a NOR set-reset latch, so both outputs see the same load whatever the last decision was.
     - decision bench, ``history_ps`` (offset after a previous 0 against a previous 1), at most 0.5 ps as a row of the project's own.
   * - C2
     - A self-biased reference stuck at zero current counts as settled at once, because the figure compares the current with its own final value.
     - serious
     - The startup bench also compares the final current with the live operating point at full supply and requires the delay buffer's output to toggle, and prints a failing settle time otherwise.
     - startup bench, ``bias_live_ratio`` and ``vdb_toggles``.
   * - C3
     - With a capacitance-only extraction the tree wires above the leaf buffers are single nodes, so a branch with 20 ohm more than its partner (about 4 ps late) passes the Skew row.
     - serious
     - Magic's resistance extraction lumped each tree's coupling capacitance on a few nodes, so the core is extracted for capacitance and ``layout/tree_rc.py`` adds each drawn tree segment's resistance from the layout geometry.
     - skew row of the drawn core's configuration, with the tree resistance in the extracted netlist.
   * - C4
     - The code centres only because the bench leads clk_in by the typical delay of the delay buffer, which no port description tells the user. With aligned edges the code sits at 63 for every trim.
     - serious
     - The port table gives the lead that clk_in needs over clk_ref and its range, taken from the trim's reach at all corners with 15 ps left for path mismatch.
     - lead bench, a trim search on the whole circuit at both ends of the range at every corner (``lead_failures``), and the trim bench's reach rows.
   * - D1
     - The whole-circuit transient ran with reltol 1e-3 and a 200 ps largest step. Against a run with reltol 1e-4, td at the array was off by up to 3.7 ps at ss_cold (reltol 3e-4 still 1.2 ps), more than the 3 ps sweep step that it judges.
     - serious
     - Every timing bench runs with reltol 1e-4 (the transfer and lead decks also with trtol 1 and a 200 ps step limit, the comparator benches with trtol 1 and a 50 ps limit). One pair of runs per bench, the bench's own step control against a tighter one, shows the figures move by at most 0.3 ps.
     - accuracy pairs of the transfer, lead, step, decision and skew benches, recorded in ``doc/design_notes.rst``. On the coarse range's circuit the transfer pair at a fixed pin skew moved td by up to 0.308 ps (tt sample 1 of the CI run of 68e2b97). The transfer decks are now judged by the pairs of F1 and F4, on the rows' own figures at tt, ss_cold and ff_hot, which moved by at most 0.261 ps with the bench's own control (``scripts/step_control.py`` on sample 1 of each corner of a transfer run of 237ec81).
   * - D2
     - A comparator that decides kicks its leaf-buffer outputs through the precharge and tail gates, so td averaged over the leaf-buffer outputs stretches with the code (about 3.5 ps over the sweep at ss_cold). The Step row read its offset there, which also left out the leaf buffers' own mismatch.
     - serious
     - td is read at the tree's leaves ahead of the leaf buffers, in the Code rows, the Step offset and the decision bench. The transfer bench prints the kick (``kick_ps``), the change of the leaf-buffer pair delay over the judged sweep.
     - transfer bench ``kick_ps`` at every corner, step bench ``offset_ps`` (tree leaves) beside ``offset_buffer_ps`` (leaf-buffer outputs).
   * - D3
     - At ss_cold the sweep reached only -29.6 to +27.7 ps of td, so the top of the Code row's range was never applied.
     - serious
     - The drawn tree pair passes only 0.71 to 0.78 of a pin skew to the array, so the pin skew steps over -51.2 to +51.2 ps in 3.2 ps steps. Only the steps whose td lies within plus and minus 30 ps are judged, and the bench fails when td does not reach past both ends or a step between them exceeds 3 ps.
     - transfer bench ``td_first_ps``, ``td_last_ps``, ``td_step_max_ps``, and the measurement tests of the sweep window.
   * - D4
     - The leaf nets carried no wire, though the offset scales with their capacitance, and q carried only the capture pin. With 0.7 fF added on each leaf net and the leaf buffers' mismatch counted (D2), the offset sigma reached 13.8 ps at ss_cold.
     - serious
     - Step and Decision are simulated on the drawn comparator and leaf buffers, with the drawn tree, leaf-net shield and longest q route (31 fF) as lumped loads. Leaf buffers of four times the area, and tails and latch nMOS of 0.3/0.26 um, bring the sigma to 8.4 ps at ss_cold, under the 9.5 ps that leaves the 12 ps limit for another draw. The comparator of E3 and E4 has since replaced those sizes (tails of 0.45/0.13 um, latch nMOS of 0.56/0.26 um, a q driver into a 34 fF route).
     - step and decision benches at every corner on the extracted comparator.
   * - D5
     - The bias current rises about 1.5 times from 85 C to -40 C, and the locked corners pair temperature with process in the helpful direction only. At ff and -40 C the trim could not reach up (margin -18.1 ps), and the lead bench ended its search on trim 31 with code 0.
     - serious
     - The trim's reach rows hold at both ends of temperature and supply at every process corner (``at`` on the rows). The 1.1 um input nMOS of the delay buffer, not its starving device, set the ramp at ss and 1.08 V. A 4.4 um input, trim loads 1.8 times larger and a 6/2 um restoring inverter leave at least 9.1 ps each way. The lead was then 160 ps, and its range 149 to 171 ps, which the resistor crossings narrow. The coarse range of E8 later moved it to 323 ps and the range to 267 to 379 ps.
     - trim bench with ``at = {temp = [-40, 85], vdd = [1.08, 1.32]}``, and the crossed-corner runs in ``doc/crossed_corners.rst``.
   * - D6
     - The bias holds a negative loop and a positive loop through the mirror. Broken anywhere but the follower's gate, a loop with gain above one stays closed and a Bode margin means nothing, and an L-C break strips the gate capacitance from the dominant node.
     - serious
     - The loop is measured at the follower's gate by double injection (Middlebrook, two ac runs) after the operating point is checked against the live current, and a kick at the operating point must not ring.
     - stability bench ``phase_margin_deg`` (locked row bias_phase_margin), and the loop-gain tests on networks with known margins.
   * - D7
     - The tree's wires total about 21 ohm under a 200 ohm root driver into some 320 fF, so a slip in a tree branch moves a leaf by well under a picosecond, while a leaf net moves its comparator by 25 to 50 ps per fF.
     - moderate
     - Skew is taken at the leaf-buffer outputs, where the tails see the clocks, on the core extracted with its tree resistance. Every tile is the same cell, translated, and no q route or tree wire crosses a leaf net without a ground shield.
     - skew row of the drawn core's configuration, and its planted layout fault.
   * - E1
     - With a fixed step of 2^-13 from a table of zeros, a rarely hit entry settles only after about 2^13 of its own updates. The gain at 2, 4 and 8 M samples rose 12.6, 16.7 and 17.9 dB at tt and 9.6, 12.8 and 15.3 dB at ss_cold, and on other offset sets kept rising by 1 to 3 dB per doubling up to 32 M samples, so Correction was read before convergence.
     - serious
     - Each table entry starts as the running least-squares estimate of its own updates and becomes the normalized LMS of step 2^-13 once that weight falls below it. The model bench fails when the last doubling of the record moves the gain by more than 0.5 dB.
     - model bench ``gain_last_doubling_db`` at every corner, the model tests of the block form against the per-sample form, and ``make convergence``, which runs the plain step over a long record beside the gear start.
   * - E2
     - At ss_cold the offsets and the noise estimate leave about 0.44 ps rms even with a table of exact conditional means, a ceiling near 16.7 dB, so the noise and not the table decides the 16 dB stretch there.
     - serious
     - The model bench prints the ceiling of a table of exact conditional means beside the gain, and the comparator's noise is lowered where that ceiling needs it.
     - model bench ``ceiling_db`` beside ``snr_gain_db`` at every corner.
   * - E3
     - The decision took 2.47 ns at ss_cold and 2.496 ns at ss, 1.08 V, 85 C against the 2.5 ns limit, while the four blocks drew 0.61 mW of the 4 mW allowed.
     - serious
     - Power is spent on the latch, the leaf edge and the q drive until the decision takes at most 2.0 ns at every corner and crossing.
     - decision bench at the three corners and the six crossings of ``make crossed``, on the drawn comparator.
   * - E4
     - A 200-sample run at ss_cold gave an offset sigma of 9.17 ps, and two draws of 40 gave 8.44 and 10.97 ps. The crossings spanned 3.55 ps (ff, 1.32 V, -40 C) to 9.83 ps (ss, 1.08 V, 85 C), so another 40-sample draw could leave the 3 to 12 ps of the Step row.
     - serious
     - The tails are sized so that the 200-sample sigma sits between the two crossings. The leaf edge's spread over process, supply and temperature has not been narrowed, so the ratio stays near 2.8, and over 200 samples (``make montecarlo`` on 36e7f07) the sigma reads 3.79 ps at ff, 1.32 V, -40 C and 10.56 ps at ss, 1.08 V, 85 C, which misses the 10 ps target by 0.56 ps.
     - ``make montecarlo`` (``doc/montecarlo.rst``), and the step bench at every corner and crossing.
   * - E5
     - The sweep was fixed at plus and minus 51.2 ps of pin skew. In another draw at ss_cold the code's centre sat at -7.5 ps at the array, the sweep ended at +29.2 ps, and the bench stopped short of +30 ps, so the Code rows could not be judged.
     - serious
     - The sweep follows the td that the trim search leaves, so it covers plus and minus 30 ps at the array around any centre.
     - transfer bench at ss_cold on the sign-off samples and on other sample seeds, recorded in the datasheet.
   * - E6
     - The counter's constraints budgeted q 3.0 ns after the rising edge of clk_cnt, but at ss_cold the leaves switch about 0.7 ns after that edge and the decision took 2.47 ns after them.
     - minor
     - q is budgeted from the Decision limit of 2.5 ns plus the slowest insertion delay from clk_cnt to the comparator inputs.
     - the flow's slack rows at the slow and fast Liberty corners with the new budget.
   * - E7
     - The sign-off used 193.5 of the 200 CPU minutes that keep a 2-core machine inside CI's 120 minutes, and a model fault on the Correction row, coarse trim cycles and a second scenario would add about 25 CPU minutes.
     - serious
     - The model fault reruns one short row at ss_cold (two model runs), and the sweep that follows the centre takes 39 cycles in two transients where one transient took 42. The budget is still missed. The CI run of cff67a7 took 59.4 minutes and 353 CPU minutes on this machine, which runs 1.6 to 2.1 times slower than the machine of the 6d859a7 run (the same lead bench took 826 s here against 481 to 514 s there), and each whole-circuit cycle costs about 17% more than on 6d859a7 because the q drivers and the wider latch add 15% to the core's devices.
     - CPU time of every bench on one core, recorded in the README for the last CI run and in ``doc/design_notes.rst`` for the earlier ones, and the lead, model and flow benches of 6d859a7 and of the present design run side by side. The coarse search adds two cycles to each transfer search and four to each lead run, and the second scenario about 23 s to each model run. These additions were not paid for, and the CI run of 5219fe8 took the transfer samples to 337 CPU minutes on a machine that ran the unchanged decision bench about 35% slower than in the run of cff67a7. The CI run of 68e2b97, which also repeats the first sweep step, took 86.3 minutes and 508 CPU minutes, 327 of them in the transfer samples.
   * - E8
     - In the second scenario a delay line of one period less the lead puts td near +320 ps and the code at 63 in every cycle, and with a 22 ps lead window the line must be exact to about 0.1%.
     - serious
     - One period plus the lead, and a coarse range of three steps (coarse[1:0]) after the starved stage, made of full-swing gates that pass the rising edge only. The search sets the coarse bits at trim 2 and then the fine bits. The window is 258 to 358 ps (100 ps), set from the td left to the end of the range after a search at each end (F5), at least 15 ps at every corner with mismatch and at every crossing.
     - trim rows ``trim_reach_down``, ``trim_reach_up``, ``coarse_monotonic`` and ``coarse_overlap`` at the four supply and temperature points of each corner, the transfer bench's rows ``lead_range`` and ``lead_room`` at 258 and 358 ps, and the datasheet's delay-line tolerance. The trim rows and the lead bench are met at the six crossings of ``make crossed`` on e695709 (trim on the schematic, lead with the core extracted); the CI figures are in the README.
   * - E9
     - A trim search that reads one cycle per trial sees 3 ps (first scenario) or 4.24 ps (second scenario) of jitter against trim steps of 3.6 to 5.8 ps, and misses the centre by more than 3.5 ps in about one start-up in three.
     - serious
     - Every trial of the datasheet's trim procedure counts codes over 256 cycles, and the model of each scenario starts from the centre that such a search leaves. The whole-circuit benches keep one-cycle trials, because their clocks are clean.
     - ``tests/test_jittery.py`` runs both searches over 200 start-ups at the ff_hot offsets. One-cycle trials missed by more than 3.5 ps in 24% (first scenario) and 29% (second) of start-ups. Averaged trials stayed within 3.32 and 3.10 ps, against half a 6 ps step, and stand as listed misses, and on ``signoff/pending``, because the noise of a 256-cycle mean can still pick the farther of two trims near their midpoint.
   * - E10
     - Power is a row on the four analog blocks extracted, but the receivers, bias, delay buffer and output buffers are still schematics.
     - serious
     - The clock path is drawn and the whole circuit is simulated from extracted netlists.
     - the step that draws the clock path (Power row with every block's layout key). Not built yet, and on the pending list.
   * - F1
     - The transfer decks' step-control pair compared td at a fixed pin skew and found 0.308 ps against reltol 3e-5 with a 50 ps limit. The sweep is placed from the td that the search measured, and the Code and Agreement rows read code against td in the same waveforms, so an error that only delays the sampling path costs the rows nothing. The control that met the pair costs about 15% more CPU time.
     - moderate
     - Each step control is judged on the figures that the rows read (F4).
     - step-control pairs of the transfer decks on one sample at each of tt, ss_cold and ff_hot, the bench's own control against reltol 3e-5 with a 50 ps limit, judged on the rows' own figures: the Code rows' integer figures equal, and the mean and sigma of a normal fit of code against td, the largest td step and the centre td within 0.3 ps. Recorded in ``doc/design_notes.rst``. The bench's own control (gear, reltol 1e-4, trtol 1, 200 ps) held at all three corners, with its largest move 0.261 ps (the largest td step at ss_cold), and stays. Trap integration, 27% cheaper, held at tt and ff_hot but missed at ss_cold (its search chose another trim, and on the bench's sweep plan the room td moved 0.374 ps), and trtol 7 moved the centre td 0.336 ps at tt. A looser control only between the decisions and the next rising edge cannot be set in ngspice, which reads its tolerances only when an analysis starts.
   * - F2
     - The CI run of 68e2b97 took 86.3 minutes and 508 CPU minutes on 8 cores. On 2 cores it cannot end within CI's 120 minutes, and the machines here differ in speed by up to 2.1 times. About 413 of the 508 CPU minutes are whole-circuit cycles of the transfer, lead and power benches.
     - serious
     - The cuts of F3, F4 and F8, the longest benches first in the configuration, and fewer power cycles.
     - CPU time of every bench on one core, and CI's wall time and CPU minutes, in the README's CPU time table: 30.1 minutes and 169.7 CPU minutes on 8 cores in the CI run of f36acf2, inside the budget on that machine, which ran the unchanged benches 2.0 to 3.0 times faster than the machine of the 68e2b97 run; on that machine the same sign-off would take about 340 to 510 CPU minutes, which the README states as a finding on the budget's margin.
   * - F3
     - The cuts that the plan listed cannot reach 200 CPU minutes. At gains of 0.71 to 0.78 the sweep needs 29 steps (88.7 ps of pin skew in steps of at most 3.27 ps), the extracted clock path gets one device a finger (82 instances become about 231 devices), and the only control that met the old pair costs 15% more. That adds up to 430 to 555 CPU minutes.
     - serious
     - Parallel fingers are merged and shorted dummies dropped before a bench sees an extraction. The transfer bench judges the lead row with mismatch, so the lead bench leaves CI. The README says that CI needs 8 cores.
     - CPU time of every bench on one core, and CI's wall time and CPU minutes, in the README's CPU time table, on a sign-off in which every simulated extraction has its parallel fingers merged and its shorted dummies dropped, the q driver is one instance with ng=2, sample 1 of each transfer corner searches at the shortest lead of the window and sample 2 at the longest, the lead bench has left the sign-off configuration for ``make crossed``, and power averages two cycles after one warm-up cycle. The README says that CI needs 8 cores.
   * - F4
     - Holding to 0.3 ps the td at which the code crosses each level measures the sweep grid, not the step control. With 2.4 ps steps and a sigma of 6.4 ps, 36 comparators sit where one decision that differs between the two runs moves its level's crossing by 2.4/n ps, and 0.1 to 0.16 ps of td error gives about 1.5 to 2.4 such flips a sweep, so a sound control would fail.
     - moderate
     - The Code rows' integer figures must be equal in both runs, and the mean and sigma of a normal fit of code against td, the largest td step and the centre td must agree within 0.3 ps.
     - the step-control pairs of F1 at tt, ss_cold and ff_hot, recorded in ``doc/design_notes.rst``.
   * - F5
     - The bottom of the lead window kept none of the 15 ps meant for path mismatch. At ss, 1.08 V, 85 C the shortest lead ended on coarse 0, trim 1, one or two fine steps (at most 12.6 ps) from the end of the range, while the lead row only asks that the search not end on trim 0 or 31. The trim bench counts the rest of the sampling path as its 9 ps at tt, and drawing adds delay to that path at the slow corners.
     - serious
     - After each search the room left in td up to the end of the range is read and held to at least 15 ps at every corner and crossing, with the drawn blocks, and the window and the nominal lead are set from it.
     - after each search the transfer bench runs one cycle at the end of the range (coarse 0 and trim 0 at the shortest lead, coarse 3 and trim 31 at the longest) and prints ``lead_room_ps``, the td between that cycle and the centre. Row ``lead_room`` of the project's own asks for at least 15 ps at the three corners, and the lead bench gives the same figure at every crossing in ``make crossed``. In the CI run of f36acf2 the smallest room was 37.8 ps (ss_cold sample 1, shortest lead, core extracted), and at the crossings of ``make crossed`` on e695709 22.5 ps (ff, 1.32 V, -40 C, longest lead), with the window at 258 to 358 ps and the nominal lead at 308 ps.
   * - F6
     - The stability bench breaks the bias loop at the instance named ``xfollow`` and stops unless it finds exactly one. Magic names extracted devices X0, X1 and so on, one a finger, so once the bias is drawn the bench stops and the locked row ``bias_phase_margin`` fails.
     - moderate
     - The bench finds the follower's fingers by their nets (drain vbp, gate sense, source gate), moves the gates of all of them and checks their count.
     - the step that draws the clock path (step 8), in which the stability bench finds the follower's fingers by their nets, on the extracted bias and in a test on a netlist with split fingers.
   * - F7
     - Once the top is drawn, LVS refuses its estimated wire loads, so they leave its netlist, while the models configuration never sees the top's extraction. Transfer, lead and insertion would then run with no wire between each clock's last stage and its tree's root, 15 fF or 60% of the load that the delay buffer's output was sized for, and the q budget keeps only 9 ps of room.
     - serious
     - The drawn top's route capacitance stays in the benches' load include, taken from its extraction as the trees' loads are, and insertion and transfer are rerun before the q budget and the lead window are stated again.
     - the step that draws the macro (step 9), with the insertion, transfer and lead benches on the drawn top's loads.
   * - F8
     - The array sees only 0.71 to 0.78 of the skew between the two clocks (the transfer bench's gain), because the two trees run side by side with no shield between them (166 fF of coupling on 654 fF). In a diagnostic run of the extracted core at tt the gain read 0.734, and 1.003 with the coupling capacitors between the trees moved to ground. clk_adc is tapped ahead of the trees and carries the whole jitter, so the TDC resolves the ADC's jitter 1.3 to 1.4 times more coarsely than its offsets in td suggest. The model digitizes the jitter with the offsets in td and so overstates the gain. With the CI run's offsets and noise divided by the gain, it gave 14.9 to 15.1 dB at ss_cold against 16.85 dB, under the 16 dB stretch, and 17.0 to 17.6 dB at tt against 18.9 dB.
     - serious
     - A ground shield between the two trees of the pair, so that the array sees nearly the whole skew, with a row of the project's own on the transfer bench's gain at every corner. Until then the model's gain is also given referred to the clocks' skew.
     - stated now, in that the datasheet and the README say that the Correction figures are read in td at the array, give the share of the clocks' skew that reaches the array (0.70 to 0.78), and give the model's gain referred to the clocks' skew: 17.22 to 17.34 dB at tt, 14.52 to 14.55 dB at ss_cold and 18.48 to 18.92 dB at ff_hot (model, ``make referred`` on the CI run of df8943c, ``doc/referred_gain.rst``), which misses the 16 dB stretch at ss_cold and stands on ``signoff/pending`` as ``skew_share``. The shield between the trees comes with step 7, with a row ``skew_gain`` of at least 0.95.
   * - F9
     - The comparator's sigma still spreads 2.79 times from ff, 1.32 V, -40 C to ss, 1.08 V, 85 C (3.79 and 10.56 ps over 200 samples), more than the Step row's 3 to 12 ps holds with the 11% sampling error of 40 samples. Another fixed-seed draw of 40 read 12.80 ps at ss, 1.08 V, 85 C, over the Step limit, and 11.39 ps at ss_cold.
     - serious
     - The spread over process, supply and temperature is narrowed to about 2.4 times, so that the 200-sample sigma lies within 3.6 to 10 ps at every corner and crossing.
     - step 7, with ``make montecarlo`` at five corners and the step bench at the crossings on other seeds.
   * - F10
     - The Trim procedure bounded no drift after searching, though the held delay moves up to 0.70 ps/mV and 0.62 ps/C at tt.
     - moderate
     - Rerun the search after 5 mV or 6 C.
     - Trim procedure; tt trim bench on caa633d.
