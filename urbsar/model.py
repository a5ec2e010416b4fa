"""Error and noise model of the converter"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
R_BITS = 5
C_BITS = 5
TAPS = 1 << R_BITS
STEPS = 1 << C_BITS
FULL_SCALE = TAPS * STEPS
VREF = 1.0
LSB = VREF / FULL_SCALE
FS = 2e6
SOURCE_OHM = 200.0
DRAWS = 200
MISMATCH_SEED = 20261224
NOISE_SEED = 7
RECORD = 4096
TONE_BIN = 1999
TONE_DBFS = -1.0
RAMP_PER_LSB = 32
DNL_LIMIT = 0.6
INL_LIMIT = 1.5
NOISE_LABEL = "the comparator noise is an estimate from .noise of the preamp and latch, not a transient noise run"

# Figures that the block simulations must give, and how many values each holds (0: one number).
# The static ones make the noise-free transfer; the dynamic ones add tracking and noise.
STATIC_FIGURES = {
    "vdd": 0, "temp": 0, "attenuation": 0,
    "msb_error_lsb": 0, "msb_step_v": 0, "lsb_error_lsb": 0, "lsb_step_v": 0,
    "trim_step_mv": 0, "trim_range_low_mv": 0, "trim_range_high_mv": 0, "trip_centre_mv": 0,
    "r_total_ohm": 0, "tap_fraction": TAPS + 1, "bit_share": C_BITS, "top_injection_mv": 0,
}
DYNAMIC_FIGURES = {
    "track_delay_vin_v": -1, "track_delay_s": -1, "track_offset_v": -1, "track_slope_v_per_s": 0,
    "c_sample_f": 0, "comparator_input_uv_rms": 0, "reference_input_uv_rms": 0,
}
BLOCK_FIGURES = {**STATIC_FIGURES, **DYNAMIC_FIGURES}
TRIM_CENTRE = 64


class ModelError(ValueError):
    """A block figure that is missing, garbled or out of its range."""


@dataclass
class Blocks:
    """Block figures at one corner, each from a simulation at that corner.

    Voltages are referred to the converter's input unless the name says otherwise. The
    sampler's tracking delay and its slope-borne error are tables over the input level.
    """

    vdd: float
    temp: float
    attenuation: float
    msb_error_lsb: float
    msb_step_v: float
    lsb_error_lsb: float
    lsb_step_v: float
    trim_step_mv: float
    trim_range_low_mv: float
    trim_range_high_mv: float
    trip_centre_mv: float
    r_total_ohm: float
    tap_fraction: np.ndarray
    bit_share: np.ndarray
    top_injection_mv: float
    track_delay_vin_v: np.ndarray = None
    track_delay_s: np.ndarray = None
    track_offset_v: np.ndarray = None
    track_slope_v_per_s: float = None
    c_sample_f: float = None
    comparator_input_uv_rms: float = None
    reference_input_uv_rms: float = None
    corner: str = ""

    @classmethod
    def from_dict(cls, figures, static=False):
        """Return the blocks of a corner; static takes only the figures of the noise-free transfer."""
        figures = dict(figures)
        names = STATIC_FIGURES if static else BLOCK_FIGURES
        if "trip_centre_mv" not in figures and isinstance(figures.get("trip_mv"), dict):
            figures["trip_centre_mv"] = figures["trip_mv"].get(str(TRIM_CENTRE))
        missing = [name for name in names if figures.get(name) is None]
        if missing:
            raise ModelError(f"block figures missing: {', '.join(missing)}")
        values = {}
        for name, count in names.items():
            raw = figures[name]
            try:
                value = np.asarray(raw, dtype=float)
            except (TypeError, ValueError):
                raise ModelError(f"block figure {name} is not a number: {raw!r}") from None
            if value.size == 0 or not np.all(np.isfinite(value)):
                raise ModelError(f"block figure {name} is not finite: {raw!r}")
            if count == 0:
                if value.ndim != 0:
                    raise ModelError(f"block figure {name} must be one number")
                values[name] = float(value)
            else:
                if value.ndim != 1 or (count > 0 and value.size != count):
                    raise ModelError(f"block figure {name} must hold {count if count > 0 else 'a list of'} values")
                values[name] = value
        blocks = cls(corner=str(figures.get("corner", "")), **values)
        blocks.check()
        return blocks

    @property
    def dynamic(self):
        """True when the blocks carry the sampler's tracking and the noise as well."""
        return all(getattr(self, name) is not None for name in DYNAMIC_FIGURES)

    def require_dynamic(self):
        if not self.dynamic:
            missing = [name for name in DYNAMIC_FIGURES if getattr(self, name) is None]
            raise ModelError(f"block figures missing for tracking and noise: {', '.join(missing)}")

    def check(self):
        positive = ["msb_step_v", "lsb_step_v", "trim_step_mv", "r_total_ohm"]
        if self.dynamic:
            levels = self.track_delay_vin_v
            if levels.size < 2 or self.track_delay_s.shape != levels.shape or \
                    self.track_offset_v.shape != levels.shape:
                raise ModelError("the sampler's tables need two or more input levels, one value for each")
            if np.any(np.diff(levels) <= 0):
                raise ModelError("the sampler's input levels must rise")
            if np.any(self.track_delay_s < 0):
                raise ModelError("block figure track_delay_s must not be negative")
            positive += ["c_sample_f", "comparator_input_uv_rms", "reference_input_uv_rms", "track_slope_v_per_s"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"block figure {name} must be positive")
        if self.msb_error_lsb < 0 or self.lsb_error_lsb < 0:
            raise ModelError("settling errors are magnitudes and must not be negative")
        if not 0 < self.attenuation <= 1:
            raise ModelError("the attenuation from the top plate to the comparator must lie in (0, 1]")
        if not self.trim_range_low_mv < 0 < self.trim_range_high_mv:
            raise ModelError("the trim range must span zero")
        if abs(self.tap_fraction[0]) > 1e-9 or abs(self.tap_fraction[-1] - 1) > 1e-9 or \
                np.any(np.diff(self.tap_fraction) <= 0):
            raise ModelError("the tap fractions must rise from 0 to 1")
        if np.any(self.bit_share <= 0) or self.bit_share.sum() >= 1:
            raise ModelError("the bit shares must be positive and leave room for the dummy unit")

    def tracking_delay(self, volts):
        """Return the sampler's tracking delay at the input level, in seconds."""
        return np.interp(volts, self.track_delay_vin_v, self.track_delay_s)

    def tracking_error(self, volts, slope):
        """Return the sampled error that keeps its sign with the slope, scaled to the slope's size."""
        return np.interp(volts, self.track_delay_vin_v, self.track_offset_v) * np.abs(slope) / self.track_slope_v_per_s


