"""Bootstrapped sampler: on-resistance, tracking, stress and hold steps"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .benchenv import SetupError, bench_environment
from .blocks import (BlockError, Runner, array_units, fill, joined_lines, kit_cap_model, tagged_rows,
                     unit_capacitance)
from .waves import WaveError, column, crossings, read_table, value_at

ROOT = Path(__file__).resolve().parent.parent
ARRAY = ROOT / "build" / "extracted" / "cdac.merged.spice"
LSB_V = 1.0 / 1024
SEGMENTS = 6
SEGMENT_UNITS = (1, 2, 4, 8, 16, 1)
SOURCE_OHM = 200.0
TAP_OHM = 3e3
VCM = 0.5
TAP16 = 0.5
TAP_V = 1.0 / 32

# Clocking: calibration first (sample low, cal high), then windows of a hold and a track
EDGE = 100e-12
START = 60e-9
TRACK = 83e-9
HOLD = 40e-9
SLOPE = 2.5e6
SETTLE = 33e-9
READ_EARLY = 1e-9

# on-resistance: one level a window, the first just after calibration at the top of the range
RON_LEVELS = tuple(round(1.0 - 0.05 * index, 6) for index in range(21))
RON_CURRENT = 10e-6
RON_SINK_AFTER = 10e-9

# clocked deck: two static windows, then ramps up and down; each ramp window reads its last
# 50 ns, 0.125 V at 2.5 V/us, and the windows tile -0.05 to 1.075 V
STATIC_LEVELS = (1.0, 0.0)
STATIC_HOLD = 90e-9
PLATES_SETTLED = 30e-9
ATTENUATION_STEP = -0.1
ATTENUATION_AT = 40e-9
RAMP_SPAN = SLOPE * (TRACK - SETTLE)
RAMP_STARTS = tuple(round(-0.05 + RAMP_SPAN * index, 6) for index in range(9))
DELAY_LEVELS = tuple(round(0.05 * index, 6) for index in range(21))
GATE_FALL_MV = 10.0
# stress is read once the supply, which ramps from 0 with every node, has settled in calibration
STRESS_FROM = 30e-9

WAVE_NODES = ("vinsrc", "vin", "vcm", "top", "bp0", "bp1", "bp2", "bp3", "bp4", "bp5", "conv", "vrefn",
              "xsampler.topn", "xsampler.gate", "xsampler.ctop", "sample")


class SamplerError(RuntimeError):
    """A run whose record cannot give the figures."""


# Stimulus

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def logic_points(windows, start_high_until=None, edge=EDGE):
    """Return PWL points of a logic input high over each (start, stop) window, or from 0 until start_high_until."""
    points = [(0.0, "{vdd}" if start_high_until else "0")]
    if start_high_until:
        points += [(start_high_until, "{vdd}"), (start_high_until + edge, "0")]
    for begin, end in windows:
        points += [(begin, "0"), (begin + edge, "{vdd}"), (end, "{vdd}"), (end + edge, "0")]
    return points


def schedule(holds, start=START, track=TRACK):
    """Return the (start, stop) of each track window, each after its hold."""
    windows, time = [], start
    for hold in holds:
        time += hold
        windows.append((time, time + track))
        time += track
    return windows


def source_points(windows, shapes, lead=5e-9):
    """Return PWL points of a source that, in each window, passes its level at SETTLE with its slope.

    Each shape is (level, slope); the source steps to the window's first value lead before
    the track starts and holds its last value through the next hold.
    """
    level, slope = shapes[0]
    points = [(0.0, level - slope * SETTLE)]
    for (begin, end), (level, slope) in zip(windows, shapes):
        first = level - slope * SETTLE
        points += [(begin - lead, points[-1][1]), (begin - lead + EDGE, first), (begin, first),
                   (end, first + slope * (end - begin))]
    return points


# Decks

def save_names(nodes):
    return " ".join(f"v({node})" for node in nodes)


def ron_deck(header, netlist):
    """Return the on-resistance deck: one level a window, every segment on one node, a sink while tracking.

    Each level follows a hold that charges the bootstrap capacitor, because a DC sweep, or a
    run that starts tracking, finds the capacitor empty and measures an unboosted NMOS.
    """
    windows = schedule([0.0] + [HOLD] * (len(RON_LEVELS) - 1))
    sink = [(0.0, 0)]
    for begin, end in windows:
        sink += [(begin + RON_SINK_AFTER, 0), (begin + RON_SINK_AFTER + EDGE, RON_CURRENT), (end, RON_CURRENT),
                 (end + EDGE, 0)]
    stop = windows[-1][1] + 5e-9
    return f"""* urbsar sampler: boosted on-resistance
