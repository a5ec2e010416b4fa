"""Tests of the error and noise model"""

import json

import numpy as np
import pytest

from urbsar import model


def figures(**changes):
    values = {
        "corner": "test", "vdd": 1.2, "temp": 27.0,
        "track_delay_vin_v": [0.0, 0.5, 1.0], "track_delay_s": [0.0, 0.0, 0.0], "track_offset_v": [0.0, 0.0, 0.0],
        "track_slope_v_per_s": 2.5e6, "c_sample_f": 0.8e-12, "attenuation": 1.0,
        "msb_error_lsb": 0.0, "msb_step_v": 0.25, "lsb_error_lsb": 0.0, "lsb_step_v": 0.015625,
        "comparator_input_uv_rms": 1e-3, "reference_input_uv_rms": 1e-3,
        "trim_step_mv": 0.2, "trim_range_low_mv": -15.0, "trim_range_high_mv": 15.0, "trip_mv": {"64": 0.0},
        "r_total_ohm": 16000.0, "tap_fraction": [k / 32 for k in range(33)],
        "bit_share": [1 / 32, 2 / 32, 4 / 32, 8 / 32, 16 / 32], "top_injection_mv": 0.0,
    }
    values.update(changes)
    return values


def blocks(**changes):
    return model.Blocks.from_dict(figures(**changes))


def test_ideal_transfer_is_floor():
    vin = np.linspace(0, 1, 5001, endpoint=False)
    codes = model.convert(vin, model.nominal_draw(blocks()), blocks())
    assert np.array_equal(codes, np.floor(vin * 1024).astype(int))


def test_ideal_sndr_is_the_quantiser_limit():
    ideal = blocks()
    held = model.held_tone(ideal)
    sndr = model.sndr_db(model.convert(held, model.ideal_draw(), ideal))
    assert sndr == pytest.approx(model.ideal_sndr_db(), abs=0.2)


def test_one_step_error_shows_as_its_dnl():
    vin = model.ramp()
    codes = np.floor(vin / model.LSB).astype(int)
    # the transition into code 501 comes one LSB late
    late = (codes == 501)
    codes[late] = 500
    dnl, inl = model.code_density(codes)
    # dnl[k] belongs to code k + 1
    assert dnl[499] == pytest.approx(1.0, abs=0.01)
    assert dnl[500] == pytest.approx(-1.0, abs=0.01)
    assert np.abs(np.delete(dnl, [499, 500])).max() < 0.01
    assert np.abs(inl).max() == pytest.approx(1.0, abs=0.01)


def test_tap_error_spreads_over_its_segment():
    draw = model.ideal_draw()
    draw.taps[12] += model.LSB
    dnl, inl = model.linearity(draw, blocks())
    assert dnl[351:383] == pytest.approx(np.full(32, 1 / 32), abs=0.01)
    assert np.abs(inl).max() == pytest.approx(1.0, abs=0.05)


def test_doubled_mismatch_moves_the_p95_figures():
    corner = blocks()
    base = model.Mismatch(resistor=0.004, capacitor=0.0025)
    doubled = model.Mismatch(resistor=0.008, capacitor=0.005)
    first = model.run(corner, base, draws=20).figures()
    second = model.run(corner, doubled, draws=20).figures()
    assert second["inl_p95_lsb"] > 1.5 * first["inl_p95_lsb"]
    assert second["dnl_p95_lsb"] > 1.3 * first["dnl_p95_lsb"]


def test_settling_error_moves_the_tap_thresholds():
    slow = blocks(msb_error_lsb=2.0)
    dnl, _ = model.linearity(model.ideal_draw(), slow)
    assert np.abs(dnl).max() > 0.2


def test_noise_lowers_the_sndr():
    noisy = blocks(comparator_input_uv_rms=1000.0)
    quiet = blocks()
    held = model.held_tone(quiet)
    rng = np.random.default_rng(1)
    assert model.sndr_db(model.convert(held, model.ideal_draw(), noisy, rng)) < model.ideal_sndr_db() - 3


@pytest.mark.parametrize("name", ["msb_error_lsb", "comparator_input_uv_rms", "track_delay_s", "bit_share",
                                  "trip_mv"])
def test_missing_figure_fails(name):
    values = figures()
    del values[name]
    with pytest.raises(model.ModelError, match=name.replace("trip_mv", "trip_centre_mv")):
        model.Blocks.from_dict(values)


@pytest.mark.parametrize("name, value", [("msb_error_lsb", "garbled"), ("trim_step_mv", float("nan")),
                                         ("attenuation", 1.5), ("c_sample_f", -1.0),
                                         ("track_delay_s", [0.0, 0.0]), ("bit_share", [0.1, 0.2]),
                                         ("tap_fraction", [k / 32 for k in range(32, -1, -1)])])
