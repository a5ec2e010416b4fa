"""Tests of the drawn array's bench: weights, tap steps, the load on vrefn and the top plate's wiring"""

import numpy as np
import pytest

from urbsar import cdacbench
from urbsar.blocks import BlockError
from urbsar.waves import WaveError

BINARY = np.array([1, 2, 4, 8, 16, 1], dtype=float)


def weight_table(weights, coupling=0.0):
    """A weight record whose top plate follows each plate by its weight, and vrefn by coupling beyond them."""
    time = np.arange(0, cdacbench.STOP + 1e-9, 0.5e-9)
    vrefn, vrefp = (np.interp(time, *zip(*points)) for points in cdacbench.reference_points())
    top = 0.3 + (weights[5] + coupling) * (vrefn - cdacbench.MIDDLE)
    for bit in range(5):
        high = np.zeros_like(time, dtype=bool)
        for start, stop in ((bit + 2) * cdacbench.TBIT, (bit + 2.5) * cdacbench.TBIT), (7 * cdacbench.TBIT, 8.5 * cdacbench.TBIT):
            high |= (time > start) & (time <= stop)
        plate = np.where(high, vrefp, vrefn)
        top += weights[bit] * (plate - cdacbench.MIDDLE)
    return {"time": time, "top": top, "vrefn": vrefn, "vrefp": vrefp}


def test_binary_weights_read_as_binary_at_any_gain():
    weights = 0.95 * BINARY / 32
    found = cdacbench.bit_weights(weight_table(weights))
    assert found == pytest.approx(weights, rel=1e-6)
    assert np.abs(cdacbench.weight_errors(found)).max() < 1e-6


def test_a_heavy_bit_reads_high_and_the_others_low():
    weights = BINARY / 33
    weights[3] *= 1.01
    errors = cdacbench.weight_errors(weights)
    assert errors[3] == pytest.approx(32 * 8.08 / 32.08 - 8, abs=1e-9)
    assert errors[3] > 0.05
    assert np.all(errors[[0, 1, 2, 4, 5]] < 0)


def test_a_doubled_bit_is_far_out():
    weights = BINARY / 33
    weights[4] *= 2
    assert abs(cdacbench.weight_errors(weights)[4]) > 5


def test_worst_keeps_the_sign_in_either_order():
    assert cdacbench.worst([0.01, -0.03]) == -0.03
    assert cdacbench.worst([-0.03, 0.01]) == -0.03
    assert cdacbench.worst([0.02, -0.01]) == 0.02
    assert cdacbench.worst([-0.01, 0.02]) == 0.02
    with pytest.raises(cdacbench.CdacError):
        cdacbench.worst([])


def test_weights_of_the_wrong_count_fail():
    with pytest.raises(cdacbench.CdacError):
        cdacbench.weight_errors(BINARY[:5] / 32)


def test_tap_steps_show_a_coupling_to_vrefn_with_its_sign():
    weights = 0.95 * BINARY / 32
    clean = weight_table(weights)
    errors = cdacbench.tap_errors(clean, cdacbench.bit_weights(clean).sum())
    assert abs(errors["tap0"]) < 1e-6 and abs(errors["tap31"]) < 1e-6

    # 1 fF of the 0.8 pF array: about 0.6 LSB at tap 31, and the opposite sign at tap 0
    coupled = weight_table(weights, coupling=1e-15 / 0.8e-12)
    attenuation = weights.sum()
    errors = cdacbench.tap_errors(coupled, attenuation)
    expected = 1.25e-3 * (31 / 32 - 0.5) / (attenuation / 1024)
    assert errors["tap31"] == pytest.approx(expected, rel=1e-6)
    assert 0.55 < errors["tap31"] < 0.7
    assert errors["tap0"] == pytest.approx(-expected * 16 / 15, rel=1e-6)


def test_a_short_record_fails():
    table = weight_table(0.95 * BINARY / 32)
    keep = table["time"] < 9 * cdacbench.TBIT
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(cdacbench.CdacError):
        cdacbench.tap_errors(short, 0.95)
    keep = table["time"] < 8 * cdacbench.TBIT
    with pytest.raises(cdacbench.CdacError):
        cdacbench.bit_weights({name: values[keep] for name, values in table.items()})


def test_a_missing_column_fails():
    table = weight_table(0.95 * BINARY / 32)
    del table["top"]
    with pytest.raises(WaveError):
        cdacbench.bit_weights(table)


def test_a_negative_weight_fails():
    with pytest.raises(cdacbench.CdacError):
        cdacbench.bit_weights(weight_table(-0.95 * BINARY / 32))