.include {header}
.include {netlist}

vsupply vddsrc 0 pwl(0 0 10n {{vdd}})
rsupply vddsrc vdd 1
vvcm vcmsrc 0 {VCM}
rvcm vcmsrc vcm 100

* input through 200 Ohm, one level a window
vin vinsrc 0 {pwl(source_points(windows, [(level, 0.0) for level in RON_LEVELS]))}
rin vinsrc vin {SOURCE_OHM:g}

* calibration charges the capacitor, then hold and track windows
vsample samplesrc 0 {pwl(logic_points(windows))}
rsample samplesrc sample 100
vcal calsrc 0 {pwl(logic_points([], start_high_until=START))}
rcal calsrc cal 100
xsampler vin vcm top bp bp bp bp bp bp sample cal conv vdd 0 sampler
cload conv 0 5f

* sink out of the plates while tracking
isink bp 0 {pwl(sink)}

.tran 0.1n {stop:.6e} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(bp) v(xsampler.gate) v(sample)
run
wrdata ron.dat v(vin) v(bp) v(xsampler.gate) v(sample)
.endc
.end
"""


def clocked_windows():
    """Return the static windows, the ramp windows, and the ramps' (level, slope).

    The first window starts as cal falls, as the first track after cal_done does. The second
    static window's hold is as long as the first's, for its reading on vrefn.
    """
    holds = [0.0, STATIC_HOLD, STATIC_HOLD] + [HOLD] * (2 * len(RAMP_STARTS) - 1)
    windows = schedule(holds)
    ups = [(level, SLOPE) for level in RAMP_STARTS]
    downs = [(round(1.0 - level, 6), -SLOPE) for level in RAMP_STARTS]
    return windows[:2], windows[2:], ups + downs


def reference_points(windows, edge=EDGE, into=10e-9):
    """Return the PWL points of vrefn: each static window's level, then tap 16 for the ramps.

    vrefn moves to a window's level into its track, while the cdac's switches are open and the
    top plate sits on vcm, so that the floating top plate never leaves the converter's range;
    the attenuation step follows the first static window's reading.
    """
    (_, first_end), (second, _), (third, _) = windows[:3]
    step_at = first_end + ATTENUATION_AT
    high, low = STATIC_LEVELS
    return [(0.0, high), (step_at, high), (step_at + edge, high + ATTENUATION_STEP),
            (second + into, high + ATTENUATION_STEP), (second + into + edge, low),
            (third + into, low), (third + into + edge, TAP16)]


def sampler_devices(netlist_text, top="sampler"):
    """Return [(path, drain, gate, source, body)] of every kit MOS in the sampler, nets as ngspice names them.

    The sampler's own subcircuits are flattened; a port net of the sampler keeps the bench's
    name for it, and an inner net is xsampler.NET or xsampler.XINST.NET.
    """
    text = joined_lines(netlist_text)
    bodies, ports = {}, {}
    current = None
    for line in text:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            ports[current] = [word.lower() for word in words[2:] if "=" not in word]
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)
    if top not in bodies:
        raise SamplerError(f"the netlist has no subcircuit {top}")
    bench = {"vin": "vin", "vcm": "vcm", "top": "top", "sample": "sample", "cal": "cal", "conv": "conv",
             "vdd": "vdd", "vss": "0"}
    bench.update({f"bp{index}": f"bp{index}" for index in range(SEGMENTS)})
    found = []

    def walk(name, path, nets):
        for words in bodies[name]:
            instance = words[0].lower()
            if not instance.startswith("x"):
                continue
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            model = nodes[-1]
            local = [nets.get(node, f"{path}.{node}") for node in nodes[:-1]]
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                if len(local) != 4:
                    raise SamplerError(f"the MOS '{' '.join(words)}' does not have four terminals")
                found.append((f"{path}.{instance}", *local))
            elif model in bodies:
                inner = dict(zip(ports[model], local))
                walk(model, f"{path}.{instance}", inner)

    walk(top, "xsampler", {port: bench.get(port, port) for port in ports[top]})
    if not found:
        raise SamplerError("the sampler holds no kit MOS")
    return found


def stress_control(devices, start=STRESS_FROM):
    """Return control lines that echo each device's largest |vgs|, |vgd|, |vds| and |vgb| from start on."""
    lines = [f"let running = time ge {start:.6e}"]

    def volts(net):
        return "0" if net == "0" else f"v({net})"

    for index, (_, drain, gate, source, body) in enumerate(devices):
        d, g, s, b = volts(drain), volts(gate), volts(source), volts(body)
        lines.append(f"let sgs = vecmax(abs({g} - {s}) * running)")
        lines.append(f"let sgd = vecmax(abs({g} - {d}) * running)")
        lines.append(f"let sds = vecmax(abs({d} - {s}) * running)")
        lines.append(f"let sgb = vecmax(abs({g} - {b}) * running)")
        lines.append(f"echo stress_row {index} $&sgs $&sgd $&sds $&sgb")
    return "\n".join(lines)


