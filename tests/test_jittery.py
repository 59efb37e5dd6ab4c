"""Scenario 2 and the trim search under jitter"""

import functools
import math

import numpy as np
import pytest

from hopjit import model
from hopjit.model import jittery, tdc, trim

# Stochastic-TDC jitter-compensation paper, section VI: absolute jitter 3e-4 Ts, uniform TDC steps
# of 1 ps and 0.25 ps, b = 0.9 and 0.97, SNR gains of about 10 dB and 16 dB (Fig. 21)
PAPER_JITTER_PS = 3.0
PAPER_CASES = {"1 ps": (1.0, 0.9, 10.0), "0.25 ps": (0.25, 0.97, 16.0)}
PAPER_TOLERANCE_DB = 1.0
B_TOLERANCE = 0.01

# Offset sigma and noise estimate of the model bench's sample 1 at ff_hot, CI run of cff67a7
FF_HOT_SIGMA_PS = 4.78
FF_HOT_NOISE_PS = 0.528
STARTUPS = 200
OPERATING_CYCLES = 4096


def uniform(step_ps):
    """Offsets of a uniform TDC over +-40 ps, with a threshold at zero."""
    return np.arange(-40.0, 40.0 + step_ps / 2, step_ps)


@functools.lru_cache(maxsize=None)
def paper_run(name, samples):
    step, b, _ = PAPER_CASES[name]
    return jittery.run(uniform(step), 0.0, 1, samples=samples, checkpoints=(samples,), b=b)


# equations 43 and 44
@pytest.mark.parametrize("name", list(PAPER_CASES))
def test_eq44_gives_the_papers_b(name):
    step, b, _ = PAPER_CASES[name]
    found = jittery.optimal_b(PAPER_JITTER_PS, step / math.sqrt(12))
    print(f"{name} TDC, eps 3 ps, eq {step / math.sqrt(12):.4f} ps: eq. 44 gives b = {found:.4f}, the paper chose {b}")
    assert found == pytest.approx(b, abs=B_TOLERANCE)


def test_eq43_by_hand_and_its_minimum_at_eq44():
    error = 1 / math.sqrt(12)
    found = jittery.estimate_error_rms(3.0, error, 0.9)
    by_hand = math.sqrt(0.1 / 1.9 * 9 + error**2 / 0.19)
    print(f"eq. 43, eps 3 ps, eq 0.2887 ps, b 0.9: {found:.5f} ps, by hand {by_hand:.5f} ps")
    assert found == pytest.approx(by_hand, rel=1e-12)
    assert found == pytest.approx(0.9551, abs=1e-4)

    # check that eq. 44 sits at the minimum of eq. 43, from both sides
    for jitter, error in ((3.0, 0.29), (3.0, 0.45), (3.0, 0.07), (1.0, 0.5)):
        best = jittery.optimal_b(jitter, error)
        at = jittery.estimate_error_rms(jitter, error, best)
        lower = jittery.estimate_error_rms(jitter, error, best - 0.005)
        upper = jittery.estimate_error_rms(jitter, error, min(best + 0.005, 0.9999))
        print(f"eps {jitter} ps, eq {error} ps: b {best:.4f} gives {at:.5f} ps, b -+ 0.005 give {lower:.5f} and {upper:.5f} ps")
        assert at < lower and at < upper


def test_predicted_gain_of_the_papers_cases():
    for name, (step, b, figure) in PAPER_CASES.items():
        predicted = jittery.predicted_gain_db(PAPER_JITTER_PS, step / math.sqrt(12), b)
        print(f"{name} TDC, b {b}: eq. 43 predicts {predicted:.2f} dB, Fig. 21 about {figure} dB")
        assert predicted == pytest.approx(figure, abs=PAPER_TOLERANCE_DB)


# lossy accumulator
def test_accumulator_matches_the_recursion():
    tau = np.random.default_rng(12).normal(0, 1e-4, 20_000)
    for b in (0.3, 0.9, 0.97, 0.9995):
        expected, value = np.empty(tau.size), 2e-4
        for k, sample in enumerate(tau):
            value = sample + b * value
            expected[k] = value
        found = jittery.accumulate(tau, b, 2e-4)
        pieces = jittery.accumulate(tau[:7_000], b, 2e-4)
        pieces = np.concatenate((pieces, jittery.accumulate(tau[7_000:], b, pieces[-1])))
        difference = max(np.max(np.abs(found - expected)), np.max(np.abs(pieces - expected)))
        print(f"b {b}: largest difference from eq. 38 one sample at a time {difference:.2e}")
        assert difference < 1e-12 * np.max(np.abs(expected))


