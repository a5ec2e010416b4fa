"""Tests of the finger merge of extracted netlists"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)
CASE = ROOT / "tests" / "cases" / "extracted" / "fingers.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameters(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def test_parallel_fingers_become_one_device(tmp_path):
    output = tmp_path / "pair.spice"
    assert merge_fingers.main([str(CASE), str(output)]) == 0
    found = devices(output.read_text())
    merged = parameters(found["X0"])
    assert float(merged["w"]) == pytest.approx(4e-6)
    assert merged["ng"] == "2"
    assert "X1" not in found


def test_swapped_finger_adds_its_areas_to_the_right_side(tmp_path):
    output = tmp_path / "pair.spice"
    merge_fingers.main([str(CASE), str(output)])
    merged = parameters(devices(output.read_text())["X0"])
    # X1 has outn as its source, so its source area joins X0's drain
    assert float(merged["ad"]) == pytest.approx(0.5e-12 + 0.3e-12)
    assert float(merged["as"]) == pytest.approx(0.4e-12 + 0.2e-12)
    assert float(merged["pd"]) == pytest.approx(3e-6 + 1.5e-6)
    assert float(merged["ps"]) == pytest.approx(2e-6 + 1e-6)


def test_other_lengths_gates_and_elements_stay(tmp_path):
    output = tmp_path / "pair.spice"
    merge_fingers.main([str(CASE), str(output)])
    text = output.read_text()
    found = devices(text)
    assert parameters(found["X2"])["ng"] == "1"
    assert parameters(found["X5"])["ng"] == "1"
    assert "X6 vdd outp vss rppd" in text
    assert "Cw0 outp vss 2.5f" in text and "Cw1 inp outn 0.4f" in text
    assert ".subckt pair" in text and ".ends pair" in text


def test_shorted_dummies_are_left_out(tmp_path):
    output = tmp_path / "pair.spice"
    merge_fingers.main([str(CASE), str(output)])
    found = devices(output.read_text())
    assert "X4" not in found and "X7" not in found
    assert "X3" in found


def test_garbled_or_missing_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("w=2u l=0.5u pre_layout=0\nX1", "w=2x l=0.5u pre_layout=0\nX1"))
    assert merge_fingers.main([str(garbled), str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
