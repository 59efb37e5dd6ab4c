"""Bench times of a sign-off run"""

import importlib.util
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bench_times", ROOT / "scripts" / "bench_times.py")
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def run_folder(root, bench, run, start, stop, deck=True):
    folder = root / bench / run
    folder.mkdir(parents=True)
    command, log = ("run.log.cmd", "run.log") if deck else ("command.log.cmd", "command.log")
    for name, when in ((command, start), (log, stop)):
        (folder / name).write_text("")
        os.utime(folder / name, (when, when))


def test_times_from_the_command_line_to_the_last_log_write(tmp_path):
    run_folder(tmp_path, "power", "tt", 1000.0, 1092.0)
    run_folder(tmp_path, "transfer", "tt_sample_1", 1000.0, 3022.0, deck=False)
    run_folder(tmp_path, "transfer", "tt_sample_2", 1000.0, 3175.0, deck=False)
    assert bench_times.bench_times(tmp_path) == {"power": {"tt": 92.0}, "transfer": {"tt_sample_1": 2022.0, "tt_sample_2": 2175.0}}


def test_a_run_without_its_log_or_with_an_older_log_fails(tmp_path):
    run_folder(tmp_path, "power", "tt", 1092.0, 1000.0)
    with pytest.raises(SystemExit, match="older"):
        bench_times.bench_times(tmp_path)
    (tmp_path / "power" / "tt" / "run.log").unlink()
    with pytest.raises(SystemExit, match="no single"):
        bench_times.bench_times(tmp_path)


def test_an_empty_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="no bench runs"):
        bench_times.bench_times(tmp_path)
