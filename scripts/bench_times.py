#!/usr/bin/env python3
"""hopjit bench times of a sign-off run"""
# Prints, for each bench of a sign-off's spec folder, how long its runs took, from the run folders'
# file times: the deck or command line that signoff wrote first, and the log that the run wrote last.
# signoff runs at most one run a core, so on an idle machine this is each run's CPU time on one core.

import pathlib
import sys

STARTS = ("run.log.cmd", "command.log.cmd")
ENDS = ("run.log", "command.log")


def run_seconds(folder):
    """Seconds from the run's command line to the last write of its log; a run without both fails."""
    starts = [folder / name for name in STARTS if (folder / name).exists()]
    ends = [folder / name for name in ENDS if (folder / name).exists()]
    if len(starts) != 1 or len(ends) != 1:
        raise SystemExit(f"{folder}: no single command line and log to time the run by")
    seconds = ends[0].stat().st_mtime - starts[0].stat().st_mtime
    if seconds < 0:
        raise SystemExit(f"{folder}: its log is older than its command line")
    return seconds


def bench_times(spec):
    """Run times of every bench under a spec folder, as {bench: {run: seconds}}."""
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = {run.name: run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()}
        if runs:
            benches[bench.name] = runs
    if not benches:
        raise SystemExit(f"{spec} holds no bench runs")
    return benches


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_times.py SPEC_FOLDER")
    total = 0.0
    for bench, runs in bench_times(pathlib.Path(sys.argv[1])).items():
        values = sorted(runs.values())
        total += sum(values)
        print(f"{bench}: {len(values)} runs, {values[0]:.0f} to {values[-1]:.0f} s a run, {sum(values) / 60:.1f} minutes in all")
    print(f"all benches: {total / 60:.1f} minutes")


if __name__ == "__main__":
    main()
