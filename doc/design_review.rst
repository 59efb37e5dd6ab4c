Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan. They worked concrete cases through it by reading and arithmetic. A second reading of the plan later added cases C1 to C4. Each row below gives the failing case, its severity, the fix that the design carries and the bench or run that covers it. Where the part is not built yet, the row names the step that will cover it, and the case stands on the pending list (``signoff/pending``).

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
     - skew bench on the schematic now. The drawn core, its LVS and the planted layout fault are pending.
   * - R3
     - A 4 ps LSB with 120 ps of range left a 3% window over corners, and a beta-multiplier bias runs out of trim at -40 C while the search stops silently on an end code.
     - serious
     - LSB at most 8 ps at every corner, reach to centre the code with 3 sigma of path mismatch to spare, switched-capacitor trim, a bias that tracks inverter drive, and a transfer bench that fails when the search ends on trim 0 or 31 more than 8 codes from the centre.
     - trim bench at three corners (largest LSB and reach each way), transfer bench ``trim`` and ``centre_code``.
   * - R4
     - A capture on the falling edge with the code register on the rising edge left 5 ns for the 63-input adder tree, which needs 4.8 to 6.3 ns at the slow corner with the derate.
     - serious
     - Every counter register is clocked on the falling edge of clk_cnt, which gives the adder tree a whole cycle.
     - counter co-simulation test (one-cycle latency). The OpenROAD slack rows are pending.
   * - R5
     - Comparing the transistors' 63 offsets with one independent random draw missed 30% in 12 to 15% of seed sets with no design fault, and a 3 ps grid only gave spans of 6, 9 or 12 ps.
     - serious
     - The model's span comes from its expected transfer curve (1.324 sigma), and the transistor span is interpolated between sweep points.
     - measurement test with offsets spaced exactly 1 ps (span of 31 ps). The agreement row is pending with the model.
   * - R6
     - The paper's table update divides by a filter output that crosses zero twice a period, so the calibrated SNR was 26 to 60 dB worse than without calibration. The plain reconstruction filter ripples by 1.9% at 0.38.
     - serious
     - Normalized LMS update of the table without the division, 8 M samples, and windowed reconstruction coefficients.
     - pending with the model.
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
     - The Skew row stays pending until the extraction carries wire resistance. Where Magic's resistance extraction fails, the drawn segments' resistance is added from the layout geometry.
     - not built yet (drawn core).
   * - C4
     - The code centres only because the bench leads clk_in by the typical delay of the delay buffer, which no port description tells the user. With aligned edges the code sits at 63 for every trim.
     - serious
     - The port table gives the lead that clk_in needs over clk_ref and its range, taken from the trim's reach at all corners with 15 ps left for path mismatch.
     - lead bench, a trim search on the whole circuit at both ends of the range at every corner (``lead_failures``), and the trim bench's reach rows.
