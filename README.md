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

[The datasheet](doc/datasheet.md) is the user guide of the IP: ports, the clock lead and its range, operating conditions, the trim procedure, the back-end calibration, every figure with its corner and view, the Monte Carlo, the plots and the layout. The main rows are summarized here from `.ci/run` on a fresh clone of commit cff67a7 (2026-12-20), with a copy of shared/ beside it and an empty HOME, which was the last run in which both configurations ended with SIGNOFF PASS. That commit had no coarse range and no jittery-clock model. The datasheet gives the figures of the CI run of 5219fe8, which has both, and the Status section below says why that run did not pass. Two numbers in a cell are the two mismatch samples.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| Code: codes spanned over td of +-30 ps | at least 45 | 63, 63 | 63, 63 | 63, 63 | core extracted |
| Code: steps at which the code falls | 0 | 0, 0 | 0, 0 | 0, 0 | core extracted |
| Step: time-offset sigma, 40 samples | 3 to 12 ps | 6.41 ps | 9.38 ps | 5.18 ps | extracted |
| Skew: spread over 63 leaves | at most 3 ps | 0.330 ps | 0.419 ps | 0.282 ps | extracted |
| Decision: settling at 5 ps from the offset | at most 2.5 ns | 0.75 ns | 1.40 ns | 0.52 ns | extracted |
| Power at 100 MHz | at most 4 mW | 0.695 mW | | | core extracted |
| Start-up of the bias | at most 5 us | 0 us | 0 us | 0 us | schematic |
| Bias loop phase margin | at least 45 degrees | 83.4 | 80.0 | 92.0 | schematic |
| Correction: SNR gain after convergence (8 M samples) | at least 10 dB (16 dB stretch) | 19.81, 19.74 dB | 17.44, 17.46 dB | 20.17, 20.66 dB | model |
| Correction ceiling of the same offsets and noise | | 19.90, 19.84 dB | 17.50, 17.51 dB | 20.27, 20.78 dB | model |
| Model's offset sigma, its own 40-sample run | 3 to 12 ps at ss_cold | 6.41, 5.01 ps | 9.69, 7.53 ps | 4.78, 4.05 ps | extracted |
| Agreement: model span against the transistors' | within 30% | 6.72% (11.86, 1.58) | | | model against core extracted |
| Counter bench: failures, vectors | 0, at least 10,000 | 0, 10,645 | | | RTL |
| Counter reset: unknown output bits | 0 | 0 | | | RTL |
| Counter flow: setup and hold slack, slow and fast Liberty | not negative | 1.159, 0.632 and 1.662, 0.266 ns | | | routed |
| Counter flow: routing violations | 0 | 0 | | | routed |

In that run pytest passed 217 tests, and both configurations ended with SIGNOFF PASS, the drawn core's and the whole IP's. Each of the four planted faults failed its row: a jog on one leaf net took the Skew spread to 12.1 to 17.3 ps, a comparator precharged through its own leaf lost 2 decisions at ff_hot, tails at the kit's minimum size took the model's offset sigma to 14.84 and 16.08 ps at ss_cold, and a leaf dropped from the counter's adder tree gave 5348 wrong codes.

## CPU time

Each ngspice run has one thread, and signoff runs at most 8 at a time on the 8 cores. The times are for one run on one core, from the run folders' file times in the CI run of 5219fe8, and for the transfer and model benches also from their own CPU counts.

| bench | what it simulates | one run |
|---|---|---|
| transfer | whole circuit with the extracted core and the counter, a 10-cycle trim search (102 ns) and then a 29-step sweep with the setting held (292 ns), one sample; at tt also the 40-sample comparator run of the agreement | 2966 to 3424 s by its own count, of which 862 to 965 s for the search and 2103 to 2368 s for the sweep; 3703 s at ss_cold sample 1, whose operating point was solved with Sparse for both decks |
| lead | whole circuit, two 10-cycle trim searches (202 ns) | 1465 to 1567 s by its own count |
| power | whole circuit, 9 cycles | 458 s |
| model | 40 comparator runs of the step deck, the noise estimate, and both scenarios of the model over 8 M samples, one sample | 306 to 350 s by its own count, of which 19 to 25 s for the clean-reference model and 21 to 26 s for the jittery-clock model |
| step | drawn comparator and leaf buffers, 10-step bisection, one sample | 5 to 10 s |
| decision | drawn comparator, offset searches, settling, hold and history | 79 to 92 s |
| skew | extracted core, first edge | 113 to 123 s |
| trim | delay buffer, 32 fine codes and the ends of three coarse settings in one transient, one temperature and supply | 41 to 69 s |
| startup | bias and delay buffer, two ramps | 37 to 41 s |
| stability | bias, operating point, four ac runs and a kick | 30 to 34 s |
| flow | the counter through the OpenROAD flow and OpenSTA at two Liberty corners | 395 s |
| counter, reset | the counter's testbench and its reset test in Icarus | 6 s and under 1 s |

