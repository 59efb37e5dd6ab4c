# hopjit

hopjit is a stochastic time-to-digital converter for the clock path of a 16-bit, 100 MS/s ADC, in the low-voltage MOS devices of IHP SG13G2. Once every 10 ns cycle it digitizes the skew td between a clean reference clock and the ADC's sampling clock, so that the back end can cancel the error that sampling-clock jitter causes. Its quantizer is the random time offset of 63 timing comparators. The number of comparators that see the reference edge first rises with td like a sampled Gaussian distribution, which gives sub-picosecond steps near the centre with no delay line and no precision element.

Each comparator is a StrongARM latch with a split tail. Tail R is switched by the reference clock and tail S by the sampling clock, so the side whose clock arrives first discharges its output first and wins the latch. Both sides are precharged only while both clocks are low, and matched inverters feed a set-reset latch that holds the decision until the counter captures it.

```
clk_ref --[rx]---------------------------[H-tree ref]--> 64 leaves --+
                 \__ clk_cnt                                         |  64 x tcmp   q[62:0]
clk_in  --[rx]--[vdb + bias]--+---------[H-tree smp]--> 64 leaves --+------------------> [popcount] --> code[5:0]
           trim[4:0] ---^     +--> clk_adc                                      clk_cnt --^
```

td is the arrival of the sampling edge at the array minus the arrival of the reference edge, read at the tree leaves ahead of the leaf buffers, where no comparator's decision kicks the clocks. A comparator outputs 1 when the reference edge wins, so the code rises with td. The 64th leaf carries a dummy comparator whose output is loaded but not counted, so every leaf sees the same load.

## Ports

| port | direction | description |
|---|---|---|
| clk_ref | input | clean reference clock, 100 MHz, 50% duty |
| clk_in | input | clock from which the sampling clock is made; its rising edge must lead clk_ref by 160 ps (149 to 171 ps) |
| trim[4:0] | input | delay-buffer trim, static, binary, trim4 is the MSB |
| rst_n | input | counter reset, active low, asserted asynchronously |
| clk_adc | output | sampling clock for the ADC, a copy of the clock that feeds the sampling tree |
| code[5:0] | output | number of comparators that saw the reference first, one cycle after the capture |
| vdda | supply | receivers, bias, delay buffer, tree drivers and leaf buffers, 1.08 to 1.32 V |
| vddc | supply | comparator array, same voltage as vdda |
| vddd | supply | population counter (standard cells) |
| vss | ground | common ground |

clk_in must lead clk_ref by 160 ps, so that the delay buffer's trim can centre the code at every corner. Any lead between 149 ps and 171 ps can still be centred at each process corner, temperature and supply, and at the crossed resistor corners, with 15 ps left for mismatch between the two clock paths (lead and trim benches, and the crossed-corner runs, on the schematic of the clock path). The trim is static and must be set at each corner by a search that brings the code at zero external skew closest to 31.5. The transfer bench runs such a search on the whole circuit before each sweep.

## Layout

The comparator array and its two H-trees are drawn by one script, `layout/hopjit_layout.py`, which writes GDS to `build/gds/` with gdstk. Device sizes are read from the block netlists, so a resized device moves the layout with it. `signoff/hopjit_core.toml` checks the drawn cells and the core with KLayout's DRC deck, Magic's extraction and netgen's LVS, and simulates the Skew row on the extracted core.

| cell | size | contents |
|---|---|---|
| hopjit_tcmp | 153.7 um2 | comparator, 22 devices in two mirrored halves |
| hopjit_leaf | 26.3 um2 | leaf buffer |
| hopjit_tile | 26.48 x 8.50 um | one comparator, its two leaf buffers and their leaf nets under grounded Metal3 shields |
| hopjit_drv | 147.3 um2 | tree root driver |
| hopjit_qload | 15.1 um2 | the dummy comparator's capture-pin load |
| hopjit_core | 17 787 um2 | 8 x 8 tiles, both trees, both root drivers, q routes to the edges |

![core](doc/core.png)

![tile](doc/tile.png)

These measures keep the two clocks matched:

