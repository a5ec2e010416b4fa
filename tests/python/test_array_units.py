"""Tests of the array reader on a drawn array"""

from pathlib import Path

import pytest

from urbsar import blocks
from urbsar.blocks import BlockError

CASES = Path(__file__).resolve().parent.parent / "cases" / "blocks"


def test_dummy_units_are_left_out():
    units = blocks.array_units((CASES / "drawn_array.spice").read_text())
    assert sorted(units) == [0, 1]
    assert len(units[0]) == 1
    assert len(units[1]) == 2


def test_unit_from_the_top_plate_to_ground_still_fails():
    text = (CASES / "drawn_array.spice").read_text().replace("X3 vss vss", "X3 top vss")
    with pytest.raises(BlockError, match="vss"):
        blocks.array_units(text)
