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


def run_search(code_of, start=0, lead_in=0):
    """Coarse settings, trims and counts as the search logic and a circuit with the given code(coarse, trim) would record them."""
    coarse, trim = transfer.RESET_SETTING
    coarse_after, trims, counts, decided = [], [], [], 0
    for capture in range(transfer.SEARCH_CYCLES):
        count = code_of(coarse, trim)
        counts.append(count)
        if capture == 1:
            coarse = 1 if count >= 32 else 3
        elif capture == 2:
            coarse = coarse & 2 if count >= 32 else coarse
            trim = 16
        elif 3 <= capture <= 7:
            bit = 1 << (7 - capture)
            if count < 32:
                decided |= bit
            trim = decided | (bit >> 1) if capture < 7 else decided
        elif capture == 8:
            first = (trim, count)
            trim = min(trim + 1, 31)
        elif capture == 9:
            trim = measure.search_result([first[0], trim], [first[1], count])[0]
        coarse_after.append(coarse)
        trims.append(trim)
    lead = [transfer.RESET_SETTING[0]] * lead_in, [transfer.RESET_SETTING[1]] * lead_in, [0] * lead_in
    return np.array(lead[0] + coarse_after), np.array(lead[1] + trims), np.array(lead[2] + counts)


def linear(offset, slope, step):
    """A code that rises by slope a trim step and by step a coarse step, clamped to 0..63."""
    return lambda coarse, trim: int(min(63, max(0, offset + slope * trim + step * coarse)))


def test_search_finds_the_centre_of_a_linear_code():
    coarse, trims, counts = run_search(linear(-10, 3, 200))
    assert transfer.search(coarse, trims, counts, 0)[:3] == (0, 14, 32)


@pytest.mark.parametrize("offset, step, expected", [
    (-60, 70, (1, 2, 28)), (-118, 60, (2, 3, 29)), (-300, 60, (3, 17, 33)), (-100, 150, (0, 15, 35)),
    (-150, 60, (2, 7, 33)),
])
def test_search_sets_the_coarse_bits_first(offset, step, expected):
    coarse, trims, counts = run_search(linear(offset, 9, step))
    result = transfer.search(coarse, trims, counts, 0)
    print(f"code 9 trim {step:+d} coarse {offset:+d}: trials {result[3]}, chose {result[:3]}")
    assert result[:3] == expected
    assert result[3][:2] == [transfer.RESET_SETTING, transfer.RESET_SETTING]
    assert result[3][2] in ((1, 2), (3, 2)) and result[3][3] == (expected[0], 16)


def test_search_of_a_late_phase():
    coarse, trims, counts = run_search(linear(5, 2, 100), lead_in=8)
    assert transfer.search(coarse, trims, counts, 8)[:3] == (0, 13, 31)


def test_search_at_the_ends():
    coarse, trims, counts = run_search(linear(63, 0, 0))
    assert transfer.search(coarse, trims, counts, 0)[:3] == (0, 0, 63)
    coarse, trims, counts = run_search(linear(0, 0, 0))
    assert transfer.search(coarse, trims, counts, 0)[:3] == (3, 31, 0)


def test_search_that_never_left_reset_fails():
    coarse, trims, counts = run_search(linear(0, 2, 20))
    trims[:] = 16
    with pytest.raises(measure.MeasureError, match="never left reset"):
        transfer.search(coarse, trims, counts, 0)


def test_search_disagreeing_with_its_counts_fails():
    coarse, trims, counts = run_search(linear(-10, 3, 200))
    counts[9] = 60
    with pytest.raises(measure.MeasureError, match="recorded counts"):
        transfer.search(coarse, trims, counts, 0)


def test_search_whose_coarse_setting_moves_in_the_fine_steps_fails():
    coarse, trims, counts = run_search(linear(-118, 9, 60))
    coarse[6] = 3
    with pytest.raises(measure.MeasureError, match="coarse setting moved"):
        transfer.search(coarse, trims, counts, 0)


