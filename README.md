# hopjit

hopjit is a stochastic time-to-digital converter for the clock path of a 16-bit, 100 MS/s ADC, in the low-voltage MOS devices of IHP SG13G2. Once every 10 ns cycle it digitizes the skew td between a clean reference clock and the ADC's sampling clock, so that the back end can cancel the error that sampling-clock jitter causes. Its quantizer is the random time offset of 63 timing comparators. The number of comparators that see the reference edge first rises with td like a sampled Gaussian distribution, which gives sub-picosecond steps near the centre with no delay line and no precision element.

Each comparator is a StrongARM latch with a split tail. Tail R is switched by the reference clock and tail S by the sampling clock, so the side whose clock arrives first discharges its output first and wins the latch. Both sides are precharged only while both clocks are low, and matched inverters feed a set-reset latch that holds the decision until the counter captures it. td is read at the tree leaves ahead of the leaf buffers, where no comparator's decision kicks the clocks, and a comparator outputs 1 when the reference edge wins, so the code rises with td. The 64th leaf carries a dummy comparator whose output is loaded but not counted, so every leaf sees the same load.

```
clk_ref --[rx]---------------------------[H-tree ref]--> 64 leaves --+
                 \__ clk_cnt                                         |  64 x tcmp   q[62:0]
clk_in  --[rx]--[vdb + bias]--+---------[H-tree smp]--> 64 leaves --+------------------> [popcount] --> code[5:0]
  coarse[1:0], trim[4:0]^      +--> clk_adc                                      clk_cnt --^
```

## Results of the CI run of df8943c

[The datasheet](doc/datasheet.md) is the user guide of the IP: ports, the clock lead and its range, operating conditions, the trim procedure, the back-end calibration, the jittery external clock, every figure with its corner and view, the Monte Carlo, the crossed corners, the plots and the layout. The main rows are summarized here from `.ci/run` on a fresh clone of commit df8943c (2026-12-24), with a copy of shared/ beside it and an empty HOME, in which both configurations ended with SIGNOFF PASS. Two numbers in a cell are the two mismatch samples. In the view column, *core extracted* is the whole circuit with the drawn core extracted and the clock path on its schematic.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| Code: codes spanned over td of +-30 ps | at least 45 | 63, 63 | 63, 63 | 63, 63 | core extracted |
| Code: steps at which the code falls | 0 | 0, 0 | 0, 0 | 0, 0 | core extracted |
| Transfer: gain from pin skew to td at the array (`skew_gain`) | | 0.733, 0.728 | 0.707, 0.717 | 0.755, 0.754 | core extracted |
| Step: time-offset sigma, 40 samples | 3 to 12 ps | 6.10 ps | 9.43 ps | 4.71 ps | extracted |
| Skew: spread over 63 leaves | at most 3 ps | 0.332 ps | 0.415 ps | 0.283 ps | extracted |
| Decision: settling at 5 ps from the offset | at most 2.5 ns | 0.75 ns | 1.40 ns | 0.52 ns | extracted |
| Power at 100 MHz | at most 4 mW | 0.786 mW | | | core extracted |
| Start-up of the bias | at most 5 us | 0 us | 0 us | 0 us | schematic |
| Bias loop phase margin | at least 45 degrees | 83.4 | 80.0 | 92.0 | schematic |
| Correction: SNR gain after convergence (8 M samples), read in td at the array | at least 10 dB (16 dB stretch) | 18.74, 19.35 dB | 16.97, 17.08 dB | 19.12, 20.35 dB | model |
| Correction ceiling of the same offsets and noise | | 18.85, 19.44 dB | 17.02, 17.12 dB | 19.19, 20.43 dB | model |
| Correction referred to the clocks' skew (`make referred`) | | 17.22, 17.34 dB | 14.55, 14.52 dB | 18.48, 18.92 dB | model |
| Jittery external clock: SNR gain after 8 M samples (`jittery_clock`) | at least 6 dB | 7.96, 8.48 dB | 7.72, 7.81 dB | 7.65, 8.49 dB | model |
| Jittery external clock: equation 43's prediction | | 8.17, 8.82 dB | 7.92, 8.01 dB | 7.87, 8.81 dB | model |
| Model's offset sigma, its own 40-sample run | 3 to 12 ps at ss_cold | 6.01, 5.39 ps | 9.02, 8.24 ps | 4.83, 4.39 ps | extracted |
| Agreement: model span against the transistors' | within 30% | 15.96% (17.46, 14.46) | | | model against core extracted |
| Trim: largest fine step, worst of four supply and temperature points | at most 8 ps | 6.27 ps | 6.14 ps | 6.46 ps | schematic |
| Trim: trim 31 of each coarse setting above trim 2 of the next | at least 0 | 47.0 ps | 21.6 ps | 61.7 ps | schematic |
| Lead: searches ending on trim 0 or 31, sample 1 at the shortest lead of the window (258 ps), sample 2 at the longest (358 ps) | 0 | 0, 0 | 0, 0 | 0, 0 | core extracted |
| Lead room: td from the end of the range to the search's centre, at the same leads (`lead_room`) | at least 15 ps | 83.8, 116.8 ps | 37.6, 266.6 ps | 99.1, 88.4 ps | core extracted |
| Counter bench: failures, vectors | 0, at least 10,000 | 0, 10,645 | | | RTL |
| Counter reset: unknown output bits | 0 | 0 | | | RTL |
| Counter flow: setup and hold slack, slow and fast Liberty | not negative | 1.159, 0.632 and 1.662, 0.266 ns | | | routed |
| Counter flow: routing violations | 0 | 0 | | | routed |

