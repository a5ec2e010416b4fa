"""Tests of the bootstrapped sampler's benches"""

import numpy as np
import pytest

from urbsar import samplerbench as sb
from urbsar.waves import WaveError

VDD = 1.2
STEP = 0.05e-9
WEIGHTS = np.array(sb.SEGMENT_UNITS, dtype=float)
TOP_OPEN = 0.2e-9
GATE_FALLS = 0.9e-9
GATE_FALL_TIME = 1e-9
CONV_AT = 2.5e-9


def logic(time, windows):
    high = np.zeros_like(time, dtype=bool)
    for begin, end in windows:
        high |= (time >= begin) & (time < end)
    return np.where(high, VDD, 0.0)


def record(windows, vin, drops=None, top_steps=None, gain=0.9, boost=1.1, plates_lag=0.0):
    """A record of hold and track windows with known plate drops and top-plate steps.

    In each hold the top switch opens TOP_OPEN after sample falls, the gate line falls from
    vin + boost over GATE_FALL_TIME from GATE_FALLS, and conv rises at CONV_AT. The plates drop
    by the window's drop once the gate line is half-way down, and sit on vin again (vrefn equals
    vin) from conv on; the top plate follows the plates by gain and steps by the window's top
    step when the gate line falls.
    """
    stop = windows[-1][1] + sb.HOLD
    time = np.arange(0, stop, STEP)
    sample = logic(time, windows)
    ends = np.array([end for _, end in windows])
    drops = np.zeros(len(windows)) if drops is None else np.asarray(drops)
    top_steps = np.zeros(len(windows)) if top_steps is None else np.asarray(top_steps)
    topn = sample.copy()
    gate = np.zeros_like(time)
    conv = np.full_like(time, VDD)
    plates = vin(time) - plates_lag
    top = np.full_like(time, 0.5)
    for (begin, end), drop, top_step in zip(windows, drops, top_steps):
        inside = (time >= begin) & (time < end + GATE_FALLS)
        gate[inside] = vin(time[inside]) + boost
        fall = (time >= end + GATE_FALLS) & (time < end + GATE_FALLS + GATE_FALL_TIME)
        level = vin(end + GATE_FALLS) + boost
        gate[fall] = level * (1 - (time[fall] - end - GATE_FALLS) / GATE_FALL_TIME)
        topn[(time >= end) & (time < end + TOP_OPEN)] = VDD
        conv[(time >= begin) & (time < end + CONV_AT)] = 0.0
        after = (time >= end + GATE_FALLS + GATE_FALL_TIME / 2) & (time < end + CONV_AT + 1e-9)
        plates[after] -= drop
        top[(time >= end + GATE_FALLS + GATE_FALL_TIME / 2) & (time < begin + sb.TRACK + sb.HOLD)] += top_step
        top[after] -= gain * drop
    table = {"time": time, "sample": sample, "xsampler.topn": topn, "xsampler.gate": gate, "conv": conv,
             "vin": vin(time), "vinsrc": vin(time), "top": top, "vcm": np.full_like(time, 0.5), "bp": plates}
    for index in range(sb.SEGMENTS):
        table[f"bp{index}"] = plates
    return table, ends


def static_windows(count):
    return sb.schedule([0.0] + [sb.HOLD] * (count - 1))


def steps(windows, levels):
    def vin(time):
        return np.interp(time, *zip(*sb.source_points(windows, [(level, 0.0) for level in levels])))
    return vin


# Stimulus

def test_source_points_pass_each_level_at_its_settle_instant_with_its_slope():
    windows = static_windows(3)
    points = sb.source_points(windows, [(0.2, 0.0), (0.5, 2.5e6), (0.9, -2.5e6)])
    time, value = zip(*points)
    for (begin, _), (level, slope) in zip(windows, [(0.2, 0.0), (0.5, 2.5e6), (0.9, -2.5e6)]):
        assert np.interp(begin + sb.SETTLE, time, value) == pytest.approx(level, abs=1e-9)
        assert np.interp(begin + sb.SETTLE + 10e-9, time, value) == pytest.approx(level + slope * 10e-9, abs=1e-9)
    assert all(later >= earlier for earlier, later in zip(time, time[1:]))


