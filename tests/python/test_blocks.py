"""Tests of the block-simulation readers for the error model"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from urbsar import blocks
from urbsar.blocks import BlockError

CASES = Path(__file__).resolve().parent.parent / "cases" / "blocks"
VDD = 1.2


# SPICE text

def test_spice_numbers():
    assert blocks.spice_number("4u") == pytest.approx(4e-6)
    assert blocks.spice_number("10meg") == pytest.approx(1e7)
    assert blocks.spice_number("1.5E-15") == pytest.approx(1.5e-15)
    assert blocks.spice_number("50f") == pytest.approx(5e-14)
    with pytest.raises(BlockError):
        blocks.spice_number("w4u")


def test_array_units_per_segment():
    units = blocks.array_units((CASES / "cells.spice").read_text())
    assert sorted(units) == [0, 1, 2]
    assert units[0] == [pytest.approx((4e-6, 4e-6))]
    assert len(units[1]) == 2
    assert units[2] == [pytest.approx((2e-6, 3e-6))]


def test_array_capacitor_off_a_bottom_plate_fails():
    with pytest.raises(BlockError, match="vrefn"):
        blocks.array_units((CASES / "misplaced_cap.spice").read_text())


def test_missing_subcircuit_fails():
    with pytest.raises(BlockError, match="sampler"):
        blocks.subckt((CASES / "cells.spice").read_text(), "sampler")


def kit_header(section):
    return f".lib {CASES / 'kit' / 'cornerCAP.lib'} {section}\n.temp 27\n"


def test_kit_capacitance_of_each_corner():
    typical = blocks.kit_cap_model(kit_header("cap_typ"))
    slow = blocks.kit_cap_model(kit_header("cap_wcs"))
    assert typical["carea_f_per_um2"] == pytest.approx(1.5e-15)
    assert slow["carea_f_per_um2"] == pytest.approx(1.65e-15)
    assert slow["cjsw_f_per_um"] == pytest.approx(40e-18)

    # 16 um2 of area and 16 um of perimeter
    assert blocks.unit_capacitance(typical, 4e-6, 4e-6, 27) == pytest.approx(24.64e-15)
    assert blocks.unit_capacitance(slow, 4e-6, 4e-6, 27) == pytest.approx(27.04e-15)
    cold = 24.64e-15 * (1 + 3.6e-6 * -67 + 2e-9 * 67 ** 2)
    assert blocks.unit_capacitance(typical, 4e-6, 4e-6, -40) == pytest.approx(cold, rel=1e-9)


def test_kit_section_missing_fails():
    with pytest.raises(BlockError, match="cap_bcs"):
        blocks.kit_cap_model(kit_header("cap_bcs"))
    with pytest.raises(BlockError, match="capacitor corner"):
        blocks.kit_cap_model(".lib /nowhere/cornerMOSlv.lib mos_tt\n")


def test_arithmetic_refuses_names():
    assert blocks.arithmetic("1.1*1.5E-15") == pytest.approx(1.65e-15)
    with pytest.raises(BlockError):
        blocks.arithmetic("cap_carea*2")


# ngspice output

def test_fill_refuses_unfilled_fields():
    with pytest.raises(BlockError, match="@HEADER@"):
        blocks.fill("settle.sp", netlist="cells.spice", root="/r", step="250p")
    text = blocks.fill("settle.sp", header="h.spice", netlist="n.spice", root="/r", step="250p")
    assert ".include h.spice" in text and "tran 250p" in text


def test_settle_deck_decides_where_the_dac_settle_bench_does():
    shared = blocks.ROOT / "benches" / "decision.inc"
    instants = dict(re.findall(r"(?m)^\.param (decide_\w+) = (\S+)", shared.read_text()))
    assert sorted(instants) == ["decide_ff", "decide_ss", "decide_tt"]
    settle = blocks.fill("settle.sp", header="h", netlist="n", root=blocks.ROOT, step="250p")
    assert f".include {shared}" in settle.splitlines()
    assert ".include decision.inc" in (blocks.ROOT / "benches" / "dac_settle.sp").read_text().splitlines()
    for deck in (settle, (blocks.ROOT / "benches" / "dac_settle.sp").read_text()):
        assert not re.search(r"(?m)^\.param decide_(tt|ss|ff) =", deck)


def test_printed_values():
    values = blocks.printed_values((CASES / "printed.log").read_text())
    assert values == {"tclk": pytest.approx(41.667e-9), "decide": pytest.approx(19.49e-9),
                      "unit_c_f": pytest.approx(24.64e-15)}


@pytest.mark.parametrize("line", ["x = 1.0e-3,2.0e-3", "x = nan", "x = abc"])
def test_printed_values_refuse_garbled(line):
    values = blocks.printed_values(line + "\ny = 2\n")
    assert blocks.needed(values, "y") == [2.0]
    with pytest.raises(BlockError, match="x"):
        blocks.needed(values, "x")


def test_printed_twice_fails():
    with pytest.raises(BlockError, match="twice"):
        blocks.needed(blocks.printed_values("x = 1\nx = 2\n"), "x")


def test_needed_names_the_missing():
    with pytest.raises(BlockError, match="gain"):
        blocks.needed({"tclk": 1.0}, "tclk", "gain")


def test_trouble_finds_a_stopped_transient():
    found = blocks.trouble((CASES / "trim_stopped.log").read_text())
    assert any("Timestep too small" in line for line in found)
    assert blocks.trouble((CASES / "printed.log").read_text()) == []


def test_tagged_rows_need_their_width():
    assert blocks.tagged_rows("vrefn_load 16 5.8E-13 4774\n", "vrefn_load", 3) == [[16, 5.8e-13, 4774]]
    with pytest.raises(BlockError):
        blocks.tagged_rows("vrefn_load 16 5.8E-13\n", "vrefn_load", 3)


def test_read_sweep_and_garbled_table():
    table = blocks.read_sweep(CASES / "sampler_dc.dat")
    assert sorted(table) == ["bp0", "bp1", "bp2", "v-sweep", "vin"]
    with pytest.raises(BlockError):
        blocks.read_sweep(CASES / "sampler_garbled.dat")
    with pytest.raises(BlockError, match="no such"):
        blocks.read_sweep(CASES / "absent.dat")


# sampler

# settling

def settle_table(taus, attenuation=0.9, decide=19.49e-9, tclk=41.6667e-9, drop=0.0):
    """Top plate after vrefn and vrefp moves of the settle bench, each settling with its own time constant.

    In the third conversion the plates leave tracking drop under the input, 0.4995 V.
    """
    levels = {0: 0.0, 1: 0.0, 2: 0.5, 3: 0.25, 4: 0.375, 5: 1.0, 6: 1.0, 7: 0.5, 8: 0.75, 9: 0.625, 10: 0.625,
              11: 0.4995, 12: 0.4995 - drop, 13: 0.5}
    names = {3: "tap8", 4: "tap12", 8: "tap24", 9: "tap20", 10: "lsb_b4", 13: "tap16_first"}
    time = np.linspace(0, 14 * tclk, 140001)
    clock = np.minimum((time // tclk).astype(int), 13)
    vrefn = np.array([levels[k] if k not in (11, 12) else 0.5 for k in clock])
    vrefp = vrefn + 1 / 32
    bottom = np.zeros_like(time)
    previous = 0.0
    for k in range(14):
        inside = clock == k
        target = levels[k] + (0.5 / 32 if k == 10 else 0.0)
        tau = taus.get(names.get(k), 1e-9)
        bottom[inside] = target + (previous - target) * np.exp(-(time[inside] - k * tclk) / tau)
        previous = bottom[inside][-1]
    top = 0.5 + attenuation * (bottom - 0.5)
    return {"time": time, "top": top, "vrefn": vrefn, "vrefp": vrefp}, decide, tclk


def expected_error(step, tau, decide=19.49e-9, tclk=41.6667e-9):
    return step * (math.exp(-decide / tau) - math.exp(-(tclk - 0.2e-9) / tau)) / blocks.LSB


@pytest.mark.parametrize("slowest", ["tap12", "tap24"])
def test_settle_errors_find_the_worst_trial(slowest):
    taus = {name: 2e-9 for name in blocks.MSB_TRIALS}
    taus[slowest] = 3e-9
    table, decide, tclk = settle_table(taus)
    attenuation, errors, steps = blocks.settle_errors(table, tclk, decide)
    assert attenuation == pytest.approx(0.9, rel=1e-3)
    expected_steps = {"tap8": 0.25, "tap12": 0.125, "tap24": 0.25, "tap20": 0.125, "lsb_b4": 0.5 / 32,
                      "tap16_first": 0.5e-3}
    assert steps == pytest.approx(expected_steps, rel=1e-3)
    for name, step in expected_steps.items():
        if name in blocks.MSB_TRIALS:
            assert errors[name] == pytest.approx(expected_error(step, taus[name]), rel=2e-3)
    worst = max(errors[name] for name in blocks.MSB_TRIALS)
    assert worst == pytest.approx(errors[slowest])
    assert errors["lsb_b4"] == pytest.approx(expected_error(0.5 / 32, 1e-9), rel=2e-3, abs=1e-6)


def test_first_trial_counts_from_where_the_plates_left_tracking():
    taus = {name: 2e-9 for name in blocks.MSB_TRIALS}
    taus[blocks.FIRST_TRIAL] = 4e-9
    table, decide, tclk = settle_table(taus, drop=0.12)
    _, errors, steps = blocks.settle_errors(table, tclk, decide)
    assert steps["tap16_first"] == pytest.approx(0.1205, rel=1e-3)
    assert errors["tap16_first"] == pytest.approx(expected_error(0.1205, 4e-9), rel=2e-3)
    assert errors["tap16_first"] > max(errors[name] for name in blocks.MSB_TRIALS)
    # the same trial from plates that left tracking at the input is 0.5 mV long
    table, decide, tclk = settle_table(taus)
    _, errors, _ = blocks.settle_errors(table, tclk, decide)
    assert errors["tap16_first"] == pytest.approx(expected_error(0.5e-3, 4e-9), rel=2e-3)


def test_settle_errors_refuse_a_wrong_tap():
    table, decide, tclk = settle_table({})
    table["vrefn"] = np.where(np.abs(table["vrefn"] - 0.25) < 1e-9, 0.28125, table["vrefn"])
    with pytest.raises(BlockError, match="tap8"):
        blocks.settle_errors(table, tclk, decide)


def test_settle_errors_refuse_a_short_run():
    table, decide, tclk = settle_table({})
    short = {name: values[: len(values) // 2] for name, values in table.items()}
    with pytest.raises(BlockError, match="ends"):
        blocks.settle_errors(short, tclk, decide)


# comparator trip points

def regeneration(level, trip, offsets, vdd=VDD, gain=25.0, tau=35e-12, start=0.15e-9):
    """xa - xb of a latch that grows its input's distance from the trip exponentially, then saturates."""
    growth = gain * (trip - level) * np.exp(np.maximum(offsets - start, 0) / tau)
    return vdd * np.tanh(growth / vdd)


