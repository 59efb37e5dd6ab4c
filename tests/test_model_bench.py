"""Comparator run, noise estimate and agreement of the model bench"""

import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_bench"
sys.path.insert(0, str(ROOT))

from tb import comparators, noise  # noqa: E402
from tb import model as bench  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# seeds
def test_two_samples_draw_disjoint_seeds():
    first, second = comparators.seeds(1), comparators.seeds(2)
    print(f"sample 1: {first[0]} to {first[-1]}, sample 2: {second[0]} to {second[-1]}")
    assert len(first) == len(set(first)) == 40
    assert len(second) == len(set(second)) == 40
    assert not set(first) & set(second)


def test_sample_seed_comes_from_signoff():
    assert comparators.sample_seed({"SIGNOFF_SEED": "2"}) == 2
    for bad in ({}, {"SIGNOFF_SEED": ""}, {"SIGNOFF_SEED": "0"}, {"SIGNOFF_SEED": "two"}):
        with pytest.raises(comparators.ComparatorError):
            comparators.sample_seed(bad)


# header and deck
def seed_lines(text):
    return re.findall(r"(?im)^\.options?\b.*\bseed\s*=\s*(\d+)", text)


def test_header_gets_the_new_seed_on_its_one_seed_line():
    header = comparators.seeded_header(case("header.spice"), 2017)
    print(header)
    assert seed_lines(header) == ["2017"]
    assert "method=gear klu" in header
    assert len(header.splitlines()) == len(case("header.spice").splitlines())


def test_deck_holds_exactly_one_seed_line_ahead_of_the_step_body():
    deck = comparators.deck(case("header.spice"), "/tmp/cells.spice", comparators.step_body("/project"), 1005)
    assert seed_lines(deck) == ["1005"]
    assert deck.splitlines()[0] == "hopjit comparator offset, seed 1005"
    assert deck.index(".option seed=1005") < deck.index(".include /tmp/cells.spice") < deck.index("xcmp clkr clks q")
    assert "$ROOT" not in deck and ".include /project/tb/clocks.inc" in deck


def test_header_without_one_seed_line_fails():
    header = case("header.spice")
    with pytest.raises(comparators.ComparatorError):
        comparators.seeded_header(header.replace("seed=1 ", ""), 3)
    with pytest.raises(comparators.ComparatorError):
        comparators.seeded_header(header + ".option seed=7\n", 3)


def test_noise_header_carries_no_klu():
    header = comparators.without_klu(case("header.spice"))
    print(header)
    assert not re.search(r"(?i)\bklu\b", header)
    assert seed_lines(header) == ["1"]
    assert ".option seed=1 method=gear" in header
    alone = comparators.without_klu("* corner\n.option klu\n.temp 27\n")
    assert alone == "* corner\n.temp 27\n"


# ngspice logs of the step runs
def test_offset_read_from_a_step_log():
    text = case("step_offset.log")
    comparators.check_log(text, "step_offset.log")
    assert comparators.read_offset(text, "step_offset.log") == pytest.approx(4.0383)


@pytest.mark.parametrize("name", ["step_no_offset.log", "step_empty_offset.log", "step_garbled_offset.log"])
def test_missing_or_garbled_offset_fails(name):
    with pytest.raises(comparators.ComparatorError):
        comparators.read_offset(case(name), name)


def test_offset_printed_twice_fails():
    with pytest.raises(comparators.ComparatorError):
        comparators.read_offset(case("step_offset.log") + "offset_ps = 1.5\n", "twice")


def test_ngspice_error_voids_a_step_log():
    with pytest.raises(comparators.ComparatorError):
        comparators.check_log(case("step_error.log"), "step_error.log")
    with pytest.raises(comparators.ComparatorError):
        comparators.check_log(" meas tran tr when v(rootr)=0.6 fall=1 failed!\n", "failed measure")


def test_equal_offsets_of_two_seeds_fail():
    comparators.check_distinct([1001, 1002, 1003], [1.5, -2.0, 1.25])
    with pytest.raises(comparators.ComparatorError):
        comparators.check_distinct([1001, 1002, 1003], [1.5, -2.0, 1.5])


