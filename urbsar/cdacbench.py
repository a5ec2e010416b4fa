"""Bit weights, tap steps and reference load of the drawn array"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .benchenv import SetupError, bench_environment
from .blocks import BlockError, Runner, spice_number, subckt
from .waves import WaveError, column, read_table, value_at

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "cdac.spice"

# The LSB trials resolve one tap of the string, 1/32 of the 1 V reference, in 32 LSB
TAP_V = 1.0 / 32
LSB_V = 1.0 / 1024
UNITS = 32
BITS = 6
TBIT = 100e-9
SETTLE = 2e-9
TAPS = {"tap0": 0.0, "tap31": 31 * TAP_V}
MIDDLE = 16 * TAP_V
TAP_OHM = 3e3
CHARGE_STEP = 10e-3
CHARGE_AT = 200e-9
CHARGE_FOR = 60e-9
# one 4 um unit of the kit's cap_cmim (1.5 fF/um2 and 40 aF/um), which only scales the small
# difference of bp0's and bp5's wiring
UNIT_F = 24.64e-15

# Instants of the weight deck: bit j on vrefp from (j + 2) TBIT to (j + 2.5) TBIT; bp5, which
# follows vrefn alone, moves when vrefn steps onto vrefp at 8 TBIT with the other bits on vrefp;
# then the taps from 10 TBIT, each step after a return to tap 16
BIT5_AT = 8 * TBIT
TAP_AT = {"tap0": 10 * TBIT, "tap31": 12 * TBIT}
STOP = 13 * TBIT


class CdacError(RuntimeError):
    """A run whose record cannot give the figures."""


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def logic_points(windows, edge=100e-12):
    """Return PWL points of a logic input that is high over each (start, stop) window."""
    points = [(0.0, "0")]
    for start, stop in windows:
        points += [(start, "0"), (start + edge, "{vdd}"), (stop, "{vdd}"), (stop + edge, "0")]
    return points


def reference_points(edge=100e-12):
    """Return the PWL points of vrefn and vrefp in the weight deck.

    vrefn steps onto vrefp's level for bp5, and both move one tap apart in the tap steps.
    """
    low = [(0.0, MIDDLE), (BIT5_AT, MIDDLE), (BIT5_AT + edge, MIDDLE + TAP_V),
           (BIT5_AT + TBIT / 2, MIDDLE + TAP_V), (BIT5_AT + TBIT / 2 + edge, MIDDLE)]
    high = [(0.0, MIDDLE + TAP_V)]
    for name, start in TAP_AT.items():
        for points, offset in ((low, 0.0), (high, TAP_V)):
            points += [(start, MIDDLE + offset), (start + edge, TAPS[name] + offset),
                       (start + TBIT, TAPS[name] + offset), (start + TBIT + edge, MIDDLE + offset)]
    return low, high


def weight_deck(header, cells):
    """Return the deck of bit weights and tap steps on one netlist of the array."""
    inputs = []
    for bit in range(5):
        windows = [((bit + 2) * TBIT, (bit + 2.5) * TBIT), (7 * TBIT, 8.5 * TBIT)]
        inputs.append(f"vb{bit} bsrc{bit} 0 {pwl(logic_points(windows))}\nrb{bit} bsrc{bit} b{bit} 100")
    vrefn, vrefp = reference_points()
    return f"""* urbsar cdac: bit weights and tap steps
.include {header}
.include {cells}

* supply, conv high from the start
vsupply vddsrc 0 pwl(0 0 20n {{vdd}})
rsupply vddsrc vdd 1
vconv convsrc 0 pwl(0 0 20n {{vdd}})
rconv convsrc conv 100

* reference taps through the string's tap resistance
vrefn refnsrc 0 {pwl(vrefn)}
rrefn refnsrc vrefn {TAP_OHM:g}
vrefp refpsrc 0 {pwl(vrefp)}
rrefp refpsrc vrefp {TAP_OHM:g}

* bit inputs
{chr(10).join(inputs)}

xcdac top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp b0 b1 b2 b3 b4 conv vdd 0 cdac

* comparator input gate, about 20 fF
xcmp top 0 cap_cmim w=3.65u l=3.65u

