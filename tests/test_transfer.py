"""Transfer and lead bench analysis"""

import importlib.util
import pathlib

import numpy as np
import pytest

from hopjit import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("transfer_bench", ROOT / "tb" / "transfer.py")
transfer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(transfer)


def run_search(code_of_trim, start=0, lead_in=0):
    """Trims and counts as the search logic and a circuit with the given code(trim) would record them."""
    trims, counts, trial, decided = [], [], 16, 0
    for capture in range(transfer.SEARCH_CYCLES):
        count = code_of_trim(trial)
        counts.append(count)
        if 1 <= capture <= 5:
            bit = 1 << (5 - capture)
            if count < 32:
                decided |= bit
            trial = decided | (bit >> 1) if capture < 5 else decided
        elif capture == 6:
            first = (trial, count)
            trial = min(trial + 1, 31)
        elif capture == 7:
            trial = measure.search_result([first[0], trial], [first[1], count])[0]
        trims.append(trial)
    return np.array([16] * lead_in + trims), np.array([0] * lead_in + counts)


def test_search_finds_the_centre_of_a_linear_code():
    trims, counts = run_search(lambda trim: 3 * trim - 10)
    assert transfer.search(trims, counts, 0)[:2] == (14, 32)


def test_search_of_a_late_phase():
    trims, counts = run_search(lambda trim: 2 * trim + 5, lead_in=8)
    assert transfer.search(trims, counts, 8)[:2] == (13, 31)


def test_search_at_the_ends():
    trims, counts = run_search(lambda trim: 63)
    assert transfer.search(trims, counts, 0)[:2] == (0, 63)
    trims, counts = run_search(lambda trim: 0)
    assert transfer.search(trims, counts, 0)[:2] == (31, 0)


def test_search_that_never_left_reset_fails():
    trims, counts = run_search(lambda trim: 2 * trim)
    trims[:] = 0
    with pytest.raises(measure.MeasureError):
        transfer.search(trims, counts, 0)


def test_search_disagreeing_with_its_counts_fails():
    trims, counts = run_search(lambda trim: 3 * trim - 10)
    counts[7] = 60
    with pytest.raises(measure.MeasureError):
        transfer.search(trims, counts, 0)


def test_schedule_advances_clk_in_by_the_lead_less_the_skew():
    clocks = transfer.clock_params()
    rises, advances, searches, period = transfer.schedule(clocks, "transfer")
    assert searches == [0]
    # the run ends on the last sweep step
    assert len(rises) == transfer.SEARCH_CYCLES + len(transfer.SKEWS_PS)
    first = transfer.SEARCH_CYCLES
    last = first + len(transfer.SKEWS_PS) - 1
    assert advances[first] == pytest.approx((clocks["lead_ps"] - transfer.SKEWS_PS[0]) * 1e-12)
    assert advances[last] == pytest.approx((clocks["lead_ps"] - transfer.SKEWS_PS[-1]) * 1e-12)
    assert period == pytest.approx(10e-9)


def test_sweep_reaches_past_30_ps_at_the_array_in_steps_under_3_ps():
    # pin-to-array gain 0.71 to 0.78, centre within 6 ps, 0.45 ps scatter of each reading (transfer runs)
    skews = np.array(transfer.SKEWS_PS)
    print(f"pin skews {skews[0]} to {skews[-1]} ps in {len(skews)} steps")
    assert 0.71 * skews[0] + 6 <= -30 and 0.71 * skews[-1] - 6 >= 30
    assert np.all(0.78 * np.diff(skews) + 0.45 <= 3)


def test_lead_schedule_searches_at_both_ends():
    clocks = transfer.clock_params()
    rises, advances, searches, _ = transfer.schedule(clocks, "lead")
    assert searches == [0, transfer.SEARCH_CYCLES]
    assert advances[0] == pytest.approx(clocks["lead_min_ps"] * 1e-12)
    assert advances[-1] == pytest.approx(clocks["lead_max_ps"] * 1e-12)
    assert clocks["lead_min_ps"] < clocks["lead_ps"] < clocks["lead_max_ps"]


def test_reset_falls_after_time_zero_before_each_search():
    rises, _, searches, _ = transfer.schedule(transfer.clock_params(), "lead")
    points = [float(word) for word in transfer.reset_pwl(rises, searches, 1.2).split()]
    times, values = points[0::2], points[1::2]
    assert values[0] == 1.2
    falls = [times[index] for index in range(1, len(values)) if values[index - 1] > 0.6 > values[index]]
    assert len(falls) == 2
    assert all(fall > 0 for fall in falls)
    assert falls[1] < rises[transfer.SEARCH_CYCLES]


def test_unknown_mode_fails():
    with pytest.raises(SystemExit):
        transfer.schedule(transfer.clock_params(), "sweep")


def linear_sweep(codes_per_ps):
    """Judged steps of a sweep whose code rises linearly with td about 31.5."""
    td = np.arange(-30, 30.01, 2.5)
    return td, np.clip(np.round(31.5 + codes_per_ps * td), 0, 63).astype(int)


@pytest.mark.parametrize("codes_per_ps, sigma_ps", [(4.0, 5.0), (4.0, 7.0), (2.0, 12.0)])
def test_agreement_of_the_expected_curve_with_the_sweep(codes_per_ps, sigma_ps):
    td, codes = linear_sweep(codes_per_ps)
    figures = transfer.agreement(td, codes, sigma_ps)
    print(figures)
    assert figures["model_span_ps"] == pytest.approx(1.3243 * sigma_ps, rel=1e-3)
    transistors = figures["transistor_span_ps"]
    assert transistors == pytest.approx(31 / codes_per_ps, rel=0.05)
    expected = 100 * abs(figures["model_span_ps"] - transistors) / transistors
    assert figures["agreement_pct"] == pytest.approx(expected)


def test_agreement_with_the_model_span_above_and_below():
    td, codes = linear_sweep(4.0)
    below = transfer.agreement(td, codes, 5.0)
    above = transfer.agreement(td, codes, 7.0)
    assert below["model_span_ps"] < below["transistor_span_ps"] < above["model_span_ps"]
    assert below["agreement_pct"] == pytest.approx(100 * (1 - 6.6216 / below["transistor_span_ps"]), rel=1e-3)
    assert above["agreement_pct"] == pytest.approx(100 * (9.2702 / above["transistor_span_ps"] - 1), rel=1e-3)


def test_agreement_fails_when_the_sweep_misses_a_code():
    td, codes = linear_sweep(4.0)
    with pytest.raises(measure.MeasureError):
        transfer.agreement(td, np.minimum(codes, 40), 6.0)
