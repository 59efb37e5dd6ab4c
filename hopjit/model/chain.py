"""Jitter compensation chain, scenario 1"""

import numbers
from dataclasses import dataclass

import numpy as np

from . import adc, calibration, compensation, reconstruction, spectrum, tdc

PERIOD_PS = 10_000.0
JITTER_PS = 3.0
FREQUENCY = 0.38
WINDOW = 2**20
SAMPLES = 2**23
CHECKPOINTS = (2**21, 2**22, 2**23)


@dataclass
class Result:
    snr_before_db: float
    snr_after_db: float
    snr_gain_db: float
    gains_db: list
    offsets_ps: np.ndarray
    frequency: np.ndarray
    spectrum_before_db: np.ndarray
    spectrum_after_db: np.ndarray
    table: np.ndarray


def _check_record(samples, checkpoints):
    if not isinstance(samples, numbers.Integral) or samples < WINDOW or samples % WINDOW:
        raise ValueError(f"samples = {samples} is not a whole number of {WINDOW}-sample windows")
    for checkpoint in checkpoints:
        if not isinstance(checkpoint, numbers.Integral) or not WINDOW <= checkpoint <= samples:
            raise ValueError(f"checkpoint {checkpoint} is outside the record of {samples} samples"
                             f" (a window ends at {WINDOW} at the earliest)")


def _check_finite(name, value):
    if not isinstance(value, numbers.Real) or not np.isfinite(value):
        raise ValueError(f"{name} = {value} is not a finite number")


def _check_noise(noise_ps):
    _check_finite("noise", noise_ps)
    if noise_ps < 0:
        raise ValueError(f"noise = {noise_ps} ps is negative")


def _check_seed(seed):
    if not isinstance(seed, numbers.Integral) or seed < 0:
        raise ValueError(f"seed = {seed} is not a non-negative integer")


def run(offsets_ps, noise_ps, seed, samples=SAMPLES, checkpoints=CHECKPOINTS,
        frequency=FREQUENCY, table_ps=None, jitter_ps=JITTER_PS):
    """Scenario 1 with a clean reference clock and a TDC of the given offsets, td = 0 at the code centre.

    The jitter mapping table starts from zeros and is calibrated in the background, unless
    table_ps gives a fixed table (ps per code). SNRs are taken on 2^20-sample windows.
    """
    offsets_ps = np.asarray(offsets_ps, float)
    if offsets_ps.ndim != 1 or offsets_ps.size < 2 or not np.all(np.isfinite(offsets_ps)):
        raise ValueError("offsets must be two or more finite values")
    _check_noise(noise_ps)
    _check_finite("jitter", jitter_ps)
    if jitter_ps <= 0:
        raise ValueError(f"jitter = {jitter_ps} ps is not positive")
    _check_seed(seed)
    _check_record(samples, checkpoints)
    entries = offsets_ps.size + 1
    if table_ps is not None and np.shape(table_ps) != (entries,):
        raise ValueError(f"a fixed table needs {entries} entries, not {np.shape(table_ps)}")
    rng = np.random.default_rng([seed, 1])

    # draw the sampling jitter, with margins for the reconstruction filter
    margin = reconstruction.HALF_TAPS
    indices = np.arange(-margin, samples + margin)
    jitter = rng.normal(0.0, jitter_ps, indices.size)

    # sample the tone at (k + eps[k]) Ts (eqs 3 and 5)
    bins = adc.coherent_bins(frequency, WINDOW)
    phase = rng.uniform(0, 2 * np.pi)
    di = adc.quantize(adc.tone(indices, bins, WINDOW, jitter / PERIOD_PS, phase=phase))
    del indices

    # digitize the skew of the sampling edge against the clean reference edge
    codes = tdc.convert(0.0, jitter[margin:margin + samples], offsets_ps, noise_ps, rng)
    del jitter

    # form Du and g = Du / eu (eq. 17)
    half = compensation.HALF_TAPS
    du = compensation.filter_output(di[margin - half:margin + samples + half], compensation.taps())
    g = du / compensation.UNIT
    del du
    core = di[margin:margin + samples]

    # read or calibrate the jitter mapping table (eqs 23 and 33, normalized LMS)
    if table_ps is None:
        dr = reconstruction.reconstruct(di, reconstruction.coefficients())
        estimate, table = calibration.update(codes, dr - core, g, np.zeros(entries))
        del dr
    else:
        table = np.asarray(table_ps, float) / PERIOD_PS
        estimate = table[codes]

    # correct Di into Dc (eq. 16)
    # The estimator's latency of N samples is left out, because the table moves far less than
    # its own noise over 210 samples.
    dc = core + estimate * g
    del estimate, g

    # measure each window
    gains = []
    for checkpoint in checkpoints:
        window = slice(checkpoint - WINDOW, checkpoint)
        gain = spectrum.snr_db(dc[window]) - spectrum.snr_db(core[window])
        gains.append((int(checkpoint), float(gain)))
    last = slice(samples - WINDOW, samples)
    before, after = spectrum.snr_db(core[last]), spectrum.snr_db(dc[last])
    frequency_axis, spectrum_before = spectrum.spectrum_dbfs(core[last])
    _, spectrum_after = spectrum.spectrum_dbfs(dc[last])

    return Result(
        snr_before_db=before,
        snr_after_db=after,
        snr_gain_db=after - before,
        gains_db=gains,
        offsets_ps=offsets_ps.copy(),
        frequency=frequency_axis,
        spectrum_before_db=spectrum_before,
        spectrum_after_db=spectrum_after,
        table=table * PERIOD_PS,
    )


def simulate(offset_mean_ps, offset_sigma_ps, noise_ps, seed, samples=SAMPLES, checkpoints=CHECKPOINTS):
    """Model of one TDC drawn with the given seed: 63 offsets of the given mean and sigma (ps),
    comparator noise noise_ps rms per decision, and a background-calibrated table.

    Result.table is the final jitter mapping table in ps, and Result.offsets_ps holds the
    drawn offsets including their mean. The table carries the conversion gain of eq. 36,
    about 1.12 at fi/fs = 0.38 with M = 7, so it reads that much wider than td.
    """
    _check_finite("offset mean", offset_mean_ps)
    _check_finite("offset sigma", offset_sigma_ps)
    if offset_sigma_ps <= 0:
        raise ValueError(f"offset sigma = {offset_sigma_ps} ps is not positive")
    _check_noise(noise_ps)
    _check_seed(seed)
    _check_record(samples, checkpoints)

    # draw the comparators
    offsets = tdc.draw_offsets(offset_mean_ps, offset_sigma_ps, seed)

    # centre td on the mean offset
    # The trim search of the circuit centres the code at td = 0, so the model converts td
    # relative to the mean of the drawn offsets.
    result = run(offsets - offsets.mean(), noise_ps, seed, samples, checkpoints)
    result.offsets_ps = offsets
    return result