def test_the_first_window_starts_as_cal_falls():
    windows = sb.schedule([0.0, sb.HOLD])
    assert windows[0][0] == sb.START
    assert windows[1][0] == pytest.approx(sb.START + sb.TRACK + sb.HOLD)
    assert all(end - begin <= 83e-9 for begin, end in windows)


# On-resistance

def test_on_resistance_reads_the_drop_over_the_current_at_each_window_end():
    levels = (1.0, 0.5, 0.0)
    windows = static_windows(3)
    table, _ = record(windows, steps(windows, levels), plates_lag=sb.RON_CURRENT * 40.0)
    inputs, resistance, drive = sb.on_resistance(table, VDD, levels)
    assert inputs == pytest.approx(levels, abs=1e-9)
    assert resistance == pytest.approx([40.0] * 3, rel=1e-6)
    assert drive == pytest.approx([1.1] * 3, abs=1e-9)


def test_on_resistance_fails_on_a_missing_window_or_a_wrong_level():
    windows = static_windows(3)
    table, _ = record(windows, steps(windows, (1.0, 0.5, 0.0)), plates_lag=4e-4)
    with pytest.raises(sb.SamplerError):
        sb.on_resistance(table, VDD, (1.0, 0.5, 0.0, 0.2))
    with pytest.raises(sb.SamplerError):
        sb.on_resistance(table, VDD, (1.0, 0.4, 0.0))
    del table["bp"]
    with pytest.raises(WaveError):
        sb.on_resistance(table, VDD, (1.0, 0.5, 0.0))


def test_a_plate_above_vin_is_no_resistance():
    windows = static_windows(2)
    table, _ = record(windows, steps(windows, (1.0, 0.0)), plates_lag=-1e-4)
    with pytest.raises(sb.SamplerError):
        sb.on_resistance(table, VDD, (1.0, 0.0))


# Hold instants and plate drops

def test_hold_instants_come_in_order_at_their_known_times():
    windows = static_windows(2)
    table, ends = record(windows, steps(windows, (1.0, 0.0)))
    top_open, falling, bottom_open, conv = sb.hold_instants(table, VDD, ends[0])
    assert top_open - ends[0] == pytest.approx(TOP_OPEN, abs=STEP)
    assert falling - ends[0] == pytest.approx(GATE_FALLS + GATE_FALL_TIME * 0.01 / 2.1, abs=STEP)
    # the gate line crosses vin + vdd/2 at (1 - 0.6/2.1) of its fall at vin = 1.0
    assert bottom_open - ends[0] == pytest.approx(GATE_FALLS + GATE_FALL_TIME * (1 - 1.6 / 2.1), abs=STEP)
    assert conv - ends[0] == pytest.approx(CONV_AT, abs=STEP)


def test_conv_before_the_bottom_switches_open_fails():
    windows = static_windows(2)
    table, ends = record(windows, steps(windows, (1.0, 0.0)))
    early = (table["time"] > ends[0] + 0.5e-9) & (table["time"] < ends[0] + CONV_AT)
    table["conv"][early] = VDD
    with pytest.raises(sb.SamplerError):
        sb.hold_instants(table, VDD, ends[0])


def test_plate_drops_keep_each_window_its_own_sign_and_size():
    windows = static_windows(3)
    table, _ = record(windows, steps(windows, (1.0, 0.0, 0.5)), drops=[0.030, -0.012, 0.004])
    assert sb.plate_drops(table, VDD, WEIGHTS) == pytest.approx([0.030, -0.012, 0.004], abs=1e-9)


def test_plates_are_weighted_by_charge():
    table = {f"bp{index}": np.full(3, float(index == 4)) for index in range(sb.SEGMENTS)}
    assert sb.weighted_plates(table, WEIGHTS) == pytest.approx([16 / 32] * 3)
    with pytest.raises(sb.SamplerError):
        sb.weighted_plates(table, WEIGHTS[:5])


def test_worst_keeps_the_sign_in_either_order():
    assert sb.worst([0.01, -0.03]) == -0.03
    assert sb.worst([-0.03, 0.01]) == -0.03
    assert sb.worst([0.02, -0.01]) == 0.02
    assert sb.worst([-0.01, 0.02]) == 0.02
    with pytest.raises(sb.SamplerError):
        sb.worst([])
    with pytest.raises(sb.SamplerError):
        sb.worst([0.01, float("nan")])


# Attenuation and top-plate error

