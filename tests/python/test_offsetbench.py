"""Tests of the offset bench's deck and of the rerun that the transistor benches share"""

import pytest

from urbsar import offsetbench, powerbench


def test_deck_takes_the_corner_from_the_header():
    deck = offsetbench.offset_deck("/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in deck
    assert ".param vdd =" not in deck
    assert "$ROOT" not in deck
    assert "chgtol" not in deck
    assert "wrdata offset.dat" in deck


def test_rerun_deck_tightens_the_charge_tolerance_and_writes_its_own_table():
    deck = powerbench.rerun_deck(offsetbench.offset_deck("h", "n"), "offset")
    assert ".option chgtol=1e-16\n.tran " in deck
    assert "wrdata offset_rerun.dat" in deck
    assert "wrdata offset.dat" not in deck


def test_stop_instant_is_read_from_the_log(tmp_path):
    (tmp_path / "offset.log").write_text(
        "doAnalyses: TRAN:  Timestep too small; time = 4.60554e-06, timestep = 1.25e-21: cause unrecorded.\n")
    assert powerbench.stopped(tmp_path, "offset") == 4.60554e-06
    (tmp_path / "offset.log").write_text("Error: no such vector\n")
    assert powerbench.stopped(tmp_path, "offset") is None


def test_rerun_of_a_deck_without_its_table_fails():
    with pytest.raises(powerbench.BenchError):
        powerbench.rerun_deck("* deck\n.tran 1n 1u\n.control\nrun\n.endc\n", "levels")


ARRAY = """* cdac, extracted
.subckt cdac top bp0 bp1 vrefn vrefp conv vdd vss
X0 top bp0 cap_cmim w=4u l=4u
X1 top bp1 cap_cmim w=4u l=4u
Cw0 top vss 2f
Cw1 bp1 top 0.5f
Cw2 top vrefn 1.5e-16
Cw3 conv top 3f
Cw4 bp0 vss 7f
Cw5 vrefp vss 9f
.ends cdac
"""


def test_top_plate_wiring_is_split_into_plates_and_ground():
    plates, ground = offsetbench.top_plate_parasitics(ARRAY)
    assert plates == pytest.approx(0.65e-15)
    assert ground == pytest.approx(5e-15)


def test_schematic_array_has_no_top_plate_wiring():
    text = ARRAY.replace("Cw", "* Cw")
    assert offsetbench.top_plate_parasitics(text) == (0.0, 0.0)


def test_deck_carries_the_top_plate_wiring():
    deck = offsetbench.offset_deck("h", "n", 0.65e-15, 5e-15)
    assert "ctoplates top vrefn 6.500000e-16" in deck
    assert "ctopground top vss 5.000000e-15" in deck
    assert "@TOP" not in deck


def test_missing_or_garbled_array_fails():
    with pytest.raises(offsetbench.BlockError):
        offsetbench.top_plate_parasitics(ARRAY.replace("cdac", "array"))
    with pytest.raises(offsetbench.BlockError):
        offsetbench.top_plate_parasitics(ARRAY.replace("Cw0 top vss 2f", "Cw0 top vss two"))
    with pytest.raises(offsetbench.BlockError):
        offsetbench.top_plate_parasitics(ARRAY.replace("Cw0 top vss 2f", "Cw0 top vss"))
