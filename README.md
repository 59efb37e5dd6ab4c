# hopjit

hopjit is a stochastic time-to-digital converter for the clock path of a 16-bit, 100 MS/s ADC, in the low-voltage MOS devices of IHP SG13G2. Once every 10 ns cycle it digitizes the skew td between a clean reference clock and the ADC's sampling clock, so that the back end can cancel the error that sampling-clock jitter causes. Its quantizer is the random time offset of 63 timing comparators. The number of comparators that see the reference edge first rises with td like a sampled Gaussian distribution, which gives sub-picosecond steps near the centre with no delay line and no precision element.

Each comparator is a StrongARM latch with a split tail. Tail R is switched by the reference clock and tail S by the sampling clock, so the side whose clock arrives first discharges its output first and wins the latch. Both sides are precharged only while both clocks are low, and matched inverters feed a set-reset latch that holds the decision until the counter captures it.

```
clk_ref --[rx]---------------------------[H-tree ref]--> 64 leaves --+
                 \__ clk_cnt                                         |  64 x tcmp   q[62:0]
clk_in  --[rx]--[vdb + bias]--+---------[H-tree smp]--> 64 leaves --+------------------> [popcount] --> code[5:0]
  coarse[1:0], trim[4:0]^      +--> clk_adc                                      clk_cnt --^
```

td is the arrival of the sampling edge at the array minus the arrival of the reference edge, read at the tree leaves ahead of the leaf buffers, where no comparator's decision kicks the clocks. A comparator outputs 1 when the reference edge wins, so the code rises with td. The 64th leaf carries a dummy comparator whose output is loaded but not counted, so every leaf sees the same load.

## Results

[The datasheet](doc/datasheet.md) is the user guide of the IP: ports, the clock lead and its range, operating conditions, the trim procedure, the back-end calibration, the jittery external clock, every figure with its corner and view, the Monte Carlo, the plots and the layout. The main rows are summarized here from `.ci/run` on a fresh clone of commit 68e2b97 (2026-12-21), with a copy of shared/ beside it and an empty HOME, in which both configurations ended with SIGNOFF PASS. Two numbers in a cell are the two mismatch samples.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| Code: codes spanned over td of +-30 ps | at least 45 | 63, 63 | 63, 63 | 63, 63 | core extracted |
| Code: steps at which the code falls | 0 | 0, 0 | 0, 0 | 0, 0 | core extracted |
| Step: time-offset sigma, 40 samples | 3 to 12 ps | 6.41 ps | 9.38 ps | 5.18 ps | extracted |
| Skew: spread over 63 leaves | at most 3 ps | 0.330 ps | 0.419 ps | 0.282 ps | extracted |
| Decision: settling at 5 ps from the offset | at most 2.5 ns | 0.75 ns | 1.40 ns | 0.52 ns | extracted |
| Power at 100 MHz | at most 4 mW | 0.772 mW | | | core extracted |
| Start-up of the bias | at most 5 us | 0 us | 0 us | 0 us | schematic |
| Bias loop phase margin | at least 45 degrees | 83.4 | 80.0 | 92.0 | schematic |
| Correction: SNR gain after convergence (8 M samples) | at least 10 dB (16 dB stretch) | 18.89, 19.58 dB | 16.84, 17.42 dB | 18.98, 20.45 dB | model |
| Correction ceiling of the same offsets and noise | | 18.96, 19.66 dB | 16.90, 17.47 dB | 19.05, 20.54 dB | model |
| Jittery external clock: SNR gain after 8 M samples (`jittery_clock`) | at least 6 dB | 8.12, 8.44 dB | 7.69, 7.94 dB | 7.60, 8.29 dB | model |
| Jittery external clock: equation 43's prediction | | 8.37, 8.80 dB | 7.90, 8.13 dB | 7.80, 8.54 dB | model |
| Model's offset sigma, its own 40-sample run | 3 to 12 ps at ss_cold | 6.41, 5.01 ps | 9.69, 7.53 ps | 4.78, 4.05 ps | extracted |
| Agreement: model span against the transistors' | within 30% | 4.52% (6.74, 2.30) | | | model against core extracted |
| Trim: largest fine step, worst of four supply and temperature points | at most 8 ps | 6.35 ps | 6.31 ps | 6.53 ps | schematic |
| Trim: trim 31 of each coarse setting above trim 2 of the next | at least 0 | 46.8 ps | 21.7 ps | 61.0 ps | schematic |
| Lead window 267 to 379 ps: searches ending on trim 0 or 31 | 0 | 0 | 0 | 0 | core extracted, no mismatch |
| Counter bench: failures, vectors | 0, at least 10,000 | 0, 10,645 | | | RTL |
| Counter reset: unknown output bits | 0 | 0 | | | RTL |
| Counter flow: setup and hold slack, slow and fast Liberty | not negative | 1.159, 0.632 and 1.662, 0.266 ns | | | routed |
| Counter flow: routing violations | 0 | 0 | | | routed |

