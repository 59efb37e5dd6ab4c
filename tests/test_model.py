"""Jitter compensation model"""

import math
from statistics import NormalDist

import numpy as np
import pytest

from hopjit import model
from hopjit.model import calibration, reconstruction, spectrum, tdc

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
def test_block_update_matches_per_sample():
    rng = np.random.default_rng(9)
    count = 40_000
    codes = np.clip(np.rint(rng.normal(31.5, 6, count)), 0, 63).astype(np.int64)
    g = 2.3 * np.cos(2 * np.pi * 0.38 * np.arange(count) + 0.4)
    target = (np.arange(64) - 31.5) * 2.5e-5
    error = target[codes] * g + rng.normal(0, 2e-4, count)
    start = rng.normal(0, 1e-5, 64)

    for step in (calibration.STEP, 2.0**-6):
        slow_read, slow_table = calibration.update_per_sample(codes, error, g, start, step)
        fast_read, fast_table = calibration.update(codes, error, g, start, step, block=4096)
        difference = max(np.max(np.abs(fast_read - slow_read)), np.max(np.abs(fast_table - slow_table)))
        moved = np.max(np.abs(slow_table - start))
        print(f"{count} samples, step 2^{math.log2(step):.0f}, blocks of 4096: largest difference {difference:.2e}, table moved {moved:.2e}")
        assert difference < 1e-12 * np.max(np.abs(slow_table))
        assert moved > 1e-6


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
