"""Jitter compensation chain, scenario 1"""

import numbers
from dataclasses import dataclass

import numpy as np

from . import adc, calibration, compensation, reconstruction, spectrum, tdc, trim

PERIOD_PS = 10_000.0
JITTER_PS = 3.0
FREQUENCY = 0.38
WINDOW = 2**20
SAMPLES = 2**23
CHECKPOINTS = (2**21, 2**22, 2**23)

# Samples formed at once, about 1.2 GB at the peak
CHUNK = 2**23

# Updates of the jitter mapping table: the gear start and the plain fixed step
UPDATES = ("gear", "fixed")


@dataclass
class Result:
    snr_before_db: float
    snr_after_db: float
    snr_gain_db: float
    gains_db: list
    ceiling_db: float
    offsets_ps: np.ndarray
    frequency: np.ndarray
    spectrum_before_db: np.ndarray
    spectrum_after_db: np.ndarray
    table: np.ndarray
    ceiling_table: np.ndarray
    centre_error_ps: float = float("nan")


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


def conversion_gain(frequency=FREQUENCY):
    """T(m) / eps(m) of eq. 36 at the coherent tone nearest fi/fs, -Omega / (2 Fc(M, Omega))."""
    omega = 2 * np.pi * adc.coherent_bins(frequency, WINDOW) / WINDOW
    return -omega / (2 * compensation.fc(compensation.HALF_TAPS, omega))


def _record(offsets_ps, noise_ps, seed, samples, frequency, jitter_ps, chunk, reconstruct, cycle=False):
    """td (ps), codes, Di, g = Du / eu and Dr - Di of successive chunks of one record.

    td is the sampling jitter eps[k], or with cycle set the cycle jitter eps[k] - eps[k-1] (eq. 37).
    """
    sampling = np.random.default_rng([seed, 1])
    comparing = np.random.default_rng([seed, 2])
    margin, half = reconstruction.HALF_TAPS, compensation.HALF_TAPS
    bins = adc.coherent_bins(frequency, WINDOW)
    phase = sampling.uniform(0, 2 * np.pi)
    hr, hs = reconstruction.coefficients(), compensation.taps()

    # draw the sampling jitter, with margins for the reconstruction filter
    # Each chunk keeps the last 2N draws of the one before, so the record does not depend on the chunk size.
    jitter = sampling.normal(0.0, jitter_ps, 2 * margin)
    for start in range(0, samples, chunk):
        length = min(chunk, samples - start)
        jitter = np.concatenate((jitter[-2 * margin:], sampling.normal(0.0, jitter_ps, length)))

        # sample the tone at (k + eps[k]) Ts (eqs 3 and 5)
        indices = np.arange(start - margin, start + length + margin)
        di = adc.quantize(adc.tone(indices, bins, WINDOW, jitter / PERIOD_PS, phase=phase))
        del indices

        # digitize the skew of the sampling edge against the reference edge
        td = jitter[margin:margin + length]
        if cycle:
            td = td - jitter[margin - 1:margin + length - 1]
        codes = tdc.convert(0.0, td, offsets_ps, noise_ps, comparing)

        # form Du and g = Du / eu (eq. 17), and Dr - Di (eq. 23)
        g = compensation.filter_output(di[margin - half:margin + length + half], hs) / compensation.UNIT
        core = di[margin:margin + length]
        error = reconstruction.reconstruct(di, hr) - core if reconstruct else None
        yield start, td, codes, core, g, error


class _Window:
    """The last 2^20 samples of a few signals across chunk boundaries."""

    def __init__(self):
        self.tail = {}
        self.start = 0

    def slice(self, name, current, start, stop):
        """Samples start to stop of a signal whose current chunk begins at self.start."""
        if start >= self.start:
            return current[start - self.start:stop - self.start]
        kept = self.tail[name]
        return np.concatenate((kept[start - self.start + kept.size:], current[:stop - self.start]))

    def keep(self, signals, length):
        for name, current in signals.items():
            joined = current if current.size >= WINDOW else np.concatenate((self.tail.get(name, current[:0]), current))
            self.tail[name] = joined[-WINDOW:].copy()
        self.start += length


