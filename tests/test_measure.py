"""Transfer-bench measurements"""

import math
import subprocess

import numpy as np
import pytest

from hopjit import measure, rawfile


def ramp(start, edge, stop=2e-9, points=2001, vdd=1.2, rising=True):
    time = np.linspace(0, stop, points)
    value = np.clip((time - start) / edge, 0, 1) * vdd
    return time, value if rising else vdd - value


# crossings
def test_crossing_of_a_ramp_is_exact():
    time, value = ramp(1e-9, 100e-12)
    assert measure.crossings(time, value, 0.6)[0] == pytest.approx(1.05e-9, abs=1e-15)


def test_falling_edge_is_not_a_rising_one():
    time, value = ramp(1e-9, 100e-12, rising=False)
    assert measure.crossings(time, value, 0.6, rising=True).size == 0
    assert measure.crossings(time, value, 0.6, rising=False)[0] == pytest.approx(1.05e-9, abs=1e-15)


def test_window_needs_exactly_one_edge():
    time, value = ramp(1e-9, 100e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge_in_window(time, value, 0.6, 0, 0.5e-9)
    assert measure.edge_in_window(time, value, 0.6, 0.5e-9, 1.5e-9) == pytest.approx(1.05e-9, abs=1e-15)


def test_td_sign_follows_the_later_clock():
    time, reference = ramp(1.000e-9, 100e-12)
    _, sampling = ramp(1.005e-9, 100e-12)
    td = measure.crossings(time, sampling, 0.6)[0] - measure.crossings(time, reference, 0.6)[0]
    assert td == pytest.approx(5e-12, abs=1e-15)
    swapped = measure.crossings(time, reference, 0.6)[0] - measure.crossings(time, sampling, 0.6)[0]
    assert swapped == pytest.approx(-5e-12, abs=1e-15)


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 2], 0.5)


# logic levels
def test_logic_levels_and_undecided_sample():
    assert list(measure.logic_levels([0.05, 1.15, 0.2], 1.2)) == [0, 1, 0]
    with pytest.raises(measure.MeasureError):
        measure.logic_levels([0.05, 0.6], 1.2)


def test_sample_outside_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample([0, 1], [0, 1], 2)


# codes
def test_code_span_and_decreases():
    codes = [3, 5, 9, 8, 20, 60]
    assert measure.code_span(codes) == 57
    assert measure.code_decreases(codes) == 1
    assert measure.code_span(codes[::-1]) == -57
    assert measure.code_decreases(codes[::-1]) == 4
    with pytest.raises(measure.MeasureError):
        measure.code_span([5])


def test_offsets_one_ps_apart_give_a_31_ps_span():
    offsets = np.arange(63) - 31.0
    td = np.arange(-30, 31, 3.0)
    codes = np.array([np.sum(offsets < value) for value in td])
    assert measure.td_span(td, codes) == pytest.approx(31, abs=0.5)


def test_span_of_a_doubled_spread_doubles():
    offsets = 2 * (np.arange(63) - 31.0)
    td = np.arange(-70, 71, 3.0)
    codes = np.array([np.sum(offsets < value) for value in td])
    assert measure.td_span(td, codes) == pytest.approx(62, abs=1)


def test_sweep_that_never_reaches_a_code_fails():
    with pytest.raises(measure.MeasureError):
        measure.td_at_code([0, 3, 6], [0, 5, 10], 47)


# trim search
def test_sweep_window_keeps_the_steps_inside_30_ps():
    td = (np.arange(29) * 2.75 - 36.0) * 1e-12
    inside, largest = measure.sweep_window(td)
    print(f"judged {len(inside)} steps, td {td[inside[0]] * 1e12:+.2f} to {td[inside[-1]] * 1e12:+.2f} ps")
    assert np.all(np.abs(td[inside]) <= 30e-12)
    assert td[inside[0] - 1] < -30e-12 and td[inside[-1] + 1] > 30e-12
    assert largest == pytest.approx(2.75e-12)


def test_sweep_short_of_either_end_fails():
    td = (np.arange(21) * 3.0 - 33.0) * 1e-12
    with pytest.raises(measure.MeasureError, match="short"):
        measure.sweep_window(td)
    with pytest.raises(measure.MeasureError, match="short"):
        measure.sweep_window(-td[::-1] - 6e-12)


