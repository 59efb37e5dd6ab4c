#!/usr/bin/env python3
"""hopjit transfer and lead benches"""

import os
import pathlib
import re
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hopjit import measure, rawfile  # noqa: E402
from tb import comparators, cosim  # noqa: E402

COUNTED = 63
SEARCH_CYCLES = 8
LEAVES = 64

# The coupled tree pair passes 0.71 to 0.78 of a pin skew to the array, around a centre within a few
# ps of zero. Pin skews of +-51.2 ps reach past +-30 ps there, and 3.2 ps steps stay under 3 ps at
# the array, where the reading of each step scatters by about 0.4 ps.
SKEWS_PS = [-51.2 + 3.2 * step for step in range(33)]
TD_LIMIT = 30e-12
TD_STEP_MAX = 3e-12
FIRST_EDGE_NS = 2.0
RESET_NS = 1.0

LOGIC = ROOT / "build" / "rtl" / "hopjit_logic.vvp"

# Stop a hung run inside the bench's 110 minutes, so that its log tail is reported
NGSPICE_MINUTES = 100

# The model and the transistors are compared at typical only, as the agreement row is.
AGREEMENT_CORNER = "tt"


def clock_params():
    """The constants of tb/clocks.inc, so that decks and this script share one lead."""
    text = (ROOT / "tb" / "clocks.inc").read_text()
    params = dict(re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*([-\d.eE+]+)", text))
    needed = ("lead_ps", "lead_min_ps", "lead_max_ps", "period_ns", "edge_ps", "source_ohm")
    if any(name not in params for name in needed):
        raise SystemExit(f"tb/clocks.inc lacks one of {needed}")
    return {name: float(params[name]) for name in needed}


def pwl(edges, vdd, edge):
    """A PWL list for a clock from (rise, fall) times in seconds."""
    points = ["0 0"]
    for rise, fall in edges:
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + edge:.6e} 0"]
    return " ".join(points)


def schedule(clocks, mode):
    """Rising edge of clk_ref, advance of clk_in and search starts, cycle by cycle."""
    period = clocks["period_ns"] * 1e-9
    lead = clocks["lead_ps"] * 1e-12
    if mode == "transfer":
        # The run ends on the last sweep step: a cycle after it would only show the counter's
        # output for that step, which the captures of the other steps check already.
        advances = [lead] * SEARCH_CYCLES + [lead - skew * 1e-12 for skew in SKEWS_PS]
        searches = [0]
    elif mode == "lead":
        advances = [clocks["lead_min_ps"] * 1e-12] * SEARCH_CYCLES + [clocks["lead_max_ps"] * 1e-12] * SEARCH_CYCLES
        searches = [0, SEARCH_CYCLES]
    else:
        raise SystemExit(f"unknown mode {mode}: transfer or lead")
    rises = [FIRST_EDGE_NS * 1e-9 + cycle * period for cycle in range(len(advances))]
    return rises, advances, searches, period


def reset_pwl(rises, searches, vdd):
    """rst_n low before each search; it starts high because Icarus sees no negedge of a reset that starts low."""
    points = [f"0 {vdd}"]
    for start in searches:
        low = rises[start] - FIRST_EDGE_NS * 1e-9 + 0.2e-9
        high = rises[start] - FIRST_EDGE_NS * 1e-9 + RESET_NS * 1e-9
        points += [f"{low:.6e} {vdd}", f"{low + 50e-12:.6e} 0", f"{high:.6e} 0", f"{high + 50e-12:.6e} {vdd}"]
    return " ".join(points)