In that run pytest passed 282 tests with 3 listed misses (strict xfail), and `signoff/hopjit.toml` passed 36 of 36 rows. Each of the four planted faults failed its row: a jog on one leaf net took the Skew spread to 12.1 to 17.3 ps, a comparator precharged through its own leaf lost 2 decisions at ff_hot, tails at the kit's minimum size took the model's offset sigma to 14.84 and 16.08 ps at ss_cold, and a leaf dropped from the counter's adder tree gave 5348 wrong codes.

The listed misses are cases of the model that fail and stay in without failing CI:

- Fig. 21 of the stochastic-TDC jitter-compensation paper (section VI), a jittery external clock on a TDC of uniform 0.25 ps steps with b = 0.97: the model reached 10.59 dB after 8 M samples against the paper's 16 dB (ceiling 15.93 dB), because the table's noise under the fixed step, accumulated with b = 0.97, exceeds that TDC's own error.
- The averaged trim search, 256 cycles a trial, left the centre up to 3.32 and 3.10 ps off over 200 start-ups at the ff_hot offsets (the two scenarios), against half the 6 ps fine step of the model's trim.

## CPU time

Each ngspice run has one thread, and signoff runs at most 8 at a time on the 8 cores. The times are for one run on one core, from the run folders' file times in the CI run of 68e2b97, and for the transfer, lead and model benches also from their own CPU counts.

| bench | what it simulates | one run |
|---|---|---|
| transfer | whole circuit with the extracted core and the counter, a 10-cycle trim search (102 ns) and then a 30-cycle sweep with the setting held (the first of 29 steps twice, 302 ns), one sample; at tt also the 40-sample comparator run of the agreement | 2868 to 3284 s by its own count, of which 755 to 885 s for the search and 2112 to 2242 s for the sweep; 3641 s at ss_cold sample 1 (search 1052 s, sweep 2588 s), whose operating point was solved with Sparse for both decks |
| lead | whole circuit, two 10-cycle trim searches (202 ns) | 1481 to 1623 s by its own count |
| power | whole circuit, 9 cycles | 428 s |
| model | 40 comparator runs of the step deck, the noise estimate, and both scenarios of the model over 8 M samples, one sample | 273 to 369 s by its own count, of which 16 to 25 s for the clean-reference model and 17 to 26 s for the jittery-clock model |
| step | drawn comparator and leaf buffers, 10-step bisection, one sample | 3.5 to 10 s |
| decision | drawn comparator, offset searches, settling, hold and history | 90 to 92 s |
| skew | extracted core, first edge | 99 to 113 s |
| trim | delay buffer, 32 fine codes and the ends of three coarse settings in one transient, one temperature and supply | 46 to 71 s |
| startup | bias and delay buffer, two ramps | 43 to 49 s |
| stability | bias, operating point, four ac runs and a kick | 29 to 39 s |
| flow | the counter through the OpenROAD flow and OpenSTA at two Liberty corners | 297 s |
| counter, reset | the counter's testbench and its reset test in Icarus | 5 s and under 1 s |

