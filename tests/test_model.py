"""Jitter compensation model"""

import itertools
import math
from statistics import NormalDist

import numpy as np
import pytest

from hopjit import model
from hopjit.model import calibration, reconstruction, spectrum, tdc, trim

UNIFORM = np.arange(63) - 31.0

# SNR gain of the 15-tap compensation filter with an ideal 1 ps detector at fi/fs = 0.4,
# stochastic-TDC jitter-compensation paper, section II, Fig. 5
FIG5_GAIN_DB = 20.0
FIG5_TOLERANCE_DB = 1.0


# stochastic TDC
def test_uniform_offsets_quantize_to_one_over_root_twelve():
    td = np.random.default_rng(5).uniform(-31, 31, 200_000)
    codes = tdc.convert(0.0, td, UNIFORM)
    error = tdc.decode(codes, tdc.ideal_mapping(UNIFORM)) - td
    rms = math.sqrt(np.mean(error**2))
    print(f"1 ps offsets, 200000 uniform td over +-31 ps: rms error {rms:.4f} ps, 1/sqrt(12) = {1 / math.sqrt(12):.4f}")
    assert rms == pytest.approx(1 / math.sqrt(12), rel=0.01)


def test_span_between_codes_16_and_47():
    print(f"1 ps offsets: span {tdc.span_ps(UNIFORM):.3f} ps")
    assert tdc.span_ps(UNIFORM) == pytest.approx(31.0, abs=1e-12)

    for sigma in (1.0, 6.0, 11.5):
        span = tdc.expected_span_ps(sigma)
        print(f"expected curve, sigma {sigma} ps: span {span:.4f} ps = {span / sigma:.4f} sigma")
        assert span / sigma == pytest.approx(1.324, abs=5e-4)

    # check a large normal set against the expected curve
    offsets = np.random.default_rng(3).normal(2.0, 6.0, 63_000)
    span = tdc.span_ps(offsets, 16_000, 47_000)
    print(f"63000 normal offsets, sigma 6 ps: span {span:.3f} ps = {span / 6.0:.4f} sigma")
    assert span / 6.0 == pytest.approx(1.324, rel=0.01)


def test_swapped_clocks_reverse_the_decoded_skew():
    reference = 2_000.0 + np.array([0.0, 10.0, 20.0, 30.0])
    sampling = reference + np.array([7.3, -4.6, 12.2, -0.4])
    mapping = tdc.ideal_mapping(UNIFORM)
    forward = tdc.decode(tdc.convert(reference, sampling, UNIFORM), mapping)
    swapped = tdc.decode(tdc.convert(sampling, reference, UNIFORM), mapping)
    print(f"1 ps offsets, td {sampling - reference} ps: decoded {forward} ps, swapped {swapped} ps")
    assert list(forward) == [7.5, -4.5, 12.5, -0.5]
    assert list(swapped) == [-7.5, 4.5, -12.5, 0.5]

    # check the sign on a normal set with noise
    offsets = tdc.draw_offsets(0.0, 6.0, 7)
    offsets -= offsets.mean()
    rng = np.random.default_rng(8)
    mapping = tdc.ideal_mapping(offsets)
    td = np.array([9.0, -9.0, 3.0, -3.0])
    forward = tdc.decode(tdc.convert(0.0, td, offsets, 0.3, rng), mapping)
    swapped = tdc.decode(tdc.convert(td, 0.0, offsets, 0.3, rng), mapping)
    print(f"normal offsets, sigma 6 ps, noise 0.3 ps, td {td} ps: decoded {forward}, swapped {swapped}")
    assert np.all(np.sign(forward) == np.sign(td))
    assert np.all(np.sign(swapped) == -np.sign(td))


def test_comparator_noise_flips_with_the_normal_probability():
    rng = np.random.default_rng(11)
    for margin in (0.0, 0.3, -0.3, 0.6):
        td = np.full(100_000, margin)
        mean = tdc.convert(0.0, td, UNIFORM, 0.3, rng).mean()
        expected = sum(NormalDist(offset, 0.3).cdf(margin) for offset in UNIFORM)
        print(f"1 ps offsets, noise 0.3 ps, td {margin:+.1f} ps from an offset: mean code {mean:.4f}, expected {expected:.4f}")
        assert mean == pytest.approx(expected, abs=0.01)


# offsets file
def write_run(path, count=40):
    seeds = list(range(1, count + 1))
    offsets = np.random.default_rng(2).normal(1.5, 6.0, count)
    tdc.write_offsets(path, seeds, offsets, "hopjit_tcmp offsets at tt")
    return seeds, offsets


