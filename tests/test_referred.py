"""Correction referred to the clocks' skew"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("referred_gain", ROOT / "scripts" / "referred_gain.py")
referred_gain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(referred_gain)


def test_offsets_and_noise_grow_by_the_inverse_gain():
    assert referred_gain.referred(1.5, 6.0, 0.6, 0.75) == pytest.approx((2.0, 8.0, 0.8))
    assert referred_gain.referred(-1.5, 6.0, 0.6, 1.0) == pytest.approx((-1.5, 6.0, 0.6))


@pytest.mark.parametrize("gain", [0.0, -0.7, 2.0, float("nan")])
def test_an_unmeasured_gain_fails(gain):
    with pytest.raises(ValueError):
        referred_gain.referred(1.0, 6.0, 0.6, gain)


def test_figures_come_from_the_run_log(tmp_path):
    (tmp_path / "command.log").write_text("progress line\nskew_gain = 0.734\noffset_sigma_ps = 6.41\n")
    assert referred_gain.printed(tmp_path, ("skew_gain", "offset_sigma_ps")) == {"skew_gain": 0.734, "offset_sigma_ps": 6.41}


@pytest.mark.parametrize("text", [None, "skew_gain = 0.734\n", "skew_gain = 0.734\noffset_sigma_ps = six\n"])
def test_a_missing_or_garbled_run_log_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "command.log").write_text(text)
    with pytest.raises(SystemExit):
        referred_gain.printed(tmp_path, ("skew_gain", "offset_sigma_ps"))
