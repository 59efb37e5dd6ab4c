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


def test_search_keeps_the_cycle_that_ran_at_the_chosen_trim():
    trims, counts = run_search(lambda trim: 3 * trim - 10)
    trim, code, trials, found, kept = transfer.search(trims, counts, 0)
    print(f"last trials {trials[6:]} counted {found[6:]}, kept cycle {kept}")
    assert (trials[kept], found[kept]) == (trim, code)
    trims, counts = run_search(lambda trim: 2 * trim + 5, lead_in=8)
    trim, code, trials, found, kept = transfer.search(trims, counts, 8)
    assert kept in (14, 15) and (trials[kept - 8], found[kept - 8]) == (trim, code)


def test_search_schedule_holds_the_lead():
    clocks = transfer.clock_params()
    rises, advances, resets, period = transfer.schedule(clocks, "search")
    assert resets == [0]
    assert len(rises) == transfer.SEARCH_CYCLES
    assert advances == [pytest.approx(clocks["lead_ps"] * 1e-12)] * transfer.SEARCH_CYCLES
    assert period == pytest.approx(10e-9)


def test_sweep_schedule_advances_clk_in_by_the_lead_less_the_skew():
    clocks = transfer.clock_params()
    skews = transfer.sweep_skews(-7.5)
    rises, advances, resets, _ = transfer.schedule(clocks, "sweep", skews)
    assert resets == [0]
    # the run ends on the last sweep step
    assert len(rises) == len(skews)
    assert advances[0] == pytest.approx((clocks["lead_ps"] - skews[0]) * 1e-12)
    assert advances[-1] == pytest.approx((clocks["lead_ps"] - skews[-1]) * 1e-12)


def sweep_at_the_array(skews, centre_ps, gain):
    """td at the array for a straight pin-to-array gain, reading scatter left out."""
    return centre_ps + gain * np.asarray(skews)


@pytest.mark.parametrize("centre_ps", [-7.5, -3.0, 0.0, 4.2, 7.5, -15.0, 15.0])
@pytest.mark.parametrize("gain", [transfer.GAIN_MIN, transfer.GAIN_MAX])
def test_sweep_reaches_past_30_ps_at_the_array_in_steps_under_3_ps(centre_ps, gain):
    skews = transfer.sweep_skews(centre_ps)
    td = sweep_at_the_array(skews, centre_ps, gain)
    print(f"centre {centre_ps:+.1f} ps, gain {gain}: pin skews {skews[0]:+.2f} to {skews[-1]:+.2f} ps in {len(skews)} steps, td {td[0]:+.2f} to {td[-1]:+.2f} ps")
    scatter = transfer.READING_SCATTER_PS
    assert td[0] + scatter < -30 and td[-1] - scatter > 30
    assert np.all(np.diff(td) + scatter <= 3)
    assert len(skews) <= transfer.SWEEP_STEPS_MAX
    inside, largest = measure.sweep_window(td * 1e-12)
    assert largest * 1e12 == pytest.approx(gain * transfer.PIN_STEP_PS)


def test_sweep_of_the_short_ss_cold_draw():
    # centre at -7.5 ps, where the fixed sweep of +-51.2 ps ended at +29.2 ps
    skews = transfer.sweep_skews(-7.5)
    assert len(skews) == 29
    assert skews[0] == pytest.approx(-34.2) and skews[-1] == pytest.approx(55.4)
    for gain in (0.71, 0.78):
        td = sweep_at_the_array(skews, -7.5, gain)
        assert td[0] <= -31.5 and td[-1] >= 31.5


def test_sweep_keeps_its_margin_for_every_centre_in_the_range():
    margin = transfer.REACH_MARGIN_PS
    for centre_ps in np.linspace(-30, 30, 601):
        skews = transfer.sweep_skews(centre_ps)
        assert len(skews) == 29
        for gain in (transfer.GAIN_MIN, transfer.GAIN_MAX):
            td = sweep_at_the_array(skews, centre_ps, gain)
            assert td[0] <= -30 - margin + 1e-9 and td[-1] >= 30 + margin - 1e-9


def test_sweep_costs_no_more_cycles_than_the_fixed_one():
    for centre_ps in np.arange(-20, 20.1, 0.7):
        assert transfer.SEARCH_CYCLES + len(transfer.sweep_skews(centre_ps)) < 41


def test_sweep_around_a_centre_past_the_range():
    # a centre beyond -31.5 ps puts both ends at positive skews, where the higher gain reaches least
    skews = transfer.sweep_skews(-40.0)
    for gain in (0.71, 0.78):
        td = sweep_at_the_array(skews, -40.0, gain)
        assert td[0] < -30 and td[-1] > 30


def test_sweep_too_far_from_the_centre_fails():
    with pytest.raises(measure.MeasureError, match="sweep steps"):
        transfer.sweep_skews(200.0)


@pytest.mark.parametrize("centre", [float("nan"), float("inf"), None, "", "-7.5 ps"])
def test_sweep_from_a_garbled_centre_fails(centre):
    with pytest.raises(measure.MeasureError, match="no td at zero pin skew"):
        transfer.sweep_skews(centre)