.tran 1n {STOP:.6e} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save top vrefn vrefp
run
wrdata weights.dat v(top) v(vrefn) v(vrefp)
.endc
.end
"""


def charge_deck(header, cells):
    """Return the deck of the charge that vrefn gives with every bottom plate on it.

    Both taps move together, as in an MSB trial, so that what couples the plates to vrefp
    takes no charge from vrefn.
    """
    step = [(0.0, MIDDLE), (CHARGE_AT, MIDDLE), (CHARGE_AT + 100e-12, MIDDLE + CHARGE_STEP)]
    above = [(time, value + TAP_V) for time, value in step]
    return f"""* urbsar cdac: capacitance on vrefn
.include {header}
.include {cells}

vsupply vddsrc 0 pwl(0 0 20n {{vdd}})
rsupply vddsrc vdd 1
vconv convsrc 0 pwl(0 0 20n {{vdd}})
rconv convsrc conv 100

* every bit low, so every bottom plate sits on vrefn
vrefn refnsrc 0 {pwl(step)}
rrefn refnsrc vrefn {TAP_OHM:g}
vrefp refpsrc 0 {pwl(above)}
rrefp refpsrc vrefp {TAP_OHM:g}
vb bsrc 0 0
rb bsrc b 100
xcdac top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp b b b b b conv vdd 0 cdac
xcmp top 0 cap_cmim w=3.65u l=3.65u

.tran 0.05n {CHARGE_AT + CHARGE_FOR:.6e} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vrefn vrefn#branch
run
wrdata charge.dat v(vrefn) i(vrefn)
.endc
.end
"""


# Figures

def bit_weights(table):
    """Return the six plates' weights: the top plate's step over the plate's step from vrefn to vrefp."""
    time, top = column(table, "time"), column(table, "top")
    gap = column(table, "vrefp") - column(table, "vrefn")
    if time[-1] < BIT5_AT + TBIT / 2:
        raise CdacError(f"the weight record stops at {time[-1] * 1e9:.1f} ns, before the last plate moved")
    weights = []
    for bit in range(5):
        before, after = (bit + 2) * TBIT - SETTLE, (bit + 2.5) * TBIT - SETTLE
        weights.append((value_at(time, top, after) - value_at(time, top, before)) / value_at(time, gap, after))
    before, after = BIT5_AT - SETTLE, BIT5_AT + TBIT / 2 - SETTLE
    moved = value_at(time, column(table, "vrefn"), after) - value_at(time, column(table, "vrefn"), before)
    weights.append((value_at(time, top, after) - value_at(time, top, before)) / moved)
    weights = np.array(weights)
    if not np.all(np.isfinite(weights)) or np.any(weights <= 0) or weights.sum() >= 1:
        raise CdacError(f"the plates' weights are out of range: {weights}")
    return weights


def weight_errors(weights):
    """Return each plate's error against binary in LSB, the array's gain removed.

    The six plates span one tap, 32 LSB, so the gain is their sum over 32; bp5 is worth 1 LSB.
    """
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (BITS,):
        raise CdacError(f"{weights.size} weights where {BITS} plates were expected")
    binary = np.array([2.0 ** bit for bit in range(5)] + [1.0])
    return UNITS * weights / weights.sum() - binary


def worst(errors):
    """Return the error of the largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise CdacError("no errors to pick from")
    return float(errors[np.argmax(np.abs(errors))])


def tap_errors(table, attenuation):
    """Return {tap: the top plate's step against the array's attenuation, in LSB at the input}."""
    time, top, vrefn = column(table, "time"), column(table, "top"), column(table, "vrefn")
    if time[-1] < max(TAP_AT.values()) + TBIT - SETTLE:
        raise CdacError(f"the weight record stops at {time[-1] * 1e9:.1f} ns, before the last tap step")
    errors = {}
    for name, start in TAP_AT.items():
        before, after = start - SETTLE, start + TBIT - SETTLE
        moved = value_at(time, vrefn, after) - value_at(time, vrefn, before)
        step = value_at(time, top, after) - value_at(time, top, before)
        errors[name] = (step - attenuation * moved) / (attenuation * LSB_V)
    return errors


def vrefn_capacitance(table):
    """Return the capacitance that vrefn charges over its step, the current before the step taken off."""
    time, current, volts = column(table, "time"), column(table, "i(vrefn)"), column(table, "vrefn")
    if time[0] > CHARGE_AT / 2 or time[-1] < CHARGE_AT + CHARGE_FOR * 0.99:
        raise CdacError("the charge record does not span its step")
    quiet = (time > CHARGE_AT / 2) & (time < CHARGE_AT - SETTLE)
    window = time >= CHARGE_AT - SETTLE
    if quiet.sum() < 2 or window.sum() < 2:
        raise CdacError("the charge record holds too few points around its step")
    resting = np.trapezoid(current[quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0])
    charge = np.trapezoid(current[window] - resting, time[window])
    moved = volts[-1] - value_at(time, volts, CHARGE_AT - SETTLE)
    if abs(moved) < CHARGE_STEP / 2:
        raise CdacError(f"vrefn moved by {moved * 1e3:.3f} mV where {CHARGE_STEP * 1e3:g} mV was driven")
    # the source's current flows into the deck, so the array takes its negative
    return -charge / moved


def top_couplings(netlist_text):
    """Return {net: capacitance in F} of the wiring between the cdac's top plate and each other net."""
    ports, body = subckt(netlist_text, "cdac")
    top, found = ports[0], {}
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise CdacError(f"cannot read the capacitor '{line}'")
        if top not in words[1:3] or words[1] == words[2]:
            continue
        other = words[2] if words[1] == top else words[1]
        found[other] = found.get(other, 0.0) + spice_number(words[3])
    return found


