"""Signal reconstruction filter"""

import numpy as np

HALF_TAPS = 210
BAND_EDGE = 4 * np.pi / 5

# The plain coefficients of eq. 28 ripple by about 2% at fi/fs = 0.38 and cap the gain near
# 13 dB, so they are tapered by a Kaiser window of this beta, which leaves 0.014% there.
KAISER_BETA = 8.0

# FFT length of the overlap-save convolution
BLOCK = 2**16


def coefficients(half_taps=HALF_TAPS, band_edge=BAND_EDGE, beta=KAISER_BETA):
    """hr[n] for n = 1 to N (eq. 27), tapered by a Kaiser window unless beta is None."""
    n = np.arange(1, half_taps + 1)
    plain = np.sin(n * band_edge) / (n * (np.pi - band_edge))
    if beta is None:
        return plain
    return plain * np.kaiser(2 * half_taps + 1, beta)[half_taps + 1:]


def ripple(hr, frequency):
    """Deviation from 1/2 of sum hr[n] cos(n Omega), doubled (eq. 25), at fi/fs."""
    n = np.arange(1, len(hr) + 1)
    omega = 2 * np.pi * np.atleast_1d(frequency)[:, None]
    response = 2 * np.sum(hr * np.cos(n * omega), axis=1) - 1
    return response if np.ndim(frequency) else float(response[0])


def kernel(hr):
    """Both sides of hr as one symmetric FIR with a zero centre tap."""
    return np.concatenate((hr[::-1], [0.0], hr))


def reconstruct(record, hr, block=BLOCK):
    """Dr[k] from the N samples on either side (eq. 23), for every k with a full neighbourhood."""
    record = np.asarray(record, float)
    taps = kernel(hr)
    length = record.size - taps.size + 1
    if length < 1:
        raise ValueError(f"a record of {record.size} samples is shorter than the {taps.size}-tap filter")
    if block < 2 * taps.size:
        raise ValueError(f"an FFT block of {block} is too short for {taps.size} taps")

    # convolve by overlap-save
    step = block - taps.size + 1
    response = np.fft.rfft(taps, block)
    output = np.empty(length)
    for start in range(0, length, step):
        segment = record[start:start + block]
        filtered = np.fft.irfft(np.fft.rfft(segment, block) * response, block)
        count = min(step, length - start)
        output[start:start + count] = filtered[taps.size - 1:taps.size - 1 + count]
    return output
