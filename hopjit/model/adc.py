"""Ideal ADC with a jittered clock"""

import numpy as np

BITS = 16
AMPLITUDE = 0.999


def coherent_bins(frequency, window):
    """Odd number of tone periods in window samples closest to frequency * window."""
    bins = 2 * int(np.rint((frequency * window - 1) / 2)) + 1
    if not 0 < bins < window // 2:
        raise ValueError(f"no coherent tone at fi/fs = {frequency} in {window} samples")
    return bins


def tone(indices, bins, window, epsilon, amplitude=AMPLITUDE, phase=0.0):
    """Sine input sampled at (k + epsilon[k]) Ts (eq. 3, before quantization)."""
    # keep the phase exact by wrapping k * bins over the window
    cycles = (np.asarray(indices, np.int64) * bins) % window
    angle = 2 * np.pi * (cycles + bins * np.asarray(epsilon)) / window + phase
    return amplitude * np.sin(angle)


def quantize(values, bits=BITS):
    """Ideal B-bit ADC over +-1, step 2 / 2^B (eq. 5)."""
    step = 2.0 / 2**bits
    levels = np.clip(np.rint(values / step), -(2 ** (bits - 1)), 2 ** (bits - 1) - 1)
    return levels * step
