"""Counter and trim search co-simulation tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUGS = CASES / "bugs"
sys.path.insert(0, str(ROOT / "tb"))

from cosim import (  # noqa: E402
    CosimError, bridges, check_cosim_log, logic_instance, read_measures, run_ngspice,
)

POPCOUNT_DECK = CASES / "cosim_popcount.sp"
TRIMSEARCH_DECK = CASES / "cosim_trimsearch.sp"
LOGIC_DECK = CASES / "cosim_logic.sp"
POPCOUNT_VVP = "build/rtl/hopjit_popcount.vvp"

# Expected code at 2.5 ns and 9 ns into each 10 ns cycle. Each count is
# captured at the falling edge 4 ns after it is applied and reaches code at
# the next falling edge. Reset holds until 12 ns and again from 127 to 131 ns.
EXPECTED_EARLY = [0, 0, 0, 63, 0, 63, 32, 31, 1, 45, 17, 62, 5, 0, 0, 50]
EXPECTED_LATE = [0, 0, 63, 0, 63, 32, 31, 1, 45, 17, 62, 5, 0, 0, 50, 9]

# Counts replayed into the search decks, one a cycle from 11 ns. The first is a wrong count that
# capture 0 must ignore; the next nine follow a code of 9 trim + 60 coarse - 118 (clamped to 0..63)
# as the search steps, and the last four change after the search is done.
REPLAYED_COUNTS = [63, 20, 63, 63, 63, 38, 20, 29, 29, 38, 0, 63, 5, 45]

# Coarse setting, trim and done 9 ns into each cycle, with capture 0 at 15 ns
EXPECTED_COARSE = [2, 2, 3, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2]
EXPECTED_TRIM = [2, 2, 2, 16, 8, 4, 2, 3, 3, 4, 3, 3, 3, 3]
EXPECTED_DONE = [0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1]
EXPECTED_LOGIC_CODE = [0, 0, 63, 20, 63, 63, 63, 38, 20, 29, 29, 38, 0, 63]
CYCLES = len(EXPECTED_TRIM)


def series(measures, name, length):
    missing = [f"{name}_c{c:02d}" for c in range(length) if f"{name}_c{c:02d}" not in measures]
    assert not missing, f"measures missing from the log: {missing}"
    return [measures[f"{name}_c{c:02d}"] for c in range(length)]


def as_codes(values):
    codes = [round(value) for value in values]
    assert all(abs(value - code) < 0.01 for value, code in zip(values, codes)), values
    return codes


def cosim_copy(deck, destination, vvp):
    """Copy a deck with its d_cosim model pointed at another .vvp file."""
    text = deck.read_text()
    assert f'sim_args=["{POPCOUNT_VVP}"]' in text
    destination.write_text(text.replace(f'sim_args=["{POPCOUNT_VVP}"]', f'sim_args=["{vvp}"]'))
    return destination


def replay(counts, start_ns=11, period_ns=10):
    """PWL sources of the six decision groups (32, 16, 8, 4, 2 and 1 bits) for one count a cycle."""
    lines = []
    for bit in range(5, -1, -1):
        points, level = ["0 0"], 0
        for cycle, count in enumerate(counts):
            new = (count >> bit) & 1
            if new != level:
                time = start_ns + cycle * period_ns
                points += [f"{time}n {'{vdd}' if level else 0}", f"{time}.05n {'{vdd}' if new else 0}"]
                level = new
        lines.append(f"vgroup{bit} group{bit} 0 PWL({' '.join(points)})")
    return "\n".join(lines)


def replay_copy(deck, destination, counts):
    """Copy a search deck with its decision groups replaying the given counts."""
    text = deck.read_text()
    assert text.count("* GROUPS\n") == 1, f"{deck.name} has no single GROUPS line"
    destination.write_text(text.replace("* GROUPS\n", replay(counts) + "\n"))
    return destination


@pytest.fixture(scope="module")
def built():
    print("\nbuilding the co-simulation models with make rtl", flush=True)
    subprocess.run(["make", "rtl"], cwd=ROOT, check=True)
    for name in ("hopjit_popcount.vvp", "hopjit_trimsearch.vvp", "hopjit_logic.vvp"):
        assert (ROOT / "build" / "rtl" / name).is_file(), name
    return ROOT / "build" / "rtl"


@pytest.fixture(scope="module")
def popcount_run(built):
    print(f"running {POPCOUNT_DECK.name}", flush=True)
    text = run_ngspice(POPCOUNT_DECK, ROOT)
    check_cosim_log(text)
    return read_measures(text)


def test_popcount_codes_match_counts(popcount_run):
    late = as_codes(series(popcount_run, "late", 16))
    print(f"codes 9 ns into each cycle: {late}")
    assert late == EXPECTED_LATE


def test_popcount_one_cycle_latency(popcount_run):
    early = as_codes(series(popcount_run, "early", 16))
    print(f"codes 2.5 ns into each cycle: {early}")
    assert early == EXPECTED_EARLY


def test_popcount_reset_clears_code(popcount_run):
    early = as_codes(series(popcount_run, "early", 16))
    late = as_codes(series(popcount_run, "late", 16))
    print(f"around the second reset: {early[12]} {late[12]} {late[13]} {late[14]}")
    assert late[0] == late[1] == 0
    assert early[12] == 5 and late[12] == 0
    assert late[13] == 0
    assert late[14] == 50


def test_popcount_outputs_at_rails(popcount_run):
    off_rail = series(popcount_run, "off_rail", 16)
    print(f"largest distance from a rail: {max(off_rail):.3g} V")
    assert max(off_rail) < 0.05


def test_wrong_vvp_path_fails(built, tmp_path):
    deck = cosim_copy(POPCOUNT_DECK, tmp_path / "wrong_path.sp", "build/rtl/missing.vvp")
    print(f"running {deck.name} with a missing .vvp", flush=True)

    # ngspice usually warns and runs on with dead outputs, but now and then it hangs in the
    # co-simulator's start-up (about one run in six here), which the timeout turns into a failure.
    try:
        text = run_ngspice(deck, ROOT, timeout=30)
    except CosimError as error:
        print(f"the run failed outright: {error}")
        assert "did not finish" in str(error) or "exited with" in str(error)
        return
    assert "mismatched XSPICE/co-simulator input counts: 65/0" in text
    with pytest.raises(CosimError):
        check_cosim_log(text)


def test_check_cosim_log_rejects_bad_logs():
    clean = "Note: Simulation executed\nNo. of Data Rows : 120\nlate_c00 = 0.0\n"
    check_cosim_log(clean)
    for text in (
        "",
        "late_c00 = 0.0\n",
        clean + "Error: measure  late_c00  find(AT) : out of interval\n",
        clean + "Instance: acounter   Message: Warning: mismatched XSPICE/co-simulator output counts: 6/0.\n",
        clean + "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node\n",
    ):
        with pytest.raises(CosimError):
            check_cosim_log(text)


def patched_copy(patch, files, folder):
    """Copy the named project files into folder and apply a deliberate test bug to the copy."""
    for name in files:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text((ROOT / name).read_text())
    first = (BUGS / patch).read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug"), first
    subprocess.run(["patch", "-p1", "-i", str(BUGS / patch)], cwd=folder, check=True, capture_output=True)
    return [folder / name for name in files]


def test_popcount_rising_edge_code_register_fails(built, tmp_path):
    source, wrapper = patched_copy("popcount_rising_edge.patch", ["rtl/hopjit_popcount.sv", "tb/hopjit_cosim.sv"], tmp_path)
    vvp = tmp_path / "hopjit_popcount_rising.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "hopjit_popcount_cosim", "-o", str(vvp), str(source), str(wrapper)],
        check=True,
    )
    deck = cosim_copy(POPCOUNT_DECK, tmp_path / "rising.sp", vvp)
    print(f"running {deck.name} against a rising-edge code register", flush=True)
    text = run_ngspice(deck, ROOT)
    check_cosim_log(text)
    early = as_codes(series(read_measures(text), "early", 16))
    print(f"codes 2.5 ns into each cycle: {early}")
    assert early != EXPECTED_EARLY


def test_trimsearch_icarus(tmp_path):
    vvp = tmp_path / "trimsearch_tb.vvp"
    print("\ncompiling and running trimsearch_tb", flush=True)
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(vvp),
         str(CASES / "trimsearch_tb.sv"), str(ROOT / "tb" / "hopjit_trimsearch.sv")],
        check=True,
    )
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "trimsearch_tb: 15 cases, 0 failures" in result.stdout
    assert "trimsearch_tb: PASSED" in result.stdout


def test_trimsearch_testbench_catches_tie_rule(tmp_path):
    (source,) = patched_copy("trimsearch_tie.patch", ["tb/hopjit_trimsearch.sv"], tmp_path)
    vvp = tmp_path / "trimsearch_tie.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(vvp), str(CASES / "trimsearch_tb.sv"), str(source)],
        check=True,
    )
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode != 0
    assert "FAIL tie:" in result.stdout


def test_replayed_groups_add_up_to_the_counts():
    text = replay([63, 2, 40, 0])
    print(text)
    assert "vgroup5 group5 0 PWL(0 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 31n 0 31.05n {vdd} 41n {vdd} 41.05n 0)" in text
    assert "vgroup1 group1 0 PWL(0 0 11n 0 11.05n {vdd} 31n {vdd} 31.05n 0)" in text
    assert "vgroup3 group3 0 PWL(0 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 31n 0 31.05n {vdd} 41n {vdd} 41.05n 0)" in text


def test_trimsearch_cosim(built, tmp_path):
    deck = replay_copy(TRIMSEARCH_DECK, tmp_path / TRIMSEARCH_DECK.name, REPLAYED_COUNTS)
    print(f"\nrunning {deck.name}", flush=True)
    text = run_ngspice(deck, ROOT)
    check_cosim_log(text)
    measures = read_measures(text)
    coarse = as_codes(series(measures, "coarse", CYCLES))
    trim = as_codes(series(measures, "trim", CYCLES))
    done = as_codes(series(measures, "done", CYCLES))
    print(f"coarse {coarse}\ntrim {trim}\ndone {done}")
    assert coarse == EXPECTED_COARSE
    assert trim == EXPECTED_TRIM
    assert done == EXPECTED_DONE
    assert max(series(measures, "off_rail", CYCLES)) < 0.05


def test_logic_cosim(built, tmp_path):
    deck = replay_copy(LOGIC_DECK, tmp_path / LOGIC_DECK.name, REPLAYED_COUNTS)
    print(f"\nrunning {deck.name}", flush=True)
    text = run_ngspice(deck, ROOT)
    check_cosim_log(text)
    measures = read_measures(text)
    code = as_codes(series(measures, "code", CYCLES))
    coarse = as_codes(series(measures, "coarse", CYCLES))
    trim = as_codes(series(measures, "trim", CYCLES))
    done = as_codes(series(measures, "done", CYCLES))
    print(f"code {code}\ncoarse {coarse}\ntrim {trim}\ndone {done}")
    assert code == EXPECTED_LOGIC_CODE
    assert coarse == EXPECTED_COARSE
    assert trim == EXPECTED_TRIM
    assert done == EXPECTED_DONE
    assert max(series(measures, "off_rail", CYCLES)) < 0.05


def test_logic_instance_matches_deck():
    text = LOGIC_DECK.read_text()
    start = text.index("alogic [")
    deck_lines = text[start:text.index("+ delay=10p", start)].replace("\n+ ", " ").split()
    helper = logic_instance("build/rtl/hopjit_logic.vvp", clock="clk_cnt", reset="rst_n", q="q",
                            code="code", coarse="coarse", trim="trim", done="done")
    helper_lines = helper.replace("\n+ ", " ").replace(" delay=10p", "").split()
    assert deck_lines == helper_lines


def test_bridges_set_thresholds_and_delays():
    text = bridges(1.08)
    print(text)
    assert "in_low=0.54 in_high=0.54" in text
    assert "rise_delay=10p fall_delay=10p" in text
    assert "out_high=1.08" in text and "t_rise=20p t_fall=20p" in text
    assert "dac_out dac_bridge out_low=0 out_high=1.08 out_undef=0.54" in text
    assert "dac_setting dac_bridge out_low=0 out_high=1.08 out_undef=0 " in text


def test_logic_instance_refuses_a_capital_in_its_path():
    print("d_cosim path with a capital letter", flush=True)
    with pytest.raises(CosimError, match="lowercases"):
        logic_instance("/tmp/ci.maH1/build/rtl/hopjit_logic.vvp")
    assert "hopjit_logic.vvp" in logic_instance("hopjit_logic.vvp")