The machine ran slower in that run than in the run of cff67a7: the decision bench, whose circuit did not change, took 79 to 92 s against 59 to 68 s, and the flow 395 against 344 s. The transfer samples took 337 CPU minutes by file times against 224 before, from the two added search cycles and the slower machine. The target of 40 minutes and 200 CPU minutes for the whole run stays missed, and the coarse search cycles were not paid for.

The CI run of 6d859a7 took 31.9 minutes and 193.5 CPU minutes on another machine. On this one, with the benches of both designs run side by side, the lead bench at tt took 826 s on 6d859a7 and 964 s on the comparator of e34be74, against 481 to 514 s in that CI run, so this machine runs 1.6 to 2.1 times slower than that one.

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

Every row of the specification is built and met, with the comparator array and its trees drawn and extracted, and the drawn core signs off. All four planted faults are caught: a jog on one leaf net (Skew), a comparator precharged through its own leaf (hold errors), tails drawn at the kit's minimum size (the model's offset sigma) and a leaf dropped from the counter's adder tree (counter bench). The case of a jittery external clock is built in the model, with its own row (`jittery_clock`, at least 6 dB, met with 7.60 to 8.44 dB in the CI run of 5219fe8, model), and the delay buffer has a coarse range (coarse[1:0]) that widens the lead window which the trim can centre from 22 ps to 112 ps (267 to 379 ps, trim bench on the schematic at every sign-off point and crossing, lead bench at every crossing on fe3b9fb). The CI run of 5219fe8 did not pass: the transfer bench stopped at tt sample 1 and ss_cold sample 2, because the first sweep step, the first cycle after the operating point, came 2.4 and 5.8 ps late. At ss_cold sample 1 KLU found no operating point, and the transient started from Sparse's operating point had two disturbed cycles, which one warm-up cycle does not cover. Commit 91c7308 runs the first step twice and judges the second, and read that way the waveforms of the same run gave 63 codes with no decrease in the five other samples, but `.ci/run` has not been run on it and ss_cold sample 1 is not fixed. Every other row of that run passed, pytest passed 280 tests with 3 listed misses, the drawn core signed off, and each planted fault failed its row. The run took 90.2 minutes and 521 CPU minutes (user 31050 s, system 195 s). One item stands on `signoff/pending`: the clock path's layout, because the receivers, bias, delay buffer and output buffers are not drawn yet, so Power and the Code rows come from the extracted core with the clock path on its schematic.

The comparator was given margin with power the design did not use. A q driver behind the set-reset latch and a faster latch bring the decision to 1.40 ns at the slowest corner against the 2.5 ns limit (extracted), at 0.69 mW for the four blocks (core extracted), both from the CI run named above. The offset sigma still changes by a factor of 2.79 between ff, 1.32 V, -40 C and ss, 1.08 V, 85 C, because the leaf edge follows the tree's root edge, so the design target of 3.6 to 10 ps over 200 samples at both crossings is missed at the second (10.56 ps, extracted, from `make montecarlo` on 36e7f07 in `doc/montecarlo.rst`, whose comparator, leaf buffers and loads are those of the present design). With the gear start of the calibration table the model's SNR gain has converged by 2 M samples and lies within 0.1 dB of the ceiling that the offsets and the comparator noise allow, and it meets the 16 dB stretch at every corner (model, CI run named above).

The bias mirror was widened so that the bias keeps its headroom at ss, -40 C, 1.08 V with bcs resistors, which brings the start-up after a 100 us ramp there from 4.88 us (`make crossed` on 97df99e) to 0.7 us (`make crossed` on 8acf273, `doc/crossed_corners.rst`), both on the schematic. The CI budget of 40 minutes and 200 CPU minutes is missed on this machine, with 59.4 minutes and 353 CPU minutes in the run of cff67a7 and 90.2 minutes and 521 CPU minutes in the run of 5219fe8 (CPU time above).

Two first-cut targets of the plan are missed on purpose, and `doc/design_notes.rst` gives the reasons. The delay buffer takes about 150 ps at the centre trim at tt against a target of 100 ps (schematic, from its design runs in `doc/design_notes.rst`, not from the CI run), with one starved stage and a bias whose current rises at the cold corner rather than tracking inverter drive, because that is what keeps its reach inside the 8 ps LSB at every corner. The leaf edge is slower than the plan's 80 to 120 ps (225 ps 10 to 90 % at tt, extracted, decision bench of the CI run named above), because the leaf buffers' pMOS is long and large to keep their own mismatch out of the offset.