def read_blocks(path):
    """Return the Blocks that a block run wrote as JSON."""
    try:
        figures = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise ModelError(f"cannot read block figures from {path}: {problem}") from None
    return Blocks.from_dict(figures)


# Kit matching figures
def rppd_sigma(width_um, length_um):
    """Relative sigma of one rppd unit.

    SG13G2 Process Specification, Rev. 1.2, section 2.8: sheet-resistance matching of
    1.5 % for 1 um2. The kit's rppd model (the R3_CMC local variation, smm_w and smm_l,
    0.01 um^1.5 each) adds width and length variation. Head resistance is left in the unit.
    """
    sheet = 1.5e-2 / math.sqrt(width_um * length_um)
    width = 0.01 / math.sqrt(length_um) / width_um
    length = 0.01 / math.sqrt(width_um) / length_um
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


def cmim_sigma(width_um, length_um):
    """Relative sigma of one cap_cmim unit: the kit's MIM model, 1 % over the square root of the area in um2."""
    return 1e-2 / math.sqrt(width_um * length_um)


def unit_size(netlist, device):
    """Return (w, l) in um of the device's instances in a netlist, which must all be alike."""
    sizes = set()
    for line in Path(netlist).read_text().splitlines():
        if re.match(rf"^x\S+\s.*\b{device}\b", line, re.IGNORECASE):
            width = re.search(r"\bw=([\d.]+)u", line)
            length = re.search(r"\bl=([\d.]+)u", line)
            if not width or not length:
                raise ModelError(f"{netlist}: no size on {line.strip()}")
            sizes.add((float(width.group(1)), float(length.group(1))))
    if len(sizes) != 1:
        raise ModelError(f"{netlist}: expected one size of {device}, found {sorted(sizes)}")
    return sizes.pop()


@dataclass
class Mismatch:
    """Relative sigmas of the string's and the array's units."""

    resistor: float
    capacitor: float

    @classmethod
    def from_netlists(cls, rdac=ROOT / "circuits" / "rdac.spice", cdac=ROOT / "circuits" / "cdac.spice"):
        return cls(rppd_sigma(*unit_size(rdac, "rppd")), cmim_sigma(*unit_size(cdac, "cap_cmim")))


