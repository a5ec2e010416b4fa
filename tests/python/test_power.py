"""Tests of the power measurement"""

import numpy as np
import pytest

from urbsar.power import average_power
from urbsar.waves import WaveError


def pulsed_table(high, low, duty=0.25, period=1e-6):
    time = np.linspace(0, 10e-6, 100001)
    current = np.where((time % period) < duty * period, high, low)
    return {"time": time, "vdd": np.full_like(time, 1.2), "idd": current}


def test_known_average():
    table = pulsed_table(100e-6, 20e-6)
    assert average_power(table, "vdd", "idd", 1e-6, 9e-6) == pytest.approx(1.2 * 40e-6, rel=2e-3)


def test_window_outside_the_run_fails():
    with pytest.raises(WaveError):
        average_power(pulsed_table(1e-6, 0), "vdd", "idd", 5e-6, 20e-6)


def test_missing_current_fails():
    with pytest.raises(WaveError, match="iref"):
        average_power(pulsed_table(1e-6, 0), "vdd", "iref", 1e-6, 2e-6)


def test_replay_keeps_edges_and_levels():
    from urbsar.powerbench import replay

    time = np.linspace(0, 10e-6, 10001)
    signal = np.where((time > 3e-6) & (time < 6e-6), 1.2, 0.0)
    words = replay(time, signal, 0.6, 2e-6).split()
    points = list(zip(map(float, words[0::2]), words[1::2]))
    assert points[0] == (0.0, "0")
    assert points[1][1] == "0" and points[2][1] == "{vdd}"
    assert points[1][0] == pytest.approx(1e-6, abs=2e-9)
    assert points[3][0] == pytest.approx(4e-6, abs=2e-9) and points[4][1] == "0"
    assert len(points) == 5


def test_replay_starts_high_when_the_signal_is_high():
    from urbsar.powerbench import replay

    time = np.linspace(0, 10e-6, 10001)
    signal = np.where(time < 6e-6, 1.2, 0.0)
    assert replay(time, signal, 0.6, 2e-6).split()[:2] == ["0", "{vdd}"]


class FakeDump:
    """RTL values that follow a table of instants in ps."""

    def __init__(self, values):
        self.values = values

    def trace(self, name, stamps):
        return np.array([self.values.get(name, lambda stamp: False)(stamp) for stamp in stamps], dtype=bool)

    def bit(self, name, stamp):
        return int(self.trace(name, [stamp])[0])


def kit_cell_table(period, clocks, shift, levels):
    from urbsar.powerbench import OUTPUTS, RTL_NAMES

    time = np.linspace(0, clocks * period, clocks * 400 + 1)
    table = {"time": time}
    for name in OUTPUTS:
        rule = levels.get(RTL_NAMES[name], lambda stamp: False)
        table[name] = np.array([1.2 if rule(round((instant + shift) * 1e12)) else 0.0 for instant in time])
    return table


def test_compare_outputs_finds_a_differing_select_and_reads_the_code():
    from urbsar.powerbench import PERIOD, compare_outputs

    shift = 5e-6
    switch = round((shift + 3 * PERIOD) * 1e12)
    levels = {"sel[16]": lambda stamp: stamp < switch, "sel[8]": lambda stamp: stamp >= switch,
              "dout[0]": lambda stamp: stamp >= switch, "dout[9]": lambda stamp: stamp >= switch}
    table = kit_cell_table(PERIOD, 6, shift, levels)
    instants, mismatches, code = compare_outputs(table, FakeDump(levels), shift, 1.2)
    assert len(instants) == 6 and mismatches == [] and code == 513

    wrong = dict(levels, **{"sel[8]": lambda stamp: False})
    instants, mismatches, code = compare_outputs(table, FakeDump(wrong), shift, 1.2)
    assert len(mismatches) == 3 and all(item.startswith("sel8 at") for item in mismatches)


def test_controller_deck_starts_in_a_high_phase_from_the_state():
    from urbsar.powerbench import controller_deck

    deck = controller_deck("header.spice", "gates.spice", [".ic v(xcontroller.x_1_.net5)=1.2"], "0 0", 1e-6)
    assert "pulse({vdd} 0 {period / 4}" in deck
    assert "vreset rst_n 0 {vdd}" in deck
    assert "shold0 xcontroller.x_1_.net5 level_high hold 0 holdswitch" in deck
    assert ".ic v(" not in deck
    assert "uic" not in deck


def test_held_nodes_tie_each_node_to_its_level_until_the_switches_open():
    from urbsar.powerbench import BenchError, held_nodes

    lines = held_nodes([".ic v(xcontroller.x_1_.net5)=1.2", ".ic v(xcontroller.x_1_.net2)=0"])
    assert "shold0 xcontroller.x_1_.net5 level_high hold 0 holdswitch" in lines
    assert "shold1 xcontroller.x_1_.net2 0 hold 0 holdswitch" in lines
    assert any(line.startswith("vhold hold 0 pwl(0 {vdd} 20p {vdd} 40p 0)") for line in lines)
    with pytest.raises(BenchError):
        held_nodes(["v(xcontroller.x_1_.net5) = 1.2"])


def test_ramp_is_read_from_the_converter_testbench():
    from urbsar.powerbench import ROOT, ramp_time
    text = (ROOT / "benches" / "converter.inc").read_text()
    assert f".param tramp = {ramp_time() * 1e6:g}u" in text


def test_missing_ramp_fails(monkeypatch, tmp_path):
    from urbsar import powerbench
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "converter.inc").write_text("* no ramp here\n")
    monkeypatch.setattr(powerbench, "ROOT", tmp_path)
    with pytest.raises(powerbench.BenchError):
        powerbench.ramp_time()