# figure 21
@pytest.mark.parametrize("name, samples", [
    ("1 ps", 2**21),
    pytest.param("0.25 ps", 2**23, marks=pytest.mark.xfail(strict=True, reason=(
        "reached 10.59 dB after 8 M samples (ceiling 15.93 dB, eq. 43 15.97 dB), because the table noise of"
        " the 2^-13 step, accumulated with b = 0.97, exceeds the TDC's own error"))),
])
def test_fig21_gain_of_a_uniform_tdc(name, samples):
    _, b, figure = PAPER_CASES[name]
    result = paper_run(name, samples)
    print(f"{name} TDC, b {b}, {samples // 2**20} M samples: gain {result.snr_gain_db:.2f} dB, Fig. 21 about {figure} dB,"
          f" eq. 43 {result.predicted_db:.2f} dB with eq {result.tdc_error_ps:.4f} ps, ceiling {result.ceiling_db:.2f} dB")
    assert result.snr_gain_db == pytest.approx(figure, abs=PAPER_TOLERANCE_DB)
    assert result.snr_gain_db == pytest.approx(result.predicted_db, abs=PAPER_TOLERANCE_DB)


def test_table_follows_the_cycle_jitter_with_the_conversion_gain():
    result = paper_run("1 ps", 2**21)
    codes = np.arange(28, 52)
    table, best = result.table[codes], result.ceiling_table[codes]
    slope, offset = np.polyfit(best, table, 1)
    print(f"1 ps TDC, 2 M samples, codes 28 to 51: table = {slope:.4f} x conditional means {offset:+.3f} ps")
    assert slope == pytest.approx(1.0, abs=0.05)


def test_record_does_not_depend_on_the_chunk():
    results = [jittery.run(uniform(1.0), 0.0, 3, samples=2**21, checkpoints=(2**20, 2**21), b=0.9, chunk=chunk)
               for chunk in (2**20, 2**21)]
    for result, chunk in zip(results, ("1 M", "2 M")):
        print(f"1 ps TDC, chunks of {chunk}: gains {[round(gain, 6) for _, gain in result.gains_db]} dB")
    assert np.allclose([gain for _, gain in results[0].gains_db], [gain for _, gain in results[1].gains_db], rtol=0, atol=1e-6)
    assert np.allclose(results[0].table, results[1].table, rtol=1e-9, atol=1e-12)


# trim search
def test_search_finds_the_nearest_trim_without_jitter():
    offsets = uniform(1.0)[9:-9]
    assert offsets.size == 63
    for centre_trim, expected in ((13.3, 13), (13.7, 14), (2.2, 2), (29.6, 30)):
        start = -centre_trim * trim.STEP_PS
        found, td = trim.search(start, offsets, 0.0, np.random.default_rng(1), jitter_ps=1e-9)
        print(f"centre at trim {centre_trim}: search ends on {found}, td {td:+.2f} ps")
        assert found == expected
        assert td == pytest.approx(start + expected * trim.STEP_PS)


def test_centre_of_symmetric_offsets():
    offsets = uniform(1.0)[9:-9] + 2.5
    for spread in (0.5, 3.0, 4.3):
        centre = trim.centre_ps(offsets, spread)
        print(f"uniform offsets about +2.5 ps, spread {spread} ps: centre {centre:+.6f} ps")
        assert centre == pytest.approx(2.5, abs=1e-6)
    assert trim.expected_code(2.5 + 60, offsets, 3.0) == pytest.approx(63, abs=1e-6)


def startups(offsets, cycles, cycle):
    """Centre error and share of cycles at code 0 or 63 after searches from many seeded starts."""
    carried = math.sqrt(2) * model.JITTER_PS if cycle else model.JITTER_PS
    centre = trim.centre_ps(offsets, math.hypot(carried, FF_HOT_NOISE_PS))
    errors, ends = [], []
    for seed in range(STARTUPS):
        rng = np.random.default_rng([seed, 3])
        start = trim.start_ps(offsets, rng)
        _, td = trim.search(start, offsets, FF_HOT_NOISE_PS, rng, cycles, model.JITTER_PS, cycle)
        errors.append(td - centre)
        codes = trim.trial_codes(td, offsets, FF_HOT_NOISE_PS, rng, OPERATING_CYCLES, model.JITTER_PS, cycle)
        ends.append(np.mean((codes == 0) | (codes == tdc.COMPARATORS)))
    return np.array(errors), np.array(ends)