- Every tile is the same cell, placed by translation only, so each comparator has the same neighbours on the same sides.
- Within a tile the S half of the comparator and its leaf net are the mirror image of the R half. The tracks that cross the comparator's axis are ordered so that each net's mirror net lies as far from the middle track on the other side.
- The two trees are drawn as a pair on Metal4 (horizontal) and Metal5 (vertical), the S tree being the R tree moved by 0.9 um in x and y, with grounded shields outside the pair.
- A grounded Metal3 plate covers each leaf net, so no tree wire or q route couples to a leaf net, and a grounded Metal1 line on every tile boundary keeps a leaf net from coupling to its neighbour's.
- Dummy leaf-buffer devices stand at both ends of every row, and the q routes run in a band above each row's rails, away from the leaf nets.

Magic's resistance extraction lumped each tree's coupling capacitance on a few of its nodes, which made the matched trees look 17 ps apart. The core is therefore extracted for capacitance, and `layout/tree_rc.py` splits each tree net into its drawn segments with the kit's typical sheet and via resistance. `make layout` builds the GDS and that netlist, which both configurations simulate.

## Results

The figures below come from `.ci/run` on a fresh clone of commit 049d594 on 2026-12-20 (27.5 min wall on 8 cores, 169 CPU minutes). Fixed seeds throughout. The view column says what was simulated: *extracted* is the drawn comparator, leaf buffers and core, with Magic's capacitance and the trees' drawn resistance; *core extracted* is the whole circuit with the extracted core and the clock path (receivers, bias, delay buffer, output buffers) on its schematic, because the clock path is not drawn; *schematic* is the clock path alone. The Code rows draw two instances of the whole circuit at each corner.

td is read at the tree leaves ahead of the leaf buffers, where no comparator's kick reaches, and averaged over the 64 leaf pairs. The transfer bench sweeps the pin skew from -51.2 to +51.2 ps in 3.2 ps steps after the trim search, because the coupled tree pair passes only 0.71 to 0.78 of a pin skew to the array. It judges the steps whose td lies within plus and minus 30 ps, and fails when td does not reach past both ends or a step between them exceeds 3 ps.

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| Code: codes spanned over td of +-30 ps, two samples | at least 45 | 63, 63 | 63, 63 | 63, 63 | core extracted |
| td judged (first to last step within +-30 ps) | | -29.1 to 27.6, -29.6 to 29.4 ps | -27.7 to 29.6, -29.2 to 28.9 ps | -29.9 to 28.8, -29.3 to 29.4 ps | core extracted |
| largest td step within +-30 ps | at most 3 ps | 2.56, 2.62 ps | 2.62, 2.74 ps | 2.60, 2.61 ps | core extracted |
| Code: steps at which the code falls | 0 | 0, 0 | 0, 0 | 0, 0 | core extracted |
| Step: time-offset sigma, 40 samples | 3 to 12 ps | 5.71 ps | 8.45 ps | 4.66 ps | extracted |
| Skew: spread of the arrival difference over 63 leaves | at most 3 ps | 0.318 ps | 0.425 ps | 0.270 ps | extracted |
| Decision: settling after the later edge at 5 ps from the offset | at most 2.5 ns | 1.43 ns | 2.47 ns | 0.99 ns | extracted |
| Power of the four blocks at 100 MHz | at most 4 mW | 0.61 mW | | | core extracted |
| Start-up of the bias after a supply ramp | at most 5 us | 0 us | 2.48 us | 0 us | schematic |
| Bias loop phase margin at the follower's gate | at least 45 degrees | 85.9 | 82.7 | 95.3 | schematic |
| Correction: SNR gain | at least 10 dB | not built | | | model |
| Agreement: model against transistors | within 30% | not built | | | model |

Both configurations run the drawn core's own Skew deck, and they gave the same figures.