def device_nets(devices):
    nets = sorted({net for device in devices for net in device[1:] if net != "0"})
    return nets


def clocked_deck(header, netlist, array, devices):
    """Return the one hold, track and hold deck of a corner, with the array and the wires as in the converter."""
    static, ramps, slopes = clocked_windows()
    windows = static + ramps
    vin = source_points(windows, [(level, 0.0) for level in STATIC_LEVELS] + slopes)
    stop = ramps[-1][1] + HOLD
    nets = sorted(set(device_nets(devices)) | set(WAVE_NODES))
    vrefn = reference_points(windows)
    vrefp = [(time, round(level + TAP_V, 6)) for time, level in vrefn]
    return f"""* urbsar sampler: clocked hold, track and hold with the array
.include {header}
.include {netlist}
.include {array}
.include {ROOT / "circuits" / "urbsar.spice"}

vsupply vddsrc 0 pwl(0 0 10n {{vdd}})
rsupply vddsrc vdd 1
vvcm vcmsrc 0 {VCM}
rvcm vcmsrc vcm 100

* taps from the bench's own sources through 3 kOhm, about a middle tap of the string
vrefn refnsrc 0 {pwl(vrefn)}
rrefn refnsrc vrefn {TAP_OHM:g}
vrefp refpsrc 0 {pwl(vrefp)}
rrefp refpsrc vrefp {TAP_OHM:g}

* input through 200 Ohm: two static levels, then ramps at 2.5 V/us
vin vinsrc 0 {pwl(vin)}
rin vinsrc vin {SOURCE_OHM:g}

* calibration charges the capacitor, then hold and track windows
vsample samplesrc 0 {pwl(logic_points(windows))}
rsample samplesrc sample 100
vcal calsrc 0 {pwl(logic_points([], start_high_until=START))}
rcal calsrc cal 100

* every bit low, so conv puts every plate on vrefn
vlow low 0 0
xsampler vin vcm top bp0 bp1 bp2 bp3 bp4 bp5 sample cal conv vdd 0 sampler
xcdac top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp low low low low low conv vdd 0 cdac
xwires top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp 0 urbsar_wires
* comparator input gate, about 20 fF
xcmp top 0 cap_cmim w=3.65u l=3.65u

.tran 0.1n {stop:.6e} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {save_names(nets)}
run
{stress_control(devices)}
wrdata clocked.dat {save_names(WAVE_NODES)}
.endc
.end
"""


# Figures

def window_ends(table, vdd):
    """Return the instants at which sample falls, one a track window."""
    time, sample = column(table, "time"), column(table, "sample")
    ends = crossings(time, sample, vdd / 2, rising=False)
    if ends.size == 0:
        raise SamplerError("sample never falls in the record")
    return ends


def on_resistance(table, vdd, levels=RON_LEVELS, current=RON_CURRENT):
    """Return (levels, on-resistance, gate drive) read just before each track window ends.

    The gate drive is the gate line less vin, the boost that the switches see.
    """
    time, vin, plates, gate = (column(table, name) for name in ("time", "vin", "bp", "xsampler.gate"))
    ends = window_ends(table, vdd)
    if ends.size != len(levels):
        raise SamplerError(f"{ends.size} track windows where {len(levels)} levels were driven")
    instants = ends - READ_EARLY
    inputs = value_at(time, vin, instants)
    if np.any(np.abs(inputs - np.asarray(levels)) > 0.02):
        raise SamplerError(f"vin does not sit on the driven levels at the ends of the windows: {inputs}")
    resistance = (inputs - value_at(time, plates, instants)) / current
    if np.any(resistance <= 0):
        raise SamplerError("a window shows no positive on-resistance")
    return inputs, resistance, value_at(time, gate, instants) - inputs


