# hopjit

hopjit is a stochastic time-to-digital converter for the clock path of a 16-bit, 100 MS/s ADC, in the low-voltage MOS devices of IHP SG13G2. Once every 10 ns cycle it digitizes the skew td between a clean reference clock and the ADC's sampling clock, so that the back end can cancel the error that sampling-clock jitter causes. Its quantizer is the random time offset of 63 timing comparators. The number of comparators that see the reference edge first rises with td like a sampled Gaussian distribution, which gives sub-picosecond steps near the centre with no delay line and no precision element.

Each comparator is a StrongARM latch with a split tail. Tail R is switched by the reference clock and tail S by the sampling clock, so the side whose clock arrives first discharges its output first and wins the latch. Both sides are precharged only while both clocks are low, and matched inverters feed a set-reset latch that holds the decision until the counter captures it.

```
clk_ref --[rx]---------------------------[H-tree ref]--> 64 leaves --+
                 \__ clk_cnt                                         |  64 x tcmp   q[62:0]
clk_in  --[rx]--[vdb + bias]--+---------[H-tree smp]--> 64 leaves --+------------------> [popcount] --> code[5:0]
           trim[4:0] ---^     +--> clk_adc                                      clk_cnt --^
```

td is the arrival of the sampling edge at the array minus the arrival of the reference edge. A comparator outputs 1 when the reference edge wins, so the code rises with td. The 64th leaf carries a dummy comparator whose output is loaded but not counted, so every leaf sees the same load.

## Ports

| port | direction | description |
|---|---|---|
| clk_ref | input | clean reference clock, 100 MHz, 50% duty |
| clk_in | input | clock from which the sampling clock is made; its rising edge must lead clk_ref by 160 ps (149 to 171 ps) |
| trim[4:0] | input | delay-buffer trim, static, binary, trim4 is the MSB |
| rst_n | input | counter reset, active low, asserted asynchronously |
| clk_adc | output | sampling clock for the ADC, a copy of the clock that feeds the sampling tree |
| code[5:0] | output | number of comparators that saw the reference first, one cycle after the capture |
| vdda | supply | receivers, bias, delay buffer and tree drivers, 1.08 to 1.32 V |
| vddc | supply | comparator array, same voltage as vdda |
| vddd | supply | population counter (standard cells) |
| vss | ground | common ground |

clk_in must lead clk_ref by 160 ps, so that the delay buffer's trim can centre the code at every corner. Any lead between 149 ps and 171 ps can still be centred at each process corner, temperature and supply, and at the crossed resistor corners, with 15 ps left for mismatch between the two clock paths (lead and trim benches, and the crossed-corner runs, on the schematic of the clock path). The trim is static and must be set at each corner by a search that brings the code at zero external skew closest to 31.5. The transfer bench runs such a search on the whole circuit before each sweep.

## Results

All figures come from the `signoff run signoff/hopjit.toml` inside `.ci/run` on a fresh clone on 2026-12-19, on the schematic with estimated wire loads. No block is drawn yet, so no figure is extracted, and the rows that the specification states after extraction (Skew, Decision, Power) are met only on the schematic. Mismatch rows use fixed seeds: two samples of the whole circuit, 40 of the loaded comparator. The transfer bench steps the skew between the clock pins over +-30 ps in 3 ps steps after the trim search, and records td at the array inputs (the mean over the 64 leaf pairs) beside each code. At ss_cold that td covers about 57 ps of the 60 ps.

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| Code: codes spanned as the skew steps over +-30 ps | at least 45 | 63, 63 | 60, 61 | 63, 63 | schematic |
| td at the array inputs over that sweep | | -30.7 to 32.5, -33.7 to 28.5 ps | -29.6 to 27.7, -33.2 to 24.1 ps | -37.3 to 35.5, -36.1 to 36.0 ps | schematic |
| Code: steps at which the code falls | 0 | 0, 0 | 0, 0 | 0, 0 | schematic |
| Step: time-offset sigma, 40 samples | 3 to 12 ps | 5.59 ps | 7.10 ps | 5.03 ps | schematic |
| Skew: spread of the arrival difference over 63 leaves | at most 3 ps | 0.008 ps | 0.000 ps | 0.000 ps | schematic |
| Decision: settling after the later edge at 5 ps from the offset | at most 2.5 ns | 0.35 ns | 0.69 ns | 0.24 ns | schematic |
| Power of the four blocks at 100 MHz | at most 4 mW | 0.34 mW | | | schematic |
| Start-up of the bias after a supply ramp | at most 5 us | 0 us | 2.48 us | 0 us | schematic |
| Correction: SNR gain | at least 10 dB | not built | | | model |
| Agreement: model against transistors | within 30% | not built | | | model |