@dataclass
class Draw:
    """One converter: its tap voltages, its bit capacitor shares and its residual offset."""

    taps: np.ndarray
    shares: np.ndarray
    offset_v: float


def ideal_draw(offset_v=0.0):
    """Return a converter with ideal taps and bit shares."""
    taps = VREF * np.arange(TAPS + 1) / TAPS
    shares = np.array([1 << bit for bit in range(C_BITS)], dtype=float) / STEPS
    return Draw(taps, shares, offset_v)


def nominal_draw(blocks, offset_v=0.0, low=0.0, high=VREF):
    """Return the converter that the block simulations describe, with no mismatch, its string between low and high."""
    return Draw(low + (high - low) * blocks.tap_fraction, blocks.bit_share.copy(), offset_v)


def draw_converters(mismatch, blocks, count, seed=MISMATCH_SEED):
    """Return count converters: the blocks' nominal string and array with the kit's unit mismatch, and a residual offset."""
    rng = np.random.default_rng(seed)
    nominal_units = np.diff(blocks.tap_fraction)
    shares = blocks.bit_share
    dummy = 1 - shares.sum()
    draws = []
    for _ in range(count):
        units = nominal_units * (1 + mismatch.resistor * rng.standard_normal(TAPS))
        taps = VREF * np.concatenate([[0.0], np.cumsum(units)]) / units.sum()
        caps = 1 + mismatch.capacitor * rng.standard_normal(STEPS)
        # each bit's units scale its share; the dummy unit is the last
        scale = np.array([caps[(1 << bit) - 1:(2 << bit) - 1].mean() for bit in range(C_BITS)])
        weights = np.concatenate([shares * scale, [dummy * caps[-1]]])
        draws.append(Draw(taps, weights[:C_BITS] / weights.sum(), residual_offset(blocks, rng)))
    return draws


def residual_offset(blocks, rng):
    """Return an input-referred offset left by the binary trim search: within half a trim step."""
    return 1e-3 * blocks.trim_step_mv * rng.uniform(-0.5, 0.5)


def convert(vin, draw, blocks, rng=None):
    """Return the codes of held inputs vin (volts, any shape) through the SAR's decisions.

    A trial compares the DAC level with the held input: q = 1 (the DAC is above, the bit is
    cleared) when level - vin + offset + noise > 0, all referred to the input. A trial's
    level has not settled: it still lies the settling fraction of its step from the level
    before it. With rng, each decision gets the comparator and reference noise.
    """
    vin = np.asarray(vin, dtype=float)
    msb_fraction = blocks.msb_error_lsb * LSB / blocks.msb_step_v
    lsb_fraction = blocks.lsb_error_lsb * LSB / blocks.lsb_step_v
    sigma = decision_sigma(blocks) if rng is not None else 0.0

    def decide(level):
        threshold = level - vin + draw.offset_v
        if sigma:
            threshold = threshold + sigma * rng.standard_normal(vin.shape)
        return threshold > 0

    # resistor bits, the bottom plates leaving the held input
    low = np.zeros(vin.shape, dtype=int)
    previous = vin
    for bit in reversed(range(R_BITS)):
        candidate = low + (1 << bit)
        target = draw.taps[candidate]
        level = target - msb_fraction * (target - previous)
        low = np.where(decide(level), low, candidate)
        previous = level
    # capacitor bits between the chosen taps
    base = draw.taps[low]
    span = draw.taps[low + 1] - base
    fine = np.zeros(vin.shape, dtype=int)
    share = np.zeros(vin.shape)
    for bit in reversed(range(C_BITS)):
        trial_share = share + draw.shares[bit]
        target = base + span * trial_share
        level = target - lsb_fraction * (target - previous)
        keep = ~decide(level)
        fine = np.where(keep, fine | (1 << bit), fine)
        share = np.where(keep, trial_share, share)
        previous = level
    return low * STEPS + fine


def decision_sigma(blocks):
    """Return the input-referred noise of one decision: the comparator's estimate and the reference node's."""
    blocks.require_dynamic()
    return 1e-6 * math.hypot(blocks.comparator_input_uv_rms, blocks.reference_input_uv_rms)


def sampling_sigma(blocks):
    """Return the input-referred kT/C noise of the array, sampled when the top plate opens."""
    blocks.require_dynamic()
    kt = BOLTZMANN * (blocks.temp + 273.15)
    return math.sqrt(kt / (blocks.c_sample_f * blocks.attenuation))


