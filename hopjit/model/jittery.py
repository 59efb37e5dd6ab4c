"""Jitter compensation chain, scenario 2"""

import math
import numbers
from dataclasses import dataclass

import numpy as np

from . import adc, calibration, chain, reconstruction, spectrum, tdc, trim

CYCLE_JITTER_PS = math.sqrt(2) * chain.JITTER_PS

# Cycles drawn ahead of the record to find this TDC's own error, from which b is chosen
SURVEY = 2**20

# Each entry's sum of r^2 starts here, as in scenario 1. The mean square of r is about 0.5 for a
# full-scale tone near fi/fs = 0.38, so the prior weighs about half of one update.
PRIOR = 0.25


@dataclass(kw_only=True)
class Result(chain.Result):
    """Scenario 1's figures, with equation 43's prediction, b (eq. 44) and the TDC's own error."""
    predicted_db: float
    b: float
    tdc_error_ps: float


def optimal_b(jitter_rms, error_rms):
    """b = (2 eps^2 + eq^2 - sqrt(eq^4 + 4 eps^2 eq^2)) / (2 eps^2) (eq. 44)."""
    if not jitter_rms > 0 or not error_rms >= 0:
        raise ValueError(f"eq. 44 needs a positive jitter and a TDC error of zero or more, not {jitter_rms} and {error_rms}")
    jitter, error = jitter_rms**2, error_rms**2
    return (2 * jitter + error - math.sqrt(error**2 + 4 * jitter * error)) / (2 * jitter)


def estimate_error_rms(jitter_rms, error_rms, b):
    """eps_e = sqrt((1 - b) / (1 + b) eps^2 + eq^2 / (1 - b^2)) (eq. 43)."""
    _check_b(b)
    return math.sqrt((1 - b) / (1 + b) * jitter_rms**2 + error_rms**2 / (1 - b**2))


def predicted_gain_db(jitter_ps, error_ps, b, frequency=chain.FREQUENCY, bits=adc.BITS):
    """SNR gain of an ideal JCF fed with the error of eq. 43 (eqs 8 and 22), quantization included."""
    omega = 2 * np.pi * frequency
    quantization = 2 / 3 * 2.0 ** (-2 * bits)
    estimate = estimate_error_rms(jitter_ps, error_ps, b)
    before = quantization + (omega * jitter_ps / chain.PERIOD_PS) ** 2
    after = quantization + (omega * estimate / chain.PERIOD_PS) ** 2
    return 10 * math.log10(before / after)