The project's own rows hold the cases of the design review and the delay buffer's trim. The trim rows are judged at both ends of temperature (-40 and 85 C) and supply (1.08 and 1.32 V) at each process corner, and the cell gives the worst of the four.

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| trim chosen by the search, two samples | | 13, 16 | 8, 13 | 11, 13 | core extracted |
| code at zero external skew after the search | | 29, 29 | 32, 32 | 36, 32 | core extracted |
| kick: change of the leaf-buffer pair delay over the judged sweep | | 6.4, 6.8 ps | 5.5, 5.9 ps | 9.6, 9.5 ps | core extracted |
| largest trim step | at most 8 ps | 5.73 ps | 5.80 ps | 5.82 ps | schematic |
| smallest trim step | at least 0.5 ps | 3.60 ps | 3.55 ps | 3.71 ps | schematic |
| reach below the typical centre, less 15 ps | at least 0 | 21.5 ps | 9.1 ps | 28.1 ps | schematic |
| reach above the typical centre, less 15 ps | at least 0 | 25.8 ps | 30.4 ps | 22.2 ps | schematic |
| trim at the shortest and longest lead (149 ps, 171 ps), no mismatch | not 0 or 31 | 10, 15 | 6, 11 | 8, 12 | core extracted |
| decisions lost while the leaves fall 0.5 ns apart, both orders | 0 | 0 | 0 | 0 | extracted |
| offset after a previous 0 less after a previous 1 | at most 0.5 ps | 0.13 ps | 0.05 ps | 0.12 ps | extracted |
| bias current after the ramp over its live operating point | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | schematic |
| co-simulated counter code against the count of q | 0 cycles | 0 | 0 | 0 | core extracted |

The drawn core's configuration (`signoff/hopjit_core.toml`) reports zero DRC errors, an LVS match for every drawn cell and the core, and SIGNOFF PASS. Its planted fault, a 3 um jog on one tile's sampling leaf net, moves the skew to 13.3 to 17.6 ps at the three corners. The planted comparator fault of the models configuration, each side precharged through its own leaf, gives hold errors at two corners.

The plot shows the code against td at the tree leaves for every corner and sample of the same run (drawn by `scripts/plot_transfer.py` from the transfer logs). The grey band is the judged range.

![code against td](doc/transfer.png)

### Step control

Every timing bench runs with reltol 1e-4. The transfer and lead decks add trtol 1 and a 200 ps step limit (ngspice would lower trtol to 1 by itself in these decks, because they hold XSPICE devices; they write it so as not to rest on that rule), the comparator benches trtol 1 and a 50 ps limit, and the skew deck a 2 ps limit. One pair of runs for each bench, the bench's own step control against a tighter one at ss_cold, shows how far its figure moves. Looser controls that would have saved CPU time moved td too far: trtol 7 by up to 2.8 ps and trap integration by 0.56 ps (`doc/design_notes.rst`).

| bench | tighter control | figure | largest move |
|---|---|---|---|
| transfer | reltol 3e-5, trtol 1, 50 ps limit; sample 1, search and six sweep steps, extracted core | td at the tree leaves, every cycle | 0.24 ps (0.60 ps at the leaf-buffer outputs), same code in every cycle |
| lead | the same | every search trial | same trim and count in every cycle |
| step | reltol 1e-5, 10 ps limit; 40 samples, schematic | offset | 0.14 ps |
| decision | the same | offset, settling | 0.00 ps, 1 ps |
| skew (drawn core) | 1 ps step limit against 2 ps | spread | 0.05 ps |

### Crossed corners

Each block's shortest bench and the lead bench were run once, outside CI, at the crossings that the specification's supply and temperature ranges allow, and at each MOS corner against the opposite resistor and capacitor corner (`make crossed`). `doc/crossed_corners.rst` holds the whole table.

| bench | row | ss, 1.32 V, -40 C | ff, 1.08 V, 85 C | ff, 1.32 V, -40 C | ss, 1.08 V, 85 C | ss with bcs | ff with wcs |
|---|---|---|---|---|---|---|---|
| trim | reach down / up, ps | 9.1 / 30.5 | 28.1 / 22.2 | 28.1 / 22.2 | 9.1 / 30.5 | 17.0 / 10.5 | 13.5 / 50.4 |
| trim | largest step, ps | 5.65 | 5.79 | 5.79 | 5.65 | 4.98 | 7.00 |
| startup | settling, us | 0 | 0 | 0 | 0 | 4.88 | 0 |
| step | sigma, ps (extracted) | 4.61 | 7.01 | 3.55 | 9.83 | 8.45 | 4.66 |
| decision | settling, ns (extracted) | 1.39 | 1.38 | 0.87 | 2.50 | 2.47 | 0.99 |
| lead | failures | 0 | 0 | 0 | 0 | 0 | 0 |

Every row holds at every crossing. The tightest are the decision at ss, 1.08 V and 85 C (2.496 ns against 2.5 ns) and the start-up with best-case resistors at ss (4.88 us against 5 us). Before the delay buffer was mended, the trim could not reach up at ff and -40 C (margin -18.1 ps), and before the comparator was lengthened the drawn comparator's sigma was 14.9 ps at ss and 85 C.

