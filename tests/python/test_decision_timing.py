"""Tests of the decision-instant reader"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("decision_timing", ROOT / "scripts" / "decision_timing.py")
timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(timing)

PERIOD = timing.PERIOD
VDD = 1.2


def edge(time, at, rise=50e-12):
    return np.clip((time - at) / rise, 0, 1)


def table(select_delay=0.3e-9, strobe_delay=0.2e-9, tau=1e-9, cal_clocks=3, clocks=12):
    """Return a levels-like table with known delays and a preamp of one pole."""
    time = np.arange(0, clocks * PERIOD, 5e-12)
    clock = np.zeros_like(time)
    for n in range(clocks):
        clock += edge(time, n * PERIOD) - edge(time, n * PERIOD + PERIOD / 2)
    selects = {name: np.zeros_like(time) for name in timing.SELECTS}
    for n in range(1, clocks):
        name = timing.SELECTS[n % len(timing.SELECTS)]
        selects[name] += edge(time, n * PERIOD + select_delay) - edge(time, (n + 1) * PERIOD + select_delay)
    strobe = np.zeros_like(time)
    for n in range(clocks):
        strobe += edge(time, n * PERIOD + PERIOD / 2 + strobe_delay) - edge(time, (n + 1) * PERIOD + strobe_delay)

    # top plate steps by alternating 1 mV and 4 mV after each rising edge, preamp of gain 5
    top = np.full_like(time, 0.5)
    for n in range(1, clocks):
        top += (1e-3 if n % 2 else -4e-3) * edge(time, n * PERIOD + 0.5e-9, rise=10e-12)
    output = np.zeros_like(time)
    state = top[0]
    decay = math.exp(-(time[1] - time[0]) / tau)
    for index, value in enumerate(top):
        state = decay * state + (1 - decay) * value
        output[index] = 5 * (state - 0.5)

    columns = {"time": time, "clk": VDD * clock, "cal_done": VDD * edge(time, cal_clocks * PERIOD - 5e-9),
               timing.TOP: top, timing.STROBE: VDD * strobe,
               timing.PREAMP[0]: 0.6 + output / 2, timing.PREAMP[1]: 0.6 - output / 2}
    columns.update({name: VDD * value for name, value in selects.items()})
    return columns


def test_known_delays():
    waves = table(select_delay=0.3e-9, strobe_delay=0.2e-9, tau=1e-9)
    assert timing.select_delay(waves, VDD) == pytest.approx(0.3e-9, abs=5e-12)
    assert timing.strobe_delay(waves, VDD) == pytest.approx(0.2e-9, abs=5e-12)
    assert timing.preamp_lag(waves, VDD) == pytest.approx(1e-9, rel=0.05)


def test_twice_the_pole_reads_twice_the_lag():
    short = timing.preamp_lag(table(tau=0.5e-9), VDD)
    long = timing.preamp_lag(table(tau=1e-9), VDD)
    assert long / short == pytest.approx(2, rel=0.1)


def test_missing_column_fails():
    waves = table()
    del waves[timing.STROBE]
    with pytest.raises(timing.WaveError):
        timing.strobe_delay(waves, VDD)


def test_no_calibration_end_fails():
    waves = table()
    waves["cal_done"] = np.zeros_like(waves["time"])
    with pytest.raises(timing.WaveError):
        timing.preamp_lag(waves, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "levels.dat"
    path.write_text("time clk\n0 0\n1e-9 nonsense\n")
    assert timing.main([str(path), "--vdd", "1.2"]) == 1
