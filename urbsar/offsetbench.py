"""Comparator offset before and after the start-up trim, one mismatch sample"""

import argparse
import re
import sys
from pathlib import Path

from .benchenv import SetupError, bench_environment
from .offset import print_figures, trip_offset
from .powerbench import BenchError, simulate_or_rerun
from .waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "offset.sp"
STEP = 32e-6
MIDDLE = 0.5


def offset_deck(header, netlist):
    """Return the offset deck on the given models and cells, with the corner's vdd."""
    text = DECK.read_text().replace("$ROOT", str(ROOT))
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
        table = simulate_or_rerun(folder, "offset", offset_deck(header, netlist))
        untrimmed = trip_offset(table, vdd, "phase_untrimmed", MIDDLE, STEP)
        trimmed = trip_offset(table, vdd, "phase_trimmed", MIDDLE, STEP)
    except (BenchError, WaveError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print_figures(untrimmed, trimmed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
