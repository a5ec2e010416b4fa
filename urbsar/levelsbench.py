"""Eight static inputs after calibration, on transistors and through the model"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from . import model
from .benchenv import SetupError, bench_environment
from .blocks import BlockError, run_blocks
from .codes import cal_cycles, conversion_errors, worst_error
from .powerbench import BenchError, simulate_or_rerun, testbench_core
from .waves import WaveError, column, crossings, value_at

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "levels.sp"
VREF = 1.0
EXPECT = 8
FIRST_INPUT_V = 0.997559
TRIM_BITS = 7


def levels_deck(header, netlist):
    """Return the levels deck on the given models and cells, with the corner's vdd."""
    text = DECK.read_text()
    text = re.sub(r"(?m)^\.include converter\.inc$", f".include {header}\n.include {netlist}\n{testbench_core()}", text)
    return re.sub(r"(?m)^\.param vdd = .*$", "", text)


def found_trim(table, vdd):
    """Return the trim code that the calibration left, read half a clock after cal_done rose."""
    time = column(table, "time")
    done = crossings(time, column(table, "cal_done"), vdd / 2)
    if len(done) == 0:
        raise WaveError("cal_done never rose")
    instant = done[0] + 20e-9
    bits = [int(value_at(time, column(table, f"trim{bit}"), instant) > vdd / 2) for bit in range(TRIM_BITS)]
    return sum(bit << index for index, bit in enumerate(bits))


def first_after_calibration(rows, expected=FIRST_INPUT_V):
    """Refuse a record whose first code after calibration is not of the input near full scale.

    That input is the one that a bootstrap capacitor left empty by the calibration cannot pass.
    """
    if abs(rows[0][1] - expected) > 1e-3:
        raise WaveError(f"the first conversion after calibration takes {rows[0][1]:.6f} V, not {expected} V")


def main(argv=None):
    parser = argparse.ArgumentParser(description="eight static inputs after calibration, with the model's codes")
    parser.parse_args(argv)
    try:
        bench = bench_environment()
    except SetupError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    folder, header, netlist, vdd = bench.folder, bench.header, bench.netlist, bench.vdd
    if not (ROOT / "build" / "sar_ctrl.vvp").is_file():
        print("error: build/sar_ctrl.vvp is missing; run make", file=sys.stderr)
        return 2
    try:
        # converter on transistors
        table = simulate_or_rerun(folder, "levels", levels_deck(header, netlist))
        rows = conversion_errors(table, vdd, VREF)
        error, _ = worst_error(rows)
        cycles = cal_cycles(table, vdd)
        if len(rows) < EXPECT:
            raise WaveError(f"{len(rows)} codes where {EXPECT} were expected")
        first_after_calibration(rows)
        trim = found_trim(table, vdd)

        # the model's nominal transfer at this corner, with the transistors' trim
        figures = run_blocks(header, netlist, folder / "blocks", bench.corner, vdd, bench.temp, static=True)
        blocks = model.Blocks.from_dict(figures, static=True)
        volts = np.array([row[1] for row in rows])
        predicted = model.agreement_codes(volts, blocks, trim)
    except (BenchError, WaveError, BlockError, model.ModelError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    # report each code, then the figures
    print(f"note: the model's codes come from its nominal transfer at {bench.corner} with the trim code {trim} "
          f"that the calibration found in this record")
    for (instant, volts, code, ideal, difference), guess in zip(rows, predicted):
        print(f"code at {instant * 1e6:9.4f} us: input {volts:.6f} V, code {code:4d}, ideal {ideal:4d}, "
              f"error {difference:+d}, model {guess:4d}")
    with open(folder / "levels.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["instant_s", "input_v", "code", "ideal", "error", "model"])
        writer.writerows(row + (guess,) for row, guess in zip(rows, predicted))
    print(f"conversions = {len(rows)}")
    print(f"cal_cycles = {cycles}")
    print(f"max_error_lsb = {error}")
    print(f"trim_code = {trim}")
    print(f"model_agreement_lsb = {int(np.abs(np.array([row[2] for row in rows]) - predicted).max())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