def top_parasitic(couplings):
    """Return the capacitance of the top plate to every net but the bottom plates, in F."""
    return sum(value for net, value in couplings.items() if not re.fullmatch(r"bp\d+", net))


def plate_weights(measured, couplings):
    """Return the six plates' weights with bp5's taken from bp0's, and bp5's measured excess over it.

    bp5 moves only with vrefn, so its own step also holds every coupling of the top plate to
    what follows vrefn. Its weight is taken as bp0's, a unit of the same size, scaled by the two
    units' wiring to the top plate, which keeps such coupling out of the attenuation.
    """
    measured = np.asarray(measured, dtype=float)
    if measured.shape != (BITS,):
        raise CdacError(f"{measured.size} weights where {BITS} plates were expected")
    weights = measured.copy()
    weights[5] = measured[0] * (UNIT_F + couplings.get("bp5", 0.0)) / (UNIT_F + couplings.get("bp0", 0.0))
    return weights, measured[5] - weights[5]


# Runs

def weights_run(runner, header, netlist):
    couplings = top_couplings(Path(netlist).read_text(errors="replace"))
    runner.run("weights", weight_deck(header, netlist), outputs=["weights.dat"])
    table = read_table(runner.folder / "weights.dat")
    weights, excess = plate_weights(bit_weights(table), couplings)
    errors = weight_errors(weights)
    steps = tap_errors(table, weights.sum())
    for bit, (weight, error) in enumerate(zip(weights, errors)):
        print(f"bp{bit}: weight {weight:.6f}, {error:+.4f} LSB against binary")
    print(f"max_error_lsb = {abs(worst(errors[:5])):.5f}")
    for bit, error in enumerate(errors[:5]):
        print(f"bit{bit}_error_lsb = {error:.5f}")
    print(f"attenuation = {weights.sum():.6f}")
    print(f"bp5_excess_lsb = {UNITS * excess / weights.sum():.5f}")
    for name, error in steps.items():
        print(f"{name}_step_error_lsb = {error:.5f}")
    print(f"top_parasitic_ff = {top_parasitic(couplings) * 1e15:.3f}")


def vrefn_run(runner, header, netlist):
    figures = {}
    for name, cells in (("extracted", netlist), ("schematic", str(SCHEMATIC))):
        folder = runner.folder / name
        folder.mkdir(exist_ok=True)
        Runner(folder).run("charge", charge_deck(header, cells), outputs=["charge.dat"])
        figures[name] = vrefn_capacitance(read_table(folder / "charge.dat"))
    print(f"vrefn_extracted_ff = {figures['extracted'] * 1e15:.3f}")
    print(f"vrefn_schematic_ff = {figures['schematic'] * 1e15:.3f}")
    print(f"vrefn_added_ff = {(figures['extracted'] - figures['schematic']) * 1e15:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit weights and tap steps, or the load on vrefn, of the drawn array")
    parser.add_argument("run", choices=["weights", "vrefn"])
    args = parser.parse_args(argv)
    try:
        bench = bench_environment()
    except SetupError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    runner = Runner(bench.folder)
    try:
        (weights_run if args.run == "weights" else vrefn_run)(runner, bench.header, bench.netlist)
    except (BlockError, WaveError, CdacError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