def charge_table(capacitance, resting=2e-9):
    """A charge record of vrefn stepping 10 mV at CHARGE_AT into the given capacitance, with a resting current."""
    time = np.arange(0, cdacbench.CHARGE_AT + cdacbench.CHARGE_FOR + 1e-12, 0.05e-9)
    tau = 1e-9
    after = np.clip(time - cdacbench.CHARGE_AT, 0, None)
    volts = cdacbench.MIDDLE + cdacbench.CHARGE_STEP * (1 - np.exp(-after / tau)) * (time > cdacbench.CHARGE_AT)
    # the source's current is counted into the deck, so charging the array reads negative
    current = -resting - capacitance * cdacbench.CHARGE_STEP / tau * np.exp(-after / tau) * (time > cdacbench.CHARGE_AT)
    return {"time": time, "vrefn": volts, "i(vrefn)": current}


def test_capacitance_on_vrefn_comes_back_with_the_resting_current_taken_off():
    assert cdacbench.vrefn_capacitance(charge_table(200e-15)) == pytest.approx(200e-15, rel=2e-3)
    assert cdacbench.vrefn_capacitance(charge_table(100e-15, resting=-5e-9)) == pytest.approx(100e-15, rel=2e-3)


def test_a_charge_record_that_did_not_step_fails():
    table = charge_table(200e-15)
    table["vrefn"] = np.full_like(table["time"], cdacbench.MIDDLE)
    with pytest.raises(cdacbench.CdacError):
        cdacbench.vrefn_capacitance(table)
    keep = table["time"] > cdacbench.CHARGE_AT
    with pytest.raises(cdacbench.CdacError):
        cdacbench.vrefn_capacitance({name: values[keep] for name, values in charge_table(1e-13).items()})


NETLIST = """* extracted
.subckt cdac top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp b0 b1 b2 b3 b4 conv vdd vss
X0 top bp0 cap_cmim l=4u w=4u
C0 top bp4 8.5f
C1 vss top 2.5e-15
C2 top vrefn 0.5f
C3 bp3 vss 1f
C4 top top 3f
.ends cdac
"""


def test_top_parasitic_leaves_out_the_bottom_plates():
    couplings = cdacbench.top_couplings(NETLIST)
    assert couplings == pytest.approx({"bp4": 8.5e-15, "vss": 2.5e-15, "vrefn": 0.5e-15})
    assert cdacbench.top_parasitic(couplings) == pytest.approx(3e-15)


def test_bp5_takes_bp0s_weight_and_shows_what_follows_vrefn():
    measured = 0.95 * BINARY / 32
    measured[5] *= 1.2
    weights, excess = cdacbench.plate_weights(measured, {})
    assert weights[5] == pytest.approx(measured[0])
    assert excess == pytest.approx(0.2 * measured[0])
    weights, _ = cdacbench.plate_weights(measured, {"bp5": 0.5e-15, "bp0": 0.25e-15})
    assert weights[5] / measured[0] == pytest.approx((24.64 + 0.5) / (24.64 + 0.25))
    with pytest.raises(cdacbench.CdacError):
        cdacbench.plate_weights(measured[:5], {})


def test_a_coupling_to_vrefn_shows_in_the_tap_step_once_bp5_is_taken_from_bp0():
    weights = 0.95 * BINARY / 32
    table = weight_table(weights, coupling=1e-15 / 0.8e-12)
    clean, excess = cdacbench.plate_weights(cdacbench.bit_weights(table), {})
    assert excess == pytest.approx(1.25e-3, rel=1e-6)
    assert cdacbench.tap_errors(table, clean.sum())["tap31"] > 0.55


def test_a_garbled_capacitor_or_a_missing_cell_fails():
    with pytest.raises(cdacbench.CdacError):
        cdacbench.top_couplings(NETLIST.replace("C1 vss top 2.5e-15", "C1 vss top"))
    with pytest.raises(BlockError):
        cdacbench.top_couplings(NETLIST.replace("C2 top vrefn 0.5f", "C2 top vrefn half"))
    with pytest.raises(BlockError):
        cdacbench.top_couplings(NETLIST.replace("cdac", "other"))


def test_decks_load_the_array_as_the_converter_does():
    for deck in (cdacbench.weight_deck("/run/header.spice", "/run/cells.spice"),
                 cdacbench.charge_deck("/run/header.spice", "/run/cells.spice")):
        assert ".include /run/header.spice\n.include /run/cells.spice\n" in deck
        assert "set num_threads=1" in deck
        assert "xcmp top 0 cap_cmim w=3.65u l=3.65u" in deck
        assert "rrefn refnsrc vrefn 3000" in deck
    assert "rb4 bsrc4 b4 100" in cdacbench.weight_deck("h", "n")


def test_the_bench_refuses_to_start_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert cdacbench.main(["weights"]) == 2
