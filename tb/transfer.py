#!/usr/bin/env python3
"""hopjit transfer and lead benches"""

import os
import pathlib
import re
import resource
import shutil
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hopjit import measure, rawfile  # noqa: E402
from tb import comparators, cosim  # noqa: E402

COUNTED = 63
SEARCH_CYCLES = 10
LEAVES = 64

# The coupled tree pair passes 0.70 to 0.78 of a pin skew to the array. The sweep is placed from
# the td that the search left at zero pin skew, so that a gain of 0.71 carries td 1.5 ps past both
# ends of +-30 ps in 29 steps; a gain of 0.70 still carries it 0.9 ps past, twice the 0.45 ps
# scatter of each reading. Steps of 3.2 ps stay under 3 ps at the array at the higher gain.
GAIN_MIN = 0.71
GAIN_MAX = 0.78
READING_SCATTER_PS = 0.45
REACH_MARGIN_PS = 1.5
PIN_STEP_PS = 3.2
TD_LIMIT = 30e-12
TD_STEP_MAX = 3e-12
FIRST_EDGE_NS = 2.0

# Coarse setting and trim that the search logic leaves in reset
RESET_SETTING = (2, 2)
RESET_NS = 1.0

# Cycles that run ahead of the sweep's first judged step
SWEEP_WARMUP = 1

# Ends of the delay buffer's range, run for one cycle after the search to read the room left in td.
# Odd sample seeds search at the shortest lead of the window and even ones at the longest.
END_SETTING = {"short": (0, 0), "long": (3, 31)}
ROOM_MIN_PS = 15.0

# The setting pins change in the low half of the cycle ahead of the room cycle, after the capture
# has been read and 2 ns before the next rising edge
SETTING_CHANGE_NS = 8.0

# Refuse a sweep longer than the fixed one it replaced (33 steps), which only a centre far outside
# the judged range would need.
SWEEP_STEPS_MAX = 33

LOGIC = ROOT / "build" / "rtl" / "hopjit_logic.vvp"

# Stop a hung run inside the bench's 110 minutes, so that its log tail is reported
NGSPICE_MINUTES = 100

# ngspice's report of an operating point that no stepping method found
OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated|Transient op failed", re.IGNORECASE)

# A .lib line of the corner's header that selects a kit section with mismatch
MISMATCH_SECTION = re.compile(r"(?im)^(\.lib\s+\S+\s+\w+?)_mismatch[ \t]*$")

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


