"""Tests of the own LU.b and wide-metal spacing check"""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "rules.py"
specification = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(specification)
specification.loader.exec_module(rules)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL3, TOPMETAL2 = (8, 0), (30, 0), (134, 0)


def draw(path, boxes, cell="top"):
    """Write a GDS of boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def check(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def distance_of(path):
    layout, cell = rules.load(path)
    return rules.tie_distance(layout, cell)[0]


def tie(x=0.0, y=0.0):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def places(path, rule):
    layout, cell = rules.load(path)
    _, layer, width, run, space = next(entry for entry in rules.WIDE_RULES if entry[0] == rule)
    return rules.wide_spacing(layout, cell, layer, width, run, space)


def pair(layer, width, space, run, thin=0.2):
    """A wide line and a thin one beside it, both run long, overlapping by run."""
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + thin)]


# LU.b

@pytest.mark.parametrize("reach, fails", [(19.99, False), (20.01, True)])
def test_lu_b_straight_reach_either_side_of_the_limit(tmp_path, reach, fails):
    path = draw(tmp_path / "lu.gds", tie() + [(ACTIV, 3, 0, 1 + reach, 1)])
    assert distance_of(path) == pytest.approx(reach, abs=0.002)
    done = check(path)
    assert (done.returncode == 1) == fails
    assert f"lu_b_distance_um = {reach:.3f}" in done.stdout


@pytest.mark.parametrize("offset, fails", [(14.0, False), (14.2, True)])
def test_lu_b_measures_diagonals_as_euclidean(tmp_path, offset, fails):
    # The far corner of N+ lies offset along both axes from the tie's corner.
    path = draw(tmp_path / "lu.gds", tie() + [(ACTIV, 1 + offset - 0.5, 1 + offset - 0.5, 1 + offset, 1 + offset)])
    assert distance_of(path) == pytest.approx(math.hypot(offset, offset), abs=0.003)
    assert (check(path).returncode == 1) == fails


def test_lu_b_ignores_n_plus_in_nwell_and_p_plus(tmp_path):
    far = [(ACTIV, 40, 0, 42, 1), (NWELL, 39, -1, 43, 2), (ACTIV, 0, 40, 1, 42), (PSD, -0.2, 39.8, 1.2, 42.2)]
    path = draw(tmp_path / "lu.gds", tie() + [(ACTIV, 3, 0, 10, 1)] + far)
    assert distance_of(path) == pytest.approx(9.0, abs=0.002)
    assert check(path).returncode == 0


def test_lu_b_takes_the_nearest_of_several_ties(tmp_path):
    # Ties at unequal distances from the strip's ends, drawn in both orders
    strip = [(ACTIV, 2, 0, 30, 1)]
    for boxes in (tie() + tie(35) + strip, tie(35) + tie() + strip):
        path = draw(tmp_path / "lu.gds", boxes)
        assert distance_of(path) == pytest.approx(17.0, abs=0.002)


def test_lu_b_fails_without_a_tie(tmp_path):
    done = check(draw(tmp_path / "lu.gds", [(ACTIV, 0, 0, 2, 1)]))
    assert done.returncode == 1 and "lu_b_distance_um = inf" in done.stdout


# Wide-metal spacing

@pytest.mark.parametrize("space, width, run, count", [
    (0.215, 0.31, 2.0, 1),   # space just under 0.22 beside a wide line
    (0.22, 0.31, 2.0, 0),    # space at the limit
    (0.20, 0.30, 2.0, 0),    # the line is not wider than 0.3
    (0.20, 0.31, 1.0, 0),    # the run is not above 1
    (0.20, 0.31, 1.01, 1),   # the run just above 1
])
def test_metal1_wide_line_space(tmp_path, space, width, run, count):
    path = draw(tmp_path / "m1.gds", pair(METAL1, width, space, run))
    assert len(places(path, "M1.e")) == count
    assert (check(path).returncode == 1) == bool(count)


@pytest.mark.parametrize("space, width, count", [(0.235, 0.40, 1), (0.24, 0.40, 0), (0.22, 0.39, 0)])
def test_metal3_wide_line_space(tmp_path, space, width, count):
    path = draw(tmp_path / "m3.gds", pair(METAL3, width, space, 3.0))
    assert len(places(path, "M3.e")) == count
    assert places(path, "M1.e") == [] and places(path, "M2.e") == []
    assert (check(path).returncode == 1) == bool(count)


@pytest.mark.parametrize("space, width, run, count", [
    (0.59, 10.01, 12.0, 1), (0.60, 10.01, 12.0, 0), (0.50, 10.0, 12.0, 0), (0.50, 10.01, 10.0, 0), (0.50, 10.01, 10.01, 1),
])
def test_ten_micron_case(tmp_path, space, width, run, count):
    path = draw(tmp_path / "m1.gds", pair(METAL1, width, space, run))
    assert len(places(path, "M1.f")) == count
    assert places(path, "M1.e") == []


@pytest.mark.parametrize("space, width, run, count", [
    (4.99, 5.01, 60.0, 1), (5.0, 5.01, 60.0, 0), (4.0, 5.0, 60.0, 0), (4.0, 5.01, 50.0, 0), (4.0, 5.01, 50.01, 1),
])
def test_topmetal2_wide_line_space(tmp_path, space, width, run, count):
    path = draw(tmp_path / "tm2.gds", pair(TOPMETAL2, width, space, run, thin=2.0))
    assert len(places(path, "TM2.bR")) == count
    assert (check(path).returncode == 1) == bool(count)


def test_violation_place_lies_in_the_gap(tmp_path):
    path = draw(tmp_path / "m1.gds", pair(METAL1, 0.5, 0.2, 4.0))
    [(x, y)] = places(path, "M1.e")
    assert x == pytest.approx(2.0, abs=0.01) and y == pytest.approx(0.6, abs=0.01)


# Whole runs

def test_clean_layout_passes(tmp_path):
    boxes = tie() + [(ACTIV, 3, 0, 12, 1)] + pair(METAL1, 0.5, 0.25, 5.0) + pair(METAL3, 0.5, 0.3, 5.0)
    boxes += pair(TOPMETAL2, 6.0, 5.5, 60.0, thin=2.0)
    done = check(draw(tmp_path / "clean.gds", boxes))
    assert done.returncode == 0, done.stdout
    assert "violations = 0" in done.stdout and "lu_b_distance_um = 11.000" in done.stdout


def test_missing_garbled_and_empty_inputs_fail(tmp_path):
    assert check(tmp_path / "none.gds").returncode == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage" * 10)
    done = check(garbled)
    assert done.returncode == 2 and "cannot read" in done.stderr
    empty = draw(tmp_path / "empty.gds", [])
    done = check(empty)
    assert done.returncode == 2 and "empty" in done.stderr
    assert check(draw(tmp_path / "named.gds", tie()), "--cell", "other").returncode == 2
    assert check(draw(tmp_path / "named.gds", tie(), cell="rdac"), "--cell", "rdac").returncode == 0
