"""hopjit 40-sample comparator run"""

import math
import os
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
STEP_DECK = ROOT / "tb" / "step.sp"
COUNT = 40

# One step run takes 2 to 5 s, so a run still going after this has hung.
RUN_SECONDS = 300

SEED_LINE = re.compile(r"(?im)^(\.options?\b.*?\bseed\s*=\s*)(\d+)")
OPTION_LINE = re.compile(r"(?i)^\.options?\b")
OFFSET_LINE = re.compile(r"(?m)^offset_ps\s*=\s*(\S*)\s*$")
FAILURES = [
    re.compile(r"(?i)^\s*(error|fatal)\b"),
    re.compile(r"(?i)simulation\(s\) aborted|timestep too small|interrupted due to error"),
    re.compile(r"(?i)unable to open input file|no such command|^undefined parameter|too (few|many) parameters for subcircuit"),
    re.compile(r"(?i)^\s*\.?meas(ure)?\s.*failed!"),
]


class ComparatorError(RuntimeError):
    pass


def setting(name, environment=os.environ):
    """A variable that signoff sets for a command bench."""
    if not environment.get(name):
        raise ComparatorError(f"{name} is not set: run the bench through signoff")
    return environment[name]


def sample_seed(environment=os.environ):
    """The row's sample seed, 1 or more."""
    text = environment.get("SIGNOFF_SEED", "")
    if not text.strip().isdigit() or int(text) < 1:
        raise ComparatorError(f"SIGNOFF_SEED is {text!r}, not a sample seed: the bench must run on a row with samples")
    return int(text)


def seeds(sample, count=COUNT):
    """Mismatch seeds of one sample's comparator run; the samples of a row draw disjoint sets."""
    if sample < 1:
        raise ComparatorError(f"sample seed {sample} is not 1 or more")
    return [1000 * sample + index for index in range(1, count + 1)]


def seeded_header(text, seed):
    """The header with the seed of its one seed line changed.

    ngspice honours only the first .option seed of a deck, so the line is rewritten in place
    and never followed by a second one.
    """
    found = SEED_LINE.findall(text)
    if len(found) != 1:
        raise ComparatorError(f"the header holds {len(found)} seed lines, one expected")
    return SEED_LINE.sub(lambda match: f"{match.group(1)}{seed}", text)


def without_klu(text):
    """The header with klu dropped from its option lines, because KLU breaks .noise."""
    lines = []
    for line in text.splitlines():
        if OPTION_LINE.match(line):
            words = [word for word in line.split() if word.lower() != "klu"]
            if len(words) == 1:
                continue
            line = " ".join(words)
        lines.append(line)
    result = "\n".join(lines) + "\n"
    if re.search(r"(?i)\bklu\b", result):
        raise ComparatorError("klu is still set outside an option line of the header")
    return result


def step_body(root=ROOT):
    """tb/step.sp without its title line, with $ROOT filled in."""
    text = STEP_DECK.read_text()
    body = text.split("\n", 1)[1].replace("$ROOT", str(root))
    if SEED_LINE.search(body):
        raise ComparatorError("tb/step.sp sets a seed of its own, which would override the header's")
    if not re.search(r"(?m)^offset_ps|echo \"offset_ps = ", body):
        raise ComparatorError("tb/step.sp no longer prints offset_ps")
    return body


def deck(header, netlist, body, seed):
    """A step deck for one mismatch seed: title, header copy, netlist, then the step bench's body."""
    header = seeded_header(header, seed).rstrip("\n")
    return f"hopjit comparator offset, seed {seed}\n{header}\n.include {netlist}\n{body}"


def check_log(text, name):
    """Raise ComparatorError on any line that voids an ngspice run."""
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in FAILURES):
            raise ComparatorError(f"{name}: ngspice reported: {line.strip()[:200]}")


def read_offset(text, name):
    """The one offset_ps figure of a step log, in ps."""
    found = OFFSET_LINE.findall(text)
    if len(found) != 1:
        raise ComparatorError(f"{name}: {len(found)} lines 'offset_ps = number', one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise ComparatorError(f"{name}: offset_ps reads {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise ComparatorError(f"{name}: offset_ps reads {found[0]!r}")
    return value


def check_distinct(seed_list, offsets):
    """Fail when two seeds gave the same offset, which means the seed did not reach the mismatch models."""
    first = {}
    for seed, offset in zip(seed_list, offsets):
        if offset in first:
            raise ComparatorError(f"seeds {first[offset]} and {seed} both gave an offset of {offset} ps: the seed did not change the draw")
        first[offset] = seed


def spread(offsets):
    """Mean and sample standard deviation, the statistic of the Step row's sigma."""
    if len(offsets) < 2:
        raise ComparatorError("a spread needs two or more offsets")
    return statistics.fmean(offsets), statistics.stdev(offsets)


def run_ngspice(path, folder, timeout=RUN_SECONDS):
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ComparatorError(f"{path.name}: ngspice did not finish within {timeout} s") from None
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    if done.returncode != 0:
        tail = " | ".join(line.strip() for line in text.splitlines()[-3:])
        raise ComparatorError(f"{path.name}: ngspice exited with {done.returncode}: {tail}")
    check_log(text, path.name)
    return text


def run(folder, header_path, netlist_path, sample, count=COUNT, progress=sys.stderr):
    """Offsets of count seeded step runs, one ngspice process after the other."""
    folder = pathlib.Path(folder)
    header = pathlib.Path(header_path).read_text()
    body = step_body()
    seed_list = seeds(sample, count)
    offsets = []
    for index, seed in enumerate(seed_list, 1):
        path = folder / f"comparator_{index:02d}.sp"
        path.write_text(deck(header, netlist_path, body, seed))
        offset = read_offset(run_ngspice(path, folder), path.name)
        print(f"comparator run {index} of {count}, seed {seed}: offset {offset:+.3f} ps", file=progress, flush=True)
        offsets.append(offset)
    check_distinct(seed_list, offsets)
    return seed_list, offsets


def measure(folder, header_path, netlist_path, sample, title, count=COUNT, progress=sys.stderr):
    """Run the comparators, write their offsets with the model's writer and return the file read back."""
    from hopjit.model import tdc

    seed_list, offsets = run(folder, header_path, netlist_path, sample, count, progress)
    path = pathlib.Path(folder) / "comparator_offsets.txt"
    tdc.write_offsets(path, seed_list, offsets, title)
    read_seeds, read_offsets = tdc.read_offsets(path, count=count)
    if list(read_seeds) != seed_list or len(read_offsets) != count:
        raise ComparatorError(f"{path.name} reads back other seeds or another count than were written")
    return list(read_seeds), [float(offset) for offset in read_offsets]


def agreement_pct(model_span, transistor_span):
    """Distance of the model's td span from the transistors', in percent of the transistors'."""
    if not (math.isfinite(model_span) and math.isfinite(transistor_span)) or transistor_span <= 0 or model_span <= 0:
        raise ComparatorError(f"spans of {model_span} ps (model) and {transistor_span} ps (transistors) can't be compared")
    return 100 * abs(model_span - transistor_span) / transistor_span
