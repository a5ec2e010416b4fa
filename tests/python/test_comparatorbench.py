"""Tests of the drawn comparator's noise and trim bench"""

import math

import numpy as np
import pytest

from urbsar import blocks, comparatorbench
from urbsar.blocks import BlockError

WINDOW = 250e-12
GAIN = 7.0
LATCH_DENSITY = 20e-9
PREAMP_DENSITY = 10e-9


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


class FakeRunner:
    """Writes the spectra that the noise decks would, and keeps each deck it was given."""

    def __init__(self, folder, pair_a=2e-5, tail_v=0.1):
        self.folder, self.cpu, self.decks = folder, {}, {}
        self.pair_a, self.tail_v = pair_a, tail_v

    def run(self, name, text, outputs=()):
        self.decks[name] = text
        frequency = np.logspace(3, 11, 161)
        if name == "preamp_noise":
            gain = GAIN / np.sqrt(1 + (frequency / 100e6) ** 2)
            write_table(self.folder / "preamp_noise.dat", {"frequency": frequency,
                                                          "onoise_spectrum": gain * PREAMP_DENSITY,
                                                          "inoise_spectrum": np.full_like(frequency, PREAMP_DENSITY)})
            return ""
        write_table(self.folder / "latch_noise.dat", {"frequency": frequency,
                                                     "onoise_spectrum": np.full_like(frequency, 1e-6),
                                                     "inoise_spectrum": np.full_like(frequency, LATCH_DENSITY)})
        return f"tail_v = {self.tail_v}\npair_a = {self.pair_a}\n"


def strobes(clocks=(5, 6, 7)):
    """A trim table and its strobe windows, with |da - db| peaking WINDOW after each strobe."""
    offsets = np.linspace(0, 1e-9, 401)
    integrated = 0.05 * np.sin(np.pi * offsets / (2 * WINDOW))
    windows = {clock: (clock * blocks.TCLK, offsets, integrated, integrated) for clock in clocks}
    time = np.linspace(0, 10 * blocks.TCLK, 2001)
    table = {"time": time, "xdut.outp": 0.78 + 0.01 * time / time[-1], "xdut.outn": 0.80 - 0.01 * time / time[-1],
             "xdut.xlatch.da": np.full_like(time, 0.9), "xdut.xlatch.db": np.full_like(time, 0.8),
             "xdut.xlatch.xa": np.full_like(time, 1.2), "xdut.xlatch.xb": np.full_like(time, 1.1)}
    return table, windows, list(clocks)


# latch share

def test_latch_share_of_white_noise(tmp_path):
    print("checking the latch's share of a white input-referred density")
    table, windows, clocks = strobes()
    runner = FakeRunner(tmp_path)
    figures, _ = blocks.comparator_noise(runner, "header.spice", "cells.spice", table, windows, clocks)
    # a white density averaged over the window has the bandwidth 1 / (2 T)
    expected = LATCH_DENSITY * math.sqrt(1 / (2 * WINDOW)) / GAIN
    assert figures["integration_time_s"] == pytest.approx(WINDOW, rel=0.01)
    assert figures["latch_uv_rms"] == pytest.approx(expected * 1e6, rel=0.05)
    assert figures["preamp_gain"] == pytest.approx(GAIN)
    assert figures["comparator_uv_rms"] == pytest.approx(math.hypot(figures["preamp_uv_rms"], figures["latch_uv_rms"]))


def test_latch_deck_holds_the_mid_integration_levels(tmp_path):
    print("checking the levels written into the latch deck")
    table, windows, clocks = strobes()
    runner = FakeRunner(tmp_path)
    figures, _ = blocks.comparator_noise(runner, "header.spice", "cells.spice", table, windows, clocks)
    deck = runner.decks["latch_noise"]
    assert "vintegrating integrating 0 0.850000" in deck
    assert "vregenerating regenerating 0 1.150000" in deck
    assert figures["latch_bias_v"]["input"] == pytest.approx(0.79)


