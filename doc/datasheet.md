# hopjit datasheet

hopjit is a stochastic time-to-digital converter for the clock path of a 16-bit, 100 MS/s ADC, in the low-voltage MOS devices of IHP SG13G2. Once every 10 ns cycle it digitizes the skew td between a clean reference clock and the ADC's sampling clock. Your back end turns the code into a jitter estimate through a table that it calibrates in the background, and cancels the sampling error that the jitter causes. The quantizer is the random time offset of 63 StrongARM timing comparators with split tails, so the steps near the centre are well under a picosecond with no delay line and no precision element.

![transfer](transfer.png)

## Operation

clk_in is buffered and delayed by a trimmable delay buffer into the sampling clock, which leaves the block as clk_adc and also feeds one of two matched H-trees. clk_ref is buffered into the other. Each tree ends in 64 leaf buffers, and each leaf pair drives one comparator, whose tail R is started by the reference leaf and tail S by the sampling leaf. The side whose edge arrives first wins the latch. td is the arrival of the sampling edge at the array less the arrival of the reference edge, read at the tree leaves ahead of the leaf buffers. A comparator gives 1 when the reference edge wins, so the code rises with td. The 64th leaf carries a dummy comparator, loaded like the others but not counted.

The events of one cycle, timed from the reference edge at the leaves, are these.

| Time | Event |
|---|---|
| 0 | the reference leaf rises, precharge is released, tail R starts |
| td | tail S starts |
| max(0, td) + 2.5 ns at most | the set-reset latch holds the decision |
| 5 ns | falling edge of clk_cnt: the counter captures q[62:0] and registers the code of the cycle before |
| once both leaves are low | both sides are precharged, and the latch keeps the decision until the next evaluation |

The decision is held through the falling edges whatever their order, so the duty cycle of clk_in may differ from that of clk_ref.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk_ref | input | clean reference clock, 100 MHz, 50% duty, 50 ps edges through 100 ohm as characterized |
| clk_in | input | clock from which the sampling clock is made. Its rising edge must lead clk_ref by 308 ps nominal, and any lead from 258 to 358 ps can be centred by the coarse range and the trim, with at least 15 ps of td left to the end of the range. |
| coarse[1:0] | input | coarse delay range of the delay buffer, static, binary, coarse1 is the MSB. Each step adds 45 to 118 ps over the corners and crossings. |
| trim[4:0] | input | fine delay-buffer trim, static, binary, trim4 is the MSB. Each step adds 3.5 to 7.8 ps over the corners and crossings. |
| rst_n | input | counter reset, active low, asserted asynchronously, released 3 ns at most after a rising edge of clk_cnt |
| clk_adc | output | sampling clock for the ADC, a copy of the clock that feeds the sampling tree, characterized into 20 fF. Only its rising edge passes the coarse range, so its high phase is shorter than clk_in's by the coarse delay (at most 0.34 ns at coarse 3). |
| code[5:0] | output | number of comparators that saw the reference first, registered on the falling edge of clk_cnt one cycle after the capture |
| vdda | supply | receivers, bias, delay buffer, tree drivers and leaf buffers |
| vddc | supply | comparator array |
| vddd | supply | population counter (standard cells) |
| vss | ground | common ground |

The comparators draw their current in spikes, so vddc must be decoupled and routed apart from vdda, although both sit at the same voltage. code[5:0] changes after a falling edge of clk_cnt and settles at least 3 ns before the next one, which is the output budget that the counter's flow closes. q is budgeted 3.25 ns after the rising edge of clk_cnt at its tap on the reference root driver's input, which is the decision's 2.5 ns limit plus 0.75 ns from that tap to the latest comparator clock input over the judged td range at ss, 1.08 V and 85 C. The comparators decide within 1.4 ns at every corner and crossing, so q settles well inside that budget. The release of rst_n is budgeted 3 ns after the rising edge.

## Operating conditions

| Quantity | Range | Note |
|---|---|---|
| supply, vdda = vddc = vddd | 1.08 to 1.32 V | held between trim searches (Trim procedure) |
| temperature | -40 to 85 C | held between trim searches (Trim procedure) |
| clock frequency | 100 MHz | the counter closes at 10 ns with 5% derate |
| lead of clk_in over clk_ref | 258 to 358 ps | 308 ps nominal |
| td range judged | -30 to +30 ps | at the tree leaves, after trim |

## Trim procedure

The coarse range and the trim absorb the delay of the sampling path, the lead of clk_in and the systematic part of the comparators' offset, and they must be set at power-up at each operating point. The setting holds only near the supply and temperature at which the search ran. With it held, the delay from the receiver's output to the delay buffer's output, read at half the supply, moves at tt over the supply and temperature range from 183 to 273 ps at coarse 0, trim 16 and from 414 to 627 ps at coarse 3, trim 31, with slopes between the range's ends of up to 0.70 ps/mV and 0.62 ps/C (schematic, trim bench at tt on caa633d, whose circuit is that of f36acf2 and whose trim rows read as in its CI run). You must therefore rerun the search whenever the supply has moved by more than 5 mV or the die temperature by more than 6 C since the last search, and sooner when the supply falls as the temperature rises or the reverse, because their shifts then add: either change moves that delay at coarse 3, trim 31 by the smallest fine step at tt, 3.92 ps (5.6 mV and 6.3 C, rounded down; at coarse 0, trim 16 the same step takes 16 mV or 11 C). With clk_in applied at its lead and no external skew, you search them for the code nearest 31.5:

1. Hold rst_n low for at least one cycle, then release it, and discard the first code.
2. With the trim at 2, find the coarse bits from the MSB, starting at coarse 2. Set the bit under test, run a trial at that setting, and keep the bit when the mean code of the trial is below 31.5, because a later sampling clock raises the code.
3. Set the trim to 16 and find its five bits from the MSB in the same way, with the coarse bits held.
4. Run a trial at the trim that the five steps leave and at that trim plus one, and keep whichever reads closer to 31.5.

Each trial counts the codes of 256 cycles. A code carries the jitter of its own cycle, which is 3 ps rms in the clean-reference case and 4.24 ps rms with a jittery clock, against fine steps of 3.4 to 7.8 ps. With one cycle a trial, the model's search missed the centre by more than 3.5 ps in 24% of start-ups with a clean reference and in 29% with a jittery clock, while 256 cycles bring the jitter's share of a trial to 0.2 to 0.27 ps and kept every miss within 3.32 ps (200 start-ups at the ff_hot offsets in `tests/test_jittery.py`). The coarse bits are tried at trim 2 because each coarse step is shorter than the fine range above it, so the fine search can always reach trim 2 of the next coarse setting, and a lead near the bottom of a coarse setting ends the fine search at least two steps above trim 0 rather than on it.

A search that ends on trim 0 or 31 more than 8 codes from the centre has run out of reach, and the lead of clk_in must be corrected. The transfer bench runs the same search on the whole circuit before every sweep (`tb/hopjit_trimsearch.sv`), reading the decisions at each capture. Its first mismatch sample searches at the shortest lead of the window (258 ps) and its second at the longest (358 ps), and after the sweep it runs one cycle at the end of the range beyond the search's setting (coarse 0, trim 0, or coarse 3, trim 31) and prints the td left between the two as `lead_room_ps`, which must be at least 15 ps. The lead bench of `make crossed` runs both searches and both end cycles at every crossing, without mismatch. Their clocks carry no jitter, so each trial there is one cycle.

## Back-end calibration

The code is not a linear measure of td, because each comparator's offset is random. Your back end keeps a jitter mapping table of 64 entries addressed by the code, and calibrates it in the background from the ADC's own output, following scenario 1 (clean external clock) of the stochastic-TDC jitter-compensation paper, section V. The Python model in `hopjit/model` holds the reference implementation:

- a 15-tap jitter compensation filter forms Du[k] from the ADC samples around k (equations 16 to 18 of that paper, M = 7),
- a signal reconstruction filter with N = 210 taps a side and band edge 4 pi/5 forms Dr[k] (equation 23), with Kaiser-windowed coefficients (beta 8) so that it ripples by 0.014% at fi/fs = 0.38 against 1.9% for the plain coefficients of equation 28,
- the table entry of the current code moves toward the value that makes Dc[k] equal Dr[k], with the weight given below. The update is normalized by a running power estimate of Du, never by Du itself, because Du crosses zero twice a period and a division by it is unbounded,
- the corrected sample is Dc[k] = Di[k] + T(code[k]) Du[k] / eps_u (equation 16).

With e = Dr[k] - Di[k] and g = Du[k] / eps_u, each sample updates the entry m of its code by T(m) += w (e - T(m) g) g. The weight w is the larger of 1/S(m) and a/P, with a = 2^-13 the step of the paper's equation 33. S(m) sums g^2 over the entry's own updates, including the current one, and P is a running mean of g^2 over every sample. While 1/S(m) is the larger weight, T(m) is the least-squares fit of all the entry's samples so far, so even a code hit a few times holds a useful value. After about 2^13 of its own updates the entry hands over to the normalized LMS of step a, which then tracks drift as in the paper (the gear start). The comparison needs no division, because 1/S(m) is the larger weight exactly when S(m) is at most P/a.

| State | One per | Value after reset | Update |
|---|---|---|---|
| T(m) | table entry | 0 | T(m) + w (e - T(m) g) g, when the code is m |
| S(m) | table entry | 1 | S(m) + g^2, when the code is m |
| P | table | 0 | P + 2^-10 (g^2 - P), every sample |

The gear start thus costs one accumulator and one reciprocal per entry beyond the fixed step. S(m) starts at 1, about half the g^2 of one update with a full-scale tone near fi/fs = 0.38, so that an entry whose first update falls near a zero crossing of Du is not set to e/g. The fixed step is held for the first 4096 samples while P settles from zero, but the least-squares start needs no P and runs from the first sample.

The table starts from zeros. With the gear start the model's gain after 2 M samples (21 ms at 100 MS/s) was within 0.05 dB of its gain after 8 M samples at every corner and sample of the run named under Performance, so you can rely on the full gain after 2 M samples. The fixed step alone from zeros settles the rarely hit codes at large td far later. On one record at the offsets of sample 1 it lay 1.43 dB (tt) and 2.66 dB (ss_cold) below the gear start after 8 M samples, and came within 0.1 dB of it only after 128 M (tt) and 64 M samples (ss_cold), where both updates reach the same gain (doc/convergence.rst, made by `make convergence` on commit 5eac48b, which is the model). The table also absorbs the conversion gain of equation 36, about 1.12 at fi/fs = 0.38.