def deck(clocks, vdd, header, netlist, mode):
    rises, advances, searches, period = schedule(clocks, mode)
    edge, half = clocks["edge_ps"] * 1e-12, period / 2
    reference = pwl([(rise, rise + half) for rise in rises], vdd, edge)
    sampling = pwl([(rise - advance, rise - advance + half) for rise, advance in zip(rises, advances)], vdd, edge)
    stop = rises[-1] + period
    qs = " ".join(f"q{index}" for index in range(COUNTED))
    digital_q = " ".join(f"dq{index}" for index in range(COUNTED))
    drawn = tree_leaf("r", 0, True).split(".")[-1] in pathlib.Path(netlist).read_text()
    leaves = " ".join(f"v({tree_leaf('r', index, drawn)}) v({tree_leaf('s', index, drawn)}) v({buffer_out('r', index)}) v({buffer_out('s', index)})"
                      for index in range(LEAVES)) if mode == "transfer" else ""
    spice = ROOT / "spice"
    return f"""hopjit {mode}
.include {header}
.include {netlist}
.include {ROOT}/tb/loads.inc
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
{chr(10).join(f"cq{index} q{index} 0 {{capture_ff*1f}}" for index in range(COUNTED))}
cadc clk_adc 0 20f
ccnt clk_cnt 0 20f

* counter and trim search, one Icarus instance through d_cosim
vrst rstsrc 0 pwl({reset_pwl(rises, searches, vdd)})
{cosim.bridges(vdd)}
abridge_in [clk_cnt rstsrc {qs}] [dclk drst {digital_q}] adc_in
{cosim.logic_instance(LOGIC.name)}
abridge_out [dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 ddone] [code0 code1 code2 code3 code4 code5 trimsrc0 trimsrc1 trimsrc2 trimsrc3 trimsrc4 done] dac_out
{chr(10).join(f"rtrim{bit} trimsrc{bit} trim{bit} 1k" for bit in range(5))}
{chr(10).join(f"ccode{bit} code{bit} 0 1f" for bit in range(6))}
cdone done 0 1f

* reltol 1e-4 and trtol 1 keep td within 0.3 ps of a tighter step control; reltol 1e-3 was 3.7 ps
* off. ngspice lowers trtol to 1 by itself in a deck with XSPICE devices; it is written here so that
* the step control does not rest on that rule. trtol 7 moved td by up to 2.8 ps, and trap by 0.56 ps.
.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(clk_ref) v(clk_in) v(clk_cnt) {" ".join(f"v(q{index})" for index in range(COUNTED))} {" ".join(f"v(code{bit})" for bit in range(6))} {" ".join(f"v(trim{bit})" for bit in range(5))} v(done) {leaves} i(vdda) i(vddc)
tran 10p {stop:.6e} 0 200p
set filetype=binary
write {mode}.raw
rusage all
quit
.endc
.end
"""


def tree_leaf(side, index, drawn):
    """Tree leaf ahead of a leaf buffer, where td is read because no comparator's kick reaches it.

    The extracted core names each leaf after its label; the schematic's tree is one net.
    """
    return f"xtop.xcore.xtree{side}_t{index:06b}" if drawn else f"xtop.xcore.xtree{side}.root"


def buffer_out(side, index):
    """Leaf-buffer output, the comparator's clock input."""
    return f"xtop.xcore.l{side}{index}"


def mean_arrival_difference(raw, node, level, rises, rising):
    """Mean over the leaf pairs of the sampling arrival less the reference arrival, one value a cycle."""
    time = raw["time"]
    td = []
    for rise in rises:
        window = (rise - 1e-9, rise + 2e-9)
        pairs = [measure.edge_in_window(time, raw[f"v({node('s', index)})"], level, *window, rising=rising)
                 - measure.edge_in_window(time, raw[f"v({node('r', index)})"], level, *window, rising=rising)
                 for index in range(LEAVES)]
        td.append(np.mean(pairs))
    return np.array(td)


def read_bits(raw, name, width, times, vdd):
    """Logic levels of nodes name0 ... name(width-1) at the given times, one row a node."""
    return np.array([measure.logic_levels(measure.sample(raw["time"], raw[f"v({name}{bit})"], times), vdd) for bit in range(width)])


def read_bus(raw, name, width, times, vdd):
    """Integer value of a bus read on its analog nodes at the given times."""
    return (read_bits(raw, name, width, times, vdd) * (1 << np.arange(width))[:, None]).sum(axis=0)