def test_search_keeps_the_cycle_that_ran_at_the_chosen_trim():
    coarse, trims, counts = run_search(linear(-10, 3, 200))
    setting, trim, code, trials, found, kept = transfer.search(coarse, trims, counts, 0)
    print(f"last trials {trials[8:]} counted {found[8:]}, kept cycle {kept}")
    assert (trials[kept], found[kept]) == ((setting, trim), code)
    coarse, trims, counts = run_search(linear(5, 2, 100), lead_in=8)
    setting, trim, code, trials, found, kept = transfer.search(coarse, trims, counts, 8)
    assert kept in (16, 17) and (trials[kept - 8], found[kept - 8]) == ((setting, trim), code)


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
    # a warm-up cycle at the first step, and the run ends on the last sweep step
    assert transfer.SWEEP_WARMUP == 1
    assert len(rises) == len(skews) + 1
    assert advances[0] == advances[1] == pytest.approx((clocks["lead_ps"] - skews[0]) * 1e-12)
    assert advances[2] == pytest.approx((clocks["lead_ps"] - skews[1]) * 1e-12)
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


def test_sweep_reaches_past_the_range_at_a_gain_of_0_70():
    # the tree pair passes down to about 0.70 of a pin skew, below GAIN_MIN; the 29 steps still reach
    # 0.9 ps past both ends, twice the scatter of a reading
    assert 0.9 >= 2 * transfer.READING_SCATTER_PS
    for centre_ps in np.linspace(-30, 30, 601):
        td = sweep_at_the_array(transfer.sweep_skews(centre_ps), centre_ps, 0.70)
        assert td[0] <= -30.9 and td[-1] >= 30.9


def test_sweep_costs_no_more_cycles_than_the_fixed_one():
    for centre_ps in np.arange(-20, 20.1, 0.7):
        assert transfer.SEARCH_CYCLES + transfer.SWEEP_WARMUP + len(transfer.sweep_skews(centre_ps)) < 41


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
    coarse, trim, skews = transfer.sweep_plan({"coarse": 2, "trim": 7, "centre_code": 29, "centre_td_ps": -7.5})
    assert (coarse, trim) == (2, 7) and skews == transfer.sweep_skews(-7.5)


@pytest.mark.parametrize("result, message", [
    (None, "no result"),
    ({}, "lacks coarse, trim, centre_code, centre_td_ps"),
    ({"coarse": 1, "trim": 7, "centre_code": 29}, "lacks centre_td_ps"),
    ({"trim": 7, "centre_code": 29, "centre_td_ps": -7.5}, "lacks coarse"),
    ({"coarse": 1, "trim": 32, "centre_code": 29, "centre_td_ps": -7.5}, "trim 32, not a code"),
    ({"coarse": 1, "trim": "7", "centre_code": 29, "centre_td_ps": -7.5}, "not a code"),
    ({"coarse": 4, "trim": 7, "centre_code": 29, "centre_td_ps": -7.5}, "coarse 4, not a code from 0 to 3"),
    ({"coarse": True, "trim": 7, "centre_code": 29, "centre_td_ps": -7.5}, "coarse True"),
    ({"coarse": 1, "trim": 7, "centre_code": 29, "centre_td_ps": float("nan")}, "no td at zero pin skew"),
])
def test_sweep_plan_from_a_missing_or_garbled_search_fails(result, message):
    with pytest.raises(measure.MeasureError, match=message):
        transfer.sweep_plan(result)


def test_sweep_deck_holds_the_setting_and_the_search_deck_does_not():
    clocks = transfer.clock_params()
    netlist = ROOT / "spice" / "hopjit_core.spice"
    swept = transfer.deck(clocks, 1.2, "header.spice", netlist, "sweep", transfer.sweep_skews(0.0), 2, 13)
    searched = transfer.deck(clocks, 1.2, "header.spice", netlist, "search")
    held = {line.split()[0]: line.split()[-1] for line in swept.splitlines() if line.startswith(("vtrim", "vcoarse"))}
    assert held == {"vcoarse0": "0", "vcoarse1": "1.2",
                    "vtrim0": "1.2", "vtrim1": "0", "vtrim2": "1.2", "vtrim3": "1.2", "vtrim4": "0"}
    assert "rtrim0 trimsrc0 trim0 1k" in searched and "rcoarse1 coarsesrc1 coarse1 1k" in searched
    assert "vtrim0" not in searched and "vcoarse0" not in searched
    assert "coarse0 coarse1 clk_adc" in searched
    assert "abridge_setting [dcoarse0 dcoarse1 dtrim0" in searched and "trimsrc4] dac_setting" in searched
    assert "xtop.xcore.lr5" in swept and "xtop.xcore.lr5" not in searched
    with pytest.raises(SystemExit):
        transfer.deck(clocks, 1.2, "header.spice", netlist, "search", coarse=1, trim=13)
    with pytest.raises(SystemExit):
        transfer.deck(clocks, 1.2, "header.spice", netlist, "sweep", transfer.sweep_skews(0.0), None, 13)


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