# Agreement with the transistors
BENCH_REFERENCE_OHM = 10.0


def trimmed_offset(blocks, trim_code):
    """Return the input-referred offset with a trim code: the centre code's trip, moved one trim step a code.

    The comparator says the DAC is above the input once the top plate is the trip above vcm.
    The opening top-plate switch has already left the top plate the injection away from vcm,
    and the top plate moves by the attenuation times the DAC's step. The calibration trims
    the two together, so its code leaves little of either.
    """
    trip = 1e-3 * (blocks.trip_centre_mv + (trim_code - TRIM_CENTRE) * blocks.trim_step_mv)
    return -(trip - 1e-3 * blocks.top_injection_mv) / blocks.attenuation


def agreement_codes(volts, blocks, trim_code, reference_ohm=BENCH_REFERENCE_OHM):
    """Return the model's codes of static inputs with the nominal converter of the blocks' corner.

    The converter benches feed vrefh and vrefl through reference_ohm each, so the string spans
    a little less than the reference; the trim code is the one the transistors' calibration found.
    """
    drop = reference_ohm * VREF / (blocks.r_total_ohm + 2 * reference_ohm)
    draw = nominal_draw(blocks, trimmed_offset(blocks, trim_code), low=drop, high=VREF - drop)
    return convert(np.asarray(volts, dtype=float), draw, blocks)


# Linearity
def ramp(per_lsb=RAMP_PER_LSB):
    """Return a dense ramp over the input range, per_lsb points in each LSB."""
    return (np.arange(FULL_SCALE * per_lsb) + 0.5) * LSB / per_lsb


def code_density(codes):
    """Return (dnl, inl) in LSB over codes 1 to 1022 from the codes of a uniform ramp.

    The LSB is the mean width of those codes, and the INL is measured from the straight line
    through the first and last transitions (endpoint fit).
    """
    hits = np.bincount(np.asarray(codes), minlength=FULL_SCALE)[:FULL_SCALE].astype(float)
    widths = hits[1:FULL_SCALE - 1]
    dnl = widths / widths.mean() - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])[:-1]
    return dnl, inl


def linearity(draw, blocks, per_lsb=RAMP_PER_LSB):
    """Return (dnl, inl) of a converter from a dense noise-free ramp."""
    return code_density(convert(ramp(per_lsb), draw, blocks))


# Spectrum
def tone(samples=RECORD, bin_index=TONE_BIN, dbfs=TONE_DBFS):
    """Return (amplitude, frequency) of the coherent near-Nyquist test tone."""
    if math.gcd(samples, bin_index) != 1:
        raise ModelError(f"bin {bin_index} is not coherent with {samples} samples")
    return 0.5 * VREF * 10 ** (dbfs / 20), bin_index * FS / samples


def held_tone(blocks, samples=RECORD, bin_index=TONE_BIN, dbfs=TONE_DBFS):
    """Return the held inputs of the tone: each sample lags by the sampler's delay at its level,
    and carries the error that keeps its sign with the slope."""
    amplitude, frequency = tone(samples, bin_index, dbfs)
    phase = 2 * np.pi * frequency * np.arange(samples) / FS
    ideal = 0.5 * VREF + amplitude * np.sin(phase)
    slope = 2 * np.pi * frequency * amplitude * np.cos(phase)
    lagged = phase - 2 * np.pi * frequency * blocks.tracking_delay(ideal)
    return 0.5 * VREF + amplitude * np.sin(lagged) + blocks.tracking_error(ideal, slope)


def sndr_db(codes, bin_index=TONE_BIN):
    """Return the SNDR of a coherent record, window-free: the tone's bin against every bin but DC."""
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    signal = spectrum[bin_index]
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        raise ModelError("the record has no noise or distortion at all")
    return 10 * math.log10(signal / rest)


def harmonic_bin(order, bin_index=TONE_BIN, samples=RECORD):
    """Return the bin where a harmonic of the tone lands, folded into the first Nyquist zone."""
    folded = (order * bin_index) % samples
    return min(folded, samples - folded)


def spectrum_figures(codes, bin_index=TONE_BIN, harmonics=5):
    """Return (sfdr_db, thd_db) of a coherent record: the tone against the largest other bin, and the
    harmonics 2 to harmonics together against the tone."""
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    signal = spectrum[bin_index]
    others = np.delete(spectrum[1:], bin_index - 1)
    distortion = sum(spectrum[harmonic_bin(order, bin_index, len(codes))] for order in range(2, harmonics + 1))
    if others.max() <= 0 or distortion <= 0:
        raise ModelError("the record has no spur or no harmonic at all")
    return 10 * math.log10(signal / others.max()), 10 * math.log10(distortion / signal)


