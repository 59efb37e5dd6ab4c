"""Parallel fingers of the extracted netlists merged, shorted dummies dropped"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fingers"
sys.path.insert(0, str(ROOT / "layout"))
import fingers  # noqa: E402


def merged(name):
    lines = (CASES / name).read_text().splitlines()
    return fingers.merge(lines, name)


# Split fingers (one of them swapped and one continued on a + line), a finger whose source Magic gave no
# area, another length, a dummy tied to its bulk and one whose bulk is elsewhere
def test_split_fingers_merge_exactly():
    lines, count = merged("split.spice")
    expected = (CASES / "split.merged.spice").read_text().splitlines()
    assert lines == expected
    assert count == {"before": 10, "after": 5, "merged": 3, "dropped": 2, "capacitors": 5}


def test_swapped_finger_adds_its_areas_to_the_matching_ends():
    lines, _ = merged("split.spice")
    pmos = [line for line in lines if line.startswith("X0 ")]
    # X1 is drawn vdd-to-out: its ad=0.3p joins the vdd end, which is X0's source
    assert pmos == ["X0 out in vdd vdd sg13_lv_pmos ad=0.838p pd=6.46u as=0.888p ps=6.56u w=1.8u l=0.13u ng=3 pre_layout=0"]


def test_no_source_area_is_passed_as_zero():
    lines, _ = merged("split.spice")
    for line in lines:
        if line.startswith("X") and "sg13_lv" in line:
            assert " as=0 " not in line, line


def test_merging_again_changes_nothing():
    lines, _ = merged("split.spice")
    again, count = fingers.merge(lines, "merged")
    assert again == lines
    assert count["merged"] == count["dropped"] == 0


def test_other_lines_pass_unchanged():
    source = (CASES / "split.spice").read_text().splitlines()
    lines, _ = merged("split.spice")
    others = [line for line in source[1:] if not line.startswith(("X", "+"))] + ["Xbuf out mid vdd vss hopjit_leaf"]
    assert all(line in lines for line in others)


def test_garbled_device_line_fails_with_its_line():
    with pytest.raises(fingers.FingerError, match=r"garbled.spice:4: a device needs drain, gate, source and bulk"):
        merged("garbled.spice")


@pytest.mark.parametrize("text, message", [
    ("X0 a b c d sg13_lv_nmos w=0.3x l=0.13u\n.ends", r"'0.3x' is no number"),
    ("X0 a b c d sg13_lv_nmos w=0.3u\n.ends", r"X0 has no l"),
    ("X0 a b c d sg13_lv_nmos w=0.3u l=0.13u ng=1.5\n.ends", r"no whole number of fingers"),
    ("X0 a b c d sg13_lv_nmos w=0.3u l 0.13u\n.ends", r"'l' is no key=value"),
    ("X0 a b c d sg13_lv_nmos w=0.3u l=0.13u\n", r"has no \.ends"),
    ("* nothing here\n.ends", r"has no sg13_lv_nmos or sg13_lv_pmos device"),
    ("X0 a b c d sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1u ps=1u\n"
     "X1 a b c d sg13_lv_nmos w=0.3u l=0.13u\n.ends", r"give ad, as, pd and ps for some ends only"),
])
def test_unreadable_netlists_fail_clearly(text, message):
    with pytest.raises(fingers.FingerError, match=message):
        fingers.merge(text.splitlines(), "case")


def test_missing_input_fails_clearly(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "fingers.py"), str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "can't read" in run.stderr and "none.spice" in run.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "out.spice"
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "fingers.py"), str(CASES / "split.spice"), str(target)],
                         capture_output=True, text=True, check=True)
    assert "10 devices, 5 after merging 3 parallel fingers and dropping 2 shorted dummies" in run.stdout
    assert target.read_text() == (CASES / "split.merged.spice").read_text()


def test_q_driver_is_one_device_drawn_as_two_halves():
    pytest.importorskip("gdstk")
    import hopjit_layout as layout
    assert layout.TCMP["xoutp"] == (1200, 130, 2)
    assert layout.TCMP["xoutn"] == (1120, 130, 2)
    assert layout.finger("xoutp", layout.Q_COLUMN) == (600, 130)
    assert layout.finger("xoutn", layout.Q_COLUMN) == (560, 130)
    assert layout.finger("xtailr", 0) == (450, 130)
