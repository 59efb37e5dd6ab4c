"""ngspice co-simulation helpers"""

import re
import subprocess
from pathlib import Path


class CosimError(RuntimeError):
    pass


# A wrong .vvp path only warns, so these lines count as failures.
FAILURE_PATTERNS = [
    re.compile(r"mismatched XSPICE/co-simulator", re.IGNORECASE),
    re.compile(r"Unable to open input file", re.IGNORECASE),
    re.compile(r"Icarus shim failed|d_cosim failed|Cannot open shared library", re.IGNORECASE),
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted|timestep too small", re.IGNORECASE),
    re.compile(r"impossible delay|event is in the past|time reversal", re.IGNORECASE),
]

TRANSIENT_DONE = re.compile(r"No\. of Data Rows\s*:\s*[1-9]")
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def bridges(vdd):
    """Bridge models named adc_in, dac_out and dac_setting, with thresholds at vdd/2.

    dac_setting drives the delay buffer's coarse and trim pins, and puts an unknown bit at 0 rather
    than at vdd/2. The search logic's outputs are unknown until its reset, and mid-rail coarse pins
    would put the coarse range's chains of gates at mid-rail in the operating point.
    """
    return (
        f".model adc_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
        "rise_delay=10p fall_delay=10p\n"
        f".model dac_out dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        "t_rise=20p t_fall=20p\n"
        f".model dac_setting dac_bridge out_low=0 out_high={vdd:g} out_undef=0 "
        "t_rise=20p t_fall=20p"
    )


def logic_instance(vvp, clock="dclk", reset="drst", q="dq", code="dcode", coarse="dcoarse",
                   trim="dtrim", done="ddone", name="alogic"):
    """One d_cosim instance of the counter and the search, vectors listed MSB first."""
    if str(vvp) != str(vvp).lower():
        raise CosimError(f"ngspice lowercases the d_cosim path, so {vvp} can't be loaded: copy it to a lowercase path")
    inputs = [clock, reset] + [f"{q}{index}" for index in range(62, -1, -1)]
    outputs = ([f"{code}{bit}" for bit in range(5, -1, -1)] + [f"{coarse}{bit}" for bit in (1, 0)]
               + [f"{trim}{bit}" for bit in range(4, -1, -1)] + [done])
    return (
        f"{name} [{' '.join(inputs)}]\n+ [{' '.join(outputs)}] hopjit_logic\n"
        f'.model hopjit_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p'
    )


def check_cosim_log(text, transient=True):
    """Raise CosimError unless the log shows a clean run, with a finished transient unless transient is false."""
    for line in text.splitlines():
        for pattern in FAILURE_PATTERNS:
            if pattern.search(line):
                raise CosimError(f"ngspice reported: {line.strip()}")
    if transient and not TRANSIENT_DONE.search(text):
        raise CosimError("ngspice log holds no finished transient")


def read_measures(text):
    measures = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if match:
            measures[match.group(1).lower()] = float(match.group(2))
    return measures


def run_ngspice(deck, cwd, timeout=120):
    """Run one deck in batch mode and return its whole log."""
    try:
        result = subprocess.run(
            ["ngspice", "-b", str(Path(deck))],
            cwd=cwd,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise CosimError(f"ngspice did not finish {Path(deck).name} within {timeout} s") from None
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise CosimError(f"ngspice exited with {result.returncode}\n{text[-2000:]}")
    return text