def test_offsets_file_round_trip(tmp_path):
    path = tmp_path / "offsets.txt"
    seeds, offsets = write_run(path)
    read_seeds, read_offsets = tdc.read_offsets(path)
    print(f"40-sample offsets file: read {len(read_seeds)} samples, first {read_offsets[0]:.6f} ps")
    assert list(read_seeds) == seeds
    assert np.allclose(read_offsets, offsets, atol=1e-6)


def test_truncated_offsets_file_fails(tmp_path):
    path = tmp_path / "offsets.txt"
    write_run(path)
    lines = path.read_text().splitlines(keepends=True)
    for keep in (len(lines) - 1, 25, 2, 1, 0):
        path.write_text("".join(lines[:keep]))
        with pytest.raises(tdc.OffsetFileError) as caught:
            tdc.read_offsets(path)
        print(f"offsets file cut to {keep} lines: {caught.value}")
        assert "truncated" in str(caught.value) or "empty" in str(caught.value)
        assert "\n" not in str(caught.value)
    assert issubclass(tdc.OffsetFileError, ValueError)


def test_missing_garbled_and_miscounted_offsets_files_fail(tmp_path):
    path = tmp_path / "offsets.txt"
    cases = {"missing": None}
    write_run(path)
    good = path.read_text().splitlines()

    # build the broken variants
    garbled = list(good)
    garbled[10] = "10 4.2x"
    cases["garbled"] = garbled
    split = list(good)
    split[5] = "5"
    cases["one field"] = split
    overstated = good[:-1] + ["end 41"]
    cases["wrong end count"] = overstated
    short = good[:2] + good[2:41][:39] + ["end 39"]
    cases["39 of 40"] = short

    for name, lines in cases.items():
        target = tmp_path / f"{name.replace(' ', '_')}.txt"
        if lines is not None:
            target.write_text("\n".join(lines) + "\n")
        with pytest.raises(tdc.OffsetFileError) as caught:
            tdc.read_offsets(target)
        print(f"{name} offsets file: {caught.value}")
        assert isinstance(caught.value, ValueError)
        assert "\n" not in str(caught.value)


# spectrum
def test_snr_of_a_tone_with_known_noise():
    window = 2**16
    k = np.arange(window)
    rng = np.random.default_rng(4)
    for target in (40.0, 60.0, 80.0):
        amplitude = 0.9
        sigma = math.sqrt(amplitude**2 / 2 / 10 ** (target / 10))
        record = amplitude * np.sin(2 * np.pi * 4001 * k / window + 0.3) + rng.normal(0, sigma, window)
        measured = spectrum.snr_db(record)
        print(f"tone at bin 4001 with {target:.0f} dB SNR of white noise: measured {measured:.3f} dB")
        assert measured == pytest.approx(target, abs=0.1)


def test_largest_tone_is_picked_in_both_orders():
    window = 2**12
    k = np.arange(window)
    expected = 20 * math.log10(0.5 / 0.2)
    for first, second in ((0.5, 0.2), (0.2, 0.5)):
        record = first * np.sin(2 * np.pi * 101 * k / window) + second * np.sin(2 * np.pi * 301 * k / window)
        picked = spectrum.tone_bin(record)
        snr = spectrum.snr_db(record)
        print(f"tones of {first} at bin 101 and {second} at bin 301: picked bin {picked}, SNR {snr:.3f} dB")
        assert picked == (101 if first > second else 301)
        assert snr == pytest.approx(expected, abs=1e-6)


def test_full_scale_tone_reads_zero_dbfs():
    window = 2**12
    record = np.sin(2 * np.pi * 501 * np.arange(window) / window)
    frequency, level = spectrum.spectrum_dbfs(record)
    print(f"full-scale tone at bin 501: {level[501]:.6f} dBFS at fi/fs {frequency[501]:.6f}")
    assert level[501] == pytest.approx(0.0, abs=1e-9)
    assert frequency[501] == pytest.approx(501 / window)


# reconstruction filter
def test_reconstruction_ripple_at_038():
    plain = reconstruction.ripple(reconstruction.coefficients(beta=None), 0.38)
    windowed = reconstruction.ripple(reconstruction.coefficients(), 0.38)
    print(f"N = 210, band edge 4 pi/5, ripple at 0.38: plain {100 * plain:+.3f}%, windowed {100 * windowed:+.4f}%")
    assert -0.025 < plain < -0.015
    assert abs(windowed) < 1e-3