The model bench prints the gain after 2, 4 and 8 M samples, the change over the last doubling, and the ceiling, which is the gain of a table holding the conditional mean of td for each code over the same record, times the conversion gain, on the same last window. It fails when the gain moved by more than 0.5 dB from 4 to 8 M samples. The Performance section gives these figures at every corner.

## Jittery external clock

When no clean reference is available, clk_ref can be made from clk_in itself through a passive delay line of one period plus the lead, 10.308 ns at 100 MHz and the nominal lead. This is the second scenario of the stochastic-TDC jitter-compensation paper, section VI. Each reference edge then arrives the lead after the clk_in edge of the next cycle, and the code measures the cycle jitter of clk_in, tau[k] = eps[k] - eps[k-1] (equation 37), which is 4.24 ps rms when clk_in carries 3 ps rms of white jitter. The line must add no jitter of its own, because the back end reads any jitter it adds as jitter of the clock. A line of one period less the lead puts each reference edge ahead of its clk_in edge, td near twice the lead (about +640 ps), and the code at 63 in every cycle.

The line's error adds to the lead, so its delay must lie between 10.258 and 10.358 ns, the lead window, which is 0.49% of its length either way. The trim search at power-up cancels the error within that window. A drift of the line after the search moves td by the same amount, and the table follows a slow drift, but the code moves off its centre. You should therefore rerun the search whenever the line may have drifted by more than one fine step (about 6 ps, 0.06% of its length), for example after a change of board temperature.

The back end follows section VI of the paper. The table holds the cycle jitter of each code (equation 39) and is calibrated by two jitter estimators. The first reconstructs Dr[k] from the samples around k. The second reconstructs Dr[k-1], with its neighbour Di[k] replaced by the interpolated sample Di[k] + T(m) Du[k] / eps_u of equation 41, which moves that sample by the table's own estimate of tau. With e1 and e2 the errors Dr - Di of the two estimators and g[k] = Du[k] / eps_u, each sample updates the entry of its code with y = e1[k] g[k-1] - e2[k-1] g[k] against the regressor r = g[k] g[k-1] + hr[1] (g[k]^2 + g[k-1]^2) / 2, hr[1] being the reconstruction filter's first tap, by the same weighted update and gear start as in the clean-reference case. Nothing is divided by Du. The paper's low-pass would correlate y with g[k] g[k-1] alone, which on this filter converges at under 1% of its step (`doc/design_notes.rst`). A lossy accumulator turns the table's output into the absolute jitter, eps_hat[k] = T(m[k]) + b eps_hat[k-1] (equation 38), and the compensation filter corrects Di[k] with eps_hat[k] as before.

b is set by equation 44 from the clock's jitter and the TDC's own error, the rms error of a table of exact conditional means of tau for each code. That error is about 0.44 to 0.45 ps at ss_cold, which gives b near 0.86, and equation 43 then predicts a gain near 8 dB, against about 10 dB for an ideal TDC of uniform 1 ps steps. The table below gives the model's gain at every corner beside that prediction. A b of that size makes the accumulator amplify the table's own noise about 2 times in rms, so the finer the TDC, the longer the table must average. With uniform 0.25 ps steps and b = 0.97 the model reached only 10.6 dB after 8 M samples, against the paper's 16 dB, and stands as a listed miss of `tests/test_jittery.py`.

