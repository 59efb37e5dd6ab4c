"""Waveform measurements for the transfer bench"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal vectors of two or more points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    left, right = value[index], value[index + 1]
    fraction = (level - left) / (right - left)
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_in_window(time, value, level, start, stop, rising=True):
    """The one crossing inside [start, stop); anything else is an error."""
    found = crossings(time, value, level, rising)
    found = found[(found >= start) & (found < stop)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {'rising' if rising else 'falling'} crossings between {start:.4g} and {stop:.4g} s")
    return float(found[0])


def sample(time, value, at):
    """Values at the given times, linearly interpolated inside the run."""
    time, at = np.asarray(time, float), np.atleast_1d(np.asarray(at, float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a sample time lies outside the run")
    return np.interp(at, time, value)


def logic_levels(voltages, vdd, margin=0.2):
    """0 or 1 for each voltage; a voltage within margin*vdd of mid-rail is undecided and an error."""
    voltages = np.asarray(voltages, float)
    undecided = np.abs(voltages - vdd / 2) < (0.5 - margin) * vdd
    if np.any(undecided):
        raise MeasureError(f"{int(undecided.sum())} logic samples are between {margin * vdd:.3g} V and {(1 - margin) * vdd:.3g} V")
    return (voltages > vdd / 2).astype(int)


def code_span(codes):
    """Code at the last sweep step less the code at the first."""
    codes = np.asarray(codes)
    if codes.size < 2:
        raise MeasureError("a sweep needs two or more steps")
    return int(codes[-1] - codes[0])


def code_decreases(codes):
    """Steps at which the code falls."""
    return int(np.sum(np.diff(np.asarray(codes)) < 0))


def td_at_code(td, codes, target):
    """td at which the code first reaches target, linear between sweep points."""
    td, codes = np.asarray(td, float), np.asarray(codes, float)
    if td.size != codes.size or td.size < 2:
        raise MeasureError("td and codes must be equal vectors of two or more points")
    above = np.nonzero(codes >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"the sweep does not cross code {target}")
    right = above[0]
    left = right - 1
    fraction = (target - codes[left]) / (codes[right] - codes[left])
    return float(td[left] + fraction * (td[right] - td[left]))


def td_span(td, codes, low=16, high=47):
    """td between codes low and high."""
    return td_at_code(td, codes, high) - td_at_code(td, codes, low)


def search_result(trims, counts, centre=31.5):
    """The trim and count of the search's last two trials that lie closer to the centre."""
    if len(trims) != 2 or len(counts) != 2:
        raise MeasureError("the search ends on two trials")
    first, second = abs(counts[0] - centre), abs(counts[1] - centre)
    pick = 1 if second < first else 0
    return trims[pick], counts[pick]


def search_failed(trim, centre_code, centre=31.5, tolerance=8):
    """The search ran out of reach: it ended on an end code far from the centre."""
    return trim in (0, 31) and abs(centre_code - centre) > tolerance


def sweep_window(td, limit=30e-12, max_step=3e-12):
    """Indices of the sweep steps whose td lies within +-limit, after checking that the sweep covers it.

    The sweep must reach past both ends of the range, and every step from the last point
    below -limit to the first point above +limit must be at most max_step.
    """
    td = np.asarray(td, float)
    if td.size < 2:
        raise MeasureError("a sweep needs two or more steps")
    if np.any(np.diff(td) <= 0):
        raise MeasureError("td does not rise at every sweep step")
    if td[0] > -limit or td[-1] < limit:
        raise MeasureError(f"the sweep covers {td[0] * 1e12:+.2f} to {td[-1] * 1e12:+.2f} ps, short of +-{limit * 1e12:g} ps")
    first = int(np.nonzero(td >= -limit)[0][0]) - 1
    last = int(np.nonzero(td <= limit)[0][-1]) + 1
    largest = float(np.max(np.diff(td[first:last + 1])))
    if largest > max_step:
        raise MeasureError(f"a sweep step of {largest * 1e12:.2f} ps exceeds {max_step * 1e12:g} ps")
    inside = np.nonzero(np.abs(td) <= limit)[0]
    return inside, largest


def normal_fit(td, codes, count=63):
    """Mean and sigma of count times the normal distribution function fitted to code against td, by least squares."""
    td, codes = np.asarray(td, dtype=float), np.asarray(codes, dtype=float)
    if td.shape != codes.shape or td.ndim != 1 or len(td) < 3:
        raise MeasureError(f"a normal fit needs three or more pairs of td and code, not {td.shape} and {codes.shape}")
    if not (np.all(np.isfinite(td)) and np.all(np.isfinite(codes))) or np.any((codes < 0) | (codes > count)):
        raise MeasureError(f"a normal fit needs finite td and codes from 0 to {count}")
    inner = (codes > 0) & (codes < count)
    if inner.sum() < 2:
        raise MeasureError("a normal fit needs two or more codes between the ends")

    # start from a line through the probits of the inner codes
    probit = np.sqrt(2) * np.array([_erfinv(2 * code / count - 1) for code in codes[inner]])
    slope, mean = np.polyfit(probit, td[inner], 1)
    sigma = abs(slope)

    # refine by Gauss-Newton on the codes themselves
    erf = np.vectorize(math.erf)
    for _ in range(50):
        z = (td - mean) / sigma
        model = count / 2 * (1 + erf(z / np.sqrt(2)))
        density = count * np.exp(-z * z / 2) / np.sqrt(2 * np.pi) / sigma
        jacobian = np.column_stack([-density, -density * z])
        step, *_ = np.linalg.lstsq(jacobian, codes - model, rcond=None)
        mean, sigma = mean + step[0], abs(sigma + step[1])
        if np.max(np.abs(step)) < 1e-9 * max(sigma, 1e-30):
            break
    return float(mean), float(sigma)


def _erfinv(value):
    """Inverse error function by bisection, for the fit's starting point."""
    low, high = -6.0, 6.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if math.erf(middle) < value else (low, middle)
    return (low + high) / 2
