"""Loop gain by double injection"""

import re

import numpy as np


class LoopGainError(ValueError):
    pass


# Break the loop at a gate

FORWARD_NODE = "loop_forward"


def break_at_gate(netlist, subckt, instance, renamed):
    """Copy subckt as renamed with the instance's gate moved to a node of its own.

    Returns the copy and the two sides of the break: the return node (the net that drove
    the gate) and the forward node (the gate itself). The gate is the second node of an
    instance line (drain, gate, source, bulk).
    """
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(subckt)}\s", line.strip() + " ", re.IGNORECASE)), None)
    if start is None:
        raise LoopGainError(f"no subcircuit {subckt} in the netlist")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].strip().lower().startswith(".ends")), None)
    if end is None:
        raise LoopGainError(f"subcircuit {subckt} has no .ends")

    body = lines[start:end + 1]
    found = [index for index, line in enumerate(body) if line.split()[:1] and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise LoopGainError(f"{len(found)} instances named {instance} in {subckt}, exactly one expected")
    words = body[found[0]].split()
    if len(words) < 5 or words[1].startswith("+"):
        raise LoopGainError(f"instance {instance} has no drain, gate, source and bulk on its first line")
    if FORWARD_NODE in " ".join(body).split():
        raise LoopGainError(f"{subckt} already has a node named {FORWARD_NODE}")

    # move the gate and put both injection sources at the break
    returned = words[2]
    words[2] = FORWARD_NODE
    body[found[0]] = " ".join(words)
    body[found[0] + 1:found[0] + 1] = [
        f"vinject {FORWARD_NODE} {returned} dc 0 ac {{inject_v}}",
        f"iinject 0 {returned} dc 0 ac {{inject_i}} pwl(0 0 {{kick_at}} 0 {{kick_at + kick_rise}} {{kick}})",
    ]
    header = body[0].split()
    header[1] = renamed
    body[0] = " ".join(header)
    return "\n".join(body) + "\n", returned, FORWARD_NODE


# Deck lines

def injection_params():
    """Deck parameters of the injection sources, all off."""
    return ".param inject_v=0 inject_i=0 kick=0 kick_at=1 kick_rise=10p"


def probes(instance, returned, forward):
    """Return side, forward side and series source current of the break inside instance."""
    return [f"v({instance}.{returned})", f"v({instance}.{forward})", f"i(v.{instance}.vinject)"]


def injection_runs(name, columns, sweep, setup=()):
    """Control lines of the voltage run and the current run, written to NAME_voltage.txt and NAME_current.txt.

    Each run is bracketed by 'run NAME_...' and 'done NAME_...' in the log. setup holds commands
    that must follow each reset, which restores the deck's own options.
    """
    lines = []
    for injection, (volts, amperes) in (("voltage", (1, 0)), ("current", (0, 1))):
        run = f"{name}_{injection}"
        lines += [f"alterparam inject_v={volts}", f"alterparam inject_i={amperes}", "reset", *setup,
                  f'echo "run {run}"', sweep, f'echo "done {run}"', f"wrdata {run}.txt {' '.join(columns)}"]
    return lines + ["alterparam inject_v=0", "alterparam inject_i=0"]


# Read one .ac run

def read_run(path, columns):
    """Frequency and the complex columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        text = open(path).read()
    except OSError as error:
        raise LoopGainError(f"{path}: {error.strerror}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise LoopGainError(f"{path}: fewer than two frequency points")
    names = [name.lower() for name in rows[0]]
    expected = ["frequency"] + [name.lower() for name in columns for _ in (0, 1)]
    if names != expected:
        raise LoopGainError(f"{path}: columns {' '.join(names)}, expected {' '.join(expected)}")
    if any(len(row) != len(expected) for row in rows[1:]):
        raise LoopGainError(f"{path}: rows of unequal length")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise LoopGainError(f"{path}: a row that is not numbers") from None
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopGainError(f"{path}: frequencies must be positive and rising")
    if not np.all(np.isfinite(table)):
        raise LoopGainError(f"{path}: a value that is not finite")
    values = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(columns)}
    return frequency, values


# Middlebrook's double injection

def loop_gain(v_return, v_forward, i_branch, injected=1.0):
    """Loop gain from a series voltage injection and a shunt current injection at one break.

    v_return, v_forward: both sides of the break in the voltage run.
    i_branch: current of the series source (forward node to return node) in the current run,
    which injects `injected` into the return node.
    """
    # voltage run: Tv = -v_return / v_forward
    tv = -np.asarray(v_return) / np.asarray(v_forward)

    # current run: Ti = i_return / i_forward
    i_forward = -np.asarray(i_branch)
    i_return = injected - i_forward

    # T = (Tv Ti - 1) / (Tv + Ti + 2), multiplied through by i_forward, so that a forward side
    # with no admittance (a gate at low frequency, Ti infinite) gives T = Tv without dividing by zero
    return (tv * i_return - i_forward) / ((tv + 2) * i_forward + i_return)


def read_loop(folder, name, columns):
    """Frequency and loop gain from the two runs that injection_runs wrote."""
    frequency, voltage = read_run(f"{folder}/{name}_voltage.txt", columns)
    current_frequency, current = read_run(f"{folder}/{name}_current.txt", columns)
    if not np.array_equal(frequency, current_frequency):
        raise LoopGainError(f"{name}: the two injection runs have different frequencies")
    returned, forward, branch = columns
    return frequency, loop_gain(voltage[returned], voltage[forward], current[branch])


# Margins

def _log_fraction(low, high, level):
    return (np.log(level) - np.log(low)) / (np.log(high) - np.log(low))


def margins(frequency, gain):
    """Phase margin, unity-gain frequency and gain margin of a loop gain T(f).

    The phase is unwrapped from the lowest frequency, where T must be real and positive
    (negative feedback). Every unity-gain crossing and every -180 degree crossing is
    judged and the worst one is returned. The gain margin is None when the phase never
    reaches -180 degrees inside the sweep.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise LoopGainError("frequency and loop gain must be equal vectors of two or more points")
    if gain[0].real <= 0 or abs(gain[0].imag) > 0.1 * gain[0].real:
        raise LoopGainError(f"loop gain {gain[0]:.3g} at {frequency[0]:.3g} Hz is not negative feedback")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # phase margin at every unity-gain crossing
    crossings = []
    above = magnitude >= 1
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = _log_fraction(magnitude[index], magnitude[index + 1], 1.0)
        at = np.exp(np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index]))
        crossings.append((180 + phase[index] + fraction * (phase[index + 1] - phase[index]), at))
    if not crossings:
        raise LoopGainError(f"the loop gain never crosses unity (|T| from {magnitude[0]:.3g} to {magnitude[-1]:.3g})")
    phase_margin, unity = min(crossings)

    # gain margin at every -180 degree crossing
    gains = []
    beyond = phase <= -180
    for index in np.nonzero(beyond[:-1] != beyond[1:])[0]:
        fraction = (-180 - phase[index]) / (phase[index + 1] - phase[index])
        level = np.exp(np.log(magnitude[index]) + fraction * np.log(magnitude[index + 1] / magnitude[index]))
        gains.append(-20 * np.log10(level))
    gain_margin = min(gains) if gains else None
    return float(phase_margin), float(unity), None if gain_margin is None else float(gain_margin)