def weighted_plates(table, weights):
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (SEGMENTS,) or np.any(weights <= 0):
        raise SamplerError(f"the segment weights must be {SEGMENTS} positive numbers")
    plates = np.array([column(table, f"bp{index}") for index in range(SEGMENTS)])
    return weights @ plates / weights.sum()


def hold_instants(table, vdd, end):
    """Return (top open, gate starts to fall, bottom open, conv rises) after the track window that ends at end.

    The top switch opens when topn crosses vdd/2, the bottom switches when the gate line
    crosses vin + vdd/2, and the gate line starts to fall when it is GATE_FALL_MV under its
    tracking level.
    """
    time = column(table, "time")
    gate, vin = column(table, "xsampler.gate"), column(table, "vin")

    def first(instants, what):
        after = instants[instants > end - 0.5e-9]
        if after.size == 0 or after[0] > end + HOLD / 2:
            raise SamplerError(f"{what} does not happen within {HOLD / 2 * 1e9:.0f} ns of the window ending at {end * 1e9:.2f} ns")
        return float(after[0])

    top_open = first(crossings(time, column(table, "xsampler.topn"), vdd / 2, rising=False), "the top switch's opening")
    tracking = float(value_at(time, gate, end - READ_EARLY))
    falling = first(crossings(time, gate, tracking - GATE_FALL_MV * 1e-3, rising=False), "the gate line's fall")
    bottom_open = first(crossings(time, gate - vin, vdd / 2, rising=False), "the bottom switches' opening")
    conv = first(crossings(time, column(table, "conv"), vdd / 2, rising=True), "conv's rise")
    if not top_open < bottom_open < conv:
        raise SamplerError(f"the hold after {end * 1e9:.2f} ns opens in the wrong order")
    return top_open, falling, bottom_open, conv


def plate_drops(table, vdd, weights):
    """Return each window's drop of the plates below vin at conv's rise, vin taken as the top switch opens."""
    time, vin = column(table, "time"), column(table, "vin")
    plates = weighted_plates(table, weights)
    drops = []
    for end in window_ends(table, vdd):
        top_open, _, _, conv = hold_instants(table, vdd, end)
        drops.append(float(value_at(time, vin, top_open) - value_at(time, plates, conv)))
    return np.array(drops)


