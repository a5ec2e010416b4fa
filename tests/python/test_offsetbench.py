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