def test_bracket_trip_interpolates_between_the_strobes():
    offsets = np.linspace(0, 20e-9, 4001)
    offsets_high = offsets + 3e-12
    low = (0.0, offsets, regeneration(0.0, 0.3e-3, offsets))
    high = (1e-3, offsets_high, regeneration(1e-3, 0.3e-3, offsets_high))
    trip, instant = blocks.bracket_trip(low, high, 0.25 * VDD)
    assert trip == pytest.approx(0.3e-3, abs=5e-6)
    assert 0.15e-9 < instant < 1e-9
    with pytest.raises(BlockError):
        blocks.bracket_trip(high, low, 0.25 * VDD)


def trim_table(plan, trips, vdd=VDD, period=41.6667e-9, points=2000):
    """A trim run whose latch decides each clock's level against its code's trip."""
    time = np.linspace(0, len(plan) * period, len(plan) * points + 1)
    clock = np.minimum((time // period).astype(int), len(plan) - 1)
    level = np.array([plan[k][1] for k in clock])
    phase = time - clock * period
    strobe = phase >= period / 2 + 0.2e-9
    evaluate = np.where(strobe, vdd, 0.0)
    offsets = phase - period / 2 - 0.2e-9
    diff = np.zeros_like(time)
    integrated = np.zeros_like(time)
    for k, (code, value, _) in enumerate(plan):
        inside = (clock == k) & strobe
        diff[inside] = regeneration(value, trips[code], offsets[inside])
        ramp = np.clip(offsets[inside] / 0.23e-9, 0, None)
        integrated[inside] = 1e-3 * (trips[code] - value) / 1e-3 * np.where(ramp < 1, ramp, 2 - ramp)
    return {"time": time, "inps": 0.5 + level, "xdut.xlatch.eval": evaluate,
            "xdut.xlatch.xa": vdd / 2 + diff / 2, "xdut.xlatch.xb": vdd / 2 - diff / 2,
            "xdut.xlatch.da": 0.6 + integrated / 2, "xdut.xlatch.db": 0.6 - integrated / 2}


CODES = ((64, -2e-3, 2e-3, 1e-3), (72, 0.0, 4e-3, 1e-3))


def test_trip_points_of_each_code():
    plan = blocks.trim_plan(CODES)
    trips = blocks.trip_points(trim_table(plan, {64: 0.4e-3, 72: 2.6e-3}), plan, VDD)
    assert trips[64][0] == pytest.approx(0.4e-3, abs=10e-6)
    assert trips[72][0] == pytest.approx(2.6e-3, abs=10e-6)


def test_trip_outside_the_staircase_fails():
    plan = blocks.trim_plan(CODES)
    with pytest.raises(BlockError, match="above"):
        blocks.trip_points(trim_table(plan, {64: 0.4e-3, 72: 5e-3}), plan, VDD)
    with pytest.raises(BlockError, match="below"):
        blocks.trip_points(trim_table(plan, {64: -3e-3, 72: 2e-3}), plan, VDD)


def test_misplaced_staircase_fails():
    plan = blocks.trim_plan(CODES)
    table = trim_table(plan, {64: 0.4e-3, 72: 2.6e-3})
    table["inps"] = table["inps"] + 0.5e-3
    with pytest.raises(BlockError, match="planned"):
        blocks.trip_points(table, plan, VDD)


def test_trim_plan_and_staircase():
    plan = blocks.trim_plan(CODES)
    assert [code for code, _, counted in plan if not counted] == [64, 64, 64, 72]
    assert len(plan) == 4 + 5 + 5
    shifted = blocks.trim_plan(CODES, shift=0.5)
    assert shifted[3][1] == pytest.approx(-1.5e-3)
    points = blocks.staircase([0, 0, 1, 1]).split()
    assert points[:2] == ["0", "0"]
    assert float(points[2]) == pytest.approx(2 * 41.6667e-9) and float(points[4]) == pytest.approx(2 * 41.6667e-9 + 1e-10)
    assert points[5] == "1"


def test_integration_peak_skips_the_edge_ripple():
    offsets = np.linspace(0, 1e-9, 1001)
    integrated = np.where(offsets < 0.23e-9, offsets / 0.23e-9, 2 - offsets / 0.23e-9) * -3e-3
    integrated += -0.2e-3 * np.sin(2 * np.pi * offsets / 40e-12) * (offsets < 80e-12)
    assert blocks.integration_peak(offsets, integrated) == pytest.approx(0.23e-9, abs=2e-12)


def test_integration_without_a_peak_fails():
    offsets = np.linspace(0, 1e-9, 101)
    with pytest.raises(BlockError):
        blocks.integration_peak(offsets, 1e-3 * offsets / 1e-9)


# noise

def test_single_pole_noise():
    frequency = np.logspace(3, 11, 801)
    density = 10e-9 / np.sqrt(1 + (frequency / 100e6) ** 2)
    assert blocks.integrated_rms(frequency, density) == pytest.approx(10e-9 * math.sqrt(math.pi / 2 * 100e6), rel=1e-3)


def test_window_averages_white_noise_over_half_its_inverse():
    frequency = np.linspace(0, 1e12, 2000001)
    density = np.full_like(frequency, 10e-9)
    window = 0.25e-9
    rms = blocks.integrated_rms(frequency, density, blocks.window_weight(frequency, window))
    assert rms == pytest.approx(10e-9 * math.sqrt(1 / (2 * window)), rel=1e-3)


def test_noise_frequencies_must_rise():
    with pytest.raises(BlockError):
        blocks.integrated_rms(np.array([1e3, 1e3, 1e4]), np.ones(3))


def test_corner_frequency_of_a_pole():
    frequency = np.logspace(3, 11, 161)
    gain = 7 / np.sqrt(1 + (frequency / 250e6) ** 2)
    assert blocks.corner_frequency(frequency, gain) == pytest.approx(250e6, rel=0.02)
    with pytest.raises(BlockError):
        blocks.corner_frequency(frequency, np.full_like(frequency, 7.0))


# reference

def test_string_resistance_and_vrefn_loads():
    log = (CASES / "reference.log").read_text()
    total, units, fractions = blocks.string_resistance(blocks.printed_values(log))
    assert total == pytest.approx(16000)
    assert units == pytest.approx(np.full(32, 500))
    assert fractions == pytest.approx(np.arange(33) / 32)
    loads = blocks.vrefn_loads(log, (0, 16, 31))
    assert loads[16] == (pytest.approx(5.8e-13), pytest.approx(4774.5))
    assert loads[0][0] > loads[16][0] > loads[31][0]


def test_missing_tap_or_load_fails():
    log = (CASES / "reference.log").read_text()
    with pytest.raises(BlockError, match="t17"):
        blocks.string_resistance(blocks.printed_values(log.replace("v(xrdac.t17)", "v(xrdac.t17x)")))
    with pytest.raises(BlockError, match="codes"):
        blocks.vrefn_loads(log.replace("vrefn_load 16", "vrefn_load 15"), (0, 16, 31))
    with pytest.raises(BlockError, match="codes"):
        blocks.vrefn_loads(log)


# figures

def test_printed_lines_flatten_the_figures():
    lines = blocks.printed_lines({"corner": "tt", "vdd": 1.2, "ron_ohm": [35.0, 131.0],
                                  "trip_mv": {"64": 0.15}, "trim_reruns": [], "noise_note": "estimate"})
    assert lines == ["block_vdd = 1.2", "block_ron_ohm_0 = 35", "block_ron_ohm_1 = 131",
                     "block_trip_mv_64 = 0.15", "block_trim_reruns_count = 0"]
    with pytest.raises(BlockError):
        blocks.printed_lines({"msb_error_lsb": float("nan")})


def test_main_needs_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert blocks.main([]) == 2
    assert "signoff" in capsys.readouterr().err


# array

class LogRunner:
    """Stands in for the runner with a fixed log."""

    def __init__(self, log):
        self.log = log

    def run(self, name, text, outputs=()):
        return self.log


ARRAY_LOG = "\n".join(f"bit_weight {bit} {weight}" for bit, weight in
                       enumerate([0.0285705, 0.0571411, 0.114282, 0.228564, 0.457129, 0.914258])) + \
    "\ntop_injection -0.0031"


def test_array_shares():
    figures = blocks.array_figures(LogRunner(ARRAY_LOG), "header", "netlist")
    assert figures["bit_share"] == pytest.approx([1 / 32, 2 / 32, 4 / 32, 8 / 32, 16 / 32], rel=1e-5)
    assert figures["array_attenuation"] == pytest.approx(0.914258)
    assert figures["top_injection_mv"] == pytest.approx(-3.1)
    with pytest.raises(BlockError, match="injection"):
        blocks.array_figures(LogRunner(ARRAY_LOG.replace("top_injection", "top")), "header", "netlist")


def test_array_missing_bit_fails():
    with pytest.raises(BlockError, match="bits"):
        blocks.array_figures(LogRunner(ARRAY_LOG.replace("bit_weight 3", "bit_weight 9")), "header", "netlist")


def test_first_trial_binds_the_row_and_not_the_model(monkeypatch):
    taus = {name: 2e-9 for name in blocks.MSB_TRIALS}
    taus[blocks.FIRST_TRIAL] = 4e-9
    table, decide, tclk = settle_table(taus, drop=0.12)
    monkeypatch.setattr(blocks, "read_sweep", lambda path: table)

    class Runner(LogRunner):
        folder = Path("/nonexistent")

    figures = blocks.settle_figures(Runner(f"tclk = {tclk}\ndecide = {decide}\n"), "h", "n")
    assert figures["msb_error_lsb"] == pytest.approx(expected_error(0.25, 2e-9), rel=2e-3)
    assert figures["msb_step_v"] == pytest.approx(0.25, rel=1e-3)
    assert figures["first_trial_error_lsb"] == pytest.approx(expected_error(0.1205, 4e-9), rel=2e-3)
    assert figures["msb_settling_lsb"] == figures["first_trial_error_lsb"]
    # plates that leave tracking at the input leave the row to the later trials
    table, decide, tclk = settle_table(taus)
    figures = blocks.settle_figures(Runner(f"tclk = {tclk}\ndecide = {decide}\n"), "h", "n")
    assert figures["msb_settling_lsb"] == figures["msb_error_lsb"]