The project's own rows hold the cases that the design review found, and the delay buffer's trim.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim chosen by the search, two samples | | 19, 16 | 6, 4 | 23, 22 |
| code at zero external skew after the search | | 30, 26 | 29, 27 | 27, 35 |
| largest trim step | at most 8 ps | 4.83 ps | 6.54 ps | 4.50 ps |
| smallest trim step | at least 0.5 ps | 3.35 ps | 5.39 ps | 3.49 ps |
| reach below the typical centre, less 15 ps | at least 0 | 54.5 ps | 12.2 ps | 70.2 ps |
| reach above the typical centre, less 15 ps | at least 0 | 43.0 ps | 140.8 ps | 21.6 ps |
| trim at the shortest and longest lead (152 ps, 187 ps), no mismatch | not 0 or 31 | 14, 22 | 3, 9 | 18, 27 |
| decisions lost with the leaves falling 0.5 ns apart, both orders | 0 | 0 | 0 | 0 |
| offset after a previous 0 less after a previous 1 | at most 0.5 ps | 0.01 ps | 0.03 ps | 0.01 ps |
| bias current after the ramp over its live operating point | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 |
| co-simulated counter code against the count of q | 0 cycles | 0 | 0 | 0 |

The plot shows the code against td at the array inputs for every corner and sample of a run with the same configuration and seeds, which gave the same figures (drawn by `scripts/plot_transfer.py` from the transfer logs).

![code against td](doc/transfer.png)

### CPU time

Each ngspice run has one thread. The times below are for one run on one core of this machine, from ngspice's own statistics or `time`.

| bench | what it simulates | one run |
|---|---|---|
| transfer | whole circuit with the counter, 8-cycle trim search and 21-step sweep (300 ns), one mismatch sample | 500 to 525 s at tt and ff_hot, 560 to 575 s at ss_cold |
| lead | whole circuit, two trim searches (160 ns) | 265 to 270 s |
| step | one comparator, 12-step bisection, one mismatch sample | about 5 s |
| decision | one comparator, offset search, settling, hold and history | about 40 s |
| skew | both trees and the array, first edge | 52 to 62 s |
| power | whole circuit, 9 cycles | about 140 s |
| startup | bias and delay buffer, two ramps | about 20 s |
| trim | delay buffer, 32 codes in one transient | about 30 s |

The whole sign-off run took 13 minutes on 8 cores, and `.ci/run` about 20 minutes with its installs and tests. The transfer and lead times are ngspice's own analysis times in the CI run; the others come from single `signoff sim` runs with `time`.

## Using the project

You need the tools that the image of this machine provides: ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest (`requirements.txt`), and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list in `signoff/pending`.

Two commands do all the set-up and running:

```
make transfer   # builds the logic and runs the whole circuit at tt (two mismatch samples)
make check      # builds everything, runs the tests, runs signoff and prints the pending list
```

`make check` is the test command that CI runs (`.ci/run`).

| folder | contents |
|---|---|
| spice/ | one subcircuit a block; the tree, core and top netlists are written by `scripts/gen_netlists.py` |
| rtl/ | population counter |
| tb/ | benches, the co-simulation tops and the trim search |
| hopjit/ | waveform measurements used by the command benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
| tests/ | pytest cases; `tests/cases` holds the decks and benches they run |

## Status

The whole circuit works on transistors at the three corners with mismatch, on the schematic. Not built yet, and listed in `signoff/pending` with reasons: the Python model and the rows it feeds (Correction, Agreement), the comparator noise estimate, the counter's self-checking bench, reset test and OpenROAD flow, the drawn and extracted core (the Skew, Decision and Power rows are met on the schematic only), the stability of the bias loop, and the four planted faults.

Two first-cut targets of the plan are missed on purpose, and `doc/design_notes.rst` gives the reasons. The delay buffer takes 151 ps at trim 16 at tt against a target of 100 ps, with one starved stage and a bias whose current rises at the cold corner rather than tracking inverter drive, because that is what keeps its reach inside the 8 ps LSB at every corner. The comparator's output latch is a NOR latch behind matched inverters rather than a NAND latch on the outputs, which removes a history-dependent offset.
