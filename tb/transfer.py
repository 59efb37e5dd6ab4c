#!/usr/bin/env python3
"""hopjit transfer bench"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hopjit import measure, rawfile  # noqa: E402
from tb import cosim  # noqa: E402

COUNTED = 63
SEARCH_CYCLES = 8
SKEWS_PS = [-30 + 3 * step for step in range(21)]
FIRST_EDGE_NS = 2.0
RESET_NS = 1.0


def clock_params():
    """The constants of tb/clocks.inc, so that decks and this script share one lead."""
    text = (ROOT / "tb" / "clocks.inc").read_text()
    params = dict(re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*([-\d.eE+]+)", text))
    needed = ("lead_ps", "period_ns", "edge_ps", "source_ohm")
    if any(name not in params for name in needed):
        raise SystemExit(f"tb/clocks.inc lacks one of {needed}")
    return {name: float(params[name]) for name in needed}


def pwl(edges, vdd, edge):
    """A PWL list for a clock from (rise, fall) times in seconds."""
    points = ["0 0"]
    for rise, fall in edges:
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + edge:.6e} 0"]
    return " ".join(points)


def schedule(clocks):
    """Rising edge of clk_ref and external skew for each cycle."""
    period = clocks["period_ns"] * 1e-9
    cycles = SEARCH_CYCLES + len(SKEWS_PS) + 1
    skews = [0.0] * SEARCH_CYCLES + [skew * 1e-12 for skew in SKEWS_PS] + [0.0]
    rises = [FIRST_EDGE_NS * 1e-9 + cycle * period for cycle in range(cycles)]
    return rises, skews, period


def deck(clocks, vdd, header, netlist):
    rises, skews, period = schedule(clocks)
    edge, lead, half = clocks["edge_ps"] * 1e-12, clocks["lead_ps"] * 1e-12, period / 2
    reference = pwl([(rise, rise + half) for rise in rises], vdd, edge)
    sampling = pwl([(rise - lead + skew, rise - lead + skew + half) for rise, skew in zip(rises, skews)], vdd, edge)
    stop = rises[-1] + period
    qs = " ".join(f"q{index}" for index in range(COUNTED))
    digital_q = " ".join(f"dq{index}" for index in range(COUNTED))
    leaves = " ".join(f"v(xtop.xcore.lr{index}) v(xtop.xcore.ls{index})" for index in range(64))
    spice = ROOT / "spice"
    build = ROOT / "build" / "rtl"
    return f"""hopjit transfer
.include {header}
.include {netlist}
.include {spice}/hopjit_htree.spice
.include {spice}/hopjit_core.spice
.include {spice}/hopjit_top.spice

* supplies
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* clocks through the source impedance
vref refsrc 0 pwl({reference})
rref refsrc clk_ref {clocks["source_ohm"]}
vin insrc 0 pwl({sampling})
rin insrc clk_in {clocks["source_ohm"]}

* analog top
xtop clk_ref clk_in trim0 trim1 trim2 trim3 trim4 clk_adc clk_cnt {qs} vdda vddc 0 hopjit_top

* loads: counter capture pins, ADC sampler, counter clock tree
{chr(10).join(f"cq{index} q{index} 0 1.55f" for index in range(COUNTED))}
cadc clk_adc 0 20f
ccnt clk_cnt 0 20f

* counter and trim search, one Icarus instance through d_cosim
* Reset falls after time 0, because Icarus sees no negedge of a reset that starts low and the registers stay unknown.
vrst rstsrc 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 {RESET_NS * 1e-9:.4e} 0 {RESET_NS * 1e-9 + 50e-12:.4e} {vdd})
{cosim.bridges(vdd)}
abridge_in [clk_cnt rstsrc {qs}] [dclk drst {digital_q}] adc_in
{cosim.logic_instance(build / "hopjit_logic.vvp")}
abridge_out [dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 ddone] [code0 code1 code2 code3 code4 code5 trimsrc0 trimsrc1 trimsrc2 trimsrc3 trimsrc4 done] dac_out
{chr(10).join(f"rtrim{bit} trimsrc{bit} trim{bit} 1k" for bit in range(5))}
{chr(10).join(f"ccode{bit} code{bit} 0 1f" for bit in range(6))}
cdone done 0 1f

