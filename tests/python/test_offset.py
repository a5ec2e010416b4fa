"""Tests of the offset measurement"""

import numpy as np
import pytest

from urbsar import offset
from urbsar.waves import WaveError

VDD = 1.08
STEP = 32e-6


def search_table(untrimmed_code, trimmed_code, middle_code=1024):
    """Two searches: the untrimmed one ends at 2 us, the trimmed one at 6 us."""
    time = np.linspace(0, 8e-6, 8001)
    code = np.full_like(time, middle_code, dtype=float)
    code[(time >= 2e-6) & (time < 3e-6)] = untrimmed_code
    code[time >= 6e-6] = trimmed_code
    return {
        "time": time,
        "vdac": 0.5 + (code - middle_code) * STEP,
        "phase_untrimmed": np.where((time > 1.5e-6) & (time < 2e-6), VDD, 0.0),
        "phase_trimmed": np.where((time > 5.5e-6) & (time < 6e-6), VDD, 0.0),
    }


def test_known_offsets_with_sign():
    table = search_table(1024 + 100, 1024 - 40)
    assert offset.trip_offset(table, VDD, "phase_untrimmed", 0.5, STEP) == pytest.approx(100.5 * STEP, abs=1e-9)
    assert offset.trip_offset(table, VDD, "phase_trimmed", 0.5, STEP) == pytest.approx(-39.5 * STEP, abs=1e-9)


def test_command_flags_the_limits(tmp_path, capsys):
    path = tmp_path / "offset.dat"
    table = search_table(1024 + 200, 1024 + 40)
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    assert offset.main([str(path), "--vdd", str(VDD), "--step", str(STEP)]) == 0
    printed = capsys.readouterr().out
    assert "untrimmed_mv = 6.4160" in printed
    assert "trimmed_mv = 1.2960" in printed
    assert "within_2mv = 1" in printed
    assert "within_1mv = 0" in printed


@pytest.mark.parametrize("codes", [(1024 + 70, 1024 - 70), (1024 - 70, 1024 + 70)])
def test_magnitude_in_either_sign(tmp_path, capsys, codes):
    path = tmp_path / "offset.dat"
    table = search_table(*codes)
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    offset.main([str(path), "--vdd", str(VDD), "--step", str(STEP)])
    printed = capsys.readouterr().out
    assert "within_2mv = 0" in printed


def test_search_that_never_ran_fails():
    table = search_table(1024, 1024)
    table["phase_trimmed"] = np.zeros_like(table["time"])
    with pytest.raises(WaveError):
        offset.trip_offset(table, VDD, "phase_trimmed", 0.5, STEP)


def test_missing_file_fails(tmp_path):
    assert offset.main([str(tmp_path / "none.dat"), "--vdd", "1.08", "--step", "3.2e-5"]) == 1