def worst(values):
    """Return the value of the largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SamplerError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def attenuation(table, vdd, weights):
    """Return the top plate's move over the plates' move for the vrefn step after the first static window."""
    time, top = column(table, "time"), column(table, "top")
    plates = weighted_plates(table, weights)
    end = window_ends(table, vdd)[0]
    before, after = end + ATTENUATION_AT - 1e-9, end + ATTENUATION_AT + PLATES_SETTLED
    moved = value_at(time, plates, after) - value_at(time, plates, before)
    if abs(moved - ATTENUATION_STEP) > abs(ATTENUATION_STEP) / 10:
        raise SamplerError(f"the plates moved {moved * 1e3:.2f} mV where vrefn stepped {ATTENUATION_STEP * 1e3:g} mV")
    gain = (value_at(time, top, after) - value_at(time, top, before)) / moved
    if not 0.5 < gain < 1.0:
        raise SamplerError(f"the array's attenuation reads {gain:.4f}")
    return float(gain)


def top_errors(table, vdd, weights, gain, count=len(STATIC_LEVELS)):
    """Return the input-referred top-plate error of the first count windows, in LSB.

    The static windows' vrefn equals their input (0 and 1.0 V), so the plates hardly move
    when conv puts them on vrefn. The top plate is read twice: when the gate line starts to
    fall, once the top-plate switch has opened and left its own charge but before the booster
    has moved, and after the plates have sat on vrefn for PLATES_SETTLED past conv's rise.
    The difference, less the attenuation times the plates' own small move between the two
    instants, is the charge that everything after the top switch put on the floating top plate
    (the booster's edges and the gate line, and the array's conv edge), referred to the input
    through the attenuation, which the same record measures with a step of vrefn. A top plate
    left high reads as an input below the true one. 1 fF planted between the gate line and
    the top plate reads 1.70 and 3.05 LSB at vin = 0 and 1.0 V at ff_hot.
    """
    time, top = column(table, "time"), column(table, "top")
    plates = weighted_plates(table, weights)
    errors = []
    for end in window_ends(table, vdd)[:count]:
        _, falling, _, conv = hold_instants(table, vdd, end)
        read = conv + PLATES_SETTLED
        step = value_at(time, top, read) - value_at(time, top, falling)
        moved = value_at(time, plates, read) - value_at(time, plates, falling)
        errors.append(-(step - gain * moved) / gain / LSB_V)
    if len(errors) != count:
        raise SamplerError(f"{len(errors)} static windows where {count} were driven")
    return np.array(errors)


def tracking_lags(table, vdd, weights, levels=DELAY_LEVELS, skip=2):
    """Return (delay, offset) at the levels from the ramp windows that follow the first skip windows.

    In each window the sampled voltage (plates less top, charge-weighted, plus vcm) is compared
    with the source over the window's last part, after SETTLE. The up and down ramps each give
    an error against the level; their mean over the slope is the delay and their mean the offset.
    """
    time, source = column(table, "time"), column(table, "vinsrc")
    sampled = weighted_plates(table, weights) - column(table, "top") + column(table, "vcm")
    error = source - sampled
    starts = crossings(time, column(table, "sample"), vdd / 2, rising=True)[skip:]
    ends = window_ends(table, vdd)[skip:]
    if starts.size == 0 or starts.size != ends.size:
        raise SamplerError("the ramp windows are missing or cut short")
    parts = {1: ([], []), -1: ([], [])}
    for begin, end in zip(starts, ends):
        inside = (time > begin + SETTLE) & (time < end - READ_EARLY)
        if np.count_nonzero(inside) < 10:
            raise SamplerError(f"the window from {begin * 1e9:.1f} ns holds too few points")
        slope = np.polyfit(time[inside], source[inside], 1)[0]
        if abs(abs(slope) / SLOPE - 1) > 0.05:
            raise SamplerError(f"the window from {begin * 1e9:.1f} ns ramps at {slope:.3e} V/s")
        parts[int(np.sign(slope))][0].append(source[inside])
        parts[int(np.sign(slope))][1].append(error[inside])
    results = []
    for sign in (1, -1):
        if not parts[sign][0]:
            raise SamplerError("the record ramps in one direction only")
        along, wrong = np.concatenate(parts[sign][0]), np.concatenate(parts[sign][1])
        if along.min() > min(levels) or along.max() < max(levels):
            raise SamplerError(f"the ramps cover {along.min():.3f} to {along.max():.3f} V, not the levels")
        order = np.argsort(along)
        # the windows tile the range; a gap wider than a window's share would leave levels unread
        if np.max(np.diff(along[order])) > RAMP_SPAN / 4:
            raise SamplerError("the ramp windows leave a gap in the input range")
        results.append(np.interp(levels, along[order], wrong[order]))
    rise, fall = results
    return (rise / SLOPE + fall / -SLOPE) / 2, (rise + fall) / 2


def stress_figures(rows, count):
    """Return (largest of |vgs|, |vgd|, |vds|, its device index, largest |vgb|) over every device."""
    if len(rows) != count:
        raise SamplerError(f"the run printed stress for {len(rows)} devices where the sampler has {count}")
    table = np.array(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 5 or sorted(table[:, 0].astype(int)) != list(range(count)):
        raise SamplerError("the stress rows are garbled")
    channel = table[:, 1:4].max(axis=1)
    worst_row = int(np.argmax(channel))
    return float(channel[worst_row]), int(table[worst_row, 0]), float(table[:, 4].max())


def stress_rows(log):
    """Return the stress deck's rows: device index, largest |vgs|, |vgd|, |vds| and gate to body."""
    try:
        return tagged_rows(log, "stress_row", 5)
    except BlockError as problem:
        raise SamplerError(str(problem)) from None


def gate_drive(table, vdd):
    """Return the gate line less vin just before each track window ends."""
    time = column(table, "time")
    instants = window_ends(table, vdd) - READ_EARLY
    return value_at(time, column(table, "xsampler.gate") - column(table, "vin"), instants)


