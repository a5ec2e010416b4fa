"""Comparator offset before and after the start-up trim, one mismatch sample"""

import argparse
import re
import sys
from pathlib import Path

from .benchenv import SetupError, bench_environment
from .blocks import BlockError, spice_number, subckt
from .offset import print_figures, trip_offset
from .powerbench import BenchError, simulate_or_rerun
from .waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "offset.sp"
STEP = 32e-6
MIDDLE = 0.5


def top_plate_parasitics(netlist_text):
    """Return the wiring capacitance of the cdac's top plate (to the plates, to every other net) in F.

    In the offset deck every bottom plate sits on vrefn, so a capacitor from the top plate to a
    bottom plate or to vrefn moves with the search, and one to any other net is a load to ground.
    """
    ports, body = subckt(netlist_text, "cdac")
    top = ports[0]
    plates, ground = 0.0, 0.0
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise BlockError(f"cannot read the capacitor '{line}'")
        first, second = words[1], words[2]
        if top not in (first, second) or first == second:
            continue
        other = second if first == top else first
        value = spice_number(words[3])
        if re.fullmatch(r"bp\d+|vrefn", other):
            plates += value
        else:
            ground += value
    return plates, ground


def offset_deck(header, netlist, top_to_plates=0.0, top_to_ground=0.0):
    """Return the offset deck on the given models and cells, with the corner's vdd and the array's top-plate wiring."""
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    text = text.replace("@TOP_TO_PLATES@", f"{top_to_plates:.6e}").replace("@TOP_TO_GROUND@", f"{top_to_ground:.6e}")
    text = text.replace(".include ../circuits/urbsar.spice", f".include {ROOT}/circuits/urbsar.spice")
    text = re.sub(r"(?m)^\.include \.\./circuits/comparator\.spice$",
                  f".include {header}\n.include {netlist}\n.include {ROOT}/circuits/comparator.spice", text)
    # the header sets the corner's vdd
    text = re.sub(r"(?m)^\.param vdd = .*$", "", text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="input-referred comparator offset before and after the start-up trim")
    parser.parse_args(argv)
    try:
        bench = bench_environment()
    except SetupError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    folder, header, netlist, vdd = bench.folder, bench.header, bench.netlist, bench.vdd
    if not (ROOT / "build" / "offset_harness.vvp").is_file():
        print("error: build/offset_harness.vvp is missing; run make", file=sys.stderr)
        return 2
    try:
        top_to_plates, top_to_ground = top_plate_parasitics(Path(netlist).read_text(errors="replace"))
    except (OSError, BlockError) as problem:
        print(f"error: cannot read the cdac's top-plate wiring: {problem}", file=sys.stderr)
        return 2
    print(f"note: the cdac's top plate carries {top_to_plates * 1e15:.2f} fF to the plates and "
          f"{top_to_ground * 1e15:.2f} fF to other nets in its netlist", flush=True)
    try:
        table = simulate_or_rerun(folder, "offset", offset_deck(header, netlist, top_to_plates, top_to_ground))
        untrimmed = trip_offset(table, vdd, "phase_untrimmed", MIDDLE, STEP)
        trimmed = trip_offset(table, vdd, "phase_trimmed", MIDDLE, STEP)
    except (BenchError, WaveError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print_figures(untrimmed, trimmed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