def search(trims, counts, start):
    """Trials and result of the search that starts at cycle start; trims[k] is the trim held after capture k."""
    if trims[start] != 16:
        raise measure.MeasureError(f"the trim search logic holds {trims[start]} after its first capture, not 16: it never left reset")
    trials = np.concatenate([[16], trims[start:start + SEARCH_CYCLES - 1]])
    found = counts[start:start + SEARCH_CYCLES]
    trim, centre_code = measure.search_result(list(trials[6:8]), list(found[6:8]))
    if trims[start + SEARCH_CYCLES - 1] != trim:
        raise measure.MeasureError(f"the trim search logic chose {trims[start + SEARCH_CYCLES - 1]}, the recorded counts give {trim}")
    return int(trim), int(centre_code), [int(value) for value in trials], [int(value) for value in found]


def analyse(raw, clocks, vdd, mode):
    """Figures from the waveforms."""
    rises, advances, searches, period = schedule(clocks, mode)
    time = raw["time"]
    level = vdd / 2

    # captures and late reads of q
    captures = measure.crossings(time, raw["v(clk_cnt)"], level, rising=False)
    captures = captures[captures > rises[0]]
    if len(captures) < len(rises):
        raise measure.MeasureError(f"{len(captures)} captures of clk_cnt, {len(rises)} cycles expected")
    captures = captures[:len(rises)]
    late = np.array(rises[1:] + [rises[-1] + period]) - 0.3e-9
    q_at_capture = read_bits(raw, "q", COUNTED, captures + 20e-12, vdd)
    q_late = read_bits(raw, "q", COUNTED, late, vdd)
    counts = q_at_capture.sum(axis=0)
    held = np.any(q_at_capture != q_late, axis=0)

    # trim held after each capture
    trims = read_bus(raw, "trim", 5, captures + 2e-9, vdd)
    results = [search(trims, counts, start) for start in searches]

    if mode == "lead":
        figures = {}
        for name, (trim, centre_code, trials, found) in zip(("short", "long"), results):
            figures |= {f"trim_{name}": trim, f"centre_code_{name}": centre_code, f"trials_{name}": list(zip(trials, found))}
        figures["lead_failures"] = sum(measure.search_failed(trim, centre_code) for trim, centre_code, *_ in results)
        return figures

    # counter output one cycle behind; the lead bench's second reset would count as a miss, so only here
    codes = read_bus(raw, "code", 6, captures[1:] + 1e-9, vdd)
    counter_errors = int(np.sum(codes != counts[:-1]))

    # td at the tree's leaves (falling there, as the trees carry the inverted clock), mean over the 64 pairs
    drawn = f"v({tree_leaf('r', 0, True)})" in raw
    td = mean_arrival_difference(raw, lambda side, index: tree_leaf(side, index, drawn), level, rises, rising=False)

    # the same at the leaf-buffer outputs, which the comparators kick as they decide
    td_buffer = mean_arrival_difference(raw, buffer_out, level, rises, rising=True)

    trim, centre_code, trials, found = results[0]
    sweep = slice(SEARCH_CYCLES, SEARCH_CYCLES + len(SKEWS_PS))
    if np.any(trims[SEARCH_CYCLES - 1:SEARCH_CYCLES - 1 + len(SKEWS_PS)] != trim):
        raise measure.MeasureError(f"the trim moved during the sweep from {trim}")

    # judge the steps whose td lies within +-30 ps
    inside, largest = measure.sweep_window(td[sweep], TD_LIMIT, TD_STEP_MAX)
    sweep_codes = counts[sweep]
    judged_codes = sweep_codes[inside]
    kick = td_buffer[sweep] - td[sweep]
    return {
        "trim": trim,
        "centre_code": centre_code,
        "centre_td_ps": float(td[SEARCH_CYCLES - 1] * 1e12),
        "code_span": measure.code_span(judged_codes),
        "code_decreases": measure.code_decreases(judged_codes) + int(held[sweep][inside].sum()),
        "hold_changes": int(held.sum()),
        "counter_errors": counter_errors,
        "td_first_ps": float(td[sweep][inside[0]] * 1e12),
        "td_last_ps": float(td[sweep][inside[-1]] * 1e12),
        "td_step_max_ps": largest * 1e12,
        "judged_steps": len(inside),
        "kick_ps": float((kick[inside[-1]] - kick[inside[0]]) * 1e12),
        "trials": list(zip(trials, found)),
        "sweep": list(zip(SKEWS_PS, td[sweep] * 1e12, td_buffer[sweep] * 1e12, sweep_codes)),
        "judged": (td[sweep][inside] * 1e12, judged_codes),
    }


