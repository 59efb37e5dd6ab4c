#!/usr/bin/env python3
"""hopjit model convergence"""
# Generates doc/convergence.rst and doc/convergence.png: the fixed step from zeros and the gear
# start, side by side on one long record of the model at each corner's offsets.

import argparse
import pathlib
import resource
import subprocess
import sys
import time

import matplotlib
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import plotting  # noqa: E402

from hopjit import model  # noqa: E402

# Offset mean and sigma of the model bench's sample 1 and its noise estimate, CI run of 6d859a7
CORNERS = {
    "tt": (0.27, 5.41, 0.703),
    "ss_cold": (0.94, 8.14, 0.845),
}
SAMPLES = 2**27
SEED = 1

# Within this of each other at the end of the record, the two updates have reached the same gain
AGREEMENT_DB = 0.2

# Windows of 2^20 samples end at 1, 1.5, 2, 3, 4, 6 ... M samples
MILLION = 2**20
UPDATES = {"fixed": "fixed step 2^-13 from zeros", "gear": "gear start"}


def checkpoints(samples):
    found, size = [], MILLION
    while size <= samples:
        found.append(size)
        if size * 3 // 2 <= samples and size >= 2 * MILLION:
            found.append(size * 3 // 2)
        size *= 2
    return sorted(set(found) | {samples})


def commit():
    """Short commit of the worktree, marked when files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return head + (" with uncommitted changes" if changed.strip() else "")


def run_corner(name, mean, sigma, noise, samples, seed):
    """Gains of both updates at every checkpoint, the ceiling and the CPU time."""
    print(f"{name}: offsets mean {mean} ps sigma {sigma} ps, noise {noise} ps, {samples // MILLION} M samples, seed {seed}", flush=True)
    start = time.process_time()
    offsets = model.chain.draw(mean, sigma, noise, seed, samples, checkpoints(samples))
    results = model.compare(offsets - offsets.mean(), noise, seed, samples, checkpoints(samples))
    seconds = time.process_time() - start
    for update, result in results.items():
        steps = ", ".join(f"{samples // MILLION} M {gain:.2f}" for samples, gain in result.gains_db)
        print(f"  {UPDATES[update]}: {steps} dB", flush=True)
    ceiling = results["gear"].ceiling_db
    print(f"  ceiling {ceiling:.2f} dB, {seconds:.0f} CPU s", flush=True)
    return {"mean": mean, "sigma": sigma, "noise": noise, "results": results, "ceiling": ceiling, "seconds": seconds}


def gain_at(result, samples):
    return dict(result.gains_db)[samples]


def table(runs, samples, command, made_by):
    """The reStructuredText page."""
    shown = [size for size in checkpoints(samples) if size in (2 * MILLION, 8 * MILLION, 32 * MILLION) or size == samples]
    header = ["corner", "offsets mean, sigma", "noise", "update"] + [f"{size // MILLION} M" for size in shown] + ["ceiling"]
    rows = []
    for name, run in runs.items():
        for update, result in run["results"].items():
            rows.append([name, f"{run['mean']:.2f}, {run['sigma']:.2f} ps", f"{run['noise']:.3f} ps", UPDATES[update]]
                        + [f"{gain_at(result, size):.2f} dB" for size in shown] + [f"{run['ceiling']:.2f} dB"])
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)

    title = "Convergence of the jitter mapping table"
    text = [
        title,
        "=" * len(title),
        "",
        "These figures come from the Python model, not from a circuit simulation. Each corner's 63 offsets are drawn",
        "with seed 1 from the offset mean and sigma of the model bench's sample 1, and the comparator noise is that",
        "sample's estimate from .noise. The fixed step of 2^-13 from a table of zeros and the gear start are",
        "calibrated side by side on one record, so they see the same samples, and the SNR gain is measured on",
        "the 2^20 samples that end at each count. The ceiling is the gain of a table of the conditional mean",
        "of td for each code over the whole record, with the conversion gain of the calibrated table, on the",
        "record's last window.",
        "",
        *lines,
        "",
    ]
    for name, run in runs.items():
        fixed, gear = (run["results"][update].snr_gain_db for update in ("fixed", "gear"))
        text.append(f"At {name} the two updates end {abs(fixed - gear):.2f} dB apart after {samples // MILLION} M samples, "
                    f"and the model took {run['seconds']:.0f} CPU s for both.")
    text += [
        "",
        f"The figures were made by ``{command}`` on commit {made_by}.",
        "",
    ]
    return "\n".join(text)


def plot(runs, samples, output):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for (name, run), colour in zip(runs.items(), ("tab:blue", "tab:red", "tab:green", "tab:purple")):
        for update, style in (("fixed", ":"), ("gear", "-")):
            result = run["results"][update]
            sizes = np.array([size for size, _ in result.gains_db]) / MILLION
            axes.plot(sizes, [gain for _, gain in result.gains_db], style, color=colour, marker=".", label=f"{name}, {UPDATES[update]}")
        axes.axhline(run["ceiling"], color=colour, linewidth=0.8, alpha=0.5)

    # mark the limits
    axes.axhline(10, color="0.3", linestyle="--", linewidth=1)
    axes.axhline(16, color="0.6", linestyle="--", linewidth=1)
    axes.set_xscale("log", base=2)
    axes.set_xlabel("samples since the table was cleared (M = 2^20)")
    axes.set_ylabel("SNR gain (dB)")
    axes.set_title("model, thin lines: ceiling of a table of conditional means", fontsize=8)
    plotting.finish(figure, axes, output)


def main():
    parser = argparse.ArgumentParser(description="fixed step against gear start on one long model record")
    parser.add_argument("--mean", type=float, help="offset mean in ps (with --sigma and --noise, one corner named --name)")
    parser.add_argument("--sigma", type=float, help="offset sigma in ps")
    parser.add_argument("--noise", type=float, help="comparator noise in ps rms")
    parser.add_argument("--name", default="given", help="name of the corner given by --mean, --sigma and --noise")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    # pick the corners
    given = (arguments.mean, arguments.sigma, arguments.noise)
    if all(value is None for value in given):
        corners = CORNERS
    elif any(value is None for value in given):
        raise SystemExit("give --mean, --sigma and --noise together")
    else:
        corners = {arguments.name: given}
    made_by = commit()
    command = " ".join(["python3 scripts/convergence.py", *sys.argv[1:]])

    # run both updates at each corner
    runs = {name: run_corner(name, *figures, arguments.samples, arguments.seed) for name, figures in corners.items()}
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "convergence.rst").write_text(table(runs, arguments.samples, command, made_by))
    print(f"wrote {arguments.out / 'convergence.rst'}")
    plot(runs, arguments.samples, arguments.out / "convergence.png")
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 2**20
    print(f"convergence took {time.process_time():.0f} CPU s, peak memory {peak:.2f} GB")

    # fail when the two updates end apart
    apart = {name: abs(run["results"]["fixed"].snr_gain_db - run["results"]["gear"].snr_gain_db) for name, run in runs.items()}
    missed = [f"{name} ({difference:.2f} dB)" for name, difference in apart.items() if difference > AGREEMENT_DB]
    if missed:
        raise SystemExit(f"the fixed step and the gear start end more than {AGREEMENT_DB} dB apart at {', '.join(missed)}")


if __name__ == "__main__":
    main()