The lead bench runs in `make crossed`, at every crossing, with the same search and room cycles and no mismatch. On e695709, whose circuit and decks are those of df8943c but for how a failed operating point is started (no crossing had one) and for two gaps of the core's layout (0.23 um from each tree wire to its shield and 0.21 um from the S leaf's strap to its shield, against 0.25 um now), every search ended inside the range and the least room was 22.5 ps, at ff, 1.32 V, -40 C and the longest lead (`doc/crossed_corners.rst`).

In the CI run pytest passed 349 tests with 3 listed misses (strict xfail), and `signoff/hopjit.toml` passed 37 of 37 rows. Each of the four planted faults failed its row: a jog on one leaf net took the Skew spread to 12.0 to 17.1 ps, a comparator precharged through its own leaf lost 2 decisions at ff_hot, tails at the kit's minimum size took the model's offset sigma to 12.39 and 17.56 ps at ss_cold, and a leaf dropped from the counter's adder tree gave 5348 wrong codes. At ss_cold sample 2 KLU found no operating point for either transfer deck, and both ran from their own operating point, found from the nominal circuit's node voltages (`doc/design_notes.rst`).

The Correction figures are read in td at the array. The array sees only 0.71 to 0.76 of the skew between the two clock pins (`skew_gain` above), while clk_adc is tapped ahead of the trees and carries the clock's whole jitter, so the TDC resolves the ADC's jitter 1.3 to 1.4 times more coarsely than its offsets in td say. Referred to the clocks' skew, by dividing each sample's offsets and noise by its own gain and rerunning the model, the SNR gain is 17.22 to 17.34 dB at tt, 14.52 to 14.55 dB at ss_cold and 18.48 to 18.92 dB at ff_hot (`make referred` on the model and transfer runs of the CI run of df8943c, model, `doc/referred_gain.rst`). That meets the 10 dB limit everywhere and misses the 16 dB stretch at ss_cold. A shield between the trees is the next step's fix.