The model bench runs this case on the same 63 offsets, noise estimate and seed as the clean-reference case, after an averaged trim search on the cycle jitter. The figures come from the CI run named under Performance (model, built from the extracted comparator's 40-sample run at each corner). Two numbers in a cell are the two mismatch samples.

| Figure | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|
| SNR gain after 8 M samples (row `jittery_clock`, at least 6 dB) | 7.96, 8.48 dB | 7.72, 7.81 dB | 7.65, 8.49 dB | model |
| gain predicted by equation 43 | 8.17, 8.82 dB | 7.92, 8.01 dB | 7.87, 8.81 dB | model |
| gain of a table of exact conditional means, same accumulator | 8.23, 8.91 dB | 7.97, 8.09 dB | 7.93, 8.91 dB | model |
| change of the gain from 4 to 8 M samples | +0.02, +0.07 dB | -0.05, +0.09 dB | -0.01, +0.14 dB | model |
| TDC's own error on the cycle jitter | 0.425, 0.369 ps | 0.449, 0.440 ps | 0.454, 0.370 ps | model |
| b from equation 44 | 0.868, 0.884 | 0.861, 0.864 | 0.860, 0.884 | model |
| centre error left by the averaged trim search | -2.58, -1.25 ps | -2.75, -1.35 ps | -2.53, -1.22 ps | model |

The gain lies 0.19 to 0.34 dB under equation 43's prediction and 0.26 to 0.43 dB under the table of exact conditional means. The plot gives the gain of both cases against the samples since the table was cleared, for every corner and sample of the same run.

![scenarios](scenarios.png)

## Performance

The figures below come from one run of `.ci/run` on a fresh clone of commit df8943c (2026-12-24), with fixed seeds throughout, in which both configurations ended with SIGNOFF PASS. The view column says what was simulated:

- *extracted* is the drawn comparator, leaf buffers and core, with Magic's capacitance and the trees' drawn resistance,
- *core extracted* is the whole circuit with the extracted core and the clock path (receivers, bias, delay buffer, output buffers) on its schematic, because the clock path is not drawn,
- *schematic* is the clock path alone,
- *model* is the Python model, built from a 40-sample run of the extracted comparator at the same corner and from its noise estimate,
- *RTL* and *routed* are the counter's logic simulation and its placed and routed standard cells.

td is read at the tree leaves ahead of the leaf buffers, where no comparator's kick reaches, and averaged over the 64 leaf pairs. The transfer bench runs the trim search in one transient and the sweep in a second, with the trim held at the code the search found. The coupled tree pair passes only 0.70 to 0.78 of a pin skew to the array (0.707 to 0.755 in this run), so the pin skews are placed from the td that the search left at zero pin skew, in 3.2 ps steps, until a gain of 0.71 carries td 1.5 ps past both ends of plus and minus 30 ps (29 steps for any centre within plus and minus 30 ps). A gain of 0.70 still carries it 0.9 ps past, twice the 0.45 ps scatter of a reading. The sweep runs its first step twice and judges the second, because the first cycle after the operating point came up to 5.8 ps late (`doc/design_notes.rst`), and ends on one cycle at the end of the range that the lead room is read from (Trim procedure). The bench judges the steps whose td lies within plus and minus 30 ps, and fails when td does not reach past both ends or a step between them exceeds 3 ps. Two numbers in a cell are the two mismatch samples.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| Code: codes spanned over td of +-30 ps | at least 45 | 63, 63 | 63, 63 | 63, 63 | core extracted |
| td judged, first to last step within +-30 ps | | -28.3 to 28.1, -28.0 to 28.3 ps | -29.2 to 29.3, -29.6 to 27.7 ps | -28.9 to 29.2, -29.1 to 29.1 ps | core extracted |
| largest td step within +-30 ps | at most 3 ps | 2.51, 2.49 ps | 2.44, 2.69 ps | 2.68, 2.59 ps | core extracted |
| Code: steps at which the code falls | 0 | 0, 0 | 0, 0 | 0, 0 | core extracted |
| Step: time-offset sigma, 40 samples | 3 to 12 ps | 6.10 ps | 9.43 ps | 4.71 ps | extracted |
| Skew: spread of the arrival difference over 63 leaves | at most 3 ps | 0.332 ps | 0.415 ps | 0.283 ps | extracted |
| Decision: settling after the later edge at 5 ps from the offset | at most 2.5 ns | 0.75 ns | 1.40 ns | 0.52 ns | extracted |
| Power of the four blocks at 100 MHz | at most 4 mW | 0.786 mW |  |  | core extracted |
| Start-up of the bias after a supply ramp | at most 5 us | 0 us | 0 us | 0 us | schematic |
| Bias loop phase margin at the follower's gate | at least 45 degrees | 83.4 | 80.0 | 92.0 | schematic |
| Correction: SNR gain after 8 M samples | at least 10 dB (16 dB stretch) | 18.74, 19.35 dB | 16.97, 17.08 dB | 19.12, 20.35 dB | model |
| Correction ceiling: a table of exact conditional means | | 18.85, 19.44 dB | 17.02, 17.12 dB | 19.19, 20.43 dB | model |
| Correction referred to the clocks' skew (`make referred`, `doc/referred_gain.rst`) | | 17.22, 17.34 dB | 14.55, 14.52 dB | 18.48, 18.92 dB | model |
| Transfer: gain from pin skew to td at the array (`skew_gain`) | | 0.733, 0.728 | 0.707, 0.717 | 0.755, 0.754 | core extracted |
| Agreement: model span between codes 16 and 47 against the transistors' | within 30%, mean of two samples | 15.96% (17.46, 14.46) | | | model against core extracted |
| Counter: codes that differ from the reference count | 0 | 0 | | | RTL |
| Counter: vectors compared | at least 10,000 | 10,645 | | | RTL |
| Counter: output bits unknown after reset | 0 | 0 | | | RTL |
| Counter: clock period closed, with derate | at most 10 ns, at least 5% | 10 ns, 5% | | | routed |
| Counter: setup and hold slack, slow Liberty corner | not negative | 1.159, 0.632 ns | | | routed |
| Counter: setup and hold slack, fast Liberty corner | not negative | 1.662, 0.266 ns | | | routed |
| Counter: detailed-routing violations | 0 | 0 | | | routed |

The Correction figures are read in td at the array. The two trees run side by side with no shield between them, so the array sees only 0.71 to 0.76 of the skew between the clock pins (`skew_gain`, transfer bench of the CI run of df8943c, core extracted). clk_adc is tapped ahead of the trees and carries the clock's whole jitter, so the TDC resolves that jitter 1.3 to 1.4 times more coarsely than its offsets in td say. Referred to the clocks' skew, by dividing each sample's offsets and noise by its own gain and rerunning the model with the same seed, the SNR gain is 17.22 and 17.34 dB at tt, 14.55 and 14.52 dB at ss_cold and 18.48 and 18.92 dB at ff_hot (model, `make referred` on the model and transfer runs of the same CI run, `doc/referred_gain.rst`). It meets the 10 dB limit at every corner, and misses the 16 dB stretch at ss_cold by 1.5 dB. The next step shields the trees from each other so that the array sees the whole skew.

Read in td at the array, the Correction stretch of 16 dB is met at every corner, and each gain lies within 0.11 dB of its ceiling, the gain of a table of exact conditional means over the same record. The model starts from the td that an averaged trim search leaves (Trim procedure), not from an exact centre, and a centre error near -2.7 ps costs about 0.6 to 1.2 dB against the exact centre of the previous runs. The stretch row gates nothing. The model's other figures are these.

| Figure | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|
| SNR before correction | 62.89, 62.89 dB | 62.89, 62.89 dB | 62.89, 62.89 dB | model |
| SNR after correction | 81.63, 82.24 dB | 79.86, 79.97 dB | 82.01, 83.24 dB | model |
| SNR gain after 2 M samples | 18.76, 19.37 dB | 16.94, 17.07 dB | 19.08, 20.35 dB | model |
| SNR gain after 4 M samples | 18.80, 19.36 dB | 16.97, 17.05 dB | 19.09, 20.33 dB | model |
| change of the gain from 4 to 8 M samples | -0.05, -0.01 dB | -0.01, +0.03 dB | +0.04, +0.03 dB | model |
| offset mean of the model bench's 40-sample run | -2.39, -2.09 ps | -3.26, -3.10 ps | -1.92, -1.61 ps | extracted |
| offset sigma of the model bench's 40-sample run (row model_offset_sigma at ss_cold, 3 to 12 ps) | 6.01, 5.39 ps | 9.02, 8.24 ps | 4.83, 4.39 ps | extracted |
| comparator noise, estimate from .noise | 0.635, 0.633 ps | 0.869, 0.841 ps | 0.513, 0.518 ps | extracted |
| centre error left by the averaged trim search, from which the model starts | -2.64, -1.28 ps | -2.82, -1.35 ps | -2.57, -1.24 ps | model |

The model bench draws its 40 comparator seeds from the row's sample seed (1001 to 1040 for sample 1, 2001 to 2040 for sample 2), so its offset sigma differs from the Step row's, which uses seeds 1 to 40.

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator noise is an estimate from .noise. One edge of the step bench's circuit at zero skew is simulated, and .noise is run at bias points taken from that edge. Each leaf's drain-current noise is integrated up to 1/(2T), T being the tail threshold over the leaf's slope, and divided by the leaf's current, and this part is counted once for each leaf. The noise of the tail and the latch nMOS above it is integrated from the tail threshold until the latch pMOS turn on, as charge on the outputs, and converted into time with the outputs' split per fC and per ps of skew, both measured in transient. Noise is integrated from one over the model's record (2^23 cycles). The bench also checks a kit poly resistor against 4kTR, which read 1.000 at every corner. The estimate takes the tail at its midpoint bias for the whole window, which errs high.

The model gained at least 10 dB for any offset sigma from 1 to 72 ps and with comparator noise up to about 4 ps with the fixed step, because the table calibrates whatever steps the offsets give. With the gear start the gain is set by the noise and the spread of the offsets, which the ceiling measures, more than by the comparator's sizing.

The project's own rows hold the cases of the design review and the delay buffer's trim. The trim rows are judged at both ends of temperature (-40 and 85 C) and supply (1.08 and 1.32 V) at each process corner, and the cell gives the worst of the four.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| coarse setting and trim chosen by the search, sample 1 at the shortest lead (258 ps), sample 2 at the longest (358 ps) | | 1/8, 2/14 | 0/11, 1/9 | 2/4, 3/12 | core extracted |
| code at zero external skew after the search | | 31, 29 | 31, 33 | 31, 32 | core extracted |
| td at zero external skew after the search | | -3.63, -3.46 ps | -6.10, -4.14 ps | -2.58, -2.26 ps | core extracted |
| searches ending on trim 0 or 31 more than 8 codes from the centre (`lead_range`) | 0 | 0, 0 | 0, 0 | 0, 0 | core extracted |
| td from the cycle at the end of the range beyond the search's setting to the search's centre (`lead_room`) | at least 15 ps | 83.8, 116.8 ps | 37.6, 266.6 ps | 99.1, 88.4 ps | core extracted |
| kick: change of the leaf-buffer pair delay over the judged sweep | | 6.0, 6.0 ps | 6.0, 5.9 ps | 10.2, 10.2 ps | core extracted |
| latest comparator clock input after clk_cnt's tap, over the judged sweep | | 0.478, 0.477 ns | 0.680, 0.678 ns | 0.393, 0.395 ns | core extracted |
| largest fine trim step | at most 8 ps | 6.27 ps | 6.14 ps | 6.46 ps | schematic |
| smallest fine trim step | at least 0.5 ps | 3.92 ps | 4.04 ps | 4.05 ps | schematic |
| delay at coarse 0, trim 0 below the shortest lead's, less 15 ps | at least 0 | 56.0 ps | 28.6 ps | 74.1 ps | schematic |
| delay at coarse 3, trim 31 above the longest lead's, plus 15 ps | at least 0 | 49.6 ps | 94.9 ps | 11.1 ps | schematic |
| smallest coarse step | at least 0.5 ps | 54.6 ps | 65.9 ps | 45.3 ps | schematic |
| trim 31 of each coarse setting above trim 2 of the next | at least 0 | 47.0 ps | 21.6 ps | 61.7 ps | schematic |
| decisions lost while the leaves fall 0.5 ns apart, both orders | 0 | 0 | 0 | 0 | extracted |
| offset after a previous 0 less after a previous 1 | at most 0.5 ps | 0.255 ps | 0.135 ps | 0.190 ps | extracted |
| bias current after the ramp over its live operating point | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | schematic |
| co-simulated counter code against the count of q | 0 cycles | 0, 0 | 0, 0 | 0, 0 | core extracted |

## Plots

Each plot is drawn by a committed script from the run folders of a CI run (`make plots`). `scripts/plot_model.py` draws the offsets, the spectra and the two scenarios' convergence from the model bench's `model.npz` files, and `scripts/plot_transfer.py` the transfer curve at the top of this page from the transfer logs, both of the CI run of df8943c. The convergence plot is drawn by `scripts/convergence.py` from its own model run (`make convergence`).

The histogram gives the 40 offsets of one loaded comparator (sample 1 of each corner), from which the model draws its 63 comparators.

![offsets](offsets.png)

The convergence plot gives the model's SNR gain against the samples since the table was cleared, for the fixed step and the gear start on one record at the tt and ss_cold offsets of sample 1, with the ceiling of each as a thin line (doc/convergence.rst).

![convergence](convergence.png)

The spectra are those of the last 2^20 samples of tt sample 1, before and after correction, a coherent tone near fi/fs = 0.38 sampled by an ideal 16-bit ADC with 3 ps rms jitter.

![spectra](spectra.png)

## Layout

The comparator array and its two H-trees are drawn by one script, `layout/hopjit_layout.py`, which writes GDS to `build/gds/` with gdstk. Device sizes are read from the block netlists, so a resized device moves the layout with it. `signoff/hopjit_core.toml` checks the drawn cells and the core with KLayout's DRC deck, Magic's extraction and netgen's LVS, and simulates the Skew row on the extracted core.

The kit's deck does not report the wider spaces that its rules M1.e and Mn.e ask beside a wide line over a run of more than 1 um (0.22 um beside Metal1 wider than 0.3 um, 0.24 um beside Metal2 to Metal5 wider than 0.39 um): it measures each layer's separation from its own wide part, and two 0.5 um lines on Metal3 and Metal4 drawn 0.22 um apart as a test pass it. signoff runs that deck, so CI does not check these two rules. The script draws the gaps that they govern at 0.25 um: each tree wire to its shield, and the leaf shield's opening to the S leaf's Metal3 strap. Every other gap beside a wide line, over a run of more than 1 um, is 0.3 um or more (a KLayout space check written to the rules' text, run once on the core of f19386d; it is not part of CI).

| cell | size | contents |
|---|---|---|
| hopjit_tcmp | 177.6 um2 | comparator, 26 devices in two mirrored halves, the q driver split across the axis |
| hopjit_leaf | 26.3 um2 | leaf buffer |
| hopjit_tile | 29.46 x 8.50 um pitch | one comparator, its two leaf buffers and their leaf nets under grounded Metal3 shields |
| hopjit_drv | 147.3 um2 | tree root driver |
| hopjit_qload | 15.1 um2 | the dummy comparator's capture-pin load |
| hopjit_core | 19 643 um2 | 8 x 8 tiles, both trees, both root drivers, q routes to the edges |

![core](core.png)

![tile](tile.png)

These measures keep the two clocks matched:

- Every tile is the same cell, placed by translation only, so each comparator has the same neighbours on the same sides.
- Within a tile the S half of the comparator and its leaf net are the mirror image of the R half. The tracks that cross the comparator's axis are ordered so that each net's mirror net lies as far from the middle track on the other side.
- The two trees are drawn as a pair on Metal4 (horizontal) and Metal5 (vertical), the S tree being the R tree moved by 0.9 um in x and y, with grounded shields outside the pair, 0.25 um from the wires.
- A grounded Metal3 plate covers each leaf net, so no tree wire or q route couples to a leaf net, and a grounded Metal1 line on every tile boundary keeps a leaf net from coupling to its neighbour's.
- Dummy leaf-buffer devices stand at both ends of every row, and the q routes run in a band above each row's rails, away from the leaf nets.

Magic's resistance extraction lumped each tree's coupling capacitance on a few of its nodes, which made the matched trees look 17 ps apart. The core is therefore extracted for capacitance, and `layout/tree_rc.py` splits each tree net into its drawn segments with the kit's typical sheet and via resistance. `make layout` builds the GDS and that netlist, which both configurations simulate.

## Comparator Monte Carlo

The Step row holds the sigma of a 40-sample run, which scatters by about 11% from one seed set to the next. `make montecarlo` runs the step bench with 200 mismatch samples at the three sign-off corners and at the two crossings where the sigma is smallest (ff, 1.32 V, -40 C) and largest (ss, 1.08 V, 85 C), on the drawn comparator and leaf buffers simulated from their extraction. It ran on commit 36e7f07 with only documents changed beside it, and `doc/montecarlo.rst` holds its table.

| Corner | Mean | Sigma | Smallest | Largest |
|---|---|---|---|---|
| tt | -0.94 ps | 6.12 ps | -20.51 ps | 12.09 ps |
| ss_cold | -1.35 ps | 9.31 ps | -28.67 ps | 20.80 ps |
| ff_hot | -0.68 ps | 4.70 ps | -15.33 ps | 8.97 ps |
| ff, 1.32 V, -40 C | -0.59 ps | 3.79 ps | -12.68 ps | 6.91 ps |
| ss, 1.08 V, 85 C | -1.52 ps | 10.56 ps | -34.53 ps | 22.35 ps |

The sigma changes by a factor of 2.79 between the two crossings, because the leaf edge follows the tree's root edge, which is about twice as slow at ss, 1.08 V and 85 C as at ff, 1.32 V and -40 C. The tail width puts both crossings inside the Step row's 3 to 12 ps with similar odds. If these 200-sample figures are taken as the true sigma, a 40-sample draw leaves that range in about 3% of seed sets at ff, 1.32 V and -40 C, about 10% at ss, 1.08 V and 85 C, and 0.6% at ss_cold (counted over 200,000 simulated sets of 40 normal samples). The design target of 3.6 to 10 ps over 200 samples is met at four of the five corners and missed at ss, 1.08 V and 85 C by 0.56 ps.

![montecarlo](montecarlo.png)

## Step control

Every timing bench runs with reltol 1e-4. The transfer and lead decks add trtol 1 and a 200 ps step limit (ngspice would lower trtol to 1 by itself in these decks, because they hold XSPICE devices; they write it so as not to rest on that rule), the comparator benches trtol 1 and a 50 ps limit, the trim deck a 100 ps limit, and the skew deck a 2 ps limit. One pair of runs for each bench, the bench's own step control against a tighter one, shows how far its figure moves, and each move stays within a tenth of the step that its row judges (a tenth of the 3 ps td step for the transfer rows, of the 8 ps fine step for the trim's fine rows, of the 46 ps smallest coarse step for its coarse rows).

The transfer decks are judged on the figures that their rows read, because the sweep is placed from the td that the search measured and the Code and Agreement rows read code against td in the same waveforms. `scripts/step_control.py` reruns the bench's search and sweep decks from a sign-off run folder with another control, on the bench's own sweep plan, and holds the pair to these: the coarse setting, the trim, the codes spanned and the falling steps equal, and the centre td, the mean and sigma of a normal fit of code against td, the largest td step and the td of the room cycle within 0.3 ps. The pairs ran on sample 1 of each corner of a transfer run of 237ec81 (searches at the shortest lead, core extracted with one device a finger); the core and the delay buffer changed after it, and the pairs were not rerun. The bench's own control held at all three corners and is the cheapest that did:

| control against reltol 3e-5, trtol 1, 50 ps | tt | ss_cold | ff_hot | CPU time of search and sweep, one core |
|---|---|---|---|---|
| gear, reltol 1e-4, trtol 1, 200 ps (the bench's own) | holds, 0.182 ps (room td) | holds, 0.261 ps (largest td step) | holds, 0.196 ps (room td) | 1877 s at tt, 2228 s at ss_cold, 1821 s at ff_hot |
| trap, reltol 1e-4, trtol 1, 200 ps | holds, 0.153 ps | misses: the search chose trim 5 against 4 (centre td 3.24 ps off), room td 0.374 ps | holds, 0.173 ps | about 27% less |
| gear, reltol 1e-4, trtol 7, 200 ps | misses on the search: centre td 0.336 ps off | not run | not run | about 40% less on the search |
| gear, reltol 3e-5, trtol 1, 50 ps (the reference) | | | | 2726 s at tt, 2933 s at ss_cold, 2733 s at ff_hot |

ngspice reads its tolerances only when an analysis starts, so a looser control only between the decisions and the next rising edge cannot be set (`doc/design_notes.rst`). The model bench's 40 comparator runs use the step bench's deck and its step control. The other pairs come from runs made while the comparator and core were designed (the trim's on the coarse range's circuit), and they were not rerun on the commits named above.

| bench | tighter control | figure | largest move |
|---|---|---|---|
| lead | reltol 3e-5, trtol 1, 50 ps limit | every search trial | same trim and count in every cycle |
| step | reltol 1e-5, 10 ps limit; 40 samples, schematic | offset | 0.14 ps |
| decision | the same | offset, settling | 0.00 ps, 1 ps |
| skew (drawn core) | 1 ps step limit against 2 ps | spread | 0.05 ps |
| trim | reltol 1e-5, 5 ps limit; ff with wcs, the four supply and temperature points, on the coarse range's circuit | fine steps, reach margins, coarse steps and overlap | 0.35 ps, 0.44 ps, 1.6 ps and 2.3 ps |

## Crossed corners

`make crossed` runs each block's shortest bench and the lead bench, outside CI, at the crossings that the specification's supply and temperature ranges allow, and at each MOS corner against the opposite resistor and capacitor corner. `doc/crossed_corners.rst` holds the table of its run on commit e695709 (2026-12-21), with the drawn cells and core extracted and the clock path on its schematic. The core of e695709 had each tree wire 0.23 um from its shield and the S leaf's strap 0.21 um from its shield, against 0.25 um now; the crossings were not rerun on the present core, on which the Skew row and the lead room at the sign-off corners moved by less than 1 ps (the CI runs of f36acf2 and df8943c). Every row is met at every crossing. The trim rows sweep both temperatures and both supplies at each crossing, 24 points in all. The lead bench runs the trim search on the whole circuit without mismatch, at the shortest lead of the window (258 ps) and at the longest (358 ps), and after each search one cycle at the end of the range beyond it (coarse 0, trim 0 at the shortest lead, coarse 3, trim 31 at the longest), and reads the td between that cycle and the search's centre. The figures with the least room are these:

| bench | row | worst crossing | figure | limit |
|---|---|---|---|---|
| trim | largest fine step | ff with wcs, 85 C, 1.32 V | 7.82 ps | at most 8 ps |
| trim | smallest fine step | ss with bcs, -40 C, 1.32 V | 3.46 ps | at least 0.5 ps |
| trim | delay at coarse 0, trim 0 below the shortest lead's, less 15 ps | ss, 85 C, 1.08 V | 28.6 ps | at least 0 ps |
| trim | delay at coarse 3, trim 31 above the longest lead's, plus 15 ps | ff, -40 C, 1.32 V | 11.1 ps | at least 0 ps |
| trim | smallest coarse step | ff with wcs, -40 C, 1.32 V | 45.2 ps | at least 0.5 ps |
| trim | trim 31 of each coarse setting above trim 2 of the next | ss with bcs, -40 C, 1.08 V | 9.5 ps | at least 0 ps |
| lead | searches ending on trim 0 or 31 | every crossing | 0 | 0 |
| lead | td from the end of the range to the centre | ff, 1.32 V, -40 C, longest lead | 22.5 ps | at least 15 ps |
| lead | the same at the shortest lead | ss, 1.08 V, 85 C | 29.8 ps | at least 15 ps |
| step | sigma of 40 samples | ss, 1.08 V, 85 C | 10.58 ps | 3 to 12 ps |
| step | sigma of 40 samples | ff, 1.32 V, -40 C | 3.78 ps | 3 to 12 ps |
| decision | settling | ss with bcs | 1.40 ns | at most 2.5 ns |
| decision | history | ss, 1.32 V, -40 C | 0.26 ps | at most 0.5 ps |
| skew | spread over 63 leaves | ss, 1.08 V, 85 C | 0.49 ps | at most 3 ps |
| startup | settling after the 100 us ramp | ss with bcs | 0.7 us | at most 5 us |

The shortest lead ended on coarse 0, trim 7 at ss, 1.08 V, 85 C, and the longest on coarse 3, trim 25 at ff, 1.32 V, -40 C, which are the two ends of the window. The window is 100 ps wide, the least that the plan asks for, and its ends keep more than the 15 ps of td meant for path mismatch: 7.5 ps more at the longest lead (ff, 1.32 V, -40 C) and 14.8 ps more at the shortest (ss, 1.08 V, 85 C) at the worst crossings, and 22.6 ps more at the sign-off corners with mismatch (ss_cold sample 1, transfer bench of the CI run of df8943c). The decision takes at most 1.40 ns at every corner and crossing, so the 2.0 ns target of the design is met everywhere. The 200-sample sigma at the two extreme crossings is in the Monte Carlo section above.

The largest fine step has 2.3% of room at ff with wcs, 85 C, 1.32 V. The trim loads were made a ninth larger so that the fine range of each coarse setting reaches the next one at ss, -40 C, 1.08 V with bcs resistors, which is the overlap row's 9.5 ps, and the two rows pull the fine step in opposite directions (`doc/design_notes.rst`). This thin room is a finding of the design, stated here rather than eased: the fine step spreads 2.3 times over the crossings (3.46 to 7.82 ps) while the overlap needs its longest fine range at the slowest one.

## Verification

`make check` signs off the drawn core (`signoff/hopjit_core.toml`, kind analog: KLayout's DRC, Magic's extraction, netgen's LVS and the Skew row on the extracted core) and then the whole IP (`signoff/hopjit.toml`, kind models: every row above). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list in `signoff/pending`.

Four planted faults, each a patch applied to a copy of the project, must make their row fail:

| Fault | Slip | Row that catches it | Figure under the fault |
|---|---|---|---|
| leaf_net_jog | a 3 um jog on one tile's sampling leaf net | Skew, drawn core | 12.0 to 17.1 ps over the corners |
| precharge_own_leaf | each comparator side precharged through its own leaf only | hold errors of the decision bench | 2 lost decisions at ff_hot |
| tails_minimum_size | both comparator tails drawn at 0.15/0.13 um | offset sigma of the model bench's 40-sample run at ss_cold (`model_offset_sigma`, 3 to 12 ps) | 12.39 and 17.56 ps in the two samples |
| popcount_dropped_leaf | one decision dropped from the counter's adder tree | Counter bench failures | 5348 of 10,645 codes wrong |

In the run named above pytest passed 349 tests with 3 listed misses, both configurations ended with SIGNOFF PASS (the drawn core's and the whole IP's, 37 of 37 rows), and each planted fault failed its row with the figures in the table. At ss_cold sample 2 KLU found no operating point for either transfer deck. The bench then solved the nominal circuit's operating point and ran each deck again with those node voltages as .nodeset, from which it found its own operating point (`doc/design_notes.rst`). Under `tails_minimum_size` the model bench's offsets at ss_cold spread to 12.39 and 17.56 ps.

The Correction row itself cannot serve as the model's fault, because the table calibrates whatever steps the offsets give (with the fixed step the gain stayed above 10 dB for any offset sigma from 1 to 72 ps). The model is instead held to be built from a comparator that meets the Step row, on its own 40-sample run at the corner where the spread is widest.