def lead_end(seed):
    """The end of the lead window that a sample searches at: short for odd seeds, long for even ones."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SystemExit(f"sample seed {seed!r} is not 1 or more")
    return "short" if seed % 2 else "long"


def end_lead_ps(clocks, end):
    """Lead of clk_in over clk_ref at one end of the window."""
    return clocks[{"short": "lead_min_ps", "long": "lead_max_ps"}[end]]


def pwl(edges, vdd, edge):
    """A PWL list for a clock from (rise, fall) times in seconds."""
    points = ["0 0"]
    for rise, fall in edges:
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + edge:.6e} 0"]
    return " ".join(points)


def sweep_skews(centre_td_ps, gains=(GAIN_MIN, GAIN_MAX), margin_ps=REACH_MARGIN_PS, step_ps=PIN_STEP_PS):
    """Pin skews whose td passes both ends of the judged range by margin_ps at either gain.

    centre_td_ps is the td that the search left at zero pin skew. Each end is placed for the
    gain that reaches least far there, and the steps are spread evenly about the middle.
    """
    try:
        centre = float(centre_td_ps)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"the search gave no td at zero pin skew to place the sweep from: {centre_td_ps!r}") from None
    if not np.isfinite(centre):
        raise measure.MeasureError(f"the search gave no td at zero pin skew to place the sweep from: {centre}")
    low_target = -TD_LIMIT * 1e12 - margin_ps - centre
    high_target = TD_LIMIT * 1e12 + margin_ps - centre
    low = min(low_target / gain for gain in gains)
    high = max(high_target / gain for gain in gains)

    # Round the middle to 0.1 ps so that the pin skews read plainly
    middle = round((low + high) / 2, 1)
    intervals = int(np.ceil(2 * max(high - middle, middle - low) / step_ps - 1e-9))
    if intervals + 1 > SWEEP_STEPS_MAX:
        raise measure.MeasureError(f"td of {centre:+.2f} ps at zero pin skew needs {intervals + 1} sweep steps, more than {SWEEP_STEPS_MAX}")
    first = middle - intervals * step_ps / 2
    return [round(first + step * step_ps, 2) for step in range(intervals + 1)]


def sweep_plan(result):
    """Coarse setting, trim and pin skews of the sweep from the search's figures; a missing or garbled figure is an error."""
    if not isinstance(result, dict):
        raise measure.MeasureError(f"the search gave no result to place the sweep from: {result!r}")
    missing = [name for name in ("coarse", "trim", "centre_code", "centre_td_ps") if name not in result]
    if missing:
        raise measure.MeasureError(f"the search result lacks {', '.join(missing)}")
    for name, top in (("coarse", 3), ("trim", 31)):
        value = result[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise measure.MeasureError(f"the search result holds {name} {value!r}, not a code from 0 to {top}")
    return int(result["coarse"]), int(result["trim"]), sweep_skews(result["centre_td_ps"])


def schedule(clocks, mode, skews_ps=(), lead_ps=None, room=False):
    """Rising edge of clk_ref, advance of clk_in and reset releases, cycle by cycle.

    lead_ps is the lead of the search and the sweep (the nominal lead when None). room adds one
    cycle at zero pin skew after the sweep, at the end of the range.
    """
    period = clocks["period_ns"] * 1e-9
    lead = (clocks["lead_ps"] if lead_ps is None else lead_ps) * 1e-12
    if mode == "search":
        advances = [lead] * SEARCH_CYCLES
        resets = [0]
    elif mode == "sweep":
        # The run ends on the last sweep step, or on the room cycle after it: a cycle after that
        # would only show the counter's output, which the captures of the other steps check already.
        # The first step runs twice, and its first cycle is not judged: the first edge after the
        # operating point came 0.5 to 5.8 ps late at the array with the coarse range in the buffer.
        if len(skews_ps) < 2:
            raise measure.MeasureError("a sweep needs two or more pin skews")
        advances = [lead - skew * 1e-12 for skew in [skews_ps[0]] * SWEEP_WARMUP + list(skews_ps)] + [lead] * bool(room)
        resets = [0]
    elif mode == "lead":
        advances = [end_lead_ps(clocks, "short") * 1e-12] * SEARCH_CYCLES + [end_lead_ps(clocks, "long") * 1e-12] * SEARCH_CYCLES
        resets = [0, SEARCH_CYCLES]
    elif mode == "room":
        # warm-up and room cycle at the bottom of the range, then the room cycle at its top
        advances = [end_lead_ps(clocks, "short") * 1e-12] * 2 + [end_lead_ps(clocks, "long") * 1e-12]
        resets = [0]
    else:
        raise SystemExit(f"unknown mode {mode}: search, sweep, lead or room")
    rises = [FIRST_EDGE_NS * 1e-9 + cycle * period for cycle in range(len(advances))]
    return rises, advances, resets, period


def reset_pwl(rises, resets, vdd):
    """rst_n low from 1.8 to 1.0 ns ahead of each search's first edge; it starts high because Icarus sees no negedge of a reset that starts low."""
    points = [f"0 {vdd}"]
    for start in resets:
        low = rises[start] - FIRST_EDGE_NS * 1e-9 + 0.2e-9
        high = rises[start] - FIRST_EDGE_NS * 1e-9 + RESET_NS * 1e-9
        points += [f"{low:.6e} {vdd}", f"{low + 50e-12:.6e} 0", f"{high:.6e} 0", f"{high + 50e-12:.6e} {vdd}"]
    return " ".join(points)


def trim_drive(vdd, coarse=None, trim=None, changes=()):
    """Coarse and trim pins from the search logic, or held at fixed codes with the logic's outputs left on dummy loads.

    changes lists (time, coarse, trim) to which the held pins move with 50 ps edges.
    """
    pins = [("coarse", bit) for bit in range(2)] + [("trim", bit) for bit in range(5)]
    if (coarse is None) != (trim is None):
        raise SystemExit("the coarse setting and the trim are held together or not at all")
    if trim is None:
        if changes:
            raise SystemExit("only held pins change their setting")
        return "\n".join(f"r{name}{bit} {name}src{bit} {name}{bit} 1k" for name, bit in pins)
    lines = []
    for name, bit in pins:
        settings = [(0.0, coarse, trim)] + list(changes)
        levels = [vdd if ((held_coarse if name == "coarse" else held_trim) >> bit) & 1 else 0 for _, held_coarse, held_trim in settings]
        points = [f"0 {levels[0]}"]
        for (start, _, _), before, after in zip(settings[1:], levels, levels[1:]):
            points += [f"{start:.6e} {before}", f"{start + 50e-12:.6e} {after}"]
        source = f"dc {levels[0]}" if len(points) == 1 else f"pwl({' '.join(points)})"
        lines += [f"v{name}{bit} {name}set{bit} 0 {source}", f"r{name}{bit} {name}set{bit} {name}{bit} 1k", f"c{name}src{bit} {name}src{bit} 0 1f"]
    return "\n".join(lines)


def deck(clocks, vdd, header, netlist, mode, skews_ps=(), coarse=None, trim=None, lead_ps=None, room=None):
    """One transient of the whole circuit; room names the end of the range that a sweep's last cycle runs at."""
    if room is not None and (mode != "sweep" or room not in END_SETTING):
        raise SystemExit(f"only a sweep ends on a room cycle, at the short or long end, not {room!r} in a {mode}")
    rises, advances, resets, period = schedule(clocks, mode, skews_ps, lead_ps, room is not None)
    edge, half = clocks["edge_ps"] * 1e-12, period / 2
    reference = pwl([(rise, rise + half) for rise in rises], vdd, edge)
    sampling = pwl([(rise - advance, rise - advance + half) for rise, advance in zip(rises, advances)], vdd, edge)
    stop = rises[-1] + period
    qs = " ".join(f"q{index}" for index in range(COUNTED))
    digital_q = " ".join(f"dq{index}" for index in range(COUNTED))
    drawn = tree_leaf("r", 0, True).split(".")[-1] in pathlib.Path(netlist).read_text()
    leaves = " ".join(f"v({tree_leaf('r', index, drawn)}) v({tree_leaf('s', index, drawn)})" for index in range(LEAVES))
    if mode == "sweep":
        leaves += " v(xtop.rr) " + " ".join(f"v({buffer_out('r', index)}) v({buffer_out('s', index)})" for index in range(LEAVES))
    if (mode == "sweep") != (trim is not None):
        raise SystemExit("the sweep, and only the sweep, holds the trim at the search's result")

    # hold the setting, and move it to the end of the range ahead of a room cycle
    changes = []
    if mode == "room":
        coarse, trim = END_SETTING["short"]
        changes = [(rises[1] + SETTING_CHANGE_NS * 1e-9, *END_SETTING["long"])]
    elif room is not None:
        changes = [(rises[-2] + SETTING_CHANGE_NS * 1e-9, *END_SETTING[room])]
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
xtop clk_ref clk_in trim0 trim1 trim2 trim3 trim4 coarse0 coarse1 clk_adc clk_cnt {qs} vdda vddc 0 hopjit_top

* loads: counter capture pins, ADC sampler, counter clock tree
{chr(10).join(f"cq{index} q{index} 0 {{capture_ff*1f}}" for index in range(COUNTED))}
cadc clk_adc 0 20f
ccnt clk_cnt 0 20f

* counter and trim search, one Icarus instance through d_cosim
vrst rstsrc 0 pwl({reset_pwl(rises, resets, vdd)})
{cosim.bridges(vdd)}
abridge_in [clk_cnt rstsrc {qs}] [dclk drst {digital_q}] adc_in
{cosim.logic_instance(LOGIC.name)}
abridge_out [dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 ddone] [code0 code1 code2 code3 code4 code5 done] dac_out
abridge_setting [dcoarse0 dcoarse1 dtrim0 dtrim1 dtrim2 dtrim3 dtrim4] [coarsesrc0 coarsesrc1 trimsrc0 trimsrc1 trimsrc2 trimsrc3 trimsrc4] dac_setting
{trim_drive(vdd, coarse, trim, changes)}
{chr(10).join(f"ccode{bit} code{bit} 0 1f" for bit in range(6))}
cdone done 0 1f

* reltol 1e-4 and trtol 1 keep the rows' figures within 0.3 ps of reltol 3e-5 with a 50 ps limit at
* all three corners (scripts/step_control.py). Trap moved them by up to 0.37 ps at ss_cold, and trtol 7
* the centre td by 0.34 ps at tt. ngspice lowers trtol to 1 by itself in a deck with XSPICE devices;
* it is written here so that the step control does not rest on that rule.
.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(clk_ref) v(clk_in) v(clk_cnt) {" ".join(f"v(q{index})" for index in range(COUNTED))} {" ".join(f"v(code{bit})" for bit in range(6))} v(coarse0) v(coarse1) {" ".join(f"v(trim{bit})" for bit in range(5))} v(done) {leaves} i(vdda) i(vddc)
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


def arrivals(raw, vector, level, rises, rising):
    """The one crossing of a vector in each cycle's window, from 1 ns before the reference edge to 2 ns after it."""
    found = measure.crossings(raw["time"], raw[vector], level, rising)
    times = []
    for rise in rises:
        inside = found[(found >= rise - 1e-9) & (found < rise + 2e-9)]
        if len(inside) != 1:
            raise measure.MeasureError(f"{len(inside)} {'rising' if rising else 'falling'} crossings of {vector} around the edge at {rise:.4g} s")
        times.append(inside[0])
    return np.array(times)


def mean_arrival_difference(raw, node, level, rises, rising):
    """Mean over the leaf pairs of the sampling arrival less the reference arrival, one value a cycle."""
    pairs = [arrivals(raw, f"v({node('s', index)})", level, rises, rising) - arrivals(raw, f"v({node('r', index)})", level, rises, rising)
             for index in range(LEAVES)]
    return np.mean(pairs, axis=0)


def read_bits(raw, name, width, times, vdd):
    """Logic levels of nodes name0 ... name(width-1) at the given times, one row a node."""
    return np.array([measure.logic_levels(measure.sample(raw["time"], raw[f"v({name}{bit})"], times), vdd) for bit in range(width)])


def read_bus(raw, name, width, times, vdd):
    """Integer value of a bus read on its analog nodes at the given times."""
    return (read_bits(raw, name, width, times, vdd) * (1 << np.arange(width))[:, None]).sum(axis=0)


def search(coarse, trims, counts, start):
    """Trials and result of the search that starts at cycle start; coarse[k] and trims[k] are held after capture k.

    The search logic tries the coarse bits at trim 2, then the fine bits from 16, then the trim
    it found against the next one. The last item is the cycle that ran at the chosen setting and
    counted the chosen code.
    """
    if (coarse[start], trims[start]) != RESET_SETTING:
        raise measure.MeasureError(f"the trim search logic holds coarse {coarse[start]} trim {trims[start]} after its first capture,"
                                   f" not {RESET_SETTING[0]} and {RESET_SETTING[1]}: it never left reset")
    last = start + SEARCH_CYCLES - 1
    trial_coarse = np.concatenate([[RESET_SETTING[0]], coarse[start:last]])
    trials = np.concatenate([[RESET_SETTING[1]], trims[start:last]])
    found = counts[start:start + SEARCH_CYCLES]
    final = SEARCH_CYCLES - 2
    if len(set(trial_coarse[3:])) != 1 or coarse[last] != trial_coarse[3]:
        raise measure.MeasureError(f"the coarse setting moved during the fine search: {[int(value) for value in coarse[start:last + 1]]}")
    trim, centre_code = measure.search_result(list(trials[final:]), list(found[final:]))
    if trims[last] != trim:
        raise measure.MeasureError(f"the trim search logic chose {trims[last]}, the recorded counts give {trim}")
    kept = start + (final if (trials[final], found[final]) == (trim, centre_code) else final + 1)
    trials = [(int(setting), int(value)) for setting, value in zip(trial_coarse, trials)]
    return int(coarse[last]), int(trim), int(centre_code), trials, [int(value) for value in found], kept


def read_cycles(raw, rises, period, vdd):
    """Capture times, the count at each capture, decisions that moved before the next edge, and the coarse setting and trim after each capture."""
    time = raw["time"]
    captures = measure.crossings(time, raw["v(clk_cnt)"], vdd / 2, rising=False)
    captures = captures[captures > rises[0]]
    if len(captures) < len(rises):
        raise measure.MeasureError(f"{len(captures)} captures of clk_cnt, {len(rises)} cycles expected")
    captures = captures[:len(rises)]
    late = np.array(rises[1:] + [rises[-1] + period]) - 0.3e-9
    q_at_capture = read_bits(raw, "q", COUNTED, captures + 20e-12, vdd)
    q_late = read_bits(raw, "q", COUNTED, late, vdd)
    held = np.any(q_at_capture != q_late, axis=0)
    coarse = read_bus(raw, "coarse", 2, captures + 2e-9, vdd)
    trims = read_bus(raw, "trim", 5, captures + 2e-9, vdd)
    return captures, q_at_capture.sum(axis=0), held, coarse, trims


def counter_errors(raw, captures, counts, vdd):
    """Cycles whose registered code, one cycle behind, differs from the count of q."""
    codes = read_bus(raw, "code", 6, captures[1:] + 1e-9, vdd)
    return int(np.sum(codes != counts[:-1]))


def tree_td(raw, rises, vdd):
    """td at the tree's leaves (falling there, as the trees carry the inverted clock), mean over the 64 pairs."""
    drawn = f"v({tree_leaf('r', 0, True)})" in raw
    return mean_arrival_difference(raw, lambda side, index: tree_leaf(side, index, drawn), vdd / 2, rises, rising=False)


def insertion_delays(raw, rises, vdd):
    """Delay from the reference root driver's input, where clk_cnt is tapped, to the latest of the comparators' clock inputs, one value a cycle."""
    root = arrivals(raw, "v(xtop.rr)", vdd / 2, rises, rising=True)
    inputs = [arrivals(raw, f"v({buffer_out(side, index)})", vdd / 2, rises, rising=True) for side in "rs" for index in range(LEAVES)]
    return np.max(inputs, axis=0) - root


def analyse_search(raw, clocks, vdd):
    """Search result, and td at zero pin skew in the cycle that ran at the chosen trim."""
    rises, _, _, period = schedule(clocks, "search")
    captures, counts, held, coarse_settings, trims = read_cycles(raw, rises, period, vdd)
    coarse, trim, centre_code, trials, found, kept = search(coarse_settings, trims, counts, 0)
    td = tree_td(raw, rises, vdd)
    return {
        "coarse": coarse,
        "trim": trim,
        "centre_code": centre_code,
        "centre_td_ps": float(td[kept] * 1e12),
        "hold_changes": int(held.sum()),
        "counter_errors": counter_errors(raw, captures, counts, vdd),
        "trials": list(zip(trials, found)),
    }


def room_ps(end, centre_td_ps, end_td_ps):
    """td left between the centre and the end of the range, positive while the end lies beyond the centre."""
    if end not in END_SETTING:
        raise SystemExit(f"unknown end of the range {end!r}: short or long")
    return centre_td_ps - end_td_ps if end == "short" else end_td_ps - centre_td_ps


def analyse_sweep(raw, clocks, vdd, skews_ps, coarse, trim, room=None):
    """Code against td over the sweep at the held coarse setting and trim, and td of the room cycle after it."""
    rises, _, _, period = schedule(clocks, "sweep", skews_ps, room=room is not None)
    captures, counts, held, coarse_settings, trims = read_cycles(raw, rises, period, vdd)
    room_td = None
    if room is not None:
        if (coarse_settings[-1], trims[-1]) != END_SETTING[room]:
            raise measure.MeasureError(f"the room cycle ran at coarse {coarse_settings[-1]} trim {trims[-1]}, not at {END_SETTING[room]}")
        room_td = float(tree_td(raw, rises[-1:], vdd)[0] * 1e12)
        coarse_settings, trims = coarse_settings[:-1], trims[:-1]
    if np.any(trims != trim) or np.any(coarse_settings != coarse):
        moved = sorted(set(zip(coarse_settings.tolist(), trims.tolist())))
        raise measure.MeasureError(f"the setting moved during the sweep from coarse {coarse} trim {trim}: {moved}")
    errors = counter_errors(raw, captures, counts, vdd)
    hold_changes = int(held.sum())

    # drop the warm-up cycles and the room cycle
    judged = slice(SWEEP_WARMUP, len(rises) - (room is not None))
    rises, counts, held = rises[judged], counts[judged], held[judged]
    td = tree_td(raw, rises, vdd)

    # the same at the leaf-buffer outputs, which the comparators kick as they decide
    td_buffer = mean_arrival_difference(raw, buffer_out, vdd / 2, rises, rising=True)

    # judge the steps whose td lies within +-30 ps, after listing the sweep if it falls short
    sweep = list(zip(skews_ps, td * 1e12, td_buffer * 1e12, counts))
    try:
        inside, largest = measure.sweep_window(td, TD_LIMIT, TD_STEP_MAX)
    except measure.MeasureError:
        report({"sweep": sweep})
        raise
    judged_codes = counts[inside]
    kick = td_buffer - td
    return {
        "code_span": measure.code_span(judged_codes),
        "code_decreases": measure.code_decreases(judged_codes) + int(held[inside].sum()),
        "hold_changes": hold_changes,
        "counter_errors": errors,
        "td_first_ps": float(td[inside[0]] * 1e12),
        "td_last_ps": float(td[inside[-1]] * 1e12),
        "td_step_max_ps": largest * 1e12,
        "judged_steps": len(inside),
        "kick_ps": float((kick[inside[-1]] - kick[inside[0]]) * 1e12),
        "insertion_ns": float(np.max(insertion_delays(raw, rises, vdd)[inside]) * 1e9),
        "gain": float(np.polyfit(np.asarray(skews_ps)[inside], td[inside] * 1e12, 1)[0]),
        "sweep": sweep,
        "judged": (td[inside] * 1e12, judged_codes),
        "room_td_ps": room_td,
    }


def combine(searched, swept):
    """Figures of the whole transfer bench in the order of its report."""
    return {
        "coarse": searched["coarse"],
        "trim": searched["trim"],
        "centre_code": searched["centre_code"],
        "centre_td_ps": searched["centre_td_ps"],
        "code_span": swept["code_span"],
        "code_decreases": swept["code_decreases"],
        "hold_changes": searched["hold_changes"] + swept["hold_changes"],
        "counter_errors": searched["counter_errors"] + swept["counter_errors"],
        **{name: swept[name] for name in ("td_first_ps", "td_last_ps", "td_step_max_ps", "judged_steps", "kick_ps", "insertion_ns", "judged")},
    }


def analyse_lead(raw, room_raw, clocks, vdd):
    """Both searches of the lead bench, and the room that each leaves to its end of the range."""
    rises, _, resets, period = schedule(clocks, "lead")
    _, counts, _, coarse_settings, trims = read_cycles(raw, rises, period, vdd)
    td = tree_td(raw, rises, vdd)
    room_rises, _, _, room_period = schedule(clocks, "room")
    _, _, _, room_coarse, room_trims = read_cycles(room_raw, room_rises, room_period, vdd)
    room_td = tree_td(room_raw, room_rises, vdd)
    figures, rooms = {}, []
    results = [search(coarse_settings, trims, counts, start) for start in resets]
    for cycle, (end, (coarse, trim, centre_code, trials, found, kept)) in enumerate(zip(("short", "long"), results), start=1):
        if (room_coarse[cycle], room_trims[cycle]) != END_SETTING[end]:
            raise measure.MeasureError(f"the {end} room cycle ran at coarse {room_coarse[cycle]} trim {room_trims[cycle]}, not at {END_SETTING[end]}")
        rooms.append(room_ps(end, td[kept] * 1e12, room_td[cycle] * 1e12))
        figures |= {f"coarse_{end}": coarse, f"trim_{end}": trim, f"centre_code_{end}": centre_code,
                    f"centre_td_{end}_ps": float(td[kept] * 1e12), f"lead_room_{end}_ps": float(rooms[-1]),
                    f"trials_{end}": list(zip(trials, found))}
    figures["lead_failures"] = sum(measure.search_failed(trim, centre_code) for _, trim, centre_code, *_ in results)
    figures["lead_room_ps"] = float(min(rooms))
    return figures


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


def nominal_header(header, folder):
    """The corner's header with the kit's mismatch sections replaced by their nominal ones, as header_nominal.spice."""
    text = pathlib.Path(header).read_text()
    nominal, count = MISMATCH_SECTION.subn(r"\1", text)
    if not count:
        raise measure.MeasureError(f"{header} holds no mismatch section, so the failed operating point has no nominal circuit to start from")
    path = pathlib.Path(folder) / "header_nominal.spice"
    path.write_text(nominal)
    return path


def operating_point_deck(text, header, nominal):
    """The same circuit on the nominal header, solving only its operating point into op.raw."""
    include = f".include {header}\n"
    if text.count(include) != 1:
        raise measure.MeasureError(f"the deck does not include {header} once, so its mismatch cannot be taken off")
    text = text.replace(include, f".include {nominal}\n")
    start, stop = text.index(".control"), text.index(".endc")
    control = ".control\nset num_threads=1\nop\nset filetype=binary\nwrite op.raw all\nquit\n"
    return text[:start] + control + text[stop:]


def nodesets(raw):
    """.nodeset lines for the analog top's nodes and the q pins at a solved operating point.

    Nodes inside a device model and the bridge outputs are left to the solver.
    """
    names = [name for name in raw if name.startswith(("v(xtop.", "v(q")) and "#" not in name]
    if not names:
        raise measure.MeasureError("the operating point holds no node of the analog top")
    return ".nodeset\n" + "\n".join(f"+ {name}={float(raw[name][0]):.6g}" for name in names) + "\n"


def with_nodesets(text, lines):
    """The deck with .nodeset lines ahead of its control block; the transient still starts at its own operating point."""
    start = text.index(".control")
    return text[:start] + "* operating point started from the nominal circuit's\n" + lines + text[start:]


def run_deck(folder, name, text, deadline):
    """Write and run one deck within the bench's time, and return its log."""
    (folder / f"{name}.sp").write_text(text)
    print(f"running ngspice on {name}.sp", file=sys.stderr, flush=True)
    log = cosim.run_ngspice(folder / f"{name}.sp", folder, timeout=max(60, deadline - time.monotonic()))
    (folder / f"{name}.log").write_text(log)
    return log


def simulate(folder, name, text, header, deadline):
    """Write and run one deck within the bench's time, and return its waveforms.

    At ss, 1.08 V, -40 C, KLU's Newton iterations on the operating point of the whole circuit
    diverged in every stepping method for some mismatch draws (ss_cold sample 2 at the longest
    lead in the CI run of a51143c), and Sparse's gmin stepping on the same circuit ran for over 40 minutes.
    The same circuit without mismatch solved in seconds. When the operating point fails, the
    nominal circuit's operating point is solved alone, and the deck runs again as {name}_ns with
    those node voltages as .nodeset, from which its own operating point is found. The failed log
    stays beside it.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run_deck(folder, name, text, deadline)
    if OPERATING_POINT_FAILED.search(log):
        print(f"{name}: the operating point failed; starting it from the nominal circuit's", file=sys.stderr, flush=True)
        nominal = nominal_header(header, folder)
        cosim.check_cosim_log(run_deck(folder, f"{name}_op", operating_point_deck(text, header, nominal), deadline), transient=False)
        lines = nodesets(rawfile.read(pathlib.Path(folder) / "op.raw"))
        log = run_deck(folder, f"{name}_ns", with_nodesets(text, lines), deadline)
        if OPERATING_POINT_FAILED.search(log):
            raise measure.MeasureError(f"{name}: the operating point failed also from the nominal circuit's node voltages")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cosim.check_cosim_log(log)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}: ngspice CPU time {used:.0f} s", file=sys.stderr, flush=True)
    return rawfile.read(pathlib.Path(folder) / f"{name}.raw")


def report(figures):
    """Print the search trials and the sweep as progress lines, and return the rest."""
    for key in [key for key in figures if key.startswith("trials")]:
        for cycle, ((coarse, trim), count) in enumerate(figures.pop(key)):
            print(f"{key} cycle {cycle}: coarse {coarse} trim {trim} count {count}", file=sys.stderr)
    for skew, td, td_buffer, code in figures.pop("sweep", []):
        print(f"sweep skew {skew:+.2f} ps: td {td:+.2f} ps at the tree leaves, {td_buffer:+.2f} ps at the leaf-buffer outputs, code {code}", file=sys.stderr)
    return figures


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "transfer"
    if mode not in ("transfer", "lead"):
        raise SystemExit(f"unknown mode {mode}: transfer or lead")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    clocks = clock_params()
    deadline = time.monotonic() + NGSPICE_MINUTES * 60
    if not LOGIC.exists():
        raise SystemExit("build/rtl/hopjit_logic.vvp is missing: run make rtl")

    # copy the logic beside the deck
    # ngspice lowercases the d_cosim path, so an absolute path with a capital in it loads nothing.
    shutil.copy(LOGIC, folder / LOGIC.name)
    corner = os.environ.get("SIGNOFF_CORNER")
    print(f"{mode}: corner {corner} seed {os.environ.get('SIGNOFF_SEED')} vdd {vdd}", file=sys.stderr)

    if mode == "lead":
        raw = simulate(folder, "lead", deck(clocks, vdd, header, netlist, "lead"), header, deadline)
        room_raw = simulate(folder, "room", deck(clocks, vdd, header, netlist, "room"), header, deadline)
        for name, value in report(analyse_lead(raw, room_raw, clocks, vdd)).items():
            print(f"{name} = {value}")
        return

    # search at this sample's end of the lead window, then stop if it ran out of reach
    try:
        end = lead_end(comparators.sample_seed())
    except comparators.ComparatorError as error:
        raise SystemExit(f"transfer bench: {error}") from None
    lead_ps = end_lead_ps(clocks, end)
    print(f"search: {end} end of the lead window, clk_in {lead_ps:.0f} ps ahead of clk_ref", file=sys.stderr)
    search_deck = deck(clocks, vdd, header, netlist, "search", lead_ps=lead_ps)
    searched = analyse_search(simulate(folder, "search", search_deck, header, deadline), clocks, vdd)
    report({"trials": searched.pop("trials")})
    if measure.search_failed(searched["trim"], searched["centre_code"]):
        for name in ("coarse", "trim", "centre_code", "centre_td_ps"):
            print(f"{name} = {searched[name]}")
        print("search_failures = 1")
        raise SystemExit(f"trim search ended on coarse {searched['coarse']} trim {searched['trim']} with code {searched['centre_code']}:"
                         " the delay buffer cannot centre the code")

    # sweep around the td that the search left, with the setting held, then one cycle at the end of the range
    coarse, trim, skews = sweep_plan(searched)
    print(f"sweep: coarse {coarse} trim {trim} held, td {searched['centre_td_ps']:+.2f} ps at zero pin skew,"
          f" pin skew {skews[0]:+.2f} to {skews[-1]:+.2f} ps in {len(skews)} steps", file=sys.stderr)
    sweep_deck = deck(clocks, vdd, header, netlist, "sweep", skews, coarse, trim, lead_ps=lead_ps, room=end)
    swept = analyse_sweep(simulate(folder, "sweep", sweep_deck, header, deadline), clocks, vdd, skews, coarse, trim, room=end)
    report({"sweep": swept.pop("sweep")})
    gain = swept.pop("gain")
    room_td = swept.pop("room_td_ps")
    print(f"room: coarse {END_SETTING[end][0]} trim {END_SETTING[end][1]} reads td {room_td:+.2f} ps at zero pin skew", file=sys.stderr)
    figures = combine(searched, swept)
    figures |= {"lead_ps": lead_ps, "lead_room_ps": room_ps(end, searched["centre_td_ps"], room_td), "skew_gain": gain, "search_failures": 0}
    judged = figures.pop("judged")
    if corner == AGREEMENT_CORNER:
        try:
            figures |= compare_with_model(folder, judged, corner)
        except (comparators.ComparatorError, ValueError) as error:
            raise SystemExit(f"transfer bench failed on the agreement figure: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"transfer: CPU time {used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