@pytest.mark.parametrize("scenario", [
    pytest.param(1, marks=pytest.mark.xfail(strict=True, reason=(
        "the averaged search left up to 3.32 ps over 200 start-ups, against 3 ps"))),
    pytest.param(2, marks=pytest.mark.xfail(strict=True, reason=(
        "the averaged search left up to 3.10 ps over 200 start-ups, against 3 ps"))),
])
def test_averaged_search_centres_within_half_a_step(scenario):
    offsets = tdc.draw_offsets(0.0, FF_HOT_SIGMA_PS, 1)
    cycle = scenario == 2
    worst = {}
    for cycles in (1, trim.AVERAGED):
        errors, ends = startups(offsets, cycles, cycle)
        worst[cycles] = np.max(np.abs(errors))
        print(f"scenario {scenario}, ff_hot offsets, trials of {cycles} cycles, {STARTUPS} start-ups: centre error"
              f" {np.sqrt(np.mean(errors**2)):.2f} ps rms, {worst[cycles]:.2f} ps at most, beyond 3.5 ps in"
              f" {100 * np.mean(np.abs(errors) > 3.5):.1f}%; cycles at code 0 or 63 {100 * np.mean(ends):.2f}% on average,"
              f" {100 * np.max(ends):.1f}% at most")
    assert worst[trim.AVERAGED] <= trim.STEP_PS / 2


# refused input
GOOD = (np.arange(63) - 31.0, 0.3, 1)


@pytest.mark.parametrize("arguments, keywords", [
    ((np.array([1.0]), 0.3, 1), {}),
    ((np.array([]), 0.3, 1), {}),
    ((np.array([[0.0, 1.0], [2.0, 3.0]]), 0.3, 1), {}),
    ((np.append(np.arange(62) - 31.0, np.nan), 0.3, 1), {}),
    ((np.append(np.arange(62) - 31.0, np.inf), 0.3, 1), {}),
    ((GOOD[0], -0.1, 1), {}),
    ((GOOD[0], float("nan"), 1), {}),
    ((GOOD[0], 0.3, -1), {}),
    ((GOOD[0], 0.3, 1.5), {}),
    ((GOOD[0], 0.3, "1"), {}),
    (GOOD, {"samples": 2**20 + 1, "checkpoints": (2**20,)}),
    (GOOD, {"samples": 2**19, "checkpoints": ()}),
    (GOOD, {"samples": 2**21, "checkpoints": (2**19,)}),
    (GOOD, {"samples": 2**21, "checkpoints": (2**22,)}),
    (GOOD, {"samples": 2**21}),
    (GOOD, {"samples": 2**20, "checkpoints": (2**20,), "b": 0.0}),
    (GOOD, {"samples": 2**20, "checkpoints": (2**20,), "b": 1.0}),
    (GOOD, {"samples": 2**20, "checkpoints": (2**20,), "b": 1.2}),
    (GOOD, {"samples": 2**20, "checkpoints": (2**20,), "b": float("nan")}),
    (GOOD, {"samples": 2**20, "checkpoints": (2**20,), "jitter_ps": 0.0}),
    (GOOD, {"samples": 2**20, "checkpoints": (2**20,), "chunk": 2**19}),
])
def test_run_refuses_bad_input(arguments, keywords):
    with pytest.raises(ValueError) as caught:
        jittery.run(*arguments, **keywords)
    print(f"run with {[np.shape(value) if isinstance(value, np.ndarray) else value for value in arguments]} {keywords}: {caught.value}")
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("arguments, keywords", [
    ((0.0, 0.0, 0.3, 1), {}),
    ((0.0, -6.0, 0.3, 1), {}),
    ((float("inf"), 6.0, 0.3, 1), {}),
    ((0.0, 6.0, float("nan"), 1), {}),
    ((0.0, 6.0, 0.3, -2), {}),
    ((0.0, 6.0, 0.3, 1), {"samples": 3 * 2**19, "checkpoints": (2**20,)}),
])
def test_simulate_refuses_bad_input(arguments, keywords):
    with pytest.raises(ValueError) as caught:
        jittery.simulate(*arguments, **keywords)
    print(f"simulate{arguments} {keywords}: {caught.value}")


def test_truncated_offsets_and_bad_b_fail():
    offsets = tdc.draw_offsets(0.0, 6.0, 2)
    for count in (62, 0):
        with pytest.raises(ValueError) as caught:
            trim.settle(offsets[:count], 0.3, 1, cycle=True)
        print(f"trim search on {count} offsets: {caught.value}")
    for b in (0.0, 1.0, -0.5, float("nan"), float("inf")):
        with pytest.raises(ValueError) as caught:
            jittery.estimate_error_rms(3.0, 0.3, b)
        print(f"eq. 43 with b = {b}: {caught.value}")
        with pytest.raises(ValueError):
            jittery.accumulate(np.ones(4), b)
    with pytest.raises(ValueError) as caught:
        jittery.optimal_b(0.0, 0.3)
    print(f"eq. 44 without jitter: {caught.value}")
    with pytest.raises(ValueError):
        trim.search(0.0, offsets, 0.3, np.random.default_rng(1), cycles=0)
