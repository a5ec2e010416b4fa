"""Tests of the code and calibration measurements"""

import numpy as np
import pytest

from urbsar import codes
from urbsar.waves import WaveError, read_table

VDD = 1.2
PERIOD = 1 / 24e6


def converter_table(inputs, outputs, cal_clocks=62, release_clock=5):
    """Build a run: reset release, cal_done after cal_clocks, then one code per 12 clocks."""
    step = PERIOD / 20
    clocks = release_clock + cal_clocks + 12 * (len(inputs) + 2)
    time = np.arange(0, clocks * PERIOD, step)
    phase = (time / PERIOD) % 1.0
    clock_index = np.floor(time / PERIOD)
    table = {"time": time, "clk": np.where(phase < 0.5, VDD, 0.0)}
    table["rst_n"] = np.where(time > (release_clock - 0.25) * PERIOD, VDD, 0.0)
    done_at = release_clock + cal_clocks - 1
    table["cal_done"] = np.where(clock_index >= done_at, VDD, 0.0)
    sample = np.zeros_like(time)
    valid = np.zeros_like(time)
    source = np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    for number, (volts, code) in enumerate(zip(inputs, outputs)):
        start = done_at + 12 * number
        sample[(clock_index >= start) & (clock_index < start + 2)] = VDD
        source[clock_index >= start] = volts
        shown = (clock_index >= start + 12) & (clock_index < start + 24)
        valid[(clock_index == start + 12)] = VDD
        for bit in range(10):
            bits[bit, shown] = VDD * ((code >> bit) & 1)
    table.update(sample=sample, valid=valid, vsrc=source)
    table.update({f"dout{bit}": bits[bit] for bit in range(10)})
    return table


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_ideal_code_floors_and_clips():
    assert list(codes.ideal_code([0.0, 1 / 1024, 0.5, 0.9999, 1.2, -0.1], 1.0)) == [0, 1, 512, 1023, 1023, 0]
    assert codes.ideal_code(0.5, 0.5) == 1023
    assert codes.ideal_code(0.25, 0.5) == 512


def test_matching_codes_give_zero_error():
    inputs = [0.0011, 0.2502, 0.5, 0.7496, 0.998]
    table = converter_table(inputs, list(codes.ideal_code(inputs, 1.0)))
    rows = codes.conversion_errors(table, VDD, 1.0)
    assert len(rows) == len(inputs)
    assert codes.worst_error(rows)[0] == 0


def test_error_of_two_is_seen_with_its_sign():
    inputs = [0.1, 0.3, 0.6]
    outputs = list(codes.ideal_code(inputs, 1.0))
    outputs[1] -= 2
    rows = codes.conversion_errors(codes_table := converter_table(inputs, outputs), VDD, 1.0)
    assert [row[4] for row in rows] == [0, -2, 0]
    assert codes.worst_error(rows)[0] == 2


@pytest.mark.parametrize("errors", [(1, -3), (-3, 1)])
def test_worst_is_taken_in_either_order(errors):
    inputs = [0.2, 0.7]
    outputs = [code + error for code, error in zip(codes.ideal_code(inputs, 1.0), errors)]
    rows = codes.conversion_errors(converter_table(inputs, outputs), VDD, 1.0)
    assert codes.worst_error(rows)[0] == 3


def test_halved_reference_doubles_codes():
    inputs = [0.1, 0.2]
    rows = codes.conversion_errors(converter_table(inputs, list(codes.ideal_code(inputs, 1.0))), VDD, 0.5)
    assert codes.worst_error(rows)[0] == 205


def test_swapped_bit_order_is_caught():
    inputs = [0.3]
    code = int(codes.ideal_code(inputs, 1.0)[0])
    swapped = int(f"{code:010b}"[::-1], 2)
    rows = codes.conversion_errors(converter_table(inputs, [swapped]), VDD, 1.0)
    assert codes.worst_error(rows)[0] > 3


def test_cal_cycles_counts_clocks_from_release():
    table = converter_table([0.5], [512], cal_clocks=62)
    assert codes.cal_cycles(table, VDD) == 62
    table = converter_table([0.5], [512], cal_clocks=70)
    assert codes.cal_cycles(table, VDD) == 70


def test_no_calibration_fails():
    table = converter_table([0.5], [512])
    table["cal_done"] = np.zeros_like(table["time"])
    with pytest.raises(WaveError):
        codes.conversion_errors(table, VDD, 1.0)
    with pytest.raises(WaveError):
        codes.cal_cycles(table, VDD)


def test_missing_column_fails():
    table = converter_table([0.5], [512])
    del table["dout3"]
    with pytest.raises(WaveError, match="dout3"):
        codes.output_codes(table, VDD)


def test_file_round_trip_and_command(tmp_path, capsys):
    inputs = [0.05, 0.45, 0.95]
    outputs = list(codes.ideal_code(inputs, 1.0))
    outputs[2] += 1
    path = tmp_path / "run.dat"
    write_table(path, converter_table(inputs, outputs))
    assert codes.main([str(path), "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "max_error_lsb = 1" in printed
    assert "cal_cycles = 62" in printed
    assert "conversions = 3" in printed


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="no such"):
        read_table(tmp_path / "absent.dat")
    assert codes.main([str(tmp_path / "absent.dat"), "--vdd", "1.2"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, converter_table([0.5], [512]))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match="not a number"):
        read_table(path)
    lines[40] = "1.0 2.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match="columns"):
        read_table(path)


def test_too_few_codes_fail(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, converter_table([0.5], [512]))
    assert codes.main([str(path), "--vdd", str(VDD), "--expect", "8"]) == 1
