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
| clk_in | input | clock from which the sampling clock is made; its rising edge must lead clk_ref by 150 ps (see below) |
| trim[4:0] | input | delay-buffer trim, static, binary, trim4 is the MSB |
| rst_n | input | counter reset, active low, asserted asynchronously |
| clk_adc | output | sampling clock for the ADC, a copy of the clock that feeds the sampling tree |
| code[5:0] | output | number of comparators that saw the reference first, one cycle after the capture |
| vdda | supply | receivers, bias, delay buffer and tree drivers, 1.08 to 1.32 V |
| vddc | supply | comparator array, same voltage as vdda |
| vddd | supply | population counter (standard cells) |
| vss | ground | common ground |

The delay buffer adds 150 ps to the sampling path at trim 16 and typical conditions, so clk_in must lead clk_ref by that much for the code to sit at mid-scale. The trim then centres the code at each corner. The trim reaches from 126 ps to 309 ps of buffer delay at ss_cold and from 69 ps to 191 ps at ff_hot (trim bench, schematic), so a lead between 141 ps and 176 ps can be centred at every corner with 15 ps left for mismatch between the two clock paths. The trim must be set at each corner by a search that brings the code at zero external skew closest to 31.5.

## Results

Every figure below comes from `signoff sim` or `signoff run` on the schematic with estimated wire loads. The core is not drawn yet, so no figure is extracted.

RESULTS_TABLE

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
