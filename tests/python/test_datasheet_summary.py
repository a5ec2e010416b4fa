"""Tests of the datasheet summary's figures"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import datasheet_summary as summary  # noqa: E402


def test_enob_is_referred_to_full_scale():
    # an ideal 10-bit quantiser at -1 dBFS reads 60.96 dB, which is 10 bits
    assert summary.enob(61.96 - 1.0) == pytest.approx(10.0, abs=1e-9)
    assert summary.enob(56.0) < summary.enob(58.0)


def test_walden_figure():
    # 100 uW at 2 MS/s with 9 effective bits: 100e-6 / (512 * 2e6) = 97.7 fJ
    sndr = 9 * 6.02 + 1.76 - 1.0
    assert summary.walden_fj(100e-6, sndr) == pytest.approx(97.66, rel=1e-3)


def test_line_through_static_codes():
    volts = np.array([0.002441, 0.248535, 0.251465, 0.373535, 0.626465, 0.748535, 0.751465, 0.997559])
    ideal = np.floor(1024 * volts)
    offset, gain = summary.line_errors(volts, ideal)
    assert offset == pytest.approx(0.0, abs=0.05) and gain == pytest.approx(0.0, abs=0.1)
    # every code one up is an offset of +1; a slope 0.5 % steep is a gain error of about +5 LSB
    assert summary.line_errors(volts, ideal + 1)[0] == pytest.approx(1.0, abs=0.05)
    steep = np.floor(1024 * volts * 1.005)
    offset, gain = summary.line_errors(volts, steep)
    assert gain == pytest.approx(5.12, abs=0.3) and abs(offset) < 0.3
    with pytest.raises(summary.SummaryError):
        summary.line_errors(volts[:1], ideal[:1])
    with pytest.raises(summary.SummaryError):
        summary.line_errors(volts[1:4], ideal[1:4])


def test_allowed_source_settles_a_full_scale_step():
    capacitance, ron = 0.8e-12, 50.0
    source = summary.allowed_source_ohm(capacitance, ron)
    tau = (source + ron) * capacitance
    # a full-scale step of 1024 LSB leaves 0.25 LSB at the end of the window
    assert 1024 * math.exp(-summary.TRACK_S / tau) == pytest.approx(0.25, rel=1e-6)
    with pytest.raises(summary.SummaryError):
        summary.allowed_source_ohm(0.0, ron)


def test_latency_to_the_next_valid():
    time = np.linspace(0, 1e-6, 10001)
    valid = np.where((time > 0.6e-6) & (time < 0.64e-6), 1.2, 0.0)
    table = {"time": time, "valid": valid}
    assert summary.latency(table, 1.2, 0.2e-6) == pytest.approx(0.4e-6, abs=2e-10)
    with pytest.raises(summary.SummaryError):
        summary.latency(table, 1.2, 0.7e-6)
