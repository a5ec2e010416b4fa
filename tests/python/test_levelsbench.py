"""Tests of the levels bench's record checks"""

import pytest

from urbsar.levelsbench import first_after_calibration
from urbsar.waves import WaveError


def rows(*inputs):
    return [(k * 0.5e-6, volts, 0, 0, 0) for k, volts in enumerate(inputs)]


def test_first_code_must_be_the_full_scale_input():
    first_after_calibration(rows(0.997559, 0.002441))
    with pytest.raises(WaveError, match="0.002441"):
        first_after_calibration(rows(0.002441, 0.997559))
    with pytest.raises(WaveError):
        first_after_calibration(rows(0.5, 0.997559))