def worst(results):
    """The result with the least phase margin from (name, (phase margin, unity, gain margin)) pairs."""
    if not results:
        raise LoopGainError("no loop gain to judge")
    return min(results, key=lambda result: result[1][0])


# Kick at the operating point

# A kick rings when the swing back over the overshoot gives a damping under that of a two-pole
# loop at 45 degrees of phase margin. The ratio of successive peaks depends on the poles alone,
# whereas the first overshoot also grows with any zero of the path to the observed node.
RINGING_DAMPING = 0.42
RINGING_FLOOR_PCT = 1.0


def kick_response(time, value, start, settled=0.01):
    """Overshoot and swing back of a step response, in percent of the step.

    The step is the mean of the last tenth of the run less the value at start. The response
    must have settled there to within `settled` of the step.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 10:
        raise LoopGainError("time and value must be equal vectors of ten or more points")
    if np.any(np.diff(time) <= 0) or not (time[0] < start < time[-1]):
        raise LoopGainError("time must rise and hold the start of the kick")
    before = float(np.interp(start, time, value))
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    final = float(value[tail].mean())
    step = final - before
    if step == 0:
        raise LoopGainError("the kick moved nothing")
    deviation = (value - final) / step
    if np.max(np.abs(deviation[tail])) > settled:
        raise LoopGainError(f"the response has not settled: {100 * np.max(np.abs(deviation[tail])):.2g}% of the step at the end")

    # overshoot, then the largest swing back below the final value after its peak
    after = time > start
    peak = np.argmax(np.where(after, deviation, -np.inf))
    overshoot = max(float(deviation[peak]), 0.0)
    swing_back = max(float(-deviation[peak:].min()), 0.0) if overshoot > 0 else 0.0
    return 100 * overshoot, 100 * swing_back


def damping(overshoot, swing_back):
    """Damping of a pole pair whose response falls from overshoot to swing back in half a period."""
    if overshoot <= 0 or swing_back <= 0:
        return 1.0
    decrement = np.log(overshoot / swing_back)
    return float(decrement / np.hypot(np.pi, decrement))


def rings(overshoot, swing_back):
    return overshoot > RINGING_FLOOR_PCT and damping(overshoot, swing_back) < RINGING_DAMPING
