"""Tests of the DAC power model"""

import numpy as np
import pytest

from urbsar import dacpower
from urbsar.dacpower import (ModelError, array_capacitance, average_energy, capacitor_phase_energy, cmim_capacitance,
                             conversion_energy, dac_power, resistor_phase_energy, rppd_resistance, step_energies,
                             string_resistance, top_wire_capacitance)


def repeats(energy, segment):
    """Return whether the energy per code is the same in every segment of the given length."""
    rows = energy.reshape(-1, segment)
    return bool(np.allclose(rows, rows[0], rtol=0, atol=1e-12))


def test_two_bit_array_by_hand():
    # units 2, 1 and the dummy 1 between 0 and Vref: the MSB trial moves the top by Vref / 2 and
    # draws 2 (1 - 1/2) = 1 from Vref. Kept, bit 0 then draws 2 (0 - 1/4) + 1 (1 - 1/4) = 1/4.
    # Cleared, bit 1 returns to 0 and bit 0 draws 1 (1 + 1/4) = 5/4.
    print("checking the 2-bit array against its hand-worked energies")
    assert step_energies(0, 2) == pytest.approx(np.array([[1, 1.25], [1, 1.25], [1, 0.25], [1, 0.25]]), abs=1e-12)
    assert conversion_energy(0, 2) == pytest.approx([2.25, 2.25, 1.25, 1.25], abs=1e-12)


def test_plain_array_follows_the_closed_form():
    # mean of the conventional binary array of 2^L units, sum over i of 2^(L - 2i) (2^i - 1) C Vref^2
    for bits in range(1, 11):
        closed = sum(2.0 ** (bits - 2 * i) * (2 ** i - 1) for i in range(1, bits + 1))
        print(f"L = {bits}: {average_energy(0, bits):.6f} against {closed:.6f}")
        assert average_energy(0, bits) == pytest.approx(closed, rel=1e-12)
    assert average_energy(0, 10) == pytest.approx(681.667, abs=1e-3)


def test_two_resistor_bits_repeat_in_four_segments_of_sixteen():
    energy = capacitor_phase_energy(2, 4)
    assert len(energy) == 64
    assert repeats(energy, 16)
    assert energy[:16] == pytest.approx(conversion_energy(0, 4) / 4 ** 2, abs=1e-12)

    # segments of the wrong length fail
    assert not repeats(energy, 8)
    assert not repeats(energy, 4)


def test_one_resistor_bit_repeats_in_two_halves_of_thirty_two():
    energy = capacitor_phase_energy(1, 5)
    assert len(energy) == 64
    assert repeats(energy, 32)
    assert energy[:32] == pytest.approx(conversion_energy(0, 5) / 4, abs=1e-12)

    # the 2+4 split's segments fail on the 1+5 split, and the two shapes differ
    assert not repeats(energy, 16)
    assert not np.allclose(energy, capacitor_phase_energy(2, 4))


def test_five_plus_five_repeats_every_thirty_two_codes():
    energy = capacitor_phase_energy(5, 5)
    assert repeats(energy, 32) and not repeats(energy, 16)
    assert average_energy(5, 5) == pytest.approx(20.34375 / 4 ** 5, rel=1e-12)


def test_resistor_trials_draw_only_through_the_top_plate_parasitic():
    assert resistor_phase_energy(5, 5) == pytest.approx(np.zeros(1024), abs=1e-12)
    assert resistor_phase_energy(5, 5, parasitic=2.0).mean() > 0


def test_top_plate_parasitic_by_hand():
    # 1+1 split, array of 2 units with 2 units of top-plate parasitic: in series 1 unit.
    # Code 0 samples 1/8 and moves to tap 1 (1/2), then bit 0 goes to 1/2 and the dummy to 0.
    # Code 3 samples 7/8, returns charge to tap 1, then bit 0 goes to 1 and the dummy stays at 1/2.
    energy = step_energies(1, 1, parasitic=2.0)
    assert energy[0] == pytest.approx([0.5 * 0.375, 0.5 * 0.125], abs=1e-12)
    assert energy[3] == pytest.approx([-0.5 * 0.375, 1.0 * 0.375 - 0.5 * 0.125], abs=1e-12)


