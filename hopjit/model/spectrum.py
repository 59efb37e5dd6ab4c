"""Coherent FFT measurements"""

import numpy as np


def _bin_power(record):
    """Power of each bin 0 to N/2 of a coherent record, summing to its mean square."""
    record = np.asarray(record, float)
    if record.ndim != 1 or record.size < 4 or record.size % 2:
        raise ValueError("a coherent record needs an even number of samples, four or more")
    power = np.abs(np.fft.rfft(record)) ** 2 / record.size**2
    power[1:-1] *= 2
    return power


def spectrum_dbfs(record):
    """fi/fs and level in dBFS of each bin; a full-scale sine (amplitude 1) reads 0 dBFS."""
    power = _bin_power(record)
    frequency = np.arange(power.size) / len(record)
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(power / 0.5)
    return frequency, level


def _largest_tone(power):
    return int(np.argmax(power[1:])) + 1


def tone_bin(record):
    """Bin of the largest tone above DC."""
    return _largest_tone(_bin_power(record))


def snr_db(record):
    """Power of the largest tone over that of every other bin except DC (eq. 4)."""
    power = _bin_power(record)
    signal = _largest_tone(power)
    noise = power[1:].sum() - power[signal]
    if noise <= 0:
        raise ValueError("the record holds no noise to measure")
    return float(10 * np.log10(power[signal] / noise))