def test_garbled_figure_fails(name, value):
    with pytest.raises(model.ModelError):
        model.Blocks.from_dict(figures(**{name: value}))


def test_unreadable_block_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text("{not json")
    with pytest.raises(model.ModelError):
        model.read_blocks(path)
    path.write_text(json.dumps(figures()))
    assert model.read_blocks(path).corner == "test"


def test_kit_matching_of_the_drawn_units():
    mismatch = model.Mismatch.from_netlists()
    assert mismatch.resistor == pytest.approx(0.00298, abs=0.0001)
    assert mismatch.capacitor == pytest.approx(0.0025)


def test_incoherent_bin_fails():
    with pytest.raises(model.ModelError):
        model.tone(samples=4096, bin_index=2000)


def test_short_bit_shows_as_dnl():
    # bit 3 with 7 of 31 units, as the planted fault of the array leaves it
    shares = np.array([1, 2, 4, 7, 16]) / 31
    dnl, _ = model.linearity(model.nominal_draw(blocks(bit_share=shares.tolist())), blocks())
    assert dnl.min() < -0.6


def test_slope_borne_error_lowers_the_sndr():
    skewed = blocks(track_offset_v=[0.5e-3, 0.5e-3, 0.5e-3])
    held = model.held_tone(skewed)
    assert model.sndr_db(model.convert(held, model.ideal_draw(), skewed)) < model.ideal_sndr_db() - 0.5


def test_agreement_codes_follow_the_trim_and_the_bench_reference():
    corner = blocks(trip_mv={"64": 0.0}, trim_step_mv=0.25)
    volts = np.array([0.0024414, 0.5, 0.9975586])
    assert list(model.agreement_codes(volts, corner, 64, reference_ohm=0.0)) == [2, 512, 1021]
    # with a trip 4 codes up the comparator wants the DAC 1 mV above the input: every code rises by one
    assert list(model.agreement_codes(volts, corner, 68, reference_ohm=0.0)) == [3, 513, 1022]
    # the bench's 10 Ohm on each end shrink the string, which spreads the codes
    spread = model.agreement_codes(np.array([0.0019, 0.9981]), corner, 64)
    assert list(spread) == [1, 1022]
    # a trim that cancels the top plate's injection leaves the codes where they were
    injected = blocks(trip_mv={"64": 0.0}, trim_step_mv=0.25, top_injection_mv=-1.0)
    assert list(model.agreement_codes(volts, injected, 60, reference_ohm=0.0)) == [2, 512, 1021]


def test_static_blocks_give_the_agreement_codes_without_tracking_or_noise():
    values = {name: value for name, value in figures(trim_step_mv=0.25).items() if name not in model.DYNAMIC_FIGURES}
    static = model.Blocks.from_dict(values, static=True)
    volts = np.array([0.0024414, 0.5, 0.9975586])
    assert list(model.agreement_codes(volts, static, 68, reference_ohm=0.0)) == [3, 513, 1022]
    with pytest.raises(model.ModelError, match="c_sample_f"):
        model.run(static, model.Mismatch(0.004, 0.0025), draws=2)
    with pytest.raises(model.ModelError, match="comparator_input_uv_rms"):
        model.Blocks.from_dict(values)
    del values["msb_error_lsb"]
    with pytest.raises(model.ModelError, match="msb_error_lsb"):
        model.Blocks.from_dict(values, static=True)


def test_harmonics_fold_into_the_first_zone():
    assert [model.harmonic_bin(order) for order in (2, 3, 4, 5)] == [98, 1901, 196, 1803]


def test_spectrum_figures_find_a_known_harmonic():
    amplitude, _ = model.tone()
    phase = 2 * np.pi * model.TONE_BIN * np.arange(model.RECORD) / model.RECORD
    # third harmonic 60 dB under the tone, a smaller second harmonic 70 dB under it
    codes = 512 + 500 * np.sin(phase) + 0.5 * np.sin(3 * phase) + 0.158 * np.sin(2 * phase + 0.3)
    sfdr, thd = model.spectrum_figures(codes)
    assert sfdr == pytest.approx(60.0, abs=0.01)
    assert thd == pytest.approx(10 * np.log10(10 ** -6 + (0.158 / 500) ** 2), abs=0.01)
    swapped = 512 + 500 * np.sin(phase) + 0.158 * np.sin(3 * phase) + 0.5 * np.sin(2 * phase + 0.3)
    assert model.spectrum_figures(swapped)[0] == pytest.approx(60.0, abs=0.01)
    with pytest.raises(model.ModelError):
        model.spectrum_figures(512 + 500 * np.sin(phase) * 0 + np.zeros(model.RECORD))