def test_latch_bias_reads_its_instant():
    print("checking the preamp's output read at the instant after each strobe")
    time = np.linspace(0, 1e-6, 1001)
    ramp = {"time": time, "xdut.outp": time * 1e6, "xdut.outn": 2 * time * 1e6, "xdut.xlatch.da": 1 - time * 1e6,
            "xdut.xlatch.db": np.ones_like(time), "xdut.xlatch.xa": np.ones_like(time), "xdut.xlatch.xb": np.zeros_like(time)}
    windows = {1: (0.2e-6, None, None, None), 2: (0.4e-6, None, None, None)}
    level, integrating, regenerating = blocks.latch_bias(ramp, windows, [1, 2], 0.1e-6)
    assert level == pytest.approx(1.5 * 0.4)
    assert integrating == pytest.approx(1 - 0.2)
    assert regenerating == pytest.approx(0.5)


@pytest.mark.parametrize("pair_a, tail_v", [(-2e-5, 0.1), (0.0, 0.1), (2e-5, 0.9), (2e-5, -0.01)])
def test_latch_that_does_not_integrate_fails(tmp_path, pair_a, tail_v):
    print(f"checking that a pair current of {pair_a} A with the tail at {tail_v} V is refused")
    table, windows, clocks = strobes()
    with pytest.raises(BlockError, match="does not integrate"):
        blocks.comparator_noise(FakeRunner(tmp_path, pair_a, tail_v), "header.spice", "cells.spice", table, windows,
                                clocks)


@pytest.mark.parametrize("log", ["pair_a = 2e-5\n", "tail_v = 0.1\npair_a = nan\n", "tail_v = low\npair_a = 2e-5\n"])
def test_missing_or_garbled_operating_point_fails(log):
    print("checking that a missing or garbled operating point is refused")
    with pytest.raises(BlockError):
        blocks.integrating_pair(blocks.printed_values(log), 0.85)


# printed figures

FIGURES = {"comparator_uv_rms": 140.9, "preamp_uv_rms": 135.0, "latch_uv_rms": 40.2, "preamp_unwindowed_uv_rms": 141.6,
           "preamp_gain": 6.37, "preamp_pole_hz": 106.9e6, "integration_time_s": 290e-12, "trim_range_low_mv": -13.3,
           "trim_range_high_mv": 13.0, "trim_step_mv": 0.204, "cpu_s": 18.1}


def test_printed_lines_carry_their_units():
    print("checking the printed names and their scales")
    lines = comparatorbench.printed_lines(FIGURES)
    assert "input_uv = 140.9" in lines and "latch_uv = 40.2" in lines
    assert "preamp_pole_mhz = 106.9" in lines
    assert "integration_ps = 290" in lines
    assert "trim_range_low_mv = -13.3" in lines and "trim_range_high_mv = 13" in lines


@pytest.mark.parametrize("broken", [{"latch_uv_rms": None}, {"trim_step_mv": float("nan")}])
def test_missing_or_nan_figure_fails(broken):
    print(f"checking that {broken} is refused")
    figures = {key: value for key, value in dict(FIGURES, **broken).items() if value is not None}
    with pytest.raises(BlockError):
        comparatorbench.printed_lines(figures)


def test_bias_joins_the_cells(tmp_path):
    print("checking the netlist of the cells and the bias")
    path = comparatorbench.cells_with_bias(tmp_path, tmp_path / "cells.spice")
    lines = path.read_text().splitlines()
    assert lines[0] == f".include {tmp_path / 'cells.spice'}"
    assert lines[1].endswith("circuits/bias.spice")


def test_extreme_codes_reach_the_centre():
    print("checking that the staircases of codes 0 and 127 reach the centre code's trip")
    codes = dict((code, (low, high)) for code, low, high, _ in comparatorbench.TRIM_CODES)
    assert codes[0][1] >= 0 and codes[127][0] <= 0


def test_main_needs_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert comparatorbench.main([]) == 2
    assert "signoff" in capsys.readouterr().err