def agreement(judged_td_ps, judged_codes, sigma_ps):
    """Model span on its expected curve against the transistors' span, interpolated on the judged steps."""
    from hopjit.model import tdc

    model_span = tdc.expected_span_ps(sigma_ps)
    transistor_span = measure.td_span(judged_td_ps, judged_codes)
    return {
        "model_span_ps": model_span,
        "transistor_span_ps": transistor_span,
        "agreement_pct": comparators.agreement_pct(model_span, transistor_span),
    }


def compare_with_model(folder, judged, corner):
    """The 40-sample comparator run of this sample's seed, and the agreement figures."""
    sample = comparators.sample_seed()
    print(f"comparator run for the model, sample seed {sample}", file=sys.stderr, flush=True)
    title = f"hopjit comparator offsets, transfer bench, corner {corner}, sample {sample}"
    _, offsets = comparators.measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], sample, title)
    mean, sigma = comparators.spread(offsets)
    print(f"comparator offsets: mean {mean:+.3f} ps, sigma {sigma:.3f} ps over {len(offsets)} seeds", file=sys.stderr, flush=True)
    return {"offset_sigma_ps": sigma, **agreement(*judged, sigma)}


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "transfer"
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    clocks = clock_params()
    if not LOGIC.exists():
        raise SystemExit("build/rtl/hopjit_logic.vvp is missing: run make rtl")

    # copy the logic beside the deck
    # ngspice lowercases the d_cosim path, so an absolute path with a capital in it loads nothing.
    shutil.copy(LOGIC, folder / LOGIC.name)
    print(f"{mode}: corner {os.environ.get('SIGNOFF_CORNER')} seed {os.environ.get('SIGNOFF_SEED')} vdd {vdd}", file=sys.stderr)
    (folder / f"{mode}.sp").write_text(deck(clocks, vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], mode))
    print("running ngspice", file=sys.stderr)
    text = cosim.run_ngspice(folder / f"{mode}.sp", folder, timeout=NGSPICE_MINUTES * 60)
    (folder / f"{mode}.log").write_text(text)
    cosim.check_cosim_log(text)
    raw = rawfile.read(folder / f"{mode}.raw")
    figures = analyse(raw, clocks, vdd, mode)

    # report the search and the sweep, then the figures
    for key in [key for key in figures if key.startswith("trials")]:
        for cycle, (trim, count) in enumerate(figures.pop(key)):
            print(f"{key} cycle {cycle}: trim {trim} count {count}", file=sys.stderr)
    for skew, td, td_buffer, code in figures.pop("sweep", []):
        print(f"sweep skew {skew:+.2f} ps: td {td:+.2f} ps at the tree leaves, {td_buffer:+.2f} ps at the leaf-buffer outputs, code {code}", file=sys.stderr)
    judged = figures.pop("judged", None)
    corner = os.environ.get("SIGNOFF_CORNER")
    if mode == "transfer" and corner == AGREEMENT_CORNER:
        try:
            figures |= compare_with_model(folder, judged, corner)
        except (comparators.ComparatorError, ValueError) as error:
            raise SystemExit(f"transfer bench failed on the agreement figure: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value}")
    if mode == "transfer" and measure.search_failed(figures["trim"], figures["centre_code"]):
        raise SystemExit(f"trim search ended on {figures['trim']} with code {figures['centre_code']}: the delay buffer cannot centre the code")


if __name__ == "__main__":
    main()