def test_spread_is_the_sample_standard_deviation():
    mean, sigma = comparators.spread([1.0, 2.0, 3.0, 6.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(math.sqrt(14 / 3))


# agreement
@pytest.mark.parametrize("model, transistors, expected", [(12.0, 10.0, 20.0), (8.0, 10.0, 20.0), (10.0, 8.0, 25.0), (10.0, 12.5, 20.0)])
def test_agreement_in_both_orders(model, transistors, expected):
    found = comparators.agreement_pct(model, transistors)
    print(f"model {model} ps, transistors {transistors} ps: {found:.2f} %")
    assert found == pytest.approx(expected)


def test_agreement_without_a_span_fails():
    for model, transistors in ((10.0, 0.0), (0.0, 10.0), (float("nan"), 10.0), (10.0, -3.0)):
        with pytest.raises(comparators.ComparatorError):
            comparators.agreement_pct(model, transistors)


# noise arithmetic
def white(density, low=1.0, high=1e11, per_decade=20):
    frequency = np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)
    return frequency, np.full(frequency.size, density)


def test_band_power_of_white_and_flicker_noise():
    frequency, density = white(3e-9)
    assert noise.band_power(frequency, density, 10, 1e9) == pytest.approx(9e-18 * (1e9 - 10), rel=1e-9)
    flicker = np.sqrt(2e-10 / frequency)
    assert noise.band_power(frequency, flicker, 10, 1e9) == pytest.approx(2e-10 * math.log(1e8), rel=0.01)


def test_band_outside_the_spectrum_fails():
    frequency, density = white(3e-9, low=100, high=1e10)
    with pytest.raises(noise.NoiseError):
        noise.band_power(frequency, density, 10, 1e9)
    with pytest.raises(noise.NoiseError):
        noise.band_power(frequency, density, 1e3, 1e11)


def test_leaf_noise_of_white_current_noise():
    # 2 pA/rtHz over 100 ps: sqrt(4e-24 x 100p / 2) = 14.1 aC, over 20 uA
    frequency, density = white(2e-12)
    found = noise.leaf_noise(frequency, density, 100e-12, 20e-6, 10.0)
    print(f"leaf noise {found * 1e12:.4f} ps")
    assert found == pytest.approx(0.70711e-12, rel=1e-4)
    assert noise.leaf_noise(frequency, density, 100e-12, -20e-6, 10.0) == pytest.approx(found)


def test_comparator_noise_of_white_current_noise():
    # 2 pA/rtHz over 100 ps is 14.1 aC an output; 100 mV/fC against 5 mV/ps of skew
    frequency, density = white(2e-12)
    found = noise.comparator_noise(frequency, density, 100e-12, 1e14, 5e9, 10.0)
    print(f"comparator noise {found * 1e12:.4f} ps")
    assert found == pytest.approx(math.sqrt(2) * 1.41421e-17 * 1e14 / 5e9, rel=1e-4)
    assert found == pytest.approx(0.4e-12, rel=1e-4)


def test_noise_without_current_window_or_sensitivity_fails():
    frequency, density = white(2e-12)
    with pytest.raises(noise.NoiseError):
        noise.leaf_noise(frequency, density, 100e-12, 0.0, 10.0)
    with pytest.raises(noise.NoiseError):
        noise.leaf_noise(frequency, density, 0.0, 20e-6, 10.0)
    with pytest.raises(noise.NoiseError):
        noise.comparator_noise(frequency, density, 100e-12, 0.0, 5e9, 10.0)
    with pytest.raises(noise.NoiseError):
        noise.comparator_noise(frequency, density, 100e-12, 1e14, -5e9, 10.0)


def test_split_sensitivity_from_both_sides():
    assert noise.sensitivity(-0.0103, -0.0225, 1e-12, "skew") == pytest.approx(6.1e9)
    assert noise.sensitivity(-0.0037, -0.0161, 5e-17, "charge") == pytest.approx(1.24e14)
    with pytest.raises(noise.NoiseError):
        noise.sensitivity(-0.0225, -0.0103, 1e-12, "skew")
    with pytest.raises(noise.NoiseError):
        noise.sensitivity(0.01, 0.01, 1e-12, "skew")


def test_two_leaves_and_the_comparator_combine():
    assert noise.combined(0.3, 0.4) == pytest.approx(math.sqrt(0.34))
    assert noise.combined(0.4, 0.3) == pytest.approx(math.sqrt(0.41))


def test_windows_follow_the_edge():
    edges = {"ttailon": 640e-12, "tlatchon": 814e-12, "vtntail": 0.29, "leafslope": 5e9}
    leaf, comparator = noise.windows(edges)
    assert leaf == pytest.approx(58e-12)
    assert comparator == pytest.approx(174e-12)
    with pytest.raises(noise.NoiseError):
        noise.windows(edges | {"tlatchon": 600e-12})
    with pytest.raises(noise.NoiseError):
        noise.windows(edges | {"leafslope": -5e9})


def test_resistor_check_against_4ktr():
    # 1142 ohm at 27 C, read through a 1 mS current source
    resistance, temperature = 1142.0, 27.0
    output = math.sqrt(4 * noise.BOLTZMANN * (temperature + 273.15) * resistance)
    input_density = output / (1e-3 * resistance)
    ratio = noise.resistor_ratio(output, input_density, 1e-3, temperature)
    assert ratio == pytest.approx(1.0, rel=1e-9)
    noise.check_resistor(ratio)
    loud = noise.resistor_ratio(1.2 * output, input_density, 1e-3, temperature)
    assert loud == pytest.approx(1.2, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.check_resistor(loud)
    quiet = noise.resistor_ratio(0.9 * output, 0.9 * input_density, 1e-3, temperature)
    assert quiet == pytest.approx(0.81, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.check_resistor(quiet)
    with pytest.raises(noise.NoiseError):
        noise.resistor_ratio(0.0, input_density, 1e-3, temperature)


def test_noise_figures_read_once_each():
    text = "vtntail = 0.29\ntailslope = 3.1e9\n"
    assert noise.read_figures(text, ("vtntail", "tailslope"), "log") == {"vtntail": 0.29, "tailslope": 3.1e9}
    for bad in ("vtntail = 0.29\n", text + "vtntail = 0.3\n", "vtntail = \ntailslope = 3.1e9\n"):
        with pytest.raises(noise.NoiseError):
            noise.read_figures(bad, ("vtntail", "tailslope"), "log")


def test_spectrum_file_read_and_refused(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e+01  2.0e-12 \n 1.0e+02  1.5e-12 \n")
    frequency, density = noise.read_spectrum(good)
    assert list(frequency) == [10.0, 100.0] and list(density) == [2e-12, 1.5e-12]
    for text in ("", " 1.0e+01  2.0e-12 \n", " 1.0e+01  2.0e-12 \n 1.0e+02  nan \n", " 1.0e+02  2.0e-12 \n 1.0e+01  1.5e-12 \n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(noise.NoiseError):
            noise.read_spectrum(bad)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "missing.txt")


def test_devices_found_in_the_drawn_cells():
    sizes = noise.sizes_of(case("cells.spice"))
    print(sizes)
    assert sizes["tail"] == {"w": "0.3u", "l": "0.26u"}
    assert sizes["cascode"] == {"w": "0.3u", "l": "0.26u"}
    assert sizes["latch"] == {"w": "0.3u", "l": "0.13u"}
    assert noise.threshold_current(sizes["tail"]) == pytest.approx(100e-9 * 0.3 / 0.26)
    with pytest.raises(noise.NoiseError):
        noise.device(case("cells.spice"), "hopjit_tcmp", "sg13_lv_nmos", "clkr", ("outr", "vss"))
    with pytest.raises(noise.NoiseError):
        noise.device(case("cells.spice"), "hopjit_rx", "sg13_lv_nmos", "in", ("out", "vss"))


def test_lowest_frequency_is_one_over_the_model_record():
    assert noise.record_hz(".param period_ns=10\n") == pytest.approx(1 / (2**23 * 10e-9))
    with pytest.raises(noise.NoiseError):
        noise.record_hz(".param lead_ps=160\n")


# convergence
class Finished:
    def __init__(self, gains, ceiling=18.0):
        self.gains_db = list(zip((2**21, 2**22, 2**23), gains))
        self.snr_before_db, self.snr_after_db = 62.9, 62.9 + gains[-1]
        self.snr_gain_db = gains[-1]
        self.ceiling_db = ceiling
        self.centre_error_ps = -1.2
        self.offsets_ps = np.arange(63) - 31.0
        self.frequency = np.linspace(0, 0.5, 9)
        self.spectrum_before_db = self.spectrum_after_db = np.zeros(9)
        self.table = self.ceiling_table = np.zeros(64)


class JitteryFinished(Finished):
    def __init__(self, gains):
        super().__init__(gains, ceiling=8.2)
        self.predicted_db = 8.1
        self.b = 0.86
        self.tdc_error_ps = 0.45
        self.centre_error_ps = 0.7


def both(gains, jittery_gains=(7.6, 7.7, 7.7)):
    return {**bench.figures(Finished(gains), 0.3, 5.4, {"noise_estimate_ps": 0.7}), **bench.jittery_figures(JitteryFinished(jittery_gains))}


@pytest.mark.parametrize("gains, settled", [
    ((18.0, 18.1, 18.3), True),
    ((17.0, 17.5, 18.0), True),
    ((12.6, 16.7, 17.9), False),
    ((18.0, 18.4, 17.8), False),
])
def test_bench_refuses_a_gain_still_moving(gains, settled):
    values = both(gains)
    print(f"gains {gains} dB: last doubling {values['gain_last_doubling_db']:+.2f} dB, ceiling {values['ceiling_db']} dB")
    assert values["gain_last_doubling_db"] == pytest.approx(gains[2] - gains[1])
    assert values["ceiling_db"] == 18.0
    assert list(values)[:9] == ["snr_gain_db", "snr_before_db", "snr_after_db", "gain_2m_db", "gain_4m_db", "gain_8m_db",
                                "gain_last_doubling_db", "ceiling_db", "centre_error_ps"]
    if settled:
        bench.check_settled(values)
    else:
        with pytest.raises(bench.SettlingError):
            bench.check_settled(values)


@pytest.mark.parametrize("gains, settled", [
    ((7.6, 7.7, 7.7), True),
    ((7.0, 7.3, 7.75), True),
    ((5.1, 6.6, 7.7), False),
    ((7.6, 8.0, 7.4), False),
])
def test_bench_refuses_a_scenario_2_gain_still_moving(gains, settled):
    values = both((18.0, 18.1, 18.3), gains)
    print(f"scenario 2 gains {gains} dB: last doubling {values['jittery_last_doubling_db']:+.2f} dB")
    assert values["jittery_last_doubling_db"] == pytest.approx(gains[2] - gains[1])
    assert values["jittery_gain_db"] == gains[2]
    assert values["jittery_gain_2m_db"] == gains[0] and values["jittery_gain_4m_db"] == gains[1]
    assert list(values)[-10:] == ["jittery_gain_db", "jittery_gain_2m_db", "jittery_gain_4m_db", "jittery_gain_8m_db",
                                  "jittery_last_doubling_db", "jittery_predicted_db", "jittery_ceiling_db", "jittery_b",
                                  "jittery_tdc_error_ps", "jittery_centre_error_ps"]
    assert values["centre_error_ps"] == -1.2 and values["jittery_centre_error_ps"] == 0.7
    if settled:
        bench.check_settled(values)
    else:
        with pytest.raises(bench.SettlingError) as caught:
            bench.check_settled(values)
        print(caught.value)
        assert "scenario 2" in str(caught.value) and "scenario 1" not in str(caught.value)


def test_bench_refuses_figures_without_scenario_2():
    values = bench.figures(Finished((18.0, 18.1, 18.3)), 0.3, 5.4, {"noise_estimate_ps": 0.7})
    with pytest.raises(bench.SettlingError):
        bench.check_settled(values)


def test_bench_refuses_a_missing_gain():
    result = Finished((18.0, 18.1, 18.3))
    result.gains_db = result.gains_db[1:]
    with pytest.raises(comparators.ComparatorError):
        bench.figures(result, 0.3, 5.4, {"noise_estimate_ps": 0.7})
    jittery = JitteryFinished((7.6, 7.7, 7.7))
    jittery.gains_db = jittery.gains_db[:2]
    with pytest.raises(comparators.ComparatorError):
        bench.jittery_figures(jittery)


def test_bench_refuses_a_non_finite_scenario_2_figure():
    for name in ("predicted_db", "b", "centre_error_ps"):
        jittery = JitteryFinished((7.6, 7.7, 7.7))
        setattr(jittery, name, float("nan"))
        with pytest.raises(comparators.ComparatorError) as caught:
            bench.jittery_figures(jittery)
        print(f"{name} not finite: {caught.value}")


def test_saved_arrays_of_both_scenarios(tmp_path):
    values = both((18.0, 18.1, 18.3), (7.6, 7.7, 7.9))
    path = tmp_path / "model.npz"
    bench.save(path, Finished((18.0, 18.1, 18.3)), JitteryFinished((7.6, 7.7, 7.9)), list(range(1, 41)), np.zeros(40), values)
    with np.load(path) as data:
        assert list(data["gain_samples"]) == list(data["jittery_gain_samples"]) == [2**21, 2**22, 2**23]
        assert list(data["jittery_gains_db"]) == [7.6, 7.7, 7.9]
        assert float(data["jittery_gain_db"]) == 7.9
        assert float(data["jittery_b"]) == 0.86