### CPU time

Each ngspice run has one thread, and signoff runs at most 8 at a time on the 8 cores. The times are for one run on one core, from the run folders' file times in the CI run named above.

| bench | what it simulates | one run |
|---|---|---|
| transfer | whole circuit with the extracted core and the counter, 8-cycle trim search and 33-step sweep (412 ns), one sample | 1176 to 1245 s |
| lead | whole circuit, two trim searches (162 ns) | 450 to 494 s |
| power | whole circuit, 9 cycles | 160 s |
| step | drawn comparator and leaf buffers, 12-step bisection, one sample | 2.2 to 4.9 s |
| decision | drawn comparator, offset searches, settling, hold and history | 27 to 31 s |
| skew | extracted core, first edge | 44 to 51 s |
| startup | bias and delay buffer, two ramps | 10 to 11 s |
| trim | delay buffer, 32 codes in one transient, one temperature and supply | 17 to 21 s |
| stability | bias, operating point, four ac runs and a kick | 9 to 11 s |
| make layout | GDS, Magic's extraction of the core and its tree resistance | about 5 s |

The whole run took 27.5 minutes on 8 cores and 169 CPU minutes, within the 40 minutes and the 200 CPU minutes that keep a 2-core machine inside CI's 120 minutes. The transfer samples take 120 of those minutes and the lead runs 24. The drawn core's sign-off took 2.2 minutes, 1.0 of them for its planted fault, and the comparator fault of the whole circuit 0.6. Two earlier CI runs of nearly the same decks (one cycle more in each transfer sample) took 40 and 42 minutes and 235 and 257 CPU minutes, with 1830 to 1940 s for each transfer sample; this run took 1176 to 1245 s. Whether another load shared the machine in those runs was not recorded, so the margin of 31 CPU minutes holds for a machine as fast as this one.

## Using the project

You need the tools that the image of this machine provides: ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, KLayout, Magic and netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy, matplotlib, pytest and gdstk (`requirements.txt`), and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list in `signoff/pending`.

These commands do the set-up and running:

```
make layout     # draws the cells and the core into build/gds and extracts the core with its tree resistance
make transfer   # builds everything and runs the whole circuit at tt (two mismatch samples)
make check      # builds everything, runs the tests, signs off the drawn core and then the whole IP, prints the pending list
make crossed    # the crossed corners, outside CI, and doc/crossed_corners.rst
```

`make check` is the test command that CI runs (`.ci/run`). It runs `signoff/hopjit_core.toml` (kind analog: the drawn core's DRC, LVS and Skew) and `signoff/hopjit.toml` (kind models: every row of the specification).

| folder | contents |
|---|---|
| spice/ | one subcircuit a block; the core and top netlists are written by `scripts/gen_netlists.py` |
| layout/ | the layout script, the trees' resistance from the drawn geometry, and the layout plots |
| rtl/ | population counter |
| tb/ | benches, their lumped loads, the co-simulation tops, the trim search and the crossed corners |
| hopjit/ | waveform and loop-gain measurements used by the command benches |
| signoff/ | both sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes, crossed corners and plots |
| tests/ | pytest cases; `tests/cases` holds the decks, benches and planted faults they use |

## Status

The whole circuit works on transistors at the three corners with mismatch, with the comparator array and its trees drawn and extracted, and the drawn core signs off. Not built yet, and listed in `signoff/pending` with reasons: the Python model and the rows it feeds (Correction, Agreement), the comparator noise estimate, the counter's self-checking bench, reset test and OpenROAD flow, and the two planted faults that come with the model and the counter.

The receivers, bias and delay buffer are not drawn, so Power and the Code rows come from the extracted core with the clock path on its schematic.

Two first-cut targets of the plan are missed on purpose, and `doc/design_notes.rst` gives the reasons. The delay buffer takes about 150 ps at the centre trim at tt against a target of 100 ps, with one starved stage and a bias whose current rises at the cold corner rather than tracking inverter drive, because that is what keeps its reach inside the 8 ps LSB at every corner. The comparator's output latch is a NOR latch behind matched inverters rather than a NAND latch on the outputs, which removes a history-dependent offset. The leaf edge is slower than the plan's 80 to 120 ps (about 230 ps 10 to 90 % at tt), because the leaf buffers' pMOS is long and large to keep their own mismatch out of the offset.