HEADER = """* ss_cold sample 2
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.lib /kit/cornerDIO.lib dio_ss
.option seed=2 method=gear klu
"""


def test_nominal_header_takes_off_the_mismatch_sections_only(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    nominal = transfer.nominal_header(header, tmp_path)
    print(nominal.read_text())
    assert nominal == tmp_path / "header_nominal.spice"
    assert nominal.read_text() == HEADER.replace("_mismatch", "")
    header.write_text(HEADER.replace("_mismatch", ""))
    with pytest.raises(measure.MeasureError, match="no mismatch section"):
        transfer.nominal_header(header, tmp_path)


def test_operating_point_deck_solves_the_nominal_circuit_alone():
    clocks = transfer.clock_params()
    netlist = ROOT / "spice" / "hopjit_core.spice"
    searched = transfer.deck(clocks, 1.08, "run/header.spice", netlist, "search")
    solved = transfer.operating_point_deck(searched, "run/header.spice", "run/header_nominal.spice")
    print(solved[solved.index(".control"):])
    assert solved.count(".control") == 1 and "\nop\n" in solved and "write op.raw all" in solved
    assert "tran 10p" not in solved and "tran 10p" in searched
    assert ".include run/header_nominal.spice\n" in solved and "run/header.spice" not in solved
    assert solved[:solved.index(".control")] == searched[:searched.index(".control")].replace("header.spice", "header_nominal.spice")
    with pytest.raises(measure.MeasureError, match="does not include"):
        transfer.operating_point_deck(searched, "other/header.spice", "run/header_nominal.spice")


def test_nodesets_take_the_tops_nodes_only():
    raw = {"time": np.array([0.0]), "v(xtop.rr)": np.array([1.08]), "v(q5)": np.array([0.0]),
           "v(xtop.xcore.x1.n#noi)": np.array([0.3]), "v(coarsesrc0)": np.array([0.0]), "i(vdda)": np.array([1e-3])}
    lines = transfer.nodesets(raw)
    print(lines)
    assert lines.splitlines() == [".nodeset", "+ v(xtop.rr)=1.08", "+ v(q5)=0"]
    with pytest.raises(measure.MeasureError, match="no node of the analog top"):
        transfer.nodesets({"time": np.array([0.0]), "v(coarsesrc0)": np.array([0.0])})


def test_deck_with_nodesets_keeps_its_own_operating_point():
    clocks = transfer.clock_params()
    netlist = ROOT / "spice" / "hopjit_core.spice"
    searched = transfer.deck(clocks, 1.08, "header.spice", netlist, "search")
    started = transfer.with_nodesets(searched, ".nodeset\n+ v(xtop.rr)=1\n")
    tran = [line for line in started.splitlines() if line.startswith("tran ")]
    print(tran)
    assert len(tran) == 1 and tran[0].endswith(" 200p") and " uic" not in started
    assert started.index(".nodeset") < started.index(".control") and started.count(".control") == 1


def run_with_failures(monkeypatch, tmp_path, failing):
    """simulate() on a stub deck whose runs named in failing report a failed operating point."""
    runs = []

    def run_deck(folder, name, text, deadline):
        runs.append((name, text))
        return "Error: Transient op failed, timestep too small" if name in failing else "ok"

    def read(path):
        if path.name == "op.raw":
            return {"time": np.array([0.0]), "v(xtop.rr)": np.array([1.08])}
        return {"time": np.array([0.0, 5e-9]), "v(clk_cnt)": np.zeros(2)}

    monkeypatch.setattr(transfer, "run_deck", run_deck)
    monkeypatch.setattr(transfer.rawfile, "read", read)
    monkeypatch.setattr(transfer.cosim, "check_cosim_log", lambda log, transient=True: None)
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = f"deck\n.include {header}\n.control\ntran 10p 1e-7 0 200p\n.endc\n"
    return runs, lambda: transfer.simulate(tmp_path, "search", text, header, 0)


def test_failed_operating_point_starts_from_the_nominal_circuit_and_keeps_the_failed_log(monkeypatch, tmp_path):
    runs, simulate = run_with_failures(monkeypatch, tmp_path, {"search"})
    raw = simulate()
    print([name for name, _ in runs])
    assert [name for name, _ in runs] == ["search", "search_op", "search_ns"]
    assert "header_nominal.spice" in runs[1][1] and "\nop\n" in runs[1][1]
    assert ".nodeset\n+ v(xtop.rr)=1.08\n" in runs[2][1] and " uic" not in runs[2][1]
    assert raw["time"] == pytest.approx([0.0, 5e-9], abs=1e-18)


def test_operating_point_that_fails_also_from_the_nominal_circuit_fails_the_bench(monkeypatch, tmp_path):
    runs, simulate = run_with_failures(monkeypatch, tmp_path, {"search", "search_ns"})
    with pytest.raises(measure.MeasureError, match="failed also from the nominal"):
        simulate()
    assert [name for name, _ in runs] == ["search", "search_op", "search_ns"]


@pytest.mark.parametrize("line, failed", [
    ("Error: Transient op failed, timestep too small", True),
    ("Error: The operating point could not be simulated successfully.", True),
    ("Note: Dynamic gmin stepping completed", False),
    ("Initial Transient Solution", False),
])
def test_failed_operating_point_is_recognised(line, failed):
    assert bool(transfer.OPERATING_POINT_FAILED.search(line)) == failed


@pytest.mark.parametrize("seed, end", [(1, "short"), (2, "long"), (3, "short"), (40, "long")])
def test_odd_samples_search_at_the_shortest_lead_and_even_ones_at_the_longest(seed, end):
    clocks = transfer.clock_params()
    assert transfer.lead_end(seed) == end
    expected = clocks["lead_min_ps"] if end == "short" else clocks["lead_max_ps"]
    assert transfer.end_lead_ps(clocks, end) == expected


@pytest.mark.parametrize("seed", [0, -1, True, "1", None, 1.0])
def test_lead_end_of_a_garbled_seed_fails(seed):
    with pytest.raises(SystemExit):
        transfer.lead_end(seed)


def test_search_schedule_at_the_sample_lead():
    clocks = transfer.clock_params()
    _, advances, _, _ = transfer.schedule(clocks, "search", lead_ps=clocks["lead_max_ps"])
    assert advances == [pytest.approx(clocks["lead_max_ps"] * 1e-12)] * transfer.SEARCH_CYCLES


def test_sweep_with_a_room_cycle_ends_at_zero_pin_skew():
    clocks = transfer.clock_params()
    skews = [-40.0, -36.8, -33.6]
    plain = transfer.schedule(clocks, "sweep", skews, lead_ps=267)
    rises, advances, _, period = transfer.schedule(clocks, "sweep", skews, lead_ps=267, room=True)
    assert len(rises) == len(plain[0]) + 1 == transfer.SWEEP_WARMUP + len(skews) + 1
    assert advances[:-1] == plain[1]
    assert advances[1] == pytest.approx((267 + 40.0) * 1e-12)
    assert advances[-1] == pytest.approx(267e-12)
    assert rises[-1] - rises[-2] == pytest.approx(period)


def test_room_schedule_runs_both_ends():
    clocks = transfer.clock_params()
    rises, advances, resets, _ = transfer.schedule(clocks, "room")
    assert resets == [0]
    assert advances == [pytest.approx(clocks["lead_min_ps"] * 1e-12)] * 2 + [pytest.approx(clocks["lead_max_ps"] * 1e-12)]


def pin_levels(text, name, bit):
    """Times and levels of one held setting pin's source."""
    line = next(line for line in text.splitlines() if line.startswith(f"v{name}{bit} "))
    if " dc " in line:
        return [0.0], [float(line.split()[-1])]
    points = [float(word) for word in line[line.index("pwl(") + 4:-1].split()]
    return points[0::2], points[1::2]


def test_sweep_deck_moves_to_the_end_of_the_range_after_the_last_capture():
    clocks = transfer.clock_params()
    netlist = ROOT / "spice" / "hopjit_core.spice"
    skews = transfer.sweep_skews(0.0)
    text = transfer.deck(clocks, 1.2, "header.spice", netlist, "sweep", skews, 2, 13, lead_ps=379, room="long")
    rises, _, _, _ = transfer.schedule(clocks, "sweep", skews, room=True)
    change = rises[-2] + transfer.SETTING_CHANGE_NS * 1e-9
    for name, bit, before, after in [("coarse", 0, 0, 1.2), ("coarse", 1, 1.2, 1.2), ("trim", 0, 1.2, 1.2), ("trim", 1, 0, 1.2), ("trim", 4, 0, 1.2)]:
        times, levels = pin_levels(text, name, bit)
        assert levels[0] == before and levels[-1] == after
        assert times[-1] == pytest.approx(change + 50e-12)
    assert rises[-2] + 5e-9 < change < rises[-1] - 1e-9


def test_room_deck_holds_the_bottom_then_the_top_of_the_range():
    clocks = transfer.clock_params()
    netlist = ROOT / "spice" / "hopjit_core.spice"
    text = transfer.deck(clocks, 1.08, "header.spice", netlist, "room")
    rises, _, _, _ = transfer.schedule(clocks, "room")
    for name, bit in [("coarse", 0), ("coarse", 1)] + [("trim", bit) for bit in range(5)]:
        times, levels = pin_levels(text, name, bit)
        assert (levels[0], levels[-1]) == (0, 1.08)
        assert rises[1] + 5e-9 < times[-1] < rises[2]


@pytest.mark.parametrize("mode, room", [("search", "short"), ("sweep", "middle"), ("lead", "long")])
def test_a_room_cycle_outside_a_sweep_fails(mode, room):
    clocks = transfer.clock_params()
    netlist = ROOT / "spice" / "hopjit_core.spice"
    held = (2, 13) if mode == "sweep" else (None, None)
    with pytest.raises(SystemExit):
        transfer.deck(clocks, 1.2, "header.spice", netlist, mode, transfer.sweep_skews(0.0), *held, room=room)


def test_changes_of_a_setting_that_the_logic_drives_fail():
    with pytest.raises(SystemExit):
        transfer.trim_drive(1.2, changes=[(1e-9, 0, 0)])


@pytest.mark.parametrize("end, centre, at_end, room", [("short", 1.5, -20.0, 21.5), ("short", -20.0, 1.5, -21.5),
                                                      ("long", 1.5, 40.0, 38.5), ("long", 40.0, 1.5, -38.5)])
def test_room_is_positive_only_while_the_end_lies_beyond_the_centre(end, centre, at_end, room):
    assert transfer.room_ps(end, centre, at_end) == pytest.approx(room)


def test_room_at_an_unknown_end_fails():
    with pytest.raises(SystemExit):
        transfer.room_ps("middle", 0.0, 1.0)


def step_control_script():
    spec = importlib.util.spec_from_file_location("step_control", ROOT / "scripts" / "step_control.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("control, option, largest", [("reference", "method=gear reltol=3e-5 trtol=1", "50p"),
                                                       ("trap", "method=trap reltol=1e-4 trtol=1", "200p"),
                                                       ("trtol7", "method=gear reltol=1e-4 trtol=7", "200p")])
def test_step_control_replaces_the_option_and_the_largest_step(control, option, largest):
    step_control = step_control_script()
    text = transfer.deck(transfer.clock_params(), 1.2, "header.spice", ROOT / "spice" / "hopjit_core.spice", "search")
    changed = step_control.with_control(text, control)
    assert f".option {option}\n" in changed and ".option method=gear reltol=1e-4 trtol=1\n" not in changed
    tran = [line for line in changed.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1 and tran[0].endswith(f" 0 {largest}")
    assert ("set xtrtol=7" in changed) == (control == "trtol7")
    started = step_control.with_control(transfer.with_nodesets(text, ".nodeset\n+ v(xtop.rr)=0\n"), control)
    assert [line for line in started.splitlines() if line.startswith("tran ")][0].endswith(f" 0 {largest}")


def test_step_control_of_a_deck_without_its_lines_fails():
    step_control = step_control_script()
    with pytest.raises(SystemExit):
        step_control.with_control("title\n.control\ntran 10p 1n\n.endc\n", "reference")
