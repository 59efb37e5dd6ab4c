#!/usr/bin/env python3
"""hopjit bias loop stability bench"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hopjit import loopgain  # noqa: E402

BIAS = "hopjit_bias"
BROKEN = "hopjit_bias_break"
FOLLOWER = "xfollow"
INSTANCE = "xbias"

STATES = {"low": 0, "high": 1}
SOLVERS = {"klu": "KLU", "sparse": "SPARSE"}
SWEEP = "ac dec 50 1k 100g"

# The kick is 2% of the bias supply current, which moves the gate node by about 2 mV.
KICK_SHARE = 0.02
KICK_AT = 20e-9
KICK_STOP = 120e-9
KICK_STEP = 25e-12

# Broken bias against the live point of the unbroken one
CURRENT_TOLERANCE = 0.005
NODE_TOLERANCE = 1e-3
DEAD_CURRENT = 1e-6

# Margins with KLU and Sparse
SOLVER_DEGREES = 0.1
SOLVER_FREQUENCY = 1e-3

MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def bench_deck(header, netlist, extra, bias, vdd):
    """The bias named bias with the delay buffer and its load, as in the startup bench."""
    return f"""hopjit bias loop stability
.include {header}
.include {netlist}
{extra}
.param vdd={vdd} level=0
{loopgain.injection_params()}

* supply, with the bias on a branch of its own
vdda vdda 0 {{vdd}}
vsense vdda vddbias 0

* receiver input held at one level, coarse 1 and trim 16 as for the nominal lead at tt
vclk clk 0 {{level * vdd}}
xrx clk in vdda 0 hopjit_rx
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 vdda trim4 1k
rcoarse0 vdda coarse0 1k
rcoarse1 0 coarse1 1k

* bias and delay buffer, sampling tree root and clk_adc buffer
{INSTANCE} vbn vbp vddbias 0 {bias}
xvdb in out trim0 trim1 trim2 trim3 trim4 coarse0 coarse1 vbn vbp vdda 0 hopjit_vdb
xdrv out root vdda 0 hopjit_drv
cwire root 0 260f
xleaves root leafout vdda 0 hopjit_leaf m=64
xadc out clk_adc vdda 0 hopjit_outbuf
cadc clk_adc 0 50f
"""


def operating_points(returned):
    """Control lines of the op at both input states."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "",
             "* Turn off the transient fallback of the op, as the startup bench does, so that an op",
             "* that does not converge stops the run instead of handing back the dead state.",
             "optran 1 1 1 0 1u 0"]
    nodes = {"sense": f"{INSTANCE}.{returned}", "gate": f"{INSTANCE}.gate", "vbp": "vbp", "vbn": "vbn"}
    for state, level in STATES.items():
        lines += ["", f"* op, input {state}", f"alterparam level={level}", "reset", "op",
                  "let value = i(vsense)", f'echo "op_{state}_current = $&value"', f'set current_{state} = "$&value"']
        for name, node in nodes.items():
            lines += [f"let value = v({node})", f'echo "op_{state}_{name} = $&value"']
    return "\n".join(lines) + "\n"


def control(returned, forward):
    """Control lines of the op, both injections with each solver, and the kick."""
    columns = loopgain.probes(INSTANCE, returned, forward)
    lines = [operating_points(returned)]
    for state, level in STATES.items():
        for solver in SOLVERS:
            lines += ["", f"* injections, input {state}, {solver}", f"alterparam level={level}"]
            lines += loopgain.injection_runs(f"ac_{state}_{solver}", columns, SWEEP, setup=[f"option {solver}"])

        # Gear's damping of a ring is negligible at 100 steps a period of the unity-gain
        # frequency, and reltol is tightened because the step is only a few mV. With that
        # reltol the op at ss_cold converges only through a transient op of 1 us in 1 ns steps,
        # so the kick's starting point is compared with the op above.
        lines += ["", f"* current kick into the follower's gate, input {state}",
                  f"let size = $current_{state} * {KICK_SHARE!r}", "alterparam kick = $&size",
                  f"alterparam kick_at={KICK_AT!r}", "reset", "option reltol=1e-4", "optran 1 1 1 1n 1u 0",
                  f"tran {KICK_STEP!r} {KICK_STOP!r} 0 {KICK_STEP!r}",
                  f"wrdata kick_{state}.txt v({INSTANCE}.gate) i(vsense)",
                  "optran 1 1 1 0 1u 0", "alterparam kick=0", "alterparam kick_at=1", "rusage time"]
    return "\n".join(lines) + "\n.endc\n.end\n"


