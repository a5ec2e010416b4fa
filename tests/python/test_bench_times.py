"""Tests of the bench run-time summary"""

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("bench_times", ROOT / "scripts" / "bench_times.py")
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text("done\n")
    os.utime(deck, (start, start))
    os.utime(log, (end, end))


def test_known_times(tmp_path):
    make_run(tmp_path / "levels" / "tt", 1000, 1300)
    make_run(tmp_path / "levels" / "ss_cold", 1000, 1600)
    make_run(tmp_path / "startup" / "tt", 1000, 1030)
    times = bench_times.bench_times(tmp_path)
    assert times["levels"] == (2, pytest.approx(900), pytest.approx(600))
    assert times["startup"] == (1, pytest.approx(30), pytest.approx(30))


def test_command_bench(tmp_path):
    folder = tmp_path / "power" / "tt"
    folder.mkdir(parents=True)
    for name, instant in (("command.log.cmd", 1000), ("converter.sp", 1010), ("command.log", 1900)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (instant, instant))
    assert bench_times.bench_times(tmp_path)["power"] == (1, pytest.approx(900), pytest.approx(900))


def test_empty_run_fails(tmp_path):
    (tmp_path / "levels" / "tt").mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        bench_times.bench_times(tmp_path)


def test_missing_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path / "nothing")]) == 1