## Running it

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make transfer` | installs the packages of `requirements.txt`, builds the netlists, the logic and the layout, and runs the whole circuit at tt with both mismatch samples | about 25 minutes (the two tt samples of the CI run of f36acf2 took 1338 and 1418 CPU s side by side; not timed as a command) |
| `make test` | installs what the tests import, builds everything and runs the pytest cases | 34 s on f36acf2 with the packages installed |
| `make layout` | draws the cells and the core into build/gds and extracts the core with its trees' resistance | 6 s on f36acf2 |
| `make model` | the model bench at tt: 40 comparators, the noise estimate and the model over 8 M samples, both samples | 99 s on f36acf2 |
| `make counter` | the counter's self-checking bench, its reset test and its OpenROAD flow | about 2.5 minutes (flow 148 s, counter 2 s, reset under 1 s in the CI run of f36acf2) |
| `make plots` | redraws the datasheet's plots from the last sign-off run | 3 s on f36acf2 |
| `make referred` | reruns the model with each sample's offsets and noise referred to the clocks' skew, and writes doc/referred_gain.rst | 54 s on f36acf2 |
| `make check` | builds everything, runs the tests, signs off the drawn core and then the whole IP, and prints the pending list | 35.5 minutes and 206.3 CPU minutes, `.ci/run` on df8943c |
| `make crossed` | the crossed corners outside CI, the lead bench at every crossing among them, two runs at a time (`CROSSED_JOBS`), and doc/crossed_corners.rst | 22 minutes with `CROSSED_JOBS=6` on e695709, 120 CPU minutes, 96 of them in the lead bench |
| `make montecarlo` | 200 mismatch samples of the drawn comparator at five corners outside CI, four runs at a time, and doc/montecarlo.rst | not timed on this machine; 1000 step runs of 2 to 4 s each in the crossed run give about 40 CPU minutes |
| `make convergence` | the fixed step and the gear start of the table over 128 M model samples outside CI, and doc/convergence.rst | about 12 minutes on one core (392 and 334 CPU s for its two records on 5eac48b) |

`make check` is the test command that CI runs (`.ci/run`). It runs `signoff/hopjit_core.toml` (kind analog: the drawn core's DRC, LVS and Skew) and `signoff/hopjit.toml` (kind models: every row of the specification). CI needs 8 cores, and it took 35.5 minutes there on df8943c: the longest transfer sample (1786 s) sets the wall time, because the six samples run side by side and the other benches fill the other cores. On fewer cores the six samples queue, and on 2 cores CI would take about 105 minutes.

### CPU time

Each ngspice run has one thread, and signoff runs at most 8 at a time on the 8 cores. The times are for one run on one core, from the run folders' file times in the CI run of df8943c (`scripts/bench_times.py`), and for the transfer and model benches also from their own CPU counts.

| bench | what it simulates | one run |
|---|---|---|
| transfer | whole circuit with the extracted core and the counter, a 10-cycle trim search (102 ns), then a 31-cycle sweep with the setting held (the first of 29 steps twice, and one cycle at the end of the range, 312 ns), one sample; at tt also the 40-sample comparator run of the agreement | 1496 to 1781 s by its own count, of which 406 to 511 s for the search and 1090 to 1270 s for the sweep; the most at ss_cold sample 2, whose two decks each failed one operating point and solved the nominal circuit's |
| model | 40 comparator runs of the step deck, the noise estimate, and both scenarios of the model over 8 M samples, one sample | 110 to 128 s, of which 10 to 12 s for each scenario of the model |
| power | whole circuit, one warm-up cycle and two averaged cycles | 66 s |
| step | drawn comparator and leaf buffers, 10-step bisection, one sample | 2 to 4 s |
| decision | drawn comparator, offset searches, settling, hold and history | 19 to 23 s |
| skew | extracted core, first edge | 40 to 64 s |
| trim | delay buffer, 32 fine codes and the ends of three coarse settings in one transient, one temperature and supply | 19 to 27 s |
| startup | bias and delay buffer, two ramps | 12 s |
| stability | bias, operating point, four ac runs and a kick | 12 to 14 s |
| flow | the counter through the OpenROAD flow and OpenSTA at two Liberty corners | 164 s |
| counter, reset | the counter's testbench and its reset test in Icarus | 2 s and under 1 s |
| lead (`make crossed` only) | whole circuit without mismatch, two 10-cycle trim searches (202 ns) and three room cycles | 857 to 1042 s on e695709 |
| whole sign-off (`make check`) | every bench of both configurations and the planted faults, 8 cores | 35.5 minutes, 206.3 CPU minutes (user 204.6, system 1.7), of which 164 in the transfer samples |

This machine ran the benches that did not change since the CI run of 68e2b97 (86.3 minutes, 508 CPU minutes) 1.8 times (flow, 297 against 164 s) to 2.6 times (stability, 29 to 39 against 12 to 14 s) faster, so most of the fall from 508 to 206 CPU minutes is the machine's. On the machine of that run the same sign-off would take about 370 to 540 CPU minutes, over the budget of 200. The same benches on the same circuit also took different times on this machine from one run to the next: the trim bench, whose circuit has not changed since f36acf2, took 17 to 21 s in the CI run of f36acf2, 17 to 23 s in that of b69ee06 and 19 to 27 s in this one. The CPU time of earlier CI runs, the three cuts made for the budget and how the machines compare are in the design notes (`doc/design_notes.rst`, CPU time of earlier runs).

## Tools

You need the tools that the image of this machine provides: ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, KLayout, Magic and netgen, Yosys, OpenROAD and OpenSTA with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy, matplotlib, pytest and gdstk (`requirements.txt`), and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list in `signoff/pending`.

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

Every row of the specification is built and met, with the comparator array and its trees drawn and extracted, and both configurations were signed off with SIGNOFF PASS in the CI run of df8943c. All four planted faults are caught. These items stand on `signoff/pending`:

- `drawn_clock_path`: the receivers, bias, delay buffer and output buffers are not drawn yet, so Power and the Code rows come from the extracted core with the clock path on its schematic.
- `fig21_fine_tdc`: the jittery-clock model on a TDC of uniform 0.25 ps steps with b = 0.97 reaches 10.59 dB after 8 M samples (model, a listed miss of `tests/test_jittery.py` in the CI run of df8943c), against 16 dB in Fig. 21 of the stochastic-TDC jitter-compensation paper (section VI).
- `averaged_search_centre`: the averaged trim search (256 cycles a trial) leaves the centre up to 3.32 ps off over 200 start-ups at the ff_hot offsets, against half of the model's 6 ps step (model, a listed miss of `tests/test_jittery.py` in the CI run of df8943c).
- `skew_share`: the array sees only 0.71 to 0.76 of the clocks' skew (core extracted, transfer bench of the CI run of df8943c), so the Correction figures are read in td at the array; referred to the clocks' skew the gain misses the 16 dB stretch at ss_cold (14.5 dB, model, `make referred` on the CI run of df8943c). The next step shields the trees from each other.
- `offset_sigma_spread`: the offset sigma changes by a factor of 2.79 between ff, 1.32 V, -40 C and ss, 1.08 V, 85 C, so the design target of 3.6 to 10 ps over 200 samples is missed at the second (10.56 ps, extracted, `make montecarlo` on 36e7f07). The next step narrows it.
- `ci_budget`: CI took 206.3 CPU minutes on 8 cores in the run of df8943c, 3% over the budget of 200 (CPU time, above).
- `follower_fingers` and `top_route_load`: two faults of the design review that the steps drawing the clock path and the macro remove (the stability bench's search for the follower, and the top's route capacitance in the benches' loads).

Two first-cut targets of the plan are missed on purpose. The delay buffer takes 183 to 273 ps at coarse 0, trim 16 at tt over the four supply and temperature points against a target of 100 ps (schematic, trim bench of the CI run of f36acf2), because one starved stage with a bias whose current rises at the cold corner keeps its reach inside the 8 ps LSB at every corner. The leaf edge rises in 225 ps (10 to 90% at tt, extracted, decision bench of the CI run of f36acf2) against 80 to 120 ps, because the leaf buffers' pMOS is long and large to keep their own mismatch out of the offset. The design notes (`doc/design_notes.rst`) give the runs behind both.

CI kept within its 40 minutes on 8 cores in the run of df8943c (35.5 minutes) and missed its 200 CPU minutes (206.3), which stands on `signoff/pending` as `ci_budget`. The six transfer samples took 164 of them. The circuit and decks of f36acf2, which differ from these only in two gaps of the core's layout, took 169.7 CPU minutes in its CI run and 196.8 in that of b69ee06, so this machine's spread from one run to the next is larger than the budget's room. On the machine of the 68e2b97 run the same sign-off would take about 370 to 540 CPU minutes (CPU time, above).

The fine trim's largest step has 2.3% of room at the crossing ff with wcs, 85 C, 1.32 V (7.82 ps against 8 ps, schematic, `make crossed` on e695709), because the fine range is sized for the coarse overlap at the slowest crossing. That thin room is a finding of the design (datasheet, Crossed corners).
