"""Hybrid DAC power model"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# urbsar at tt
RESISTOR_BITS = 5
CAPACITOR_BITS = 5
REFERENCE = 1.0
RATE = 2e6

# IHP SG13G2 ngspice models, resistor corners, section res_typ: rsh_rppd.
# The rppd subcircuit of the resistor models widens w by 0.006 um and its model res_rppd
# adds xw = 0.006 um more, and each end adds rzspec / w with rzspec = 35e-6 Ohm m.
RPPD_SHEET = 260.0
RPPD_WIDENING = 0.012e-6
RPPD_END = 35e-6

# IHP SG13G2 ngspice models, capacitor corners, section cap_typ: cap_carea in F/um2.
# The capacitor models' cmim_core gives the fringe, CJSW = 40e-18 F/um of perimeter.
CMIM_AREA = 1.5e-15
CMIM_FRINGE = 40e-18


class ModelError(ValueError):
    """A DAC split or a circuit that the model cannot describe."""


def capacitor_weights(capacitor_bits):
    """Return the array's capacitors in unit capacitors, bit 0 first and the dummy unit last."""
    return np.array([2.0 ** bit for bit in range(capacitor_bits)] + [1.0])


def plate_steps(resistor_bits, capacitor_bits):
    """Return the bottom-plate voltages in units of Vref, shape (codes, 1 + M + L, L + 1).

    Step 0 is the sampled input at the middle of each code's bin. Steps 1 to M are the
    resistor-bit trials, in which every plate sits on the candidate tap. Steps M + 1 to M + L
    are the capacitor-bit trials between Vrefn = tap k and Vrefp = tap k + 1.
    """
    if resistor_bits < 0 or capacitor_bits < 1:
        raise ModelError(f"a split of {resistor_bits} resistor bits and {capacitor_bits} capacitor bits has no array")
    taps, levels = 2 ** resistor_bits, 2 ** capacitor_bits
    codes = np.arange(taps * levels)
    tap, level = codes // levels, codes % levels
    plates = np.empty((len(codes), 1 + resistor_bits + capacitor_bits, capacitor_bits + 1))

    # sample the input
    plates[:, 0, :] = ((codes + 0.5) / (taps * levels))[:, None]

    # follow the candidate taps
    for trial in range(1, resistor_bits + 1):
        weight = 2 ** (resistor_bits - trial)
        candidate = (tap // (2 * weight)) * 2 * weight + weight
        plates[:, trial, :] = (candidate / taps)[:, None]

    # switch between the selected pair
    low, high = tap / taps, (tap + 1) / taps
    for trial in range(1, capacitor_bits + 1):
        weight = 2 ** (capacitor_bits - trial)
        decided = (level // (2 * weight)) * 2 * weight + weight
        for bit in range(capacitor_bits):
            plates[:, resistor_bits + trial, bit] = np.where((decided >> bit) & 1, high, low)
        plates[:, resistor_bits + trial, capacitor_bits] = low
    return plates


def step_energies(resistor_bits, capacitor_bits, parasitic=0.0):
    """Return the energy drawn from the reference in each step of each code, in units of C Vref^2.

    Shape (codes, M + L), column j for the step into trial j + 1. The model assumes that:
    - the bottom plates sample the input, at the middle of the code's bin, from the input
      source while the top plate is held at Vcm, so sampling draws nothing from the reference;
    - the top plate then floats, with parasitic unit capacitors to a quiet node, and these are
      the only charge that the resistor-bit trials draw, because every plate moves together;
    - every tap is an ideal source for the array's charge. A resistive string draws exactly
      V_tap / Vref of the charge taken from a tap out of Vref after any transient, so
      V_tap * q is the energy that Vref delivers;
    - the last decision is never applied, and the dummy unit stays on Vrefn;
    - the buses, the mux and switch junctions and the gate charge draw nothing.

    In a step the plates move by dv_i and the top plate by dv_top = sum(C_i dv_i) / (sum(C_i) + Cp),
    so plate i takes q_i = C_i (dv_i - dv_top) from its node. The step's energy is the sum over
    reference nodes of V_node q_node. With Cp = 0 the capacitor-bit trials take q from Vrefp and
    return it to Vrefn, which costs (Vrefp - Vrefn) q = q Vref / 2^M in every tap segment alike.
    """
    weights = capacitor_weights(capacitor_bits)
    plates = plate_steps(resistor_bits, capacitor_bits)
    moves = np.diff(plates, axis=1)
    top = moves @ weights / (weights.sum() + parasitic)
    charge = weights * (moves - top[:, :, None])
    return np.sum(plates[:, 1:, :] * charge, axis=2)


def conversion_energy(resistor_bits, capacitor_bits, parasitic=0.0):
    """Return the reference energy of every code 0 to 2^(M + L) - 1, in units of C Vref^2."""
    return step_energies(resistor_bits, capacitor_bits, parasitic).sum(axis=1)


def resistor_phase_energy(resistor_bits, capacitor_bits, parasitic=0.0):
    """Return the energy of the M resistor-bit trials of every code, in units of C Vref^2."""
    return step_energies(resistor_bits, capacitor_bits, parasitic)[:, :resistor_bits].sum(axis=1)


def capacitor_phase_energy(resistor_bits, capacitor_bits, parasitic=0.0):
    """Return the energy of the L capacitor-bit trials of every code, in units of C Vref^2."""
    return step_energies(resistor_bits, capacitor_bits, parasitic)[:, resistor_bits:].sum(axis=1)


def average_energy(resistor_bits, capacitor_bits, parasitic=0.0):
    """Return Eavg, the mean over equally likely codes, in units of C Vref^2."""
    return float(np.mean(conversion_energy(resistor_bits, capacitor_bits, parasitic)))


def dac_power(reference, string, unit, rate, resistor_bits, capacitor_bits, parasitic=0.0):
    """Return (static, switching, total) in W: P = Vref^2 / Rtotal + Eavg C Vref^2 fs."""
    if string <= 0 or unit <= 0 or rate <= 0:
        raise ModelError("the string resistance, unit capacitance and rate must be positive")
    static = reference ** 2 / string
    switching = average_energy(resistor_bits, capacitor_bits, parasitic) * unit * reference ** 2 * rate
    return static, switching, static + switching


def si_value(word):
    """Return a SPICE number such as 2.8u or 50f in SI units."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", word.strip().lower())
    if not match:
        raise ModelError(f"'{word}' is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def subcircuit(text, name):
    """Return the body of one .subckt in a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b", text)
    if not match:
        raise ModelError(f"no subcircuit {name}")
    return match.group(0)


def instances(body, device):
    """Return (nodes, {parameter: value}) of every instance of a kit device in a subcircuit body."""
    found = []
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and device in [word.lower() for word in words]:
            at = [word.lower() for word in words].index(device)
            values = dict(word.lower().split("=", 1) for word in words[at + 1:] if "=" in word)
            found.append((words[1:at], {key: si_value(value) for key, value in values.items()}))
    return found


def rppd_resistance(width, length, sheet=RPPD_SHEET):
    """Return one rppd resistor's resistance in Ohm at 27 C from the kit's sheet and end resistance."""
    return sheet * length / (width + RPPD_WIDENING) + 2 * RPPD_END / width


def cmim_capacitance(width, length, area=CMIM_AREA, fringe=CMIM_FRINGE):
    """Return one cap_cmim capacitor in F from the kit's area and fringe capacitance (dimensions in m)."""
    width_um, length_um = width * 1e6, length * 1e6
    return area * width_um * length_um + fringe * 2 * (width_um + length_um)


def string_resistance(rdac_text, sheet=RPPD_SHEET):
    """Return the resistance in Ohm of the rppd string from vrefl to vrefh of the rdac netlist."""
    units = [parameters for nodes, parameters in instances(subcircuit(rdac_text, "rdac"), "rppd")
             if set(nodes[:2]) != {"vss"}]
    if len(units) != 2 ** RESISTOR_BITS:
        raise ModelError(f"the rdac holds {len(units)} rppd units in its string, not {2 ** RESISTOR_BITS}")
    return sum(rppd_resistance(unit["w"], unit["l"], sheet) for unit in units)


def array_capacitance(cdac_text):
    """Return the unit capacitance in F of the cdac netlist."""
    body = subcircuit(cdac_text, "cdac")
    caps = instances(body, "cap_cmim")
    sizes = {(cap["w"], cap["l"]) for nodes, cap in caps}
    if len(caps) != 2 ** CAPACITOR_BITS or len(sizes) != 1:
        raise ModelError(f"the cdac holds {len(caps)} cap_cmim units of {len(sizes)} sizes, not "
                         f"{2 ** CAPACITOR_BITS} of one size")
    return cmim_capacitance(*sizes.pop())


def top_wire_capacitance(core_text):
    """Return the estimated capacitance in F of the wire from the array's top plate to the next cells."""
    body = subcircuit(core_text, "urbsar_wires")
    wire = re.search(r"(?im)^c\w*\s+top\s+vss\s+(\S+)", body)
    if not wire:
        raise ModelError("the wires between the blocks have no top-plate capacitance")
    return si_value(wire.group(1))


def design_figures(root=ROOT, reference=REFERENCE, rate=RATE):
    """Return the model's figures for the 5+5 design at tt, read from its netlists.

    The top plate's parasitic is the estimated wire from the array to the next cells. The array's
    own extracted wiring, the comparator's input and the sampler's top-plate switch add to it,
    and are left out.
    """
    string = string_resistance((root / "circuits" / "rdac.spice").read_text())
    unit = array_capacitance((root / "circuits" / "cdac.spice").read_text())
    top_wire = top_wire_capacitance((root / "circuits" / "urbsar.spice").read_text())
    parasitic = top_wire / unit
    static, switching, total = dac_power(reference, string, unit, rate, RESISTOR_BITS, CAPACITOR_BITS, parasitic)
    return {
        "string_ohm": string,
        "unit_ff": unit * 1e15,
        "top_parasitic_ff": top_wire * 1e15,
        "energy_ideal_cvref2": average_energy(RESISTOR_BITS, CAPACITOR_BITS),
        "energy_cvref2": average_energy(RESISTOR_BITS, CAPACITOR_BITS, parasitic),
        "model_reference_static_uw": static * 1e6,
        "model_switching_uw": switching * 1e6,
        "model_reference_uw": total * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="reference power of urbsar's 5+5 DAC at tt from its netlists")
    parser.parse_args(argv)
    print(f"reading {ROOT / 'circuits'}/rdac.spice and cdac.spice", flush=True)
    try:
        figures = design_figures()
    except (ModelError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print(f"{RESISTOR_BITS}+{CAPACITOR_BITS} split at tt, Vref {REFERENCE} V, {RATE / 1e6:g} MS/s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