.option method=gear
.control
set num_threads=1
save v(clk_ref) v(clk_in) v(clk_cnt) {" ".join(f"v(q{index})" for index in range(COUNTED))} {" ".join(f"v(code{bit})" for bit in range(6))} {" ".join(f"v(trim{bit})" for bit in range(5))} v(done) {leaves} i(vdda) i(vddc)
tran 10p {stop:.6e} 0 200p
set filetype=binary
write transfer.raw
rusage all
quit
.endc
.end
"""


def analyse(raw, clocks, vdd):
    """Figures from the transfer waveforms."""
    rises, skews, period = schedule(clocks)
    time = raw["time"]
    level = vdd / 2

    # captures and late reads of q
    captures = measure.crossings(time, raw["v(clk_cnt)"], level, rising=False)
    captures = captures[captures > rises[0]]
    if len(captures) < len(rises):
        raise measure.MeasureError(f"{len(captures)} captures of clk_cnt, {len(rises)} cycles expected")
    captures = captures[:len(rises)]
    late = np.array(rises[1:] + [rises[-1] + period]) - 0.3e-9
    q_at_capture = np.array([measure.logic_levels(measure.sample(time, raw[f"v(q{index})"], captures + 20e-12), vdd) for index in range(COUNTED)])
    q_late = np.array([measure.logic_levels(measure.sample(time, raw[f"v(q{index})"], late), vdd) for index in range(COUNTED)])
    counts = q_at_capture.sum(axis=0)
    held = np.any(q_at_capture != q_late, axis=0)

    # counter output, one cycle behind
    code_reads = captures[1:] + 1e-9
    code_bits = np.array([measure.logic_levels(measure.sample(time, raw[f"v(code{bit})"], code_reads), vdd) for bit in range(6)])
    codes = (code_bits * (1 << np.arange(6))[:, None]).sum(axis=0)
    counter_errors = int(np.sum(codes != counts[:-1]))

    # trim at each capture
    trim_reads = captures + 2e-9
    trim_bits = np.array([measure.logic_levels(measure.sample(time, raw[f"v(trim{bit})"], trim_reads), vdd) for bit in range(5)])
    trims = (trim_bits * (1 << np.arange(5))[:, None]).sum(axis=0)
    trial_trims = np.concatenate([[16], trims[:-1]])

    # td at the array inputs, mean over the 64 leaf pairs
    td = []
    for rise in rises:
        window = (rise - 1e-9, rise + 2e-9)
        pairs = [measure.edge_in_window(time, raw[f"v(xtop.xcore.ls{index})"], level, *window)
                 - measure.edge_in_window(time, raw[f"v(xtop.xcore.lr{index})"], level, *window) for index in range(64)]
        td.append(np.mean(pairs))
    td = np.array(td)

    if trims[0] != 16:
        raise measure.MeasureError(f"the trim search logic holds {trims[0]} after its first capture, not 16: it never left reset")

    search = slice(0, SEARCH_CYCLES)
    sweep = slice(SEARCH_CYCLES, SEARCH_CYCLES + len(SKEWS_PS))
    trim, centre_code = measure.search_result(list(trial_trims[6:8]), list(counts[6:8]))
    if trims[SEARCH_CYCLES - 1] != trim or np.any(trial_trims[sweep] != trim):
        raise measure.MeasureError(f"the trim search logic held {trims[SEARCH_CYCLES - 1]}, the recorded counts give {trim}")
    sweep_codes = counts[sweep]
    return {
        "trim": int(trim),
        "centre_code": int(centre_code),
        "centre_td_ps": float(td[SEARCH_CYCLES - 1] * 1e12),
        "code_span": measure.code_span(sweep_codes),
        "code_decreases": measure.code_decreases(sweep_codes) + int(held[sweep].sum()),
        "hold_changes": int(held.sum()),
        "counter_errors": counter_errors,
        "td_first_ps": float(td[sweep][0] * 1e12),
        "td_last_ps": float(td[sweep][-1] * 1e12),
        "search_trims": [int(value) for value in trial_trims[search]],
        "search_counts": [int(value) for value in counts[search]],
        "sweep_td_ps": [float(value * 1e12) for value in td[sweep]],
        "sweep_codes": [int(value) for value in sweep_codes],
    }


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    clocks = clock_params()
    if not (ROOT / "build" / "rtl" / "hopjit_logic.vvp").exists():
        raise SystemExit("build/rtl/hopjit_logic.vvp is missing: run make rtl")
    print(f"transfer: corner {os.environ.get('SIGNOFF_CORNER')} seed {os.environ.get('SIGNOFF_SEED')} vdd {vdd}", file=sys.stderr)
    (folder / "transfer.sp").write_text(deck(clocks, vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    with open(folder / "transfer.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "transfer.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "transfer.log").read_text(errors="replace")
    cosim.check_cosim_log(text)
    if done.returncode:
        raise SystemExit(f"ngspice exited with {done.returncode}; see {folder}/transfer.log")
    raw = rawfile.read(folder / "transfer.raw")
    figures = analyse(raw, clocks, vdd)
    for cycle, (trim, count) in enumerate(zip(figures.pop("search_trims"), figures.pop("search_counts"))):
        print(f"search cycle {cycle}: trim {trim} count {count}", file=sys.stderr)
    for skew, td, code in zip(SKEWS_PS, figures.pop("sweep_td_ps"), figures.pop("sweep_codes")):
        print(f"sweep skew {skew:+d} ps: td {td:+.2f} ps code {code}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    if measure.search_failed(figures["trim"], figures["centre_code"]):
        raise SystemExit(f"trim search ended on {figures['trim']} with code {figures['centre_code']}: the delay buffer cannot centre the code")


if __name__ == "__main__":
    main()
