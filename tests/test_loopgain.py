"""Loop gain by double injection"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from hopjit import loopgain

CASES = Path(__file__).resolve().parent / "cases"
LINEAR = CASES / "loopgain_linear.spice"

BIAS = """\
.subckt hopjit_bias vbn vbp vdda vss
xref sense gate vss vss sg13_lv_nmos w=32u l=0.5u ng=8
xfollow vbp sense gate vss sg13_lv_nmos w=128u l=0.26u ng=16
xres gate vss vss rppd w=0.5u l=26u
xload sense vbp vdda vdda sg13_lv_pmos w=4u l=0.26u
.ends
"""


def sweep(start=1.0, stop=1e10, per_decade=100):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


def poles(gain, frequency, *corners):
    """gain / prod(1 + s/p) at the given frequencies, corners in Hz."""
    s = 1j * frequency
    return gain / np.prod([1 + s / corner for corner in corners], axis=0)


# break at the follower's gate
def test_break_moves_only_the_follower_gate():
    print("breaking a copy of the bias at the gate of xfollow")
    copy, returned, forward = loopgain.break_at_gate(BIAS, "hopjit_bias", "xfollow", "hopjit_bias_break")
    assert (returned, forward) == ("sense", loopgain.FORWARD_NODE)
    lines = copy.splitlines()
    assert lines[0] == ".subckt hopjit_bias_break vbn vbp vdda vss"
    assert f"xfollow vbp {forward} gate vss sg13_lv_nmos w=128u l=0.26u ng=16" in lines
    assert any(line.startswith(f"vinject {forward} sense dc 0 ac") for line in lines)
    assert any(line.startswith("iinject 0 sense dc 0 ac") for line in lines)
    untouched = [line for line in BIAS.splitlines()[1:] if not line.startswith("xfollow")]
    assert all(line in lines for line in untouched)
    assert len(lines) == len(BIAS.splitlines()) + 2


def test_break_without_the_follower_fails():
    print("breaking a bias that has no xfollow, or two of them, or no bias at all")
    with pytest.raises(loopgain.LoopGainError, match="xfollow"):
        loopgain.break_at_gate(BIAS.replace("xfollow", "xsource"), "hopjit_bias", "xfollow", "copy")
    doubled = BIAS.replace(".ends", "xfollow vbp sense gate vss sg13_lv_nmos w=1u l=0.26u\n.ends")
    with pytest.raises(loopgain.LoopGainError, match="2 instances"):
        loopgain.break_at_gate(doubled, "hopjit_bias", "xfollow", "copy")
    with pytest.raises(loopgain.LoopGainError, match="no subcircuit"):
        loopgain.break_at_gate(BIAS, "hopjit_vdb", "xfollow", "copy")
    with pytest.raises(loopgain.LoopGainError, match="no .ends"):
        loopgain.break_at_gate(BIAS.replace(".ends", ""), "hopjit_bias", "xfollow", "copy")


# Middlebrook's combination
def test_unilateral_loop_gives_its_own_loop_gain():
    print("double injection into a unilateral loop, with and without a load on the forward side")
    frequency = sweep(1e3, 1e10, 10)
    s = 2j * np.pi * frequency
    driver, drive = 1e-5 + s * 50e-15, 1e-3 / (1 + s / 2e7)
    for load in (s * 150e-15, 0 * s):
        # voltage run: the forward side is the return side plus 1 V
        v_return = -(drive + load) / (driver + drive + load)
        v_forward = v_return + 1
        # current run: 1 A into the return side, which the forward side shares
        closed = 1 / (driver + drive + load)
        i_branch = -load * closed
        gain = loopgain.loop_gain(v_return, v_forward, i_branch)
        assert np.allclose(gain, drive / (driver + load), rtol=1e-9)


def test_bilateral_loop_keeps_the_closed_loop_poles():
    print("double injection into a bilateral two-port: 1 + T = sum(y) / (y11 + 2 y21 + y22)")
    rng = np.random.default_rng(1)
    y11, y12, y21, y22 = rng.normal(size=(4, 20)) + 1j * rng.normal(size=(4, 20))
    v_return = -(y12 + y22) / (y11 + y12 + y21 + y22)
    v_forward = v_return + 1
    i_branch = -(y21 + y22) / (y11 + y12 + y21 + y22)
    gain = loopgain.loop_gain(v_return, v_forward, i_branch)
    assert np.allclose(1 + gain, (y11 + y12 + y21 + y22) / (y11 + 2 * y21 + y22), rtol=1e-9)


# margins of loops worked by hand
def test_two_pole_loop_of_60_degrees():
    # Unity gain at p2 / sqrt(3), so the second pole gives 30 degrees and the first atan(1000 / sqrt(3)).
    print("two-pole loop, poles at 1 kHz and 1 MHz, unity gain at 577 kHz")
    x = 1 / np.sqrt(3)
    gain = np.sqrt((1 + (1000 * x) ** 2) * (1 + x ** 2))
    frequency = sweep()
    margin, unity, gain_margin = loopgain.margins(frequency, poles(gain, frequency, 1e3, 1e6))
    assert margin == pytest.approx(180 - np.degrees(np.arctan(1000 * x)) - 30, abs=0.01)
    assert margin == pytest.approx(60.10, abs=0.01)
    assert unity == pytest.approx(1e6 * x, rel=1e-4)
    assert gain_margin is None


def test_three_pole_loops():
    # T = A / (1 + s/p)^3 reaches unity at x = sqrt(A^(2/3) - 1) and -180 degrees at x = sqrt(3), where |T| = A / 8.
    print("three equal poles at 1 MHz with loop gains 2 (67.60 deg, 12.04 dB) and 4 (27.14 deg, 6.02 dB)")
    frequency = sweep()
    for gain, expected_margin, expected_gain_margin in ((2, 67.60, 12.04), (4, 27.14, 6.02)):
        x = np.sqrt(gain ** (2 / 3) - 1)
        margin, unity, gain_margin = loopgain.margins(frequency, poles(gain, frequency, 1e6, 1e6, 1e6))
        assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.01)
        assert margin == pytest.approx(expected_margin, abs=0.01)
        assert unity == pytest.approx(1e6 * x, rel=1e-4)
        assert gain_margin == pytest.approx(20 * np.log10(8 / gain), abs=0.01)
        assert gain_margin == pytest.approx(expected_gain_margin, abs=0.01)


def test_loop_under_45_degrees_fails_the_limit():
    print("three-pole loop of gain 4 against the 45 degree limit")
    frequency = sweep()
    margin, _, _ = loopgain.margins(frequency, poles(4, frequency, 1e6, 1e6, 1e6))
    assert margin < 45


def profile(frequency, anchors):
    """Piecewise-linear in log10 f through (log10 f, value) anchors."""
    points, values = zip(*anchors)
    return np.interp(np.log10(frequency), points, values)


def test_least_phase_margin_of_three_crossings_in_both_orders():
    # |T| falls through 1 at 10^3.5 Hz, rises through it at 10^4.5 and falls again at 10^5.5.
    print("three unity-gain crossings with margins 50, 80 and 70 degrees, and with 70, 80 and 50")
    frequency = sweep(1, 1e9)
    magnitude = 10 ** profile(frequency, [(0, 1), (3, 1), (4, -1), (5, 1), (6, -1), (9, -2)])
    for first, last, expected in ((-130, -110, 10 ** 3.5), (-110, -130, 10 ** 5.5)):
        phase = profile(frequency, [(0, 0), (3.5, first), (4.5, -100), (5.5, last), (9, -170)])
        margin, unity, _ = loopgain.margins(frequency, magnitude * np.exp(1j * np.radians(phase)))
        assert margin == pytest.approx(50, abs=1e-6)
        assert unity == pytest.approx(expected, rel=1e-6)


def test_least_gain_margin_of_two_phase_crossings_in_both_orders():
    # The phase dips below -180 degrees twice, where |T| is 0.5 and 0.25, or 0.25 and 0.5.
    print("phase crossing -180 degrees twice, at 6 and 12 dB of gain margin in both orders")
    frequency = sweep(1, 1e9)
    phase = profile(frequency, [(0, 0), (3, -150), (4, -200), (5, -150), (6, -150), (7, -200), (8, -150), (9, -150)])
    for first, second in ((0.5, 0.25), (0.25, 0.5)):
        magnitude = 10 ** profile(frequency, [(0, 1), (2, 0.5), (3.6, np.log10(first)), (6.6, np.log10(second)), (9, -3)])
        _, _, gain_margin = loopgain.margins(frequency, magnitude * np.exp(1j * np.radians(phase)))
        assert gain_margin == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_worst_state_in_both_orders():
    print("worst of two input states with 62 and 55 degrees, in both orders")
    low, high = ("low", (62.0, 4e8, 30.0)), ("high", (55.0, 5e8, 20.0))
    assert loopgain.worst([low, high]) == high
    assert loopgain.worst([high, low]) == high
    with pytest.raises(loopgain.LoopGainError):
        loopgain.worst([])


def test_loop_that_cannot_be_judged_fails():
    print("positive feedback at the lowest frequency, a loop that never reaches unity, a ragged input")
    frequency = sweep()
    with pytest.raises(loopgain.LoopGainError, match="not negative feedback"):
        loopgain.margins(frequency, poles(-20, frequency, 1e6, 1e7))
    with pytest.raises(loopgain.LoopGainError, match="never crosses unity"):
        loopgain.margins(frequency, poles(0.8, frequency, 1e6, 1e7))
    with pytest.raises(loopgain.LoopGainError):
        loopgain.margins(frequency[:-1], poles(20, frequency, 1e6))


# .ac files
COLUMNS = ["v(x.a)", "v(x.b)", "i(v.x.v)"]
HEADER = " frequency v(x.a) v(x.a) v(x.b) v(x.b) i(v.x.v) i(v.x.v)\n"


def test_run_file_is_read_as_complex_columns(tmp_path):
    print("reading a two-point wrdata file")
    path = tmp_path / "run.txt"
    path.write_text(HEADER + " 1e3 1 2 3 4 5 6\n 1e4 -1 -2 -3 -4 -5 -6\n")
    frequency, values = loopgain.read_run(path, COLUMNS)
    assert list(frequency) == [1e3, 1e4]
    assert values["v(x.b)"][0] == 3 + 4j
    assert values["i(v.x.v)"][1] == -5 - 6j


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("", "fewer than two"),
    (HEADER + " 1e3 1 2 3 4 5 6\n", "fewer than two"),
    (HEADER.replace("v(x.b)", "v(x.c)") + " 1e3 1 2 3 4 5 6\n 1e4 1 2 3 4 5 6\n", "columns"),
    (HEADER + " 1e3 1 2 3 4 5 6\n 1e4 1 2 3 4 5\n", "unequal"),
    (HEADER + " 1e3 1 2 3 4 5 6\n 1e4 1 2 nan 4 5 6\n", "not finite"),
    (HEADER + " 1e3 1 2 3 4 5 6\n 1e4 1 2 x 4 5 6\n", "not numbers"),
    (HEADER + " 1e4 1 2 3 4 5 6\n 1e3 1 2 3 4 5 6\n", "rising"),
])
def test_garbled_or_missing_run_file_fails(tmp_path, text, message):
    print(f"reading a bad wrdata file, expecting '{message}'")
    path = tmp_path / "run.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(loopgain.LoopGainError, match=message):
        loopgain.read_run(path, COLUMNS)


# ngspice on a linear loop
def linear_margin(csense, gm=1e-3, rmid=10e3, cmid=40e-12, rsense=10e3, cgate=150e-15):
    """Margin and unity gain of the linear loop, from |T| = 1 solved as a quadratic in w^2."""
    gain = gm * rmid * gm * rsense
    first, second = 1 / (rmid * cmid), 1 / (rsense * (csense + cgate))
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second)), unity / (2 * np.pi)


def run_linear(folder, csense):
    copy, returned, forward = loopgain.break_at_gate(LINEAR.read_text(), "linear_loop", "xfollow", "linear_loop_break")
    (folder / "break.spice").write_text(copy)
    columns = loopgain.probes("xloop", returned, forward)
    control = loopgain.injection_runs("linear", columns, "ac dec 50 1k 10g")
    deck = folder / "linear.sp"
    deck.write_text("\n".join([
        "linear loop broken at the follower's gate",
        f".include {LINEAR}", f".include {folder / 'break.spice'}",
        f".param csense={csense}", loopgain.injection_params(),
        "xloop 0 linear_loop_break",
        ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""]))
    print(f"running ngspice on the linear loop with csense = {csense}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return loopgain.read_loop(folder, "linear", columns), columns


@pytest.mark.parametrize("csense, expected", [(50e-15, 66.16), (650e-15, 39.59)])
def test_linear_loop_in_ngspice(tmp_path, csense, expected):
    (frequency, gain), _ = run_linear(tmp_path, csense)
    margin, unity, _ = loopgain.margins(frequency, gain)
    by_hand, by_hand_unity = linear_margin(csense)
    print(f"phase margin {margin:.3f} deg at {unity:.4g} Hz, worked by hand {by_hand:.3f} deg at {by_hand_unity:.4g} Hz")
    assert by_hand == pytest.approx(expected, abs=0.01)
    assert margin == pytest.approx(by_hand, abs=0.05)
    assert unity == pytest.approx(by_hand_unity, rel=1e-3)
    assert (margin >= 45) == (expected >= 45)


def test_voltage_injection_alone_misses_the_gate_load(tmp_path):
    # The gate capacitance (150 fF) is three times the return node's (50 fF), so the voltage
    # ratio levels off at 3 and reads a margin far above the loop's own.
    (frequency, gain), columns = run_linear(tmp_path, 50e-15)
    _, voltage = loopgain.read_run(tmp_path / "linear_voltage.txt", columns)
    ratio = -voltage[columns[0]] / voltage[columns[1]]
    alone, both = loopgain.margins(frequency, ratio)[0], loopgain.margins(frequency, gain)[0]
    print(f"voltage injection alone: {alone:.2f} deg and |Tv| {abs(ratio[-1]):.3f} at {frequency[-1]:.3g} Hz, "
          f"double injection {both:.2f} deg")
    assert abs(ratio[-1]) == pytest.approx(3, rel=0.01)
    assert alone > both + 15


# kick at the operating point
def second_order(damping, zero=None, start=1e-9, stop=200e-9, natural=2 * np.pi * 100e6, step=2e-3):
    """Step response of a pole pair, with a zero at natural * zero if given."""
    time = np.linspace(0, stop, 20001)
    after = np.clip(time - start, 0, None)
    damped = natural * np.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * natural * after)
    shape = 1 - decay * (np.cos(damped * after) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * after))
    if zero is not None:
        shape += decay * np.sin(damped * after) / (zero * np.sqrt(1 - damping ** 2))
    return time, 0.36 + step * shape


@pytest.mark.parametrize("damping, rings", [(0.3, True), (0.4, True), (0.45, False), (0.7, False)])
def test_kick_overshoot_and_ringing(damping, rings):
    overshoot = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
    print(f"second-order kick with damping {damping}: {overshoot:.2f}% overshoot, {overshoot ** 2 / 100:.2f}% swing back")
    for step in (2e-3, -2e-3):
        time, value = second_order(damping, step=step)
        measured, swing_back = loopgain.kick_response(time, value, 1e-9)
        assert measured == pytest.approx(overshoot, abs=0.05)
        assert swing_back == pytest.approx(overshoot ** 2 / 100, abs=0.05)
        assert loopgain.damping(measured, swing_back) == pytest.approx(damping, abs=0.005)
        assert loopgain.rings(measured, swing_back) == rings


@pytest.mark.parametrize("damping, rings", [(0.35, True), (0.5, False)])
def test_kick_through_a_zero_is_judged_by_its_decay(damping, rings):
    # A zero at half the natural frequency raises the first overshoot well above that of the
    # pole pair, but the ratio of the peaks still gives the pair's damping.
    print(f"kick with damping {damping} and a zero at half the natural frequency")
    time, value = second_order(damping, zero=0.5)
    overshoot, swing_back = loopgain.kick_response(time, value, 1e-9)
    print(f"overshoot {overshoot:.2f}%, swing back {swing_back:.2f}%")
    assert overshoot > 2 * 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
    assert swing_back > 5
    assert loopgain.damping(overshoot, swing_back) == pytest.approx(damping, abs=0.01)
    assert loopgain.rings(overshoot, swing_back) == rings


def test_first_order_kick_neither_overshoots_nor_rings():
    print("first-order kick")
    time = np.linspace(0, 100e-9, 5001)
    value = 0.36 + 2e-3 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 1e-9))
    overshoot, swing_back = loopgain.kick_response(time, value, 1e-9)
    assert (overshoot, swing_back) == (0.0, 0.0)
    assert not loopgain.rings(overshoot, swing_back)


def test_kick_that_does_not_settle_or_move_fails():
    print("a kick that oscillates to the end of the run, and one that moves nothing")
    time, value = second_order(0.002)
    with pytest.raises(loopgain.LoopGainError, match="not settled"):
        loopgain.kick_response(time, value, 1e-9)
    with pytest.raises(loopgain.LoopGainError, match="moved nothing"):
        loopgain.kick_response(time, np.full_like(time, 0.36), 1e-9)
