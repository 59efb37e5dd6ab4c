#!/usr/bin/env python3
"""Population counter benches"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "hopjit_popcount.sv"
BENCHES = {
    "counter": ("hopjit_popcount_tb", ROOT / "tb" / "hopjit_popcount_tb.sv", ["failures", "vectors"]),
    "reset": ("hopjit_popcount_reset_tb", ROOT / "tb" / "hopjit_popcount_reset_tb.sv", ["unknown_outputs"]),
}
MINUTES = 5

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(RuntimeError):
    pass


def read_figures(text, names):
    """Each named figure, printed exactly once as a whole number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return found


def run(command, minutes=MINUTES):
    print("running " + " ".join(str(part) for part in command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} did not finish within {minutes} min") from None
    return done


def echo(text):
    # Indent the bench's own lines, so that its messages and figure lines are not read as the
    # figures of this script or as a failed run.
    for line in text.splitlines():
        print(f"  | {line}")


def run_bench(mode, folder):
    top, bench, names = BENCHES[mode]
    compiled = folder / f"{top}.vvp"

    # Compile
    done = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(compiled), str(RTL), str(bench)])
    echo(done.stdout + done.stderr)
    if done.returncode != 0 or not compiled.is_file():
        raise BenchError(f"iverilog exited with {done.returncode}")

    # Simulate
    done = run(["vvp", "-n", str(compiled)])
    echo(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}")
    return read_figures(done.stdout, names)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=sorted(BENCHES))
    arguments = parser.parse_args()

    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for name, value in run_bench(arguments.mode, folder).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"counter: {error}", file=sys.stderr)
        sys.exit(1)