def attenuation_record(gain):
    windows = sb.schedule([0.0, sb.STATIC_HOLD])
    table, ends = record(windows, steps(windows, (1.0, 0.0)), gain=gain)
    at = ends[0] + sb.ATTENUATION_AT
    moved = table["time"] > at
    for index in range(sb.SEGMENTS):
        table[f"bp{index}"] = np.where(moved, table[f"bp{index}"] + sb.ATTENUATION_STEP, table[f"bp{index}"])
    table["top"] = np.where(moved, table["top"] + gain * sb.ATTENUATION_STEP, table["top"])
    return table


def test_attenuation_is_the_top_plates_share_of_the_step():
    assert sb.attenuation(attenuation_record(0.93), VDD, WEIGHTS) == pytest.approx(0.93, rel=1e-6)


def test_an_attenuation_out_of_range_or_a_step_that_never_came_fails():
    with pytest.raises(sb.SamplerError):
        sb.attenuation(attenuation_record(1.3), VDD, WEIGHTS)
    windows = sb.schedule([0.0, sb.STATIC_HOLD])
    table, _ = record(windows, steps(windows, (1.0, 0.0)))
    with pytest.raises(sb.SamplerError):
        sb.attenuation(table, VDD, WEIGHTS)


def test_top_error_is_the_top_plates_step_referred_to_the_input_with_the_plates_move_taken_off():
    windows = static_windows(2)
    lsb_step = 0.9 * sb.LSB_V
    table, _ = record(windows, steps(windows, (1.0, 0.0)), drops=[0.05, 0.02], top_steps=[0.3 * lsb_step, -0.1 * lsb_step],
                      gain=0.9)
    errors = sb.top_errors(table, VDD, WEIGHTS, 0.9)
    # a top plate left high reads as a lower input
    assert errors == pytest.approx([-0.3, 0.1], abs=1e-6)


def test_a_doubled_gain_halves_the_top_error():
    windows = static_windows(2)
    table, _ = record(windows, steps(windows, (1.0, 0.0)), top_steps=[0.9 * sb.LSB_V, 0.0], gain=0.9)
    assert sb.top_errors(table, VDD, WEIGHTS, 1.8)[0] == pytest.approx(-0.5, abs=1e-6)


# Tracking delay

def ramp_record(delay, offset=0.0, bend=0.0):
    """A record of ramp windows whose sampled voltage lags the source by delay + bend * level."""
    windows = sb.schedule([0.0] + [sb.HOLD] * (2 * len(sb.RAMP_STARTS) - 1))
    shapes = [(level, sb.SLOPE) for level in sb.RAMP_STARTS] + [(round(1.0 - level, 6), -sb.SLOPE) for level in sb.RAMP_STARTS]
    points = sb.source_points(windows, shapes)
    time = np.arange(0, windows[-1][1] + sb.HOLD, 0.2e-9)
    source = np.interp(time, *zip(*points))
    slope = np.interp(time, [begin for begin, _ in windows], [shape[1] for shape in shapes], left=sb.SLOPE)
    for (begin, end), (_, window_slope) in zip(windows, shapes):
        slope[(time >= begin) & (time <= end)] = window_slope
    lag = (delay + bend * source) * slope
    table = {"time": time, "vinsrc": source, "sample": logic(time, windows), "top": np.full_like(time, 0.5),
             "vcm": np.full_like(time, 0.5)}
    for index in range(sb.SEGMENTS):
        table[f"bp{index}"] = source - lag - offset + 0.5 - 0.5
    return table


def test_a_flat_delay_has_no_span_and_its_offset_is_kept_apart():
    delays, offsets = sb.tracking_lags(ramp_record(1e-9, offset=1e-4), VDD, WEIGHTS, skip=0)
    assert delays == pytest.approx([1e-9] * len(sb.DELAY_LEVELS), abs=1e-13)
    assert offsets == pytest.approx([1e-4] * len(sb.DELAY_LEVELS), abs=1e-9)


def test_a_delay_that_grows_with_the_input_gives_its_span():
    delays, _ = sb.tracking_lags(ramp_record(1e-9, bend=50e-12), VDD, WEIGHTS, skip=0)
    assert np.ptp(delays) == pytest.approx(50e-12, rel=1e-3)
    assert delays[-1] > delays[0]