def median_draw_codes(blocks, mismatch, sndr):
    """Return (index, codes) of the tone through the draw whose SNDR is the median of a run.

    Its noise comes afresh from the noise seed, so its SNDR is close to that draw's in the run.
    """
    index = int(np.argsort(sndr)[len(sndr) // 2])
    draw = draw_converters(mismatch, blocks, index + 1)[-1]
    held = held_tone(blocks)
    rng = np.random.default_rng(NOISE_SEED)
    return index, convert(held + sampling_sigma(blocks) * rng.standard_normal(held.shape), draw, blocks, rng)


def ideal_sndr_db(dbfs=TONE_DBFS, bits=R_BITS + C_BITS):
    """Return the SNDR of an ideal quantiser: 6.02 N + 1.76 dB at full scale, less the backoff."""
    return 6.02 * bits + 1.76 + dbfs


@dataclass
class Result:
    dnl_max: np.ndarray
    inl_max: np.ndarray
    sndr: np.ndarray
    worst: dict = field(default_factory=dict)

    def figures(self):
        within = (self.dnl_max <= DNL_LIMIT) & (self.inl_max <= INL_LIMIT)
        return {
            "dnl_p95_lsb": float(np.percentile(self.dnl_max, 95)),
            "inl_p95_lsb": float(np.percentile(self.inl_max, 95)),
            "linearity_yield": float(within.mean()),
            "sndr_db": float(np.median(self.sndr)),
        }


def run(blocks, mismatch, draws=DRAWS, seed=MISMATCH_SEED, noise_seed=NOISE_SEED, progress=None):
    """Return the linearity and SNDR of count mismatch draws at the blocks' corner."""
    blocks.require_dynamic()
    converters = draw_converters(mismatch, blocks, draws, seed)
    held = held_tone(blocks)
    noise = np.random.default_rng(noise_seed)
    dnl_max, inl_max, sndr = [], [], []
    worst = None
    for index, draw in enumerate(converters):
        dnl, inl = linearity(draw, blocks)
        dnl_max.append(np.abs(dnl).max())
        inl_max.append(np.abs(inl).max())
        sampled = held + sampling_sigma(blocks) * noise.standard_normal(held.shape)
        sndr.append(sndr_db(convert(sampled, draw, blocks, noise)))
        if worst is None or np.abs(inl).max() > worst[1]:
            worst = (index, np.abs(inl).max())
        if progress and (index + 1) % 50 == 0:
            progress(f"{index + 1} of {draws} draws")
    return Result(np.array(dnl_max), np.array(inl_max), np.array(sndr), {"index": worst[0]})


def report(blocks, mismatch, result, out=sys.stdout):
    figures = result.figures()
    amplitude, frequency = tone()
    print(f"note: {NOISE_LABEL}", file=out)
    print(f"note: {DRAWS} mismatch draws from seed {MISMATCH_SEED}, noise from seed {NOISE_SEED}; "
          f"tone {frequency / 1e3:.3f} kHz in bin {TONE_BIN} of {RECORD} samples at {TONE_DBFS:g} dBFS, "
          f"coherent and window-free", file=out)
    print(f"note: unit sigma {100 * mismatch.resistor:.3f} % (rppd), {100 * mismatch.capacitor:.3f} % (cap_cmim)",
          file=out)
    print(f"comparator_noise_estimate_uv = {blocks.comparator_input_uv_rms:.1f}", file=out)
    print(f"decision_noise_uv = {1e6 * decision_sigma(blocks):.1f}", file=out)
    print(f"sampling_noise_uv = {1e6 * sampling_sigma(blocks):.1f}", file=out)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", file=out)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="error and noise model of the converter at one corner")
    parser.add_argument("blocks", help="block figures of the corner (JSON from urbsar.blocks)")
    parser.add_argument("--draws", type=int, default=DRAWS)
    args = parser.parse_args(argv)
    try:
        blocks = read_blocks(args.blocks)
        mismatch = Mismatch.from_netlists()
        result = run(blocks, mismatch, args.draws, progress=lambda text: print(text, file=sys.stderr, flush=True))
    except ModelError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    report(blocks, mismatch, result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