def _scenario(offsets_ps, noise_ps, seed, samples, checkpoints, frequency, jitter_ps, tables, chunk):
    """Scenario 1 on one record with each of tables, an update of UPDATES from zeros or a fixed table."""
    offsets_ps = np.asarray(offsets_ps, float)
    if offsets_ps.ndim != 1 or offsets_ps.size < 2 or not np.all(np.isfinite(offsets_ps)):
        raise ValueError("offsets must be two or more finite values")
    _check_noise(noise_ps)
    _check_finite("jitter", jitter_ps)
    if jitter_ps <= 0:
        raise ValueError(f"jitter = {jitter_ps} ps is not positive")
    _check_seed(seed)
    _check_record(samples, checkpoints)
    if not isinstance(chunk, numbers.Integral) or chunk < WINDOW:
        raise ValueError(f"a chunk of {chunk} samples is shorter than a window")
    entries = offsets_ps.size + 1
    states = {}
    for name, table in tables.items():
        if isinstance(table, str):
            if table not in UPDATES:
                raise ValueError(f"table {name}: no update named {table}")
            states[name] = calibration.cleared(entries)
        elif np.shape(table) != (entries,):
            raise ValueError(f"a fixed table needs {entries} entries, not {np.shape(table)}")
    calibrating = bool(states)
    gains = {name: [] for name in tables}
    totals, counts = np.zeros(entries), np.zeros(entries)
    window = _Window()

    for start, td, codes, core, g, error in _record(offsets_ps, noise_ps, seed, samples, frequency, jitter_ps, chunk, calibrating):
        stop = start + codes.size
        signals = {"core": core, "codes": codes, "g": g}

        # read or calibrate each jitter mapping table (eqs 23 and 33), then correct Di into Dc (eq. 16)
        # The estimator's latency of N samples is left out, because the table moves far less than
        # its own noise over 210 samples.
        for name, table in tables.items():
            if name in states:
                estimate, states[name] = calibration.update(codes, error, g, states[name], gear=table == "gear")
            else:
                estimate = np.asarray(table, float)[codes]
            signals[name] = core + estimate * g
            del estimate
        del error

        # gather the conditional mean of td over the record
        totals += np.bincount(codes, weights=td, minlength=entries)
        counts += np.bincount(codes, minlength=entries)

        # measure the windows that end in this chunk
        for checkpoint in checkpoints:
            if start < checkpoint <= stop:
                before = spectrum.snr_db(window.slice("core", core, checkpoint - WINDOW, checkpoint))
                for name in tables:
                    after = spectrum.snr_db(window.slice(name, signals[name], checkpoint - WINDOW, checkpoint))
                    gains[name].append((int(checkpoint), after - before))
        window.keep(signals, codes.size)
        del td, codes, core, g, signals

    # correct the last window through the table of conditional means
    mean = np.divide(totals, counts, out=np.zeros(entries), where=counts > 0)
    best = conversion_gain(frequency) * mean / PERIOD_PS
    core = window.tail["core"]
    before = spectrum.snr_db(core)
    ceiling = spectrum.snr_db(core + best[window.tail["codes"]] * window.tail["g"]) - before
    frequency_axis, spectrum_before = spectrum.spectrum_dbfs(core)

    results = {}
    for name, table in tables.items():
        after = spectrum.snr_db(window.tail[name])
        final = states[name].table if name in states else np.asarray(table, float)
        results[name] = Result(
            snr_before_db=before,
            snr_after_db=after,
            snr_gain_db=after - before,
            gains_db=gains[name],
            ceiling_db=ceiling,
            offsets_ps=offsets_ps.copy(),
            frequency=frequency_axis,
            spectrum_before_db=spectrum_before,
            spectrum_after_db=spectrum.spectrum_dbfs(window.tail[name])[1],
            table=final * PERIOD_PS,
            ceiling_table=best * PERIOD_PS,
        )
    return results


def run(offsets_ps, noise_ps, seed, samples=SAMPLES, checkpoints=CHECKPOINTS,
        frequency=FREQUENCY, table_ps=None, jitter_ps=JITTER_PS, gear=True, chunk=CHUNK):
    """Scenario 1 with a clean reference clock and a TDC of the given offsets, td = 0 at the code centre.

    The jitter mapping table starts from zeros and is calibrated in the background, with the
    gear start unless gear is false, or table_ps gives a fixed table (ps per code). SNRs are
    taken on 2^20-sample windows, and the record is formed in chunks of chunk samples.
    """
    if table_ps is None:
        table = "gear" if gear else "fixed"
    else:
        table = np.asarray(table_ps, float) / PERIOD_PS
    return _scenario(offsets_ps, noise_ps, seed, samples, checkpoints, frequency, jitter_ps, {"table": table}, chunk)["table"]


def compare(offsets_ps, noise_ps, seed, samples, checkpoints, frequency=FREQUENCY, jitter_ps=JITTER_PS, chunk=CHUNK):
    """The fixed step and the gear start, each from zeros, on one record: Results named "fixed" and "gear"."""
    tables = {name: name for name in ("fixed", "gear")}
    return _scenario(offsets_ps, noise_ps, seed, samples, checkpoints, frequency, jitter_ps, tables, chunk)


def draw(offset_mean_ps, offset_sigma_ps, noise_ps, seed, samples=SAMPLES, checkpoints=CHECKPOINTS):
    """63 offsets of the given mean and sigma (ps) drawn with the given seed, after the checks of simulate."""
    _check_finite("offset mean", offset_mean_ps)
    _check_finite("offset sigma", offset_sigma_ps)
    if offset_sigma_ps <= 0:
        raise ValueError(f"offset sigma = {offset_sigma_ps} ps is not positive")
    _check_noise(noise_ps)
    _check_seed(seed)
    _check_record(samples, checkpoints)
    return tdc.draw_offsets(offset_mean_ps, offset_sigma_ps, seed)


def simulate(offset_mean_ps, offset_sigma_ps, noise_ps, seed, samples=SAMPLES, checkpoints=CHECKPOINTS, gear=True):
    """Model of one TDC drawn with the given seed: 63 offsets of the given mean and sigma (ps),
    comparator noise noise_ps rms per decision, and a background-calibrated table.

    Result.table is the final jitter mapping table in ps, and Result.offsets_ps holds the
    drawn offsets including their mean. The table carries the conversion gain of eq. 36,
    about 1.12 at fi/fs = 0.38 with M = 7, so it reads that much wider than td. Result.ceiling_db
    is the gain of a table of the conditional mean of td for each code over the same record,
    with the same conversion gain, measured on the same last window. Result.centre_error_ps is
    the distance of the static td from the code's centre after the trim search.
    """
    offsets = draw(offset_mean_ps, offset_sigma_ps, noise_ps, seed, samples, checkpoints)

    # start where an averaged trim search leaves td
    # Each trial of the search counts 256 cycles, each carrying 3 ps of sampling jitter, and the
    # static td that it leaves is a constant offset of the TDC for the whole record.
    td, centre_error = trim.settle(offsets, noise_ps, seed, cycle=False, jitter_ps=JITTER_PS)
    result = run(offsets - td, noise_ps, seed, samples, checkpoints, gear=gear)
    result.offsets_ps = offsets
    result.centre_error_ps = centre_error
    return result