def test_ramps_in_one_direction_only_fail():
    table = ramp_record(1e-9)
    half = table["time"] < sb.schedule([0.0] + [sb.HOLD] * len(sb.RAMP_STARTS))[-1][0]
    short = {name: values[half] for name, values in table.items()}
    with pytest.raises(sb.SamplerError):
        sb.tracking_lags(short, VDD, WEIGHTS, skip=0)


# Stress

def test_stress_picks_the_largest_channel_voltage_and_keeps_gate_to_body_apart():
    rows = [[0, 1.2, 1.0, 0.3, 2.3], [1, 0.4, 1.7, 1.1, 1.2], [2, 1.5, 0.2, 1.6, 1.6]]
    assert sb.stress_figures(rows, 3) == (1.7, 1, 2.3)
    assert sb.stress_figures(rows[::-1], 3) == (1.7, 1, 2.3)


def test_stress_rows_missing_or_garbled_fail():
    with pytest.raises(sb.SamplerError):
        sb.stress_figures([[0, 1.2, 1.0, 0.3, 2.3]], 2)
    with pytest.raises(sb.SamplerError):
        sb.stress_figures([[0, 1.2, 1.0, 0.3, 2.3], [0, 1.2, 1.0, 0.3, 2.3]], 2)
    with pytest.raises(sb.SamplerError):
        sb.stress_rows("stress_row 0 1.2 nan 0.3 1.0\n")
    with pytest.raises(sb.SamplerError):
        sb.stress_rows("stress_row 0 1.2 1.0 0.3\n")
    assert sb.stress_rows("stress_row 3 1.2 1.0 0.3 1.0\nnoise\n") == [[3, 1.2, 1.0, 0.3, 1.0]]


NETLIST = """* two levels
.subckt sampler_inv a y vdd vss wn=0.3u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends sampler_inv
.subckt sampler vin vcm top bp0 bp1 bp2 bp3 bp4 bp5 sample cal conv vdd vss
xin sample sampleb vdd vss sampler_inv wn=0.5u
xboost ctop cbot cap_cmim w=26u l=26u
xbn0 bp0 gate vin vss sg13_lv_nmos w=1u l=0.13u ng=2
.ends sampler
"""


def test_sampler_devices_flattens_the_logic_and_names_nets_as_ngspice_does():
    devices = sb.sampler_devices(NETLIST)
    assert devices == [("xsampler.xin.xn", "xsampler.sampleb", "sample", "0", "0"),
                       ("xsampler.xin.xp", "xsampler.sampleb", "sample", "vdd", "vdd"),
                       ("xsampler.xbn0", "bp0", "xsampler.gate", "vin", "0")]
    control = sb.stress_control(devices)
    assert "vecmax(abs(v(xsampler.gate) - v(vin)) * running)" in control
    assert control.count("echo stress_row") == 3


def test_a_netlist_without_the_sampler_fails():
    with pytest.raises(sb.SamplerError):
        sb.sampler_devices(NETLIST.replace("sampler vin", "other vin"))


# The model's block run

def test_model_ramps_start_as_cal_falls_and_cover_the_range():
    windows, vin, sample, cal = sb.model_stimulus()
    assert len(windows) == 2 * len(sb.RAMP_STARTS)
    assert windows[0][0] == pytest.approx(sb.START)
    assert cal[1] == (sb.START, "{vdd}") and cal[2][1] == "0"
    time, value = zip(*vin)
    levels = [np.interp(end - 1e-9, time, value) for _, end in windows]
    assert min(levels) < 0.0 and max(levels) > 1.0

def test_the_unit_capacitance_is_its_current_over_the_ramps_slope():
    time = np.linspace(0, 460e-9, 500)
    drive = np.interp(time, [0, 20e-9, 460e-9], [0, 0, 1.1])
    current = -25e-15 * np.gradient(drive, time)
    table = {"time": time, "unitsrc": drive, "i(vunit)": current}
    assert sb.ramp_unit_capacitance(table) == pytest.approx(25e-15, rel=1e-3)
    with pytest.raises(sb.SamplerError):
        sb.ramp_unit_capacitance({"time": time, "unitsrc": np.zeros_like(time), "i(vunit)": current})


def test_the_header_gives_vdd_or_the_run_fails():
    assert sb.header_vdd("* run\n.temp 27\n.param vdd=1.08\n") == 1.08
    with pytest.raises(sb.SamplerError):
        sb.header_vdd("* run\n.temp 27\n")
