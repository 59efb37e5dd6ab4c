"""Jitter compensation filter"""

import numpy as np

HALF_TAPS = 7

# Predefined jitter constant eu, a power of two so that the division is a shift (2.44 ps at Ts = 10 ns)
UNIT = 2.0**-12


def taps(half_taps=HALF_TAPS, unit=UNIT):
    """hs[n] = sinc(n - eu) for n = -M to M, with the centre tap left out (eqs 17 and 18)."""
    n = np.arange(-half_taps, half_taps + 1)
    hs = np.sinc(n - unit)
    hs[half_taps] = 0.0
    return hs


def fc(half_taps, omega):
    """Fc(M, Omega) (eq. 14), which tends to -Omega / 2 as M grows (eq. 15)."""
    n = np.arange(1, half_taps + 1)
    return float(np.sum(np.sin(n * omega) / ((-1.0) ** n * n)))


def filter_output(record, hs):
    """Du[k] = sum over n != k of Di[n] hs[k - n] (eq. 17), for every k with M samples on either side."""
    record = np.asarray(record, float)
    if record.size < hs.size:
        raise ValueError(f"a record of {record.size} samples is shorter than the {hs.size}-tap filter")
    return np.convolve(record, hs, mode="valid")


def correct(di, du, estimate, unit=UNIT):
    """Dc[k] = Di[k] + (estimated jitter / eu) Du[k] (eq. 16), jitter normalized to Ts."""
    return di + np.asarray(estimate) / unit * du
