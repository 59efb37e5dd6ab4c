#!/usr/bin/env python3
"""Population counter flow"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "hopjit_popcount"
PLATFORM = "ihp-sg13g2"
TOOLS = ["make", "yosys", "openroad", "klayout", "sta"]
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 20
TIMING_MINUTES = 5

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack\s+\((MET|VIOLATED)\)\s*$")
CLOCK = re.compile(r"^create_clock\b.*\s-period\s+(\S+)")
DERATE = re.compile(r"^set_timing_derate\b(.*)\s(\S+)$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")


class FlowError(RuntimeError):
    pass


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None


def worst_slack(report):
    """Smallest slack of every path in an OpenSTA report_checks text."""
    slacks = []
    for line in report.splitlines():
        if "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"unreadable slack line: {line.strip()!r}")
            slacks.append(number(match.group(1), "slack"))
    if not slacks:
        raise FlowError("the timing report holds no path")
    return min(slacks)


def clock_period(sdc, clock="clk_cnt"):
    """Period of one clock in a written SDC."""
    periods = []
    for line in sdc.splitlines():
        match = CLOCK.match(line.strip())
        if match and f"-name {clock}" in line:
            periods.append(number(match.group(1), "clock period"))
    if len(periods) != 1:
        raise FlowError(f"the SDC defines clock {clock} {len(periods)} times")
    return periods[0]


def derate_percent(sdc):
    """Smallest early or late derate of a written SDC, in percent."""
    early, late = [], []
    for line in sdc.splitlines():
        match = DERATE.match(line.strip())
        if not match:
            continue
        options, value = match.group(1).split(), number(match.group(2), "derate")
        if "-early" in options:
            early.append(value)
        elif "-late" in options:
            late.append(value)
        else:
            raise FlowError(f"derate with neither -early nor -late: {line.strip()!r}")
    if not early or not late:
        raise FlowError("the SDC lacks an early or a late derate")
    # Round away the binary error of 1.05 - 1
    return round(100 * min(min(1 - value for value in early), min(value - 1 for value in late)), 6)


def route_violations(log):
    """Violations that the detailed router reported last."""
    if "Complete detail routing" not in log:
        raise FlowError("the routing log does not show a finished detailed route")
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    return int(counts[-1])


def unannotated_drivers(report):
    """Drivers that report_parasitic_annotation lists as wholly or partly unannotated."""
    drivers, counts, kind = [], {}, None
    for line in report.splitlines():
        match = ANNOTATION.match(line.strip())
        if match:
            kind = match.group(2)
            if kind in counts:
                raise FlowError(f"the annotation report gives {kind} drivers twice")
            counts[kind] = int(match.group(1))
            listed = len(drivers)
        elif line.strip():
            if kind is None:
                raise FlowError(f"unreadable annotation line: {line.strip()!r}")
            drivers.append(line.strip())
            if len(drivers) - listed > counts[kind]:
                raise FlowError(f"the annotation report lists more {kind} drivers than it counts")
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise FlowError("the annotation report lacks a driver count")
    if len(drivers) != sum(counts.values()):
        raise FlowError("the annotation report lists fewer drivers than it counts")
    return drivers


def run(command, log, minutes, **options):
    print("running " + " ".join(str(part) for part in command), flush=True)
    try:
        with open(log, "w") as handle:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=60 * minutes, **options)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} did not finish within {minutes} min, see {log}") from None
    if done.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-20:])
        print(tail, end="")
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")

    # Start from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run the stock flow to the final database
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         "NUM_CORES=1", "finish"], work / "flow.log", FLOW_MINUTES)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    return Path(flow_home), results, logs


def time_corner(flow_home, results, work, corner):
    reports = work / f"timing_{corner}"
    reports.mkdir()
    environment = dict(os.environ,
                       COUNTER_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
                       COUNTER_NETLIST=str(results / "6_final.v"),
                       COUNTER_SPEF=str(results / "6_final.spef"),
                       COUNTER_SDC=str(FLOW / "constraint.sdc"),
                       COUNTER_REPORTS=str(reports))
    for name in ("COUNTER_LIBERTY", "COUNTER_NETLIST", "COUNTER_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"missing {environment[name]}")
    run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
        reports / "sta.log", TIMING_MINUTES, env=environment)

    # Refuse missing parasitics and unconstrained paths
    unconnected = set(read(reports / "unconnected.rpt").split())
    unannotated = [driver for driver in unannotated_drivers(read(reports / "parasitics.rpt"))
                   if driver not in unconnected]
    if unannotated:
        raise FlowError(f"{len(unannotated)} drivers lack parasitics at the {corner} corner,"
                        f" {unannotated[0]} first")
    warnings = read(reports / "check_setup.rpt").strip()
    if warnings:
        raise FlowError(f"check_setup at the {corner} corner: {warnings.splitlines()[0]}")

    applied = read(reports / "applied.sdc")
    return {
        "period_ns": clock_period(applied),
        "derate_percent": derate_percent(applied),
        "setup": worst_slack(read(reports / "setup.rpt")),
        "hold": worst_slack(read(reports / "hold.rpt")),
    }


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on PATH: {' '.join(missing)}")

    flow_home, results, logs = run_flow(work)
    violations = route_violations(read(logs / "5_2_route.log"))

    # Time each corner in its own session
    timing = {}
    for corner in LIBERTY:
        print(f"timing the routed counter at the {corner} corner", flush=True)
        timing[corner] = time_corner(flow_home, results, work, corner)
    if timing["slow"]["period_ns"] != timing["fast"]["period_ns"]:
        raise FlowError("the corners were timed with different periods")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and timing CPU time: {used.ru_utime + used.ru_stime:.1f} s")

    figures = {
        "period_ns": timing["slow"]["period_ns"],
        "derate_percent": min(timing[corner]["derate_percent"] for corner in LIBERTY),
        "setup_slack_slow_ns": timing["slow"]["setup"],
        "hold_slack_slow_ns": timing["slow"]["hold"],
        "setup_slack_fast_ns": timing["fast"]["setup"],
        "hold_slack_fast_ns": timing["fast"]["hold"],
        "route_violations": violations,
    }
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