def test_static_part_is_vref_squared_over_the_string():
    static, switching, total = dac_power(1.0, 16e3, 25e-15, 2e6, 5, 5)
    assert static == pytest.approx(1.0 / 16e3, rel=1e-12)
    assert switching == pytest.approx(20.34375 / 1024 * 25e-15 * 2e6, rel=1e-12)
    assert total == pytest.approx(static + switching, rel=1e-12)
    assert dac_power(0.9, 16e3, 25e-15, 2e6, 5, 5)[0] == pytest.approx(0.81 / 16e3, rel=1e-12)


def test_switching_scales_with_c_vref_squared_and_rate():
    base = dac_power(1.0, 16e3, 25e-15, 2e6, 5, 5, parasitic=2.0)[1]
    assert dac_power(1.0, 16e3, 50e-15, 2e6, 5, 5, parasitic=2.0)[1] == pytest.approx(2 * base, rel=1e-12)
    assert dac_power(2.0, 16e3, 25e-15, 2e6, 5, 5, parasitic=2.0)[1] == pytest.approx(4 * base, rel=1e-12)
    assert dac_power(1.0, 16e3, 25e-15, 1e6, 5, 5, parasitic=2.0)[1] == pytest.approx(base / 2, rel=1e-12)


def test_splits_without_an_array_fail():
    with pytest.raises(ModelError):
        conversion_energy(5, 0)
    with pytest.raises(ModelError):
        dac_power(1.0, 0, 25e-15, 2e6, 5, 5)


def test_kit_units():
    # ngspice at 27 C with res_typ and cap_typ: 505.797 Ohm and 24.640 fF
    assert rppd_resistance(2.8e-6, 5.2e-6) == pytest.approx(505.797, abs=0.01)
    assert cmim_capacitance(4e-6, 4e-6) == pytest.approx(24.640e-15, abs=0.001e-15)


def test_design_netlists():
    rdac = (dacpower.ROOT / "circuits" / "rdac.spice").read_text()
    cdac = (dacpower.ROOT / "circuits" / "cdac.spice").read_text()
    core = (dacpower.ROOT / "circuits" / "urbsar.spice").read_text()
    assert string_resistance(rdac) == pytest.approx(32 * rppd_resistance(4.1e-6, 7.23e-6), rel=1e-9)
    assert array_capacitance(cdac) == pytest.approx(24.64e-15, rel=1e-6)
    assert top_wire_capacitance(core) == pytest.approx(10e-15, rel=1e-9)
    with pytest.raises(ModelError):
        top_wire_capacitance(core.replace("cwtop top vss", "cwtop top vdd"))

    figures = dacpower.design_figures()
    assert figures["model_reference_static_uw"] == pytest.approx(1e6 / figures["string_ohm"], rel=1e-12)
    assert figures["model_reference_uw"] == pytest.approx(
        figures["model_reference_static_uw"] + figures["model_switching_uw"], rel=1e-12)


def test_garbled_netlists_fail():
    rdac = (dacpower.ROOT / "circuits" / "rdac.spice").read_text()
    cdac = (dacpower.ROOT / "circuits" / "cdac.spice").read_text()
    with pytest.raises(ModelError, match="31 rppd"):
        string_resistance(rdac.replace("\nxr31 ", "\n* xr31 "))
    with pytest.raises(ModelError, match="2 sizes"):
        array_capacitance(cdac.replace("xc5 top bp5 cap_cmim w=4u l=4u", "xc5 top bp5 cap_cmim w=4u l=5u"))
    with pytest.raises(ModelError, match="not a SPICE number"):
        array_capacitance(cdac.replace("xc0 top bp0 cap_cmim w=4u", "xc0 top bp0 cap_cmim w=4x"))
    with pytest.raises(ModelError, match="no subcircuit"):
        string_resistance(cdac)
