#!/usr/bin/env python3
"""hopjit step-control pairs of the transfer decks"""

import argparse
import os
import pathlib
import re
import resource
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hopjit import measure, rawfile  # noqa: E402
from tb import cosim, transfer  # noqa: E402

# Step controls tried against the reference, each as its option line, its largest step and its XSPICE trtol
CONTROLS = {
    "reference": ("method=gear reltol=3e-5 trtol=1", "50p", None),
    "trtol7": ("method=gear reltol=1e-4 trtol=7", "200p", 7),
    "trap": ("method=trap reltol=1e-4 trtol=1", "200p", None),
}
OPTION_LINE = re.compile(r"(?m)^\.option method=\S+ reltol=\S+ trtol=\S+$")
TRAN_LINE = re.compile(r"(?m)^(tran \S+ \S+ 0) \S+$")
SEED_LINE = re.compile(r"(?im)^\.options?\b.*?\bseed\s*=\s*(\d+)")
STATS = re.compile(r"(?m)^(Accepted timepoints|Rejected timepoints|Transient iterations|Transient load time)\s*=\s*(\S+)")

# Figures that must be equal, and those that must agree within a tenth of the 3 ps step. The centre code
# is printed but not judged, because a comparator whose offset lies within a small part of a picosecond
# of td can decide either way, as a level crossing of the sweep can.
EQUAL = ("coarse", "trim", "code_span", "code_decreases")
SHOWN = ("centre_code",)
CLOSE = ("centre_td_ps", "fit_mean_ps", "fit_sigma_ps", "td_step_max_ps", "room_td_ps")
TOLERANCE_PS = 0.3


def with_control(text, control):
    """A bench deck with its step control replaced by one of CONTROLS."""
    options, largest, xtrtol = CONTROLS[control]
    if len(OPTION_LINE.findall(text)) != 1 or len(TRAN_LINE.findall(text)) != 1:
        raise SystemExit("the deck holds no single step-control option line and tran line to replace")
    text = OPTION_LINE.sub(f".option {options}", text)
    text = TRAN_LINE.sub(lambda match: f"{match.group(1)} {largest}", text)
    if xtrtol is not None:
        text = text.replace("set num_threads=1", f"set num_threads=1\nset xtrtol={xtrtol}", 1)
    return text


def bench_deck(run, name):
    """The deck that the bench ran: the one started from the nominal circuit's node voltages where its operating point failed."""
    for deck in (run / f"{name}_ns.sp", run / f"{name}.sp"):
        if deck.exists():
            return deck
    raise SystemExit(f"{run} holds no {name}.sp")


def run_control(run, control, names):
    """Run the bench's decks of one run folder with another step control, in a folder of their own."""
    folder = run / f"pair_{control}"
    folder.mkdir(exist_ok=True)
    shutil.copy(run / transfer.LOGIC.name, folder / transfer.LOGIC.name)

    # load the kit's OSDI models as signoff does, from the .spiceinit beside its netlists
    init = run.parents[2] / "spice"
    if not (init / ".spiceinit").exists():
        raise SystemExit(f"{init} holds no .spiceinit: name a run folder that signoff wrote")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    for name in names:
        deck = bench_deck(run, name)
        (folder / deck.name).write_text(with_control(deck.read_text(), control))
        print(f"{run.name} {control}: running {deck.name}", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = cosim.run_ngspice(folder / deck.name, folder, timeout=4 * 3600)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        (folder / f"{deck.stem}.log").write_text(log)
        cosim.check_cosim_log(log)
        used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        stats = ", ".join(f"{key.lower()} {value}" for key, value in STATS.findall(log))
        print(f"{run.name} {control}: {deck.name} took {used:.0f} s of CPU ({stats})", flush=True)


def figures(run, folder):
    """Search and sweep figures of the decks in folder, read as the bench reads them."""
    clocks = transfer.clock_params()
    header = (run / "header.spice").read_text()
    found = SEED_LINE.findall(header)
    if len(found) != 1:
        raise SystemExit(f"{run}/header.spice holds {len(found)} seed lines, one expected")
    end = transfer.lead_end(int(found[0]))
    vdd = float(re.search(r"(?m)^vdda vdda 0 (\S+)$", (run / "search.sp").read_text()).group(1))
    result = {}
    for name in ("search", "sweep"):
        if not (folder / f"{name}.raw").exists():
            continue
        raw = rawfile.read(folder / f"{name}.raw")
        if name == "search":
            searched = transfer.analyse_search(raw, clocks, vdd)
            result |= {key: searched[key] for key in ("coarse", "trim", "centre_code", "centre_td_ps")}
            plan = transfer.sweep_plan(searched)
        else:
            coarse, trim, skews = transfer.sweep_plan(transfer.analyse_search(rawfile.read(run / "search.raw"), clocks, vdd))
            swept = transfer.analyse_sweep(raw, clocks, vdd, skews, coarse, trim, room=end)
            td, codes = swept["judged"]
            mean, sigma = measure.normal_fit(td, codes)
            result |= {key: swept[key] for key in ("code_span", "code_decreases", "td_step_max_ps", "room_td_ps")}
            result |= {"fit_mean_ps": mean, "fit_sigma_ps": sigma}
    return result


def compare(run, controls):
    """Print each control's figures beside the reference's, and whether they hold."""
    reference = figures(run, run / "pair_reference")
    held = True
    for control in controls:
        folder = run if control == "bench" else run / f"pair_{control}"
        candidate = figures(run, folder)
        for key in EQUAL + CLOSE + SHOWN:
            if key not in reference or key not in candidate:
                continue
            difference = candidate[key] - reference[key]
            ok = difference == 0 if key in EQUAL else abs(difference) <= TOLERANCE_PS
            held &= ok or key in SHOWN
            verdict = "not judged" if key in SHOWN else "holds" if ok else "MISSES"
            print(f"{run.name} {control} {key}: {candidate[key]:.3f} against {reference[key]:.3f}, difference {difference:+.3f} {verdict}")
    return held


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="a transfer run folder that signoff wrote")
    parser.add_argument("action", choices=["run", "compare"])
    parser.add_argument("--control", action="append", choices=sorted(CONTROLS) + ["bench"], default=[],
                        help="a control of CONTROLS, or bench for the run folder's own decks (compare only)")
    parser.add_argument("--decks", default="search,sweep")
    args = parser.parse_args()
    if args.action == "run":
        if "bench" in args.control:
            raise SystemExit("the bench's own decks have run already: compare them with --control bench")
        for control in args.control:
            run_control(args.run, control, args.decks.split(","))
        return
    sys.exit(0 if compare(args.run, args.control or ["bench"]) else 1)


if __name__ == "__main__":
    main()