def run(deck, folder):
    """Run one deck and return its log; any error or failed analysis ends the bench."""
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    deck.with_suffix(".log").write_text(result.stdout)
    if result.returncode != 0:
        raise SystemExit(f"ngspice exited with {result.returncode}:\n{result.stdout[-2000:]}")
    for line in result.stdout.splitlines():
        if re.search(r"\berror\b|timestep too small|aborted|solution failed", line, re.IGNORECASE):
            raise SystemExit(f"ngspice reported: {line.strip()}")
    return result.stdout


def read_values(text):
    return {match.group(1): float(match.group(2)) for match in map(MEASURE.match, text.splitlines()) if match}


def check_solvers(text):
    """Each .ac run must name the solver it asked for, which shows that the options reach .ac."""
    runs = re.findall(r"^run (ac_(\w+?)_(\w+?)_\w+)$(.*?)^done \1$", text, flags=re.MULTILINE | re.DOTALL)
    expected = 2 * len(STATES) * len(SOLVERS)
    if len(runs) != expected:
        raise SystemExit(f"{len(runs)} .ac runs in the log, {expected} expected")
    for name, _, solver, log in runs:
        used = re.findall(r"Using (\S+) .*as Direct Linear Solver", log)
        if not used or any(found != SOLVERS[solver] for found in used):
            raise SystemExit(f"{name} asked for {solver} and ran with {', '.join(used) or 'no solver line'}")


def check_operating_point(live, broken, state):
    """The broken bias must sit at the live point of the unbroken one."""
    names = [f"op_{state}_{name}" for name in ("current", "sense", "gate", "vbp", "vbn")]
    for values, which in ((live, "unbroken"), (broken, "broken")):
        missing = [name for name in names if name not in values]
        if missing:
            raise SystemExit(f"the {which} bias's log lacks {', '.join(missing)}")
    current = live[names[0]]
    print(f"input {state}: live current {current * 1e6:.3f} uA, broken {broken[names[0]] * 1e6:.3f} uA", file=sys.stderr)
    if current < DEAD_CURRENT:
        raise SystemExit(f"input {state}: the bias sits at its dead point ({current * 1e6:.3g} uA)")
    if abs(broken[names[0]] / current - 1) > CURRENT_TOLERANCE:
        raise SystemExit(f"input {state}: the broken loop sits at {broken[names[0]] * 1e6:.3f} uA, "
                         f"the live point is {current * 1e6:.3f} uA")
    for name in names[1:]:
        error = broken[name] - live[name]
        if abs(error) > NODE_TOLERANCE:
            raise SystemExit(f"input {state}: {name} of the broken loop is {error * 1e3:.2f} mV off the live point")
    return current