def segment_weights(array_text, header, temp):
    units = array_units(array_text)
    if sorted(units) != list(range(SEGMENTS)):
        raise SamplerError(f"the array's plates are {sorted(units)}, not bp0 to bp{SEGMENTS - 1}")
    model = kit_cap_model(header)
    return np.array([sum(unit_capacitance(model, w, l, temp) for w, l in units[index]) for index in range(SEGMENTS)])


# The model's block run

MODEL_LEVELS = tuple(round(0.05 * index, 6) for index in range(21))


def model_stimulus():
    """Return the model deck's windows and its vin, sample and cal points.

    The ramps are those of the clocked deck, up and then down, the first window as cal falls,
    so that the calibration has charged the bootstrap capacitor.
    """
    ups = [(level, SLOPE) for level in RAMP_STARTS]
    downs = [(round(1.0 - level, 6), -SLOPE) for level in RAMP_STARTS]
    shapes = ups + downs
    windows = schedule([0.0] + [HOLD] * (len(shapes) - 1))
    return windows, source_points(windows, shapes), logic_points(windows), logic_points([], start_high_until=START)


def ramp_unit_capacitance(table, low=0.1, high=1.0):
    """Return the unit capacitance from its current on the ramp, C = -i / (dv/dt)."""
    time, drive, current = column(table, "time"), column(table, "unitsrc"), column(table, "i(vunit)")
    inside = (drive > low) & (drive < high)
    if np.count_nonzero(inside) < 5:
        raise SamplerError("the unit capacitor's ramp has too few points")
    slope = np.polyfit(time[inside], drive[inside], 1)[0]
    return float(-np.mean(current[inside]) / slope)


def header_vdd(header_text):
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header_text)
    if not match:
        raise SamplerError("the header sets no vdd")
    return float(match.group(1))


def model_sampler_figures(runner, header, netlist, temp, step="0.5n"):
    """Return the sampler's figures for the model from one clocked run, boosted in every window.

    The model reads the tracking delay and the slope-borne offset over the input range and the
    sampled capacitance; the plates' drop at conv and the boost show the switch's state. The
    sampler's on-resistance is the ron bench's and the sampler configuration's.
    """
    header_text = Path(header).read_text(errors="replace")
    netlist_text = Path(netlist).read_text(errors="replace")
    vdd = header_vdd(header_text)
    units = array_units(netlist_text)
    first = next(iter(units.values()))[0]
    model = kit_cap_model(header_text)
    windows, vin, sample, cal = model_stimulus()
    stop = windows[-1][1] + HOLD
    runner.run("sampler", fill("sampler.sp", header=header, netlist=netlist, root=ROOT, unit_w=f"{first[0]:.6g}",
                               unit_l=f"{first[1]:.6g}", vin=pwl(vin), sample=pwl(sample), cal=pwl(cal),
                               stop=f"{stop:.6e}", step=step), ["sampler_clocked.dat"])
    table = read_table(runner.folder / "sampler_clocked.dat")
    if len(units) != SEGMENTS:
        raise SamplerError(f"the array has {len(units)} segments where the sampler has {SEGMENTS}")

    # unit capacitance: simulated, against the kit's parameters
    simulated = ramp_unit_capacitance(table)
    expected = unit_capacitance(model, *first, temp)
    if abs(simulated / expected - 1) > 0.01:
        raise SamplerError(f"the simulated unit is {simulated:.4e} F where the kit's parameters give {expected:.4e} F")
    segment_c = [sum(unit_capacitance(model, w, l, temp) for w, l in sizes) for sizes in units.values()]

    delays, offsets = tracking_lags(table, vdd, segment_c, MODEL_LEVELS, skip=0)
    drops = plate_drops(table, vdd, segment_c)
    drive = gate_drive(table, vdd)
    return {
        "sampler_segment_units": [len(sizes) for sizes in units.values()],
        "sampler_source_ohm": SOURCE_OHM,
        "c_unit_f": expected,
        "c_unit_simulated_f": simulated,
        "segment_c_f": segment_c,
        "c_sample_f": sum(segment_c),
        "track_delay_vin_v": [float(value) for value in MODEL_LEVELS],
        "track_delay_s": [float(value) for value in delays],
        "track_delay_span_s": float(np.ptp(delays)),
        "track_offset_v": [float(value) for value in offsets],
        "track_slope_v_per_s": SLOPE,
        "sampler_plate_drop_v": [float(value) for value in drops],
        "sampler_plate_drop_worst_v": worst(drops),
        "sampler_boost_v": [float(value) for value in drive],
        "sampler_boost_min_v": float(drive.min()),
    }


