#!/usr/bin/env python3
"""hopjit transfer plot"""
# Draws code against td from the transfer bench logs of a signoff run into doc/transfer.png.

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import plotting  # noqa: E402

PLAN = re.compile(r"^sweep: coarse \d+ trim \d+ held, .* in (\d+) steps$", re.M)
SWEEP = re.compile(r"^sweep skew ([-+\d.]+) ps: td ([-+\d.]+) ps at the tree leaves, [-+\d.]+ ps at the leaf-buffer outputs, code (\d+)$", re.M)


def main():
    runs = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hopjit/spec/transfer")
    output = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "doc/transfer.png")
    logs = sorted(runs.glob("*/command.log"))
    if not logs:
        raise SystemExit(f"no transfer logs under {runs}")
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for log in logs:
        text = log.read_text()
        points = SWEEP.findall(text)
        steps = PLAN.search(text)
        if not steps or len(points) != int(steps.group(1)):
            raise SystemExit(f"{log}: {len(points)} sweep lines, {steps.group(1) if steps else 'no'} sweep steps planned")
        td = [float(value) for _, value, _ in points]
        code = [int(value) for _, _, value in points]
        axes.plot(td, code, marker=".", label=log.parent.name.replace("_sample_", " sample "))
        print(f"plotted {log.parent.name}")

    # label the axes
    axes.axvspan(-30, 30, color="0.9", zorder=0)
    axes.set_xlabel("td at the tree leaves ahead of the leaf buffers (ps)")
    axes.set_ylabel("code")
    axes.set_ylim(-2, 65)
    plotting.finish(figure, axes, output)


if __name__ == "__main__":
    main()