def accumulate(tau, b, start=0.0):
    """eps_hat[k] = tau[k] + b eps_hat[k - 1] (eq. 38) from eps_hat[-1] = start, in vectorized blocks."""
    _check_b(b)
    tau = np.asarray(tau, float)
    count = tau.size
    if not count:
        return tau.copy()

    # keep b^-L within 1e100 so the block sums stay exact to rounding
    length = int(min(2**16, max(1, math.floor(100 * math.log(10) / -math.log(b)))))
    blocks = -(-count // length)
    padded = np.zeros(blocks * length)
    padded[:count] = tau
    powers = b ** np.arange(length)

    # respond to each block from a zero start, then chain the blocks
    local = np.cumsum(padded.reshape(blocks, length) / powers, axis=1) * powers
    carried = np.empty(blocks)
    carry, decay = start, b**length
    for index in range(blocks):
        carried[index] = carry
        carry = local[index, -1] + decay * carry
    output = local + carried[:, None] * (b * powers)
    return output.reshape(-1)[:count]


def _check_b(b):
    if not isinstance(b, numbers.Real) or not 0 < b < 1:
        raise ValueError(f"b = {b} is not inside (0, 1)")


def conditional_error_ps(codes, td, entries):
    """rms error of a table of the exact conditional mean of td for each code, over the same cycles."""
    counts = np.bincount(codes, minlength=entries)
    totals = np.bincount(codes, weights=td, minlength=entries)
    squares = np.bincount(codes, weights=td * td, minlength=entries)
    return _spread(counts, totals, squares)


def _spread(counts, totals, squares):
    mean = np.divide(totals, counts, out=np.zeros(counts.size), where=counts > 0)
    residual = squares.sum() - np.sum(mean * totals)
    return math.sqrt(max(residual, 0.0) / counts.sum())


def survey_error_ps(offsets_ps, noise_ps, seed, jitter_ps=chain.JITTER_PS, cycles=SURVEY):
    """This TDC's own error on the cycle jitter, from cycles drawn apart from the record."""
    rng = np.random.default_rng([seed, 4])
    jitter = rng.normal(0.0, jitter_ps, cycles + 1)
    td = np.diff(jitter)
    codes = tdc.convert(0.0, td, offsets_ps, noise_ps, rng)
    return conditional_error_ps(codes, td, np.size(offsets_ps) + 1)


def _check(offsets_ps, noise_ps, seed, samples, checkpoints, jitter_ps, b, chunk):
    offsets_ps = np.asarray(offsets_ps, float)
    if offsets_ps.ndim != 1 or offsets_ps.size < 2 or not np.all(np.isfinite(offsets_ps)):
        raise ValueError("offsets must be two or more finite values")
    chain._check_noise(noise_ps)
    chain._check_finite("jitter", jitter_ps)
    if jitter_ps <= 0:
        raise ValueError(f"jitter = {jitter_ps} ps is not positive")
    chain._check_seed(seed)
    chain._check_record(samples, checkpoints)
    if b is not None:
        _check_b(b)
    if not isinstance(chunk, numbers.Integral) or chunk < chain.WINDOW:
        raise ValueError(f"a chunk of {chunk} samples is shorter than a window")
    return offsets_ps


def run(offsets_ps, noise_ps, seed, samples=chain.SAMPLES, checkpoints=chain.CHECKPOINTS,
        frequency=chain.FREQUENCY, b=None, jitter_ps=chain.JITTER_PS, chunk=chain.CHUNK):
    """Scenario 2 with a jittery external clock and a TDC of the given offsets on the cycle jitter.

    td = 0 lies where the offsets are given from. The table starts from zeros and is calibrated in
    the background with the gear start. b defaults to eq. 44 for the TDC's own error, which is
    measured on cycles drawn apart from the record.
    """
    offsets_ps = _check(offsets_ps, noise_ps, seed, samples, checkpoints, jitter_ps, b, chunk)
    entries = offsets_ps.size + 1
    if b is None:
        b = optimal_b(jitter_ps, survey_error_ps(offsets_ps, noise_ps, seed, jitter_ps))
    neighbour = reconstruction.coefficients()[0]
    state = calibration.State(np.zeros(entries), np.full(entries, PRIOR))
    counts, totals, squares = np.zeros(entries), np.zeros(entries), np.zeros(entries)
    previous_g = previous_error = None
    carry = 0.0
    gains = []
    window = chain._Window()

    for start, td, codes, core, g, error in chain._record(offsets_ps, noise_ps, seed, samples, frequency, jitter_ps, chunk, True, cycle=True):
        stop = start + codes.size

        # pair each sample with the one before it
        # The record's first sample has no predecessor, so it gets g[k-1] = 0, which leaves its update empty.
        last_g = np.concatenate(([0.0 if previous_g is None else previous_g], g[:-1]))
        last_error = np.concatenate(([0.0 if previous_error is None else previous_error], error[:-1]))
        previous_g, previous_error = g[-1], error[-1]

        # form the cross products of JE1 and JE2 without a division
        # y = e1[k] g[k-1] - e2[k-1] g[k] over h = g[k] g[k-1] is the paper's tau_c, so the update
        # needs products only. JE2 sees sample k through eq. 41, so e2[k-1] = e1[k-1] + hr[1] T(m) g[k]
        # and y - T h = y0 - T (h + hr[1] g[k]^2). The paper's low-pass, which correlates that with h,
        # converges at E[h (h + hr[1] g[k]^2)], about 1% of E[h^2] at fi/fs = 0.38. The part of the
        # regressor that is antisymmetric in g[k] and g[k-1] averages out, so T is fitted on the
        # symmetric part r, which has the same fixed point.
        product = error * last_g - last_error * g
        regressor = g * last_g + neighbour * (g * g + last_g * last_g) / 2
        del last_error

        # update T(m) and accumulate it into eps_hat (eq. 38)
        estimate, state = calibration.update(codes, product, regressor, state, gear=True)
        del product, regressor
        absolute = accumulate(estimate, b, carry)
        carry = absolute[-1]
        corrected = core + absolute * g
        del estimate, absolute

        # gather the conditional mean of the cycle jitter
        counts += np.bincount(codes, minlength=entries)
        totals += np.bincount(codes, weights=td, minlength=entries)
        squares += np.bincount(codes, weights=td * td, minlength=entries)

        # measure the windows that end in this chunk
        signals = {"core": core, "codes": codes, "g": g, "corrected": corrected}
        for checkpoint in checkpoints:
            if start < checkpoint <= stop:
                before = spectrum.snr_db(window.slice("core", core, checkpoint - chain.WINDOW, checkpoint))
                after = spectrum.snr_db(window.slice("corrected", corrected, checkpoint - chain.WINDOW, checkpoint))
                gains.append((int(checkpoint), after - before))
        window.keep(signals, codes.size)
        del td, codes, core, g, error, corrected, signals

    # predict the gain from the TDC's own error (eq. 43)
    error_ps = _spread(counts, totals, squares)
    predicted = predicted_gain_db(jitter_ps, error_ps, b, frequency)

    # correct the last window through a table of conditional means
    mean = np.divide(totals, counts, out=np.zeros(entries), where=counts > 0)
    best = chain.conversion_gain(frequency) * mean / chain.PERIOD_PS
    core = window.tail["core"]
    before = spectrum.snr_db(core)
    ideal = core + accumulate(best[window.tail["codes"]], b) * window.tail["g"]
    ceiling = spectrum.snr_db(ideal) - before
    after = spectrum.snr_db(window.tail["corrected"])
    frequency_axis, spectrum_before = spectrum.spectrum_dbfs(core)
    return Result(
        snr_before_db=before,
        snr_after_db=after,
        snr_gain_db=after - before,
        gains_db=gains,
        predicted_db=predicted,
        ceiling_db=ceiling,
        b=b,
        tdc_error_ps=error_ps,
        offsets_ps=offsets_ps.copy(),
        frequency=frequency_axis,
        spectrum_before_db=spectrum_before,
        spectrum_after_db=spectrum.spectrum_dbfs(window.tail["corrected"])[1],
        table=state.table * chain.PERIOD_PS,
        ceiling_table=best * chain.PERIOD_PS,
    )


def simulate(offset_mean_ps, offset_sigma_ps, noise_ps, seed, samples=chain.SAMPLES, checkpoints=chain.CHECKPOINTS):
    """Scenario 2 of one TDC drawn with the given seed, as scenario 1's simulate draws it.

    Result.table is the final table of cycle jitter in ps, with the conversion gain of the
    calibration, and Result.ceiling_db the gain of a table of the conditional mean of the cycle
    jitter for each code through the same accumulator and b, on the same last window.
    """
    offsets = chain.draw(offset_mean_ps, offset_sigma_ps, noise_ps, seed, samples, checkpoints)

    # start where an averaged trim search on the cycle jitter leaves td
    td, centre_error = trim.settle(offsets, noise_ps, seed, cycle=True, jitter_ps=chain.JITTER_PS)
    result = run(offsets - td, noise_ps, seed, samples, checkpoints)
    result.offsets_ps = offsets
    result.centre_error_ps = centre_error
    return result