def test_sweep_plan_from_the_search_figures():
    trim, skews = transfer.sweep_plan({"trim": 7, "centre_code": 29, "centre_td_ps": -7.5})
    assert trim == 7 and skews == transfer.sweep_skews(-7.5)


@pytest.mark.parametrize("result, message", [
    (None, "no result"),
    ({}, "lacks trim, centre_code, centre_td_ps"),
    ({"trim": 7, "centre_code": 29}, "lacks centre_td_ps"),
    ({"trim": 32, "centre_code": 29, "centre_td_ps": -7.5}, "not a code"),
    ({"trim": "7", "centre_code": 29, "centre_td_ps": -7.5}, "not a code"),
    ({"trim": 7, "centre_code": 29, "centre_td_ps": float("nan")}, "no td at zero pin skew"),
])
def test_sweep_plan_from_a_missing_or_garbled_search_fails(result, message):
    with pytest.raises(measure.MeasureError, match=message):
        transfer.sweep_plan(result)


def test_sweep_deck_holds_the_trim_and_the_search_deck_does_not():
    clocks = transfer.clock_params()
    netlist = ROOT / "spice" / "hopjit_core.spice"
    swept = transfer.deck(clocks, 1.2, "header.spice", netlist, "sweep", transfer.sweep_skews(0.0), 13)
    searched = transfer.deck(clocks, 1.2, "header.spice", netlist, "search")
    held = {line.split()[0]: line.split()[-1] for line in swept.splitlines() if line.startswith("vtrim")}
    assert held == {"vtrim0": "1.2", "vtrim1": "0", "vtrim2": "1.2", "vtrim3": "1.2", "vtrim4": "0"}
    assert "rtrim0 trimsrc0 trim0 1k" in searched and "vtrim0" not in searched
    assert "xtop.xcore.lr5" in swept and "xtop.xcore.lr5" not in searched
    with pytest.raises(SystemExit):
        transfer.deck(clocks, 1.2, "header.spice", netlist, "search", trim=13)


def test_lead_schedule_searches_at_both_ends():
    clocks = transfer.clock_params()
    rises, advances, resets, _ = transfer.schedule(clocks, "lead")
    assert resets == [0, transfer.SEARCH_CYCLES]
    assert advances[0] == pytest.approx(clocks["lead_min_ps"] * 1e-12)
    assert advances[-1] == pytest.approx(clocks["lead_max_ps"] * 1e-12)
    assert clocks["lead_min_ps"] < clocks["lead_ps"] < clocks["lead_max_ps"]


def test_reset_falls_after_time_zero_before_each_search():
    rises, _, resets, _ = transfer.schedule(transfer.clock_params(), "lead")
    points = [float(word) for word in transfer.reset_pwl(rises, resets, 1.2).split()]
    times, values = points[0::2], points[1::2]
    assert values[0] == 1.2
    falls = [times[index] for index in range(1, len(values)) if values[index - 1] > 0.6 > values[index]]
    assert len(falls) == 2
    assert all(fall > 0 for fall in falls)
    assert falls[1] < rises[transfer.SEARCH_CYCLES]


def test_unknown_mode_fails():
    with pytest.raises(SystemExit):
        transfer.schedule(transfer.clock_params(), "transfer")
    with pytest.raises(measure.MeasureError):
        transfer.schedule(transfer.clock_params(), "sweep", [])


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


def ramps(time, edges, vdd=1.2, rise=50e-12):
    """A clock that rises at each edge and falls 5 ns later, with linear edges."""
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / rise, 0, 1) - np.clip((time - edge - 5e-9) / rise, 0, 1)
    return vdd * value


def test_insertion_delay_reads_the_latest_clock_input_after_the_root():
    rises = [2e-9, 12e-9, 22e-9]
    time = np.arange(0, 30e-9, 1e-12)
    raw = {"time": time, "v(xtop.rr)": ramps(time, [rise + 0.1e-9 for rise in rises])}
    for index in range(transfer.LEAVES):
        raw[f"v({transfer.buffer_out('r', index)})"] = ramps(time, [rise + 0.7e-9 for rise in rises])
        late = [0.71e-9, 0.72e-9 + (3e-12 if index == 40 else 0), 0.70e-9]
        raw[f"v({transfer.buffer_out('s', index)})"] = ramps(time, [rise + delay for rise, delay in zip(rises, late)])
    delays = transfer.insertion_delays(raw, rises, 1.2)
    print(f"insertion delays {delays * 1e9} ns")
    assert delays == pytest.approx([0.61e-9, 0.623e-9, 0.60e-9], abs=1e-14)
    td = transfer.mean_arrival_difference(raw, transfer.buffer_out, 0.6, rises, rising=True)
    assert td == pytest.approx([10e-12, 20e-12 + 3e-12 / 64, 0.0], abs=1e-14)


def test_insertion_delay_without_an_edge_in_a_cycle_fails():
    rises = [2e-9, 12e-9]
    time = np.arange(0, 20e-9, 1e-12)
    raw = {"time": time, "v(xtop.rr)": ramps(time, [2.1e-9])}
    with pytest.raises(measure.MeasureError, match="0 rising crossings of v\\(xtop.rr\\)"):
        transfer.arrivals(raw, "v(xtop.rr)", 0.6, rises, rising=True)