def test_sweep_with_a_wide_step_fails_wherever_it_lies():
    for wide in (3, 20):
        td = (np.arange(30) * 2.5 - 36.0) * 1e-12
        td[wide:] += 0.7e-12
        with pytest.raises(measure.MeasureError, match="exceeds"):
            measure.sweep_window(td)


def test_sweep_that_does_not_rise_fails():
    td = (np.arange(30) * 2.5 - 36.0) * 1e-12
    td[[10, 11]] = td[[11, 10]]
    with pytest.raises(measure.MeasureError):
        measure.sweep_window(td)


def test_search_result_picks_the_closer_count_in_both_orders():
    assert measure.search_result([12, 13], [28, 33]) == (13, 33)
    assert measure.search_result([12, 13], [30, 36]) == (12, 30)
    assert measure.search_result([12, 13], [31, 32]) == (12, 31)


def test_search_failure_only_at_an_end_code_far_from_centre():
    assert measure.search_failed(0, 50)
    assert measure.search_failed(31, 12)
    assert not measure.search_failed(31, 28)
    assert not measure.search_failed(15, 50)


# raw files
RC_DECK = """rc step
v1 a 0 pwl(0 0 1n 0 1.01n 1)
r1 a b 1k
c1 b 0 1p
.control
set filetype=binary
tran 10p 5n
write {path}
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    deck = folder / "rc.sp"
    deck.write_text(RC_DECK.format(path=folder / "rc.raw"))
    print("running ngspice on an RC step")
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True)
    return folder / "rc.raw"


def test_raw_file_holds_the_rc_answer(rc_raw):
    vectors = rawfile.read(rc_raw, ["time", "v(b)"])
    time, value = vectors["time"], vectors["v(b)"]
    crossing = measure.crossings(time, value, 1 - np.exp(-1))[0]
    assert crossing - 1.005e-9 == pytest.approx(1e-9, rel=0.02)


def test_truncated_raw_file_fails(rc_raw, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(rc_raw.read_bytes()[:-100])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_missing_vector_and_garbled_raw_file_fail(rc_raw, tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(rc_raw, ["v(nowhere)"])
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nBinary:\n\x00")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(garbled)
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(empty)


def normal_codes(td, mean, sigma, count=63):
    return np.array([count / 2 * (1 + math.erf((value - mean) / sigma / math.sqrt(2))) for value in td])


@pytest.mark.parametrize("mean, sigma", [(1.7, 6.2), (-4.0, 3.1), (0.0, 12.4)])
def test_normal_fit_of_an_exact_curve(mean, sigma):
    td = np.arange(-30, 30.1, 2.5)
    fitted = measure.normal_fit(td, normal_codes(td, mean, sigma))
    print(f"fit of mean {mean}, sigma {sigma}: {fitted}")
    assert fitted == pytest.approx((mean, sigma), abs=1e-6)


def test_normal_fit_of_whole_codes_stays_within_a_tenth_of_a_picosecond():
    td = np.arange(-31.5, 31.6, 2.6)
    codes = np.round(normal_codes(td, 2.3, 6.4))
    mean, sigma = measure.normal_fit(td, codes)
    assert abs(mean - 2.3) < 0.1 and abs(sigma - 6.4) < 0.1


def test_normal_fit_reads_a_reversed_curve_as_a_negative_mean():
    td = np.arange(-30, 30.1, 3.0)
    assert measure.normal_fit(td, normal_codes(td, -5.0, 6.0))[0] == pytest.approx(-5.0, abs=1e-6)
    assert measure.normal_fit(td, normal_codes(td, 5.0, 6.0))[0] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("td, codes", [
    ([0.0, 1.0], [10, 20]),
    ([0.0, 1.0, 2.0], [10, 20]),
    ([0.0, 1.0, float("nan")], [10, 20, 30]),
    ([0.0, 1.0, 2.0], [10, 20, 64]),
    ([0.0, 1.0, 2.0, 3.0], [0, 0, 63, 63]),
])
def test_normal_fit_of_garbled_pairs_fails(td, codes):
    with pytest.raises(measure.MeasureError):
        measure.normal_fit(td, codes)