def read_kick(path):
    """Time, gate node voltage and bias current of a kick run."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise loopgain.LoopGainError(f"{path}: {error}") from None
    if table.shape[1] != 3 or len(table) < 10:
        raise loopgain.LoopGainError(f"{path}: three columns of ten or more points expected")
    return table[:, 0], table[:, 1], table[:, 2]


def check_kick_start(values, state, time, gate, current):
    """The kick must start from the op that the injections used."""
    before = time < KICK_AT
    if not np.any(before):
        raise SystemExit(f"kick at input {state}: no point before the kick")
    gate_error = np.max(np.abs(gate[before] - values[f"op_{state}_gate"]))
    current_error = np.max(np.abs(current[before] / values[f"op_{state}_current"] - 1))
    if gate_error > NODE_TOLERANCE or current_error > CURRENT_TOLERANCE:
        raise SystemExit(f"kick at input {state}: it starts {gate_error * 1e3:.2f} mV and {current_error * 100:.2f}% "
                         f"off the operating point")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    print(f"stability: corner {os.environ.get('SIGNOFF_CORNER')} vdd {vdd}", file=sys.stderr)

    # copy the bias with the follower's gate broken out
    try:
        broken, returned, forward = loopgain.break_at_gate(pathlib.Path(netlist).read_text(), BIAS, FOLLOWER, BROKEN)
    except loopgain.LoopGainError as error:
        raise SystemExit(f"cannot break the bias loop at the gate of {FOLLOWER}: {error}")
    print(f"loop broken between {returned} and the gate of {FOLLOWER}", file=sys.stderr)
    (folder / "bias_break.spice").write_text(broken)

    # write the unbroken and the broken deck
    live_deck, deck = folder / "live.sp", folder / "stability.sp"
    live_deck.write_text(bench_deck(header, netlist, "", BIAS, vdd) + operating_points(returned) + ".endc\n.end\n")
    deck.write_text(bench_deck(header, netlist, f".include {folder / 'bias_break.spice'}", BROKEN, vdd)
                    + control(returned, forward))

    # run both and compare their operating points
    print("running ngspice on the unbroken bias", file=sys.stderr)
    live = read_values(run(live_deck, folder))
    print("running ngspice on the broken bias", file=sys.stderr)
    text = run(deck, folder)
    check_solvers(text)
    values = read_values(text)
    live_current = min(check_operating_point(live, values, state) for state in STATES)

    # find the margins for each state and solver
    columns = loopgain.probes(INSTANCE, returned, forward)
    results = {}
    for state in STATES:
        for solver in SOLVERS:
            try:
                frequency, gain = loopgain.read_loop(folder, f"ac_{state}_{solver}", columns)
                margin, unity, gain_margin = loopgain.margins(frequency, gain)
            except loopgain.LoopGainError as error:
                raise SystemExit(f"input {state}, {solver}: {error}")
            if gain_margin is None:
                # The phase stays above -180 degrees over the whole sweep, so |T| at its end bounds the margin.
                gain_margin = -20 * np.log10(abs(gain[-1]))
                print(f"input {state}, {solver}: the phase stays above -180 deg up to {frequency[-1]:.3g} Hz, "
                      f"so the gain margin is at least {gain_margin:.2f} dB", file=sys.stderr)
            results[state, solver] = margin, unity, gain_margin
            print(f"input {state}, {solver}: loop gain {gain[0].real:.3g} at {frequency[0]:.3g} Hz, phase margin "
                  f"{margin:.2f} deg at {unity:.4g} Hz, gain margin {gain_margin:.2f} dB", file=sys.stderr)

    # check that the solver does not move the margin
    for state in STATES:
        (klu, klu_unity, _), (sparse, sparse_unity, _) = results[state, "klu"], results[state, "sparse"]
        if abs(klu - sparse) > SOLVER_DEGREES or abs(klu_unity / sparse_unity - 1) > SOLVER_FREQUENCY:
            raise SystemExit(f"input {state}: KLU gives {klu:.3f} deg at {klu_unity:.4g} Hz, "
                             f"Sparse {sparse:.3f} deg at {sparse_unity:.4g} Hz")

    # measure the kick at each state
    kicks = {}
    for state in STATES:
        try:
            time, gate, current = read_kick(folder / f"kick_{state}.txt")
            check_kick_start(values, state, time, gate, current)
            kicks[state] = loopgain.kick_response(time, gate, KICK_AT)
        except loopgain.LoopGainError as error:
            raise SystemExit(f"kick at input {state}: {error}")
        overshoot, swing_back = kicks[state]
        peaks = f", damping {loopgain.damping(overshoot, swing_back):.3f}" if swing_back > 0 else ""
        print(f"kick at input {state}: overshoot {overshoot:.2f}%, swing back {swing_back:.2f}%{peaks}", file=sys.stderr)

    # report the worst state
    state, (margin, unity, gain_margin) = loopgain.worst([(state, results[state, "klu"]) for state in STATES])
    print(f"least margin at input {state}", file=sys.stderr)
    print(f"live_current_ua = {live_current * 1e6:.4f}")
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"unity_gain_hz = {unity:.6g}")
    print(f"gain_margin_db = {gain_margin:.3f}")
    print(f"kick_overshoot_pct = {max(kick[0] for kick in kicks.values()):.3f}")
    print(f"kick_swing_back_pct = {max(kick[1] for kick in kicks.values()):.3f}")
    ringing = [state for state, kick in kicks.items() if loopgain.rings(*kick)]
    if ringing:
        raise SystemExit(f"the kick rings at input {', '.join(ringing)}: its peaks give a damping under "
                         f"{loopgain.RINGING_DAMPING}, that of a two-pole loop at 45 degrees")


if __name__ == "__main__":
    main()