def test_reconstruction_by_fft_matches_eq_23():
    hr = reconstruction.coefficients()
    record = np.random.default_rng(6).uniform(-1, 1, 3000)
    fast = reconstruction.reconstruct(record, hr, block=1024)
    direct = np.array([np.sum(hr * (record[k - np.arange(1, 211)] + record[k + np.arange(1, 211)]))
                       for k in range(210, 3000 - 210)])
    print(f"3000 random samples, FFT blocks of 1024: largest difference from eq. 23 {np.max(np.abs(fast - direct)):.2e}")
    assert np.allclose(fast, direct, rtol=0, atol=1e-12)


# table update
def calibration_record(count=40_000, seed=9):
    """Codes hit often, rarely and once, a tone for g and an error that a table can fit."""
    rng = np.random.default_rng(seed)
    codes = np.clip(np.rint(rng.normal(31.5, 6, count)), 0, 63).astype(np.int64)
    codes[rng.random(count) < 0.3] = 31
    codes[codes == 5] = 6
    codes[count // 2] = 5
    g = 2.3 * np.cos(2 * np.pi * 0.38 * np.arange(count) + 0.4)
    target = (np.arange(64) - 31.5) * 2.5e-5
    error = target[codes] * g + rng.normal(0, 2e-4, count)
    return codes, error, g


def test_block_update_matches_per_sample():
    codes, error, g = calibration_record()
    hits = np.bincount(codes, minlength=64)
    print(f"{codes.size} samples: code 31 hit {hits[31]} times, code 5 once, {np.sum((hits > 1) & (hits < 20))} codes 2 to 19 times")
    table = np.random.default_rng(10).normal(0, 1e-5, 64)

    # The block form keeps its products of alpha well above underflow only with blocks of at most
    # about 1 / step samples, so the large step is solved in blocks of 256.
    cases = [(False, calibration.PRIOR), (True, calibration.PRIOR), (True, 0.0)]
    for (gear, prior), (step, block) in itertools.product(cases, ((calibration.STEP, 4096), (2.0**-6, 256))):
        start = calibration.State(table, np.full(64, prior))
        slow_read, slow = calibration.update_per_sample(codes, error, g, start, step, gear)
        fast_read, fast = calibration.update(codes, error, g, start, step, gear, block=block)
        scale = np.maximum(np.abs(slow_read), np.max(np.abs(slow.table)))
        difference = max(np.max(np.abs(fast_read - slow_read) / scale), np.max(np.abs(fast.table - slow.table)) / np.max(np.abs(slow.table)))
        moved = np.max(np.abs(slow.table - start.table))
        print(f"{'gear start' if gear else 'fixed step'}, prior {prior}, step 2^{math.log2(step):.0f}, blocks of {block}: largest relative difference {difference:.2e},"
              f" table moved {moved:.2e}, power {fast.power:.4f} against {slow.power:.4f}")
        assert difference < 1e-9
        assert moved > 1e-6
        assert fast.power == pytest.approx(slow.power, rel=1e-12)
        assert np.allclose(fast.energy, slow.energy, rtol=1e-12, atol=0)
        assert fast.samples == slow.samples == codes.size
        if gear:
            handed = np.flatnonzero(slow.energy > slow.power / step)
            print(f"  entries past the handover: {', '.join(str(entry) for entry in handed)}")
            assert 31 in handed


def test_gear_start_of_an_entry_hit_once():
    codes, error, g = calibration_record()
    once = codes.size // 2
    for prior in (0.0, calibration.PRIOR):
        read, state = calibration.update(codes, error, g, calibration.State(np.zeros(64), np.full(64, prior)), gear=True)
        expected = error[once] * g[once] / (prior + g[once] ** 2)
        print(f"prior {prior}, code 5 hit once at sample {once}, g {g[once]:.4f}: table {state.table[5]:.6e}, expected {expected:.6e}")
        assert state.table[5] == pytest.approx(expected, rel=1e-12)
        assert state.energy[5] == pytest.approx(prior + g[once] ** 2, rel=1e-12)
        assert np.all(state.table[np.bincount(codes, minlength=64) == 0] == 0)
        assert read[once] == 0


def test_prior_bounds_a_first_update_near_a_zero_of_g():
    codes = np.array([7, 7, 7])
    g = np.array([1e-4, 2.0, -1.5])
    error = 1e-3 * g + np.array([2e-4, -1e-4, 1e-4])
    for prior in (0.0, calibration.PRIOR):
        read, _ = calibration.update(codes, error, g, calibration.State(np.zeros(64), np.full(64, prior)), gear=True)
        print(f"prior {prior}: entry fitted to 1e-3 first hit at g = 1e-4, reads {read[1]:.3e} at its second hit")
        if prior:
            assert abs(read[1]) < 1e-3
        else:
            assert read[1] == pytest.approx(error[0] / g[0])


def test_gear_start_of_a_rare_entry_is_its_least_squares_fit():
    codes, error, g = calibration_record()
    _, state = calibration.update(codes, error, g, calibration.cleared(), gear=True)
    hits = np.bincount(codes, minlength=64)
    for code in (np.flatnonzero(hits == 3)[0], np.flatnonzero(hits == 9)[0], 25):
        hits = codes == code
        fit = np.sum(error[hits] * g[hits]) / (calibration.PRIOR + np.sum(g[hits] ** 2))
        print(f"code {code}, hit {np.sum(hits)} times: table {state.table[code]:.6e}, least-squares fit {fit:.6e}")
        assert state.table[code] == pytest.approx(fit, rel=1e-9)


def test_update_in_pieces_matches_one_pass():
    codes, error, g = calibration_record()
    for gear in (False, True):
        whole_read, whole = calibration.update(codes, error, g, calibration.cleared(), 2.0**-6, gear, block=256)
        reads, state = [], calibration.cleared()
        for piece in np.array_split(np.arange(codes.size), [1000, 3000, 25_000]):
            read, state = calibration.update(codes[piece], error[piece], g[piece], state, 2.0**-6, gear, block=256)
            reads.append(read)
        difference = max(np.max(np.abs(np.concatenate(reads) - whole_read)), np.max(np.abs(state.table - whole.table)))
        print(f"{'gear start' if gear else 'fixed step'}, step 2^-6, four pieces against one pass: largest difference {difference:.2e}")
        assert difference < 1e-9 * np.max(np.abs(whole.table))
        assert state.samples == codes.size
        assert state.power == pytest.approx(whole.power, rel=1e-12)
        assert np.allclose(state.energy, whole.energy, rtol=1e-12, atol=0)


# chain
def test_section_2_fig_5_gain():
    mapping = tdc.ideal_mapping(UNIFORM)
    result = model.run(UNIFORM, 0.0, 1, samples=2**20, checkpoints=(2**20,), frequency=0.4, table_ps=mapping)
    print(f"ideal 1 ps detector, ideal mapping, 15-tap JCF, fi/fs 0.4: before {result.snr_before_db:.2f} dB,"
          f" after {result.snr_after_db:.2f} dB, gain {result.snr_gain_db:.2f} dB against {FIG5_GAIN_DB} dB")
    assert result.snr_gain_db == pytest.approx(FIG5_GAIN_DB, abs=FIG5_TOLERANCE_DB)


def test_background_calibration_of_a_uniform_tdc():
    result = model.run(UNIFORM, 0.0, 1)
    steps = ", ".join(f"{samples / 2**20:.0f} M: {gain:.2f} dB" for samples, gain in result.gains_db)
    print(f"1 ps TDC calibrated from zeros, fi/fs 0.38: before {result.snr_before_db:.2f} dB,"
          f" after {result.snr_after_db:.2f} dB, gain {steps}")
    assert result.gains_db[-1][0] == 2**23
    assert result.snr_gain_db >= 10


def test_ceiling_of_a_uniform_tdc_is_its_quantization_error():
    result = model.run(UNIFORM, 0.0, 1, samples=2**21, checkpoints=(2**21,))
    gain = model.conversion_gain()
    assert gain == pytest.approx(1.116, abs=0.001)

    # compare codes 22 to 41 with the mean of a normal td over each 1 ps step
    jitter = NormalDist(0, model.JITTER_PS)
    codes = np.arange(22, 42)
    low, high = codes - 32.0, codes - 31.0
    expected = np.array([model.JITTER_PS**2 * (jitter.pdf(a) - jitter.pdf(b)) / (jitter.cdf(b) - jitter.cdf(a)) for a, b in zip(low, high)])
    found = result.ceiling_table[codes] / gain
    print(f"1 ps TDC, no noise, 2 M samples: conversion gain {gain:.4f}, conditional means of codes 22 to 41 within"
          f" {np.max(np.abs(found - expected)):.4f} ps of a normal td's")
    assert np.max(np.abs(found - expected)) < 0.02

    # predict the gain from eq. 22 with 1/sqrt(12) ps of measurement error
    omega = 2 * np.pi * model.FREQUENCY
    quantization = 2 / 3 * 2.0**-32
    predicted = 10 * math.log10((quantization + (omega * model.JITTER_PS / model.PERIOD_PS) ** 2)
                                / (quantization + (omega / math.sqrt(12) / model.PERIOD_PS) ** 2))
    print(f"  ceiling {result.ceiling_db:.2f} dB, eq. 22 gives {predicted:.2f} dB; gear-start gain {result.snr_gain_db:.2f} dB")
    assert result.ceiling_db == pytest.approx(predicted, abs=0.5)
    assert result.snr_gain_db <= result.ceiling_db + 0.2


def test_ceiling_bounds_the_calibrated_gain():
    result = model.simulate(0.27, 5.41, 0.703, 1, samples=2**21, checkpoints=(2**20, 2**21))
    print(f"tt offsets and noise, 2 M samples: gain {result.snr_gain_db:.2f} dB, ceiling {result.ceiling_db:.2f} dB")
    assert result.snr_gain_db <= result.ceiling_db + 0.2
    assert result.ceiling_db - result.snr_gain_db < 1.0


def test_record_does_not_depend_on_the_chunk():
    results = [model.run(UNIFORM, 0.0, 3, samples=2**21, checkpoints=(2**20, 2**21), chunk=chunk) for chunk in (2**20, 2**21)]
    for result, chunk in zip(results, ("1 M", "2 M")):
        print(f"1 ps TDC, chunks of {chunk}: gains {[round(gain, 6) for _, gain in result.gains_db]} dB, ceiling {result.ceiling_db:.6f} dB")
    assert np.allclose([gain for _, gain in results[0].gains_db], [gain for _, gain in results[1].gains_db], rtol=0, atol=1e-6)
    assert results[0].ceiling_db == pytest.approx(results[1].ceiling_db, abs=1e-9)
    assert np.allclose(results[0].table, results[1].table, rtol=1e-9, atol=1e-12)


def test_both_updates_run_side_by_side_on_one_record():
    both = model.compare(UNIFORM, 0.2, 4, samples=2**21, checkpoints=(2**21,))
    alone = model.run(UNIFORM, 0.2, 4, samples=2**21, checkpoints=(2**21,), gear=False)
    print(f"1 ps TDC, noise 0.2 ps, 2 M samples: fixed step {both['fixed'].snr_gain_db:.4f} dB (alone {alone.snr_gain_db:.4f} dB),"
          f" gear start {both['gear'].snr_gain_db:.4f} dB, ceiling {both['gear'].ceiling_db:.4f} dB")
    assert both["fixed"].snr_gain_db == pytest.approx(alone.snr_gain_db, abs=1e-9)
    assert both["gear"].ceiling_db == both["fixed"].ceiling_db == pytest.approx(alone.ceiling_db, abs=1e-9)
    assert both["gear"].snr_gain_db > both["fixed"].snr_gain_db


def test_simulate_starts_from_the_averaged_search():
    result = model.simulate(0.27, 5.41, 0.703, 2, samples=2**20, checkpoints=(2**20,))
    td, error = trim.settle(result.offsets_ps, 0.703, 2, cycle=False)
    print(f"tt offsets and noise, seed 2: the averaged search leaves td {td:+.3f} ps, {error:+.3f} ps from the centre;"
          f" simulate reports {result.centre_error_ps:+.3f} ps, gain {result.snr_gain_db:.2f} dB after 1 M samples")
    assert result.centre_error_ps == error
    assert abs(error) <= trim.STEP_PS


@pytest.mark.parametrize("arguments, keywords", [
    ((0.0, 0.0, 0.3, 1), {}),
    ((0.0, -6.0, 0.3, 1), {}),
    ((0.0, 6.0, -0.1, 1), {}),
    ((0.0, 6.0, float("nan"), 1), {}),
    ((float("inf"), 6.0, 0.3, 1), {}),
    ((0.0, 6.0, 0.3, -1), {}),
    ((0.0, 6.0, 0.3, 1), {"samples": 2**20 + 1, "checkpoints": (2**20,)}),
    ((0.0, 6.0, 0.3, 1), {"samples": 2**19, "checkpoints": ()}),
    ((0.0, 6.0, 0.3, 1), {"samples": 2**21, "checkpoints": (2**19,)}),
    ((0.0, 6.0, 0.3, 1), {"samples": 2**21, "checkpoints": (2**22,)}),
    ((0.0, 6.0, 0.3, 1), {"samples": 2**21}),
])
def test_simulate_refuses_bad_input(arguments, keywords):
    with pytest.raises(ValueError) as caught:
        model.simulate(*arguments, **keywords)
    print(f"simulate{arguments} {keywords}: {caught.value}")