The whole run took 86.3 minutes and 508 CPU minutes (user 504.8, system 3.1 minutes), of which the transfer samples took 327 CPU minutes and the lead runs 79 by file times. The target of 40 minutes and 200 CPU minutes for the whole run is missed on this machine, and the coarse search cycles were not paid for. Most of a whole-circuit run is the evaluation of the PSP devices: in the sweep of tt sample 2 of this run, 1896 of the 2248 s of the transient went to loading the matrix, over 72,463 Newton iterations on 22,574 time points, 6,020 of them rejected (ngspice's own count in its log).

The CI run of 6d859a7 took 31.9 minutes and 193.5 CPU minutes on another machine. On this one, with the benches of both designs run side by side, the lead bench at tt took 826 s on 6d859a7 and 964 s on the comparator of e34be74, against 481 to 514 s in that CI run, so this machine runs 1.6 to 2.1 times slower than that one. The run of cff67a7 took 59.4 minutes and 353 CPU minutes here, and the run of 5219fe8, with the coarse search and the jittery-clock model, 90.2 minutes and 521 CPU minutes on a machine that ran the unchanged decision bench about 35% slower than in the run of cff67a7.

## Using the project

You need the tools that the image of this machine provides: ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, KLayout, Magic and netgen, Yosys, OpenROAD and OpenSTA with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy, matplotlib, pytest and gdstk (`requirements.txt`), and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list in `signoff/pending`.

These commands do the set-up and running:

```
make layout     # draws the cells and the core into build/gds and extracts the core with its tree resistance
make transfer   # builds everything and runs the whole circuit at tt (two mismatch samples)
make model      # the model bench at tt: 40 comparators, the noise estimate and the model over 8 M samples
make counter    # the counter's self-checking bench, its reset test and its OpenROAD flow
make plots      # redraws the datasheet's plots from the last sign-off run
make check      # builds everything, runs the tests, signs off the drawn core and then the whole IP, prints the pending list
make crossed    # the crossed corners, outside CI, and doc/crossed_corners.rst
make montecarlo # 200 mismatch samples of the drawn comparator at five corners, outside CI, and doc/montecarlo.rst
make convergence # the fixed step and the gear start of the table over 128 M model samples, outside CI, and doc/convergence.rst
```

`make check` is the test command that CI runs (`.ci/run`). It runs `signoff/hopjit_core.toml` (kind analog: the drawn core's DRC, LVS and Skew) and `signoff/hopjit.toml` (kind models: every row of the specification).

| folder | contents |
|---|---|
| spice/ | one subcircuit a block; the core and top netlists are written by `scripts/gen_netlists.py` |
| layout/ | the layout script, the trees' resistance from the drawn geometry, and the layout plots |
| rtl/ | population counter |
| flow/ | the counter's OpenROAD flow: its script, settings and constraints |
| tb/ | benches, their lumped loads, the co-simulation tops, the trim search, the counter's testbenches and the crossed corners |
| hopjit/ | waveform and loop-gain measurements used by the command benches, and the Python model (`hopjit/model`, a module a stage) |
| scripts/ | netlist generator, crossed-corner table and the datasheet's plots |
| signoff/ | both sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, crossed corners and plots |
| tests/ | pytest cases; `tests/cases` holds the decks, benches and planted faults they use |

## Status

Every row of the specification is built and met, with the comparator array and its trees drawn and extracted, and both configurations signed off with SIGNOFF PASS in the CI run of 68e2b97 (86.3 minutes, 508 CPU minutes). All four planted faults are caught: a jog on one leaf net (Skew), a comparator precharged through its own leaf (hold errors), tails drawn at the kit's minimum size (the model's offset sigma) and a leaf dropped from the counter's adder tree (counter bench). The case of a jittery external clock is built in the model, with its own row (`jittery_clock`, at least 6 dB, met with 7.60 to 8.44 dB in that run, model), and the delay buffer has a coarse range (coarse[1:0]) that widens the lead window which the trim can centre from 22 ps to 112 ps (267 to 379 ps, trim bench on the schematic at every sign-off point and crossing, lead bench at the three sign-off corners in that run and at every crossing on fe3b9fb). The transfer bench runs the first sweep step twice and judges the second, because the first cycle after the operating point came 2.4 and 5.8 ps late at tt sample 1 and ss_cold sample 2 in the run of 5219fe8, which failed on it. At ss_cold sample 1 KLU finds no operating point, and the bench starts both of that sample's decks from Sparse's operating point with their edges 40 ns later (`doc/design_notes.rst`). Five items stand on `signoff/pending`: the two listed misses of the jittery-clock model above, the transfer bench's step-control pair, whose largest move of td, 0.308 ps, is 0.008 ps over a tenth of the 3 ps step (`doc/design_notes.rst`), the clock path's layout, because the receivers, bias, delay buffer and output buffers are not drawn yet, so Power and the Code rows come from the extracted core with the clock path on its schematic, and the CI budget of 40 minutes and 200 CPU minutes, which the run missed (CPU time above).

The comparator was given margin with power the design did not use. A q driver behind the set-reset latch and a faster latch bring the decision to 1.40 ns at the slowest corner against the 2.5 ns limit (extracted), at 0.77 mW for the four blocks (core extracted), both from the CI run named above. The offset sigma still changes by a factor of 2.79 between ff, 1.32 V, -40 C and ss, 1.08 V, 85 C, because the leaf edge follows the tree's root edge, so the design target of 3.6 to 10 ps over 200 samples at both crossings is missed at the second (10.56 ps, extracted, from `make montecarlo` on 36e7f07 in `doc/montecarlo.rst`, whose comparator, leaf buffers and loads are those of the present design). With the gear start of the calibration table the model's SNR gain has converged by 2 M samples and lies within 0.1 dB of the ceiling that the offsets and the comparator noise allow, and it meets the 16 dB stretch at every corner (model, CI run named above).

The bias mirror was widened so that the bias keeps its headroom at ss, -40 C, 1.08 V with bcs resistors, which brings the start-up after a 100 us ramp there from 4.88 us (`make crossed` on 97df99e) to 0.7 us (`make crossed` on 8acf273, `doc/crossed_corners.rst`), both on the schematic. The CI budget of 40 minutes and 200 CPU minutes is missed on this machine, with 59.4 minutes and 353 CPU minutes in the run of cff67a7, 90.2 minutes and 521 CPU minutes in the run of 5219fe8, and 86.3 minutes and 508 CPU minutes in the run of 68e2b97 (CPU time above).

Two first-cut targets of the plan are missed on purpose, and `doc/design_notes.rst` gives the reasons. The delay buffer takes 198 to 299 ps at coarse 0, trim 16 at tt over the four supply and temperature points against a target of 100 ps (schematic, trim bench of the CI run named above; about 150 ps at trim 16 at tt before the coarse range's merge gates, from its design runs in `doc/design_notes.rst`), with one starved stage and a bias whose current rises at the cold corner rather than tracking inverter drive, because that is what keeps its reach inside the 8 ps LSB at every corner. The leaf edge is slower than the plan's 80 to 120 ps (225 ps 10 to 90 % at tt, extracted, decision bench of the CI run named above), because the leaf buffers' pMOS is long and large to keep their own mismatch out of the offset.