# Runs

def ron_run(runner, bench):
    runner.run("ron", ron_deck(bench.header, bench.netlist), outputs=["ron.dat"])
    inputs, resistance, drive = on_resistance(read_table(runner.folder / "ron.dat"), bench.vdd)
    for level, ohm, boost in zip(inputs, resistance, drive):
        print(f"vin {level:.3f} V: {ohm:.2f} Ohm, gate {boost:.3f} V above vin")
    print(f"max_ohm = {resistance.max():.3f}")
    print(f"min_ohm = {resistance.min():.3f}")
    print(f"boost_min_v = {drive.min():.4f}")
    print(f"cpu_s = {runner.cpu['ron']:.1f}")


def clocked_run(runner, bench, array=ARRAY):
    if not Path(array).is_file():
        raise SamplerError(f"{array} is missing; run make extracted")
    array_text = Path(array).read_text(errors="replace")
    weights = segment_weights(array_text, Path(bench.header).read_text(errors="replace"), bench.temp)
    devices = sampler_devices(Path(bench.netlist).read_text(errors="replace"))
    log = runner.run("clocked", clocked_deck(bench.header, bench.netlist, array, devices), outputs=["clocked.dat"])
    table = read_table(runner.folder / "clocked.dat")

    delays, offsets = tracking_lags(table, bench.vdd, weights)
    drops = plate_drops(table, bench.vdd, weights)
    gain = attenuation(table, bench.vdd, weights)
    errors = top_errors(table, bench.vdd, weights, gain)
    channel, where, gate_body = stress_figures(stress_rows(log), len(devices))
    ends = window_ends(table, bench.vdd)
    gaps = [hold_instants(table, bench.vdd, end) for end in ends]
    drive = gate_drive(table, bench.vdd)
    gate = column(table, "xsampler.gate")

    for level, delay, offset in zip(DELAY_LEVELS, delays, offsets):
        print(f"vin {level:.2f} V: delay {delay * 1e12:.2f} ps, offset {offset * 1e6:.1f} uV")
    for level, error in zip(STATIC_LEVELS, errors):
        print(f"vin {level:.1f} V: top-plate error {error:+.4f} LSB")
    print(f"delay_span_ps = {np.ptp(delays) * 1e12:.3f}")
    print(f"delay_mean_ps = {np.mean(delays) * 1e12:.3f}")
    print(f"offset_span_uv = {np.ptp(offsets) * 1e6:.3f}")
    print(f"stress_max_v = {channel:.4f}")
    print(f"most stressed: {devices[where][0]}")
    print(f"stress_gate_body_max_v = {gate_body:.4f}")
    print(f"plate_drop_mv = {worst(drops) * 1e3:.3f}")
    print(f"plate_drop_static_high_mv = {drops[0] * 1e3:.3f}")
    print(f"plate_drop_static_low_mv = {drops[1] * 1e3:.3f}")
    print(f"attenuation = {gain:.6f}")
    print(f"top_error_low_lsb = {errors[1]:.5f}")
    print(f"top_error_high_lsb = {errors[0]:.5f}")
    print(f"top_error_max_lsb = {np.abs(errors).max():.5f}")
    print(f"open_gap_min_ns = {min(bottom - top for top, _, bottom, _ in gaps) * 1e9:.4f}")
    print(f"conv_after_bottom_min_ns = {min(conv - bottom for _, _, bottom, conv in gaps) * 1e9:.4f}")
    print(f"boost_min_v = {drive.min():.4f}")
    print(f"gate_max_v = {gate.max():.4f}")
    print(f"cpu_s = {runner.cpu['clocked']:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the bootstrapped sampler's on-resistance, or its clocked figures with the array")
    parser.add_argument("run", choices=["ron", "clocked"])
    args = parser.parse_args(argv)
    try:
        bench = bench_environment()
    except SetupError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    runner = Runner(bench.folder)
    try:
        (ron_run if args.run == "ron" else clocked_run)(runner, bench)
    except (BlockError, WaveError, SamplerError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
