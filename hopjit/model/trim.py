"""Trim search under jitter"""

import math
from statistics import NormalDist

import numpy as np

from . import tdc

# One fine trim step, slightly above the largest step (5.83 ps) that the trim bench measured at ff_hot
# in the CI run of cff67a7
STEP_PS = 6.0

BITS = 5
TOP = 2**BITS - 1
CENTRE_CODE = 31.5

# Cycles counted in each trial of the averaged search, which bring 4.24 ps of cycle jitter to 0.27 ps
AVERAGED = 256

# The untrimmed td puts the exact centre between these trims, inside the search's reach
REACH = (1.0, 30.0)


def expected_code(td_ps, offsets_ps, spread_ps):
    """Mean code at a static td when each decision carries spread_ps rms of jitter and noise."""
    if spread_ps <= 0:
        return float(np.sum(np.asarray(offsets_ps) < td_ps))
    unit = NormalDist()
    return sum(unit.cdf((td_ps - offset) / spread_ps) for offset in np.asarray(offsets_ps, float))


def _check_offsets(offsets_ps):
    offsets_ps = np.asarray(offsets_ps, float)
    if offsets_ps.shape != (tdc.COMPARATORS,) or not np.all(np.isfinite(offsets_ps)):
        raise ValueError(f"the trim search needs {tdc.COMPARATORS} finite offsets, not {offsets_ps.size}")
    return offsets_ps


def centre_ps(offsets_ps, spread_ps):
    """Static td at which the mean code is 31.5, by bisection."""
    offsets_ps = _check_offsets(offsets_ps)
    low = offsets_ps.min() - 10 * spread_ps - 1
    high = offsets_ps.max() + 10 * spread_ps + 1
    for _ in range(60):
        middle = (low + high) / 2
        if expected_code(middle, offsets_ps, spread_ps) < CENTRE_CODE:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def trial_codes(td_ps, offsets_ps, noise_ps, rng, cycles=1, jitter_ps=3.0, cycle=False):
    """Codes of successive cycles at a static td, each carrying the sampling jitter or, with cycle set,
    the cycle jitter eps[k] - eps[k-1]."""
    jitter = rng.normal(0.0, jitter_ps, cycles + 1)
    carried = np.diff(jitter) if cycle else jitter[1:]
    return tdc.convert(0.0, td_ps + carried, offsets_ps, noise_ps, rng)


def search(start_ps, offsets_ps, noise_ps, rng, cycles=1, jitter_ps=3.0, cycle=False, step_ps=STEP_PS):
    """The datasheet's search on trials of cycles codes each: trim and the static td it leaves.

    The td at trim t is start_ps + t step_ps. Each trial reads the mean code of its cycles, and a bit
    is kept when that code lies below 31.5, which for one cycle is the same as below 32.
    """
    if not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"a trial of {cycles} cycles reads no code")

    def code(trim):
        return float(np.mean(trial_codes(start_ps + trim * step_ps, offsets_ps, noise_ps, rng, cycles, jitter_ps, cycle)))

    # find the bits from the MSB
    trim, bit = 2 ** (BITS - 1), 2 ** (BITS - 1)
    while bit:
        if code(trim) >= CENTRE_CODE:
            trim &= ~bit
        bit >>= 1
        trim |= bit

    # keep trim or trim + 1, whichever reads closer to 31.5
    if trim < TOP:
        below, above = code(trim), code(trim + 1)
        if abs(above - CENTRE_CODE) < abs(below - CENTRE_CODE):
            trim += 1
    return trim, start_ps + trim * step_ps


def start_ps(offsets_ps, rng, step_ps=STEP_PS):
    """td at trim 0, drawn so that the exact centre lies between the trims of REACH."""
    return float(np.mean(offsets_ps)) - rng.uniform(*REACH) * step_ps


def settle(offsets_ps, noise_ps, seed, cycle=False, jitter_ps=3.0, cycles=AVERAGED):
    """Static td that an averaged search leaves from a start drawn with seed, and its error from the centre."""
    offsets_ps = _check_offsets(offsets_ps)
    rng = np.random.default_rng([seed, 3])
    start = start_ps(offsets_ps, rng)
    _, td = search(start, offsets_ps, noise_ps, rng, cycles, jitter_ps, cycle)
    carried = math.sqrt(2) * jitter_ps if cycle else jitter_ps
    return td, td - centre_ps(offsets_ps, math.hypot(carried, noise_ps))
