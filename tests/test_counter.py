"""Population counter bench and flow report tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "flow"))

from counter import BenchError, read_figures  # noqa: E402
from run_flow import (  # noqa: E402
    FlowError, clock_period, derate_percent, route_violations, unannotated_drivers, worst_slack,
)


def path_blocks(report):
    return re.split(r"(?m)^(?=Startpoint:)", report)


# Bench figure lines

def test_figures_read():
    text = "directed patterns\nfailures = 3\nvectors = 10645\n"
    print("reading", text.splitlines())
    assert read_figures(text, ["failures", "vectors"]) == {"failures": 3, "vectors": 10645}


def test_figures_ignore_indented_echo():
    text = "  | failures = 9\nfailures = 0\nvectors = 12\n"
    assert read_figures(text, ["failures", "vectors"])["failures"] == 0


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "failures = 0\nvectors = many\n",
    "failures = 0\nvectors = -4\n",
    "failures = 0\nfailures = 1\nvectors = 4\n",
    "",
])
def test_figures_refuse_bad_output(text):
    print("reading", text.splitlines())
    with pytest.raises(BenchError):
        read_figures(text, ["failures", "vectors"])


# Timing reports

def test_setup_slack_known():
    report = (CASES / "flow_setup_slow.rpt").read_text()
    print("worst setup slack of flow_setup_slow.rpt")
    assert worst_slack(report) == pytest.approx(1.1575, abs=1e-6)


def test_hold_slack_known():
    report = (CASES / "flow_hold_fast.rpt").read_text()
    print("worst hold slack of flow_hold_fast.rpt")
    assert worst_slack(report) == pytest.approx(0.2070, abs=1e-6)


@pytest.mark.parametrize("case, worst", [("flow_setup_slow.rpt", 1.1575), ("flow_hold_fast.rpt", 0.2070)])
def test_slack_worst_in_either_order(case, worst):
    blocks = path_blocks((CASES / case).read_text())
    print(f"worst slack of {case} with its paths reversed")
    assert worst_slack("".join(reversed(blocks))) == pytest.approx(worst, abs=1e-6)


def test_slack_negative():
    report = (CASES / "flow_setup_slow.rpt").read_text()
    violated = report.replace("2.0358   slack (MET)", "-0.0421   slack (VIOLATED)")
    assert violated != report
    print("worst slack with one path violated by 42.1 ps")
    assert worst_slack(violated) == pytest.approx(-0.0421, abs=1e-6)
    assert worst_slack("".join(reversed(path_blocks(violated)))) == pytest.approx(-0.0421, abs=1e-6)


@pytest.mark.parametrize("report", [
    "",
    "No paths found.\n",
    "Startpoint: q[0]\n             n/a   slack (MET)\n",
    "Startpoint: q[0]\n             0.5   slack\n",
])
def test_slack_refuses_bad_report(report):
    print("reading", report.splitlines())
    with pytest.raises(FlowError):
        worst_slack(report)


# Applied constraints

def test_period_and_derate_known():
    sdc = (CASES / "flow_applied.sdc").read_text()
    print("period and derate of flow_applied.sdc")
    assert clock_period(sdc) == pytest.approx(10.0)
    assert derate_percent(sdc) == pytest.approx(5.0, abs=1e-9)


def test_derate_takes_the_smaller_side():
    sdc = (CASES / "flow_applied.sdc").read_text()
    early = sdc.replace("set_timing_derate -early 0.9500", "set_timing_derate -early 0.9700")
    late = sdc.replace("set_timing_derate -late 1.0500", "set_timing_derate -late 1.0200")
    assert early != sdc and late != sdc
    print("derate with a 3% early side, then with a 2% late side")
    assert derate_percent(early) == pytest.approx(3.0, abs=1e-9)
    assert derate_percent(late) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("drop", ["set_timing_derate -early", "set_timing_derate -late"])
def test_derate_refuses_one_side(drop):
    sdc = "\n".join(line for line in (CASES / "flow_applied.sdc").read_text().splitlines()
                    if not line.startswith(drop))
    print(f"derate without '{drop}'")
    with pytest.raises(FlowError):
        derate_percent(sdc)


def test_period_refuses_missing_or_garbled_clock():
    sdc = (CASES / "flow_applied.sdc").read_text()
    print("period without a clock, then with a garbled period")
    with pytest.raises(FlowError):
        clock_period(sdc.replace("create_clock", "# create_clock"))
    with pytest.raises(FlowError):
        clock_period(sdc.replace("-period 10.0000", "-period ten"))


# Routing and parasitics

def test_route_violations_last_count():
    log = (CASES / "flow_route.log").read_text()
    print("violations left in flow_route.log, then with 3 left")
    assert route_violations(log) == 0
    assert route_violations(log.replace("Number of violations = 0.", "Number of violations = 3.")) == 3


def test_route_refuses_unfinished_log():
    log = (CASES / "flow_route.log").read_text()
    print("routing log cut before the end of detailed routing, then without counts")
    with pytest.raises(FlowError):
        route_violations(log.split("[INFO DRT-0198]")[0])
    with pytest.raises(FlowError):
        route_violations("\n".join(line for line in log.splitlines() if "Number of violations" not in line))


def test_unannotated_drivers_known():
    report = (CASES / "flow_parasitics.rpt").read_text()
    print("unannotated drivers of flow_parasitics.rpt")
    drivers = unannotated_drivers(report)
    assert len(drivers) == 11
    assert "clkload10/Y" in drivers


@pytest.mark.parametrize("change", [
    ("Found 11 unannotated", "Found 12 unannotated"),
    ("Found 11 unannotated", "Found 10 unannotated"),
    ("Found 0 partially unannotated drivers.", ""),
    ("Found 11 unannotated drivers.", "Found some unannotated drivers."),
])
def test_unannotated_refuses_bad_report(change):
    report = (CASES / "flow_parasitics.rpt").read_text()
    garbled = report.replace(*change)
    assert garbled != report
    print(f"annotation report with {change[0]!r} changed")
    with pytest.raises(FlowError):
        unannotated_drivers(garbled)


# Bench on the RTL and on the planted fault

def run_counter(mode, tree, folder):
    command = [sys.executable, str(tree / "tb" / "counter.py"), mode]
    print("running", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=tree, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    return read_figures(done.stdout, {"counter": ["failures", "vectors"], "reset": ["unknown_outputs"]}[mode])


def test_counter_bench_passes(tmp_path):
    figures = run_counter("counter", ROOT, tmp_path)
    print(figures)
    assert figures["failures"] == 0
    assert figures["vectors"] >= 10000


def test_reset_bench_passes(tmp_path):
    figures = run_counter("reset", ROOT, tmp_path)
    print(figures)
    assert figures["unknown_outputs"] == 0


def test_counter_bench_catches_dropped_leaf(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = CASES / "faults" / "popcount_dropped_leaf.patch"
    print("applying", patch.name, flush=True)
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, check=True)
    figures = run_counter("counter", tree, tmp_path / "run")
    print(figures)
    assert figures["failures"] > 0
