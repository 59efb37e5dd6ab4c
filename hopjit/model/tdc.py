"""Stochastic TDC"""

import math
import pathlib
from statistics import NormalDist

import numpy as np

COMPARATORS = 63
SPAN_CODES = (16, 47)

# Noise draws are made only for decisions within this many noise sigmas of their offset.
# Beyond it a flip has a probability under 2e-9, which the model neglects.
NOISE_REACH = 6.0


class OffsetFileError(ValueError):
    pass


def draw_offsets(mean_ps, sigma_ps, seed, count=COMPARATORS):
    """Time offsets of count comparators, ps, drawn with the given seed."""
    return np.random.default_rng(seed).normal(mean_ps, sigma_ps, count)


def convert(reference_ps, sampling_ps, offsets_ps, noise_ps=0.0, rng=None):
    """Code m of each cycle, the number of comparators whose offset lies below td (section IV)."""
    if noise_ps < 0:
        raise ValueError(f"comparator noise of {noise_ps} ps is negative")
    if noise_ps > 0 and rng is None:
        raise ValueError("comparator noise needs a random generator")

    # form the skew, sampling edge less reference edge
    td = np.atleast_1d(np.subtract(sampling_ps, reference_ps, dtype=float))
    thresholds = np.sort(np.asarray(offsets_ps, float))

    # count the comparators whose offset lies below td
    codes = np.searchsorted(thresholds, td, side="left").astype(np.int16)
    if noise_ps == 0:
        return codes

    # redraw only the decisions close enough to their offset to flip
    order = np.argsort(td, kind="stable")
    ordered = td[order]
    reach = NOISE_REACH * noise_ps
    for offset in thresholds:
        low, high = np.searchsorted(ordered, (offset - reach, offset + reach))
        if low == high:
            continue
        margin = ordered[low:high] - offset
        noise = noise_ps * rng.standard_normal(high - low, dtype=np.float32)
        flipped = (margin > noise) != (margin > 0)
        changed = order[low:high][flipped]
        codes[changed] += np.where(margin[flipped] > 0, -1, 1).astype(np.int16)
    return codes


def ideal_mapping(offsets_ps):
    """td in ps of each code 0 to count: the middle of its step, half a step beyond the outer offsets."""
    thresholds = np.sort(np.asarray(offsets_ps, float))
    if thresholds.size < 2:
        raise ValueError("an ideal mapping needs two or more offsets")
    mapping = np.empty(thresholds.size + 1)
    mapping[1:-1] = (thresholds[1:] + thresholds[:-1]) / 2
    mapping[0] = thresholds[0] - (thresholds[1] - thresholds[0]) / 2
    mapping[-1] = thresholds[-1] + (thresholds[-1] - thresholds[-2]) / 2
    return mapping


def decode(codes, mapping_ps):
    """Skew in ps of each code through a mapping table."""
    return np.asarray(mapping_ps, float)[np.asarray(codes)]


def span_ps(offsets_ps, low=SPAN_CODES[0], high=SPAN_CODES[1]):
    """td span between the steps where the code of a noiseless set first reaches low and high."""
    thresholds = np.sort(np.asarray(offsets_ps, float))
    if not 1 <= low < high <= thresholds.size:
        raise ValueError(f"codes {low} and {high} are outside a set of {thresholds.size} offsets")
    return float(thresholds[high - 1] - thresholds[low - 1])


def expected_span_ps(sigma_ps, low=SPAN_CODES[0], high=SPAN_CODES[1], count=COMPARATORS):
    """td span between codes low and high on the expected curve count * Phi(td / sigma) (eq. 31)."""
    if not sigma_ps > 0:
        raise ValueError(f"offset sigma of {sigma_ps} ps is not positive")
    if not 0 < low < high < count:
        raise ValueError(f"codes {low} and {high} are outside 1 to {count - 1}")
    unit = NormalDist()
    return sigma_ps * (unit.inv_cdf(high / count) - unit.inv_cdf(low / count))


# Offsets file of the comparator run
HEADER = "seed offset_ps"


def write_offsets(path, seeds, offsets_ps, title):
    """One offset per mismatch seed, with a title, a header and a closing count."""
    seeds, offsets_ps = list(seeds), list(offsets_ps)
    if len(seeds) != len(offsets_ps):
        raise ValueError(f"{len(seeds)} seeds for {len(offsets_ps)} offsets")
    if "\n" in title:
        raise ValueError("the title must be one line")
    if not all(math.isfinite(offset) for offset in offsets_ps):
        raise ValueError("an offset is not a finite number")
    lines = [f"# {title}", HEADER]
    lines += [f"{int(seed)} {float(offset):.6f}" for seed, offset in zip(seeds, offsets_ps)]
    lines.append(f"end {len(seeds)}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_offsets(path, count=40):
    """Seeds and offsets (ps) of a comparator run file, checked for exactly count samples."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise OffsetFileError(f"{path}: offsets file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise OffsetFileError(f"{path}: offsets file can't be read ({error})") from None

    # check the title and header lines
    if not lines:
        raise OffsetFileError(f"{path}: offsets file is empty")
    if not lines[0].startswith("#"):
        raise OffsetFileError(f"{path}: line 1 is not a title comment: '{lines[0]}'")
    if len(lines) < 2:
        raise OffsetFileError(f"{path}: truncated after the title line")
    if lines[1].split() != HEADER.split():
        raise OffsetFileError(f"{path}: line 2 is not the header '{HEADER}'")

    # read the samples up to the closing line
    seeds, offsets, closing = [], [], None
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split()
        if fields and fields[0] == "end":
            closing = (number, fields)
            break
        try:
            if len(fields) != 2:
                raise ValueError
            seed, offset = int(fields[0]), float(fields[1])
        except ValueError:
            raise OffsetFileError(f"{path}: line {number} is garbled: '{line}'") from None
        if not math.isfinite(offset):
            raise OffsetFileError(f"{path}: line {number} holds a non-finite offset: '{line}'")
        if seed in seeds:
            raise OffsetFileError(f"{path}: line {number} repeats seed {seed}")
        seeds.append(seed)
        offsets.append(offset)

    # check the closing count
    if closing is None:
        raise OffsetFileError(f"{path}: truncated after {len(seeds)} samples, no 'end' line")
    number, fields = closing
    if len(fields) != 2 or not fields[1].isdigit():
        raise OffsetFileError(f"{path}: line {number} is garbled: '{lines[number - 1]}'")
    if any(line.strip() for line in lines[number:]):
        raise OffsetFileError(f"{path}: text follows the 'end' line")
    stated = int(fields[1])
    if stated != len(seeds):
        raise OffsetFileError(f"{path}: holds {len(seeds)} samples but its end line says {stated}")
    if len(seeds) != count:
        raise OffsetFileError(f"{path}: holds {len(seeds)} samples, {count} expected")
    return np.array(seeds), np.array(offsets)
