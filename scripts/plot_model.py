#!/usr/bin/env python3
"""hopjit model plots"""
# Draws the comparator offsets, the spectra before and after correction and the gain of both
# scenarios against samples from the model bench's run folders of a signoff run.
# scripts/convergence.py draws the plot of the fixed step against the gear start.

import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import plotting  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
NOISE_LABEL = "comparator noise estimated from .noise"


def load(runs):
    """model.npz of every corner and sample, in a fixed order."""
    found = {}
    for corner in CORNERS:
        for path in sorted(runs.glob(f"{corner}_sample_*/model.npz")):
            with np.load(path) as data:
                found[path.parent.name] = {key: data[key] for key in data.files}
    if not found:
        raise SystemExit(f"no model.npz under {runs}")
    return found


def plot_offsets(results, output):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    bins = np.arange(-30, 31, 2.5)
    for name, data in results.items():
        if name.endswith("_sample_1"):
            offsets = data["comparator_offsets_ps"]
            label = f"{name.replace('_sample_1', '')}: sigma {np.std(offsets, ddof=1):.2f} ps"
            axes.hist(offsets, bins=bins, histtype="step", linewidth=1.4, label=label)

    # label the axes
    axes.set_xlabel("time offset of one loaded comparator (ps)")
    axes.set_ylabel("samples of 40")
    axes.set_title("extracted comparator and leaf buffers, sample 1 of each corner", fontsize=8)
    plotting.finish(figure, axes, output)


def plot_spectra(results, name, output):
    if name not in results:
        raise SystemExit(f"no model run named {name}")
    data = results[name]
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    axes.plot(data["frequency"], data["spectrum_before_db"], linewidth=0.4, color="tab:red", label="before correction")
    axes.plot(data["frequency"], data["spectrum_after_db"], linewidth=0.4, color="tab:blue", label="after correction")

    # label the axes
    axes.set_xlabel("fi / fs")
    axes.set_ylabel("dBFS per bin")
    axes.set_xlim(0, 0.5)
    axes.set_title(f"model, {name.replace('_sample_', ' sample ')}, {NOISE_LABEL}", fontsize=8)
    plotting.finish(figure, axes, output)


def plot_scenarios(results, output):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    colours = dict(zip(CORNERS, ("tab:blue", "tab:red", "tab:green")))
    for name, data in results.items():
        if "jittery_gain_samples" not in data:
            raise SystemExit(f"{name}: model.npz holds no scenario 2 gains")
        corner = name.split("_sample_")[0]
        style = "-" if name.endswith("_sample_1") else ":"
        label = name.replace("_sample_", " sample ")
        axes.plot(data["gain_samples"] / 2**20, data["gain_db"], style, marker="o", markersize=3,
                  color=colours[corner], label=f"{label}, clean clock")
        axes.plot(data["jittery_gain_samples"] / 2**20, data["jittery_gains_db"], style, marker="s", markersize=3,
                  color=colours[corner], alpha=0.6, label=f"{label}, jittery clock")

    # label the axes
    axes.set_xscale("log", base=2)
    axes.set_xticks([2, 4, 8], ["2 M", "4 M", "8 M"])
    axes.set_xlabel("samples since the table was cleared (M = 2^20)")
    axes.set_ylabel("SNR gain (dB)")
    axes.set_title(f"model, scenarios 1 and 2 of each run, {NOISE_LABEL}", fontsize=8)
    plotting.finish(figure, axes, output)


def main():
    runs = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hopjit/spec/model")
    folder = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
    results = load(runs)
    print(f"read {', '.join(results)}")
    plot_offsets(results, folder / "offsets.png")
    plot_spectra(results, "tt_sample_1", folder / "spectra.png")
    plot_scenarios(results, folder / "scenarios.png")


if __name__ == "__main__":
    main()
