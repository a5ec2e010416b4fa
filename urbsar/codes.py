"""Output codes of a converter run, and their error against the ideal transfer"""

import argparse
import csv
import os
import sys

import numpy as np

from .waves import WaveError, column, crossings, read_table, value_at

BITS = 10
FULL_SCALE = 2 ** BITS


def ideal_code(volts, vref):
    """Return floor(1024 v / Vref), clipped to the code range."""
    if vref <= 0:
        raise ValueError("the reference must be positive")
    return np.clip(np.floor(np.asarray(volts) * FULL_SCALE / vref), 0, FULL_SCALE - 1).astype(int)


def output_codes(table, vdd, settle=2e-9):
    """Return (times, codes): dout read just after each rising edge of valid."""
    time = column(table, "time")
    edges = crossings(time, column(table, "valid"), vdd / 2)
    weights = [column(table, f"dout{bit}") for bit in range(BITS)]
    codes = np.zeros(len(edges), dtype=int)
    for bit, wave in enumerate(weights):
        codes += (value_at(time, wave, edges + settle) > vdd / 2).astype(int) << bit
    return edges, codes


def sampling_instants(table, vdd):
    """Return the falling edges of sample that come after cal_done rose."""
    time = column(table, "time")
    done = crossings(time, column(table, "cal_done"), vdd / 2)
    if len(done) == 0:
        raise WaveError("cal_done never rose, so no conversion was made")
    falls = crossings(time, column(table, "sample"), vdd / 2, rising=False)
    return falls[falls > done[0]]


def pair(instants, valid_times, codes):
    """Match each code with its sampling instant, in order, and check the order holds."""
    instants = np.asarray(instants)
    kept = valid_times > instants[0] if len(instants) else np.zeros(len(valid_times), bool)
    valid_times, codes = valid_times[kept], codes[kept]
    count = len(valid_times)
    if count == 0:
        raise WaveError("no code was given after the first sampling instant")
    if count > len(instants):
        raise WaveError(f"{count} codes for {len(instants)} sampling instants")
    if np.any(valid_times <= instants[:count]) or np.any(valid_times[:-1] >= instants[1:count]):
        raise WaveError("codes and sampling instants do not alternate")
    return instants[:count], codes


def cal_cycles(table, vdd):
    """Return the rising clock edges from reset release up to and with cal_done's rise."""
    time = column(table, "time")
    release = crossings(time, column(table, "rst_n"), vdd / 2)
    done = crossings(time, column(table, "cal_done"), vdd / 2)
    if len(release) == 0 or len(done) == 0:
        raise WaveError("reset was never released or cal_done never rose")
    clocks = crossings(time, column(table, "clk"), vdd / 2)
    start = release[-1] if release[-1] < done[0] else release[0]
    return int(np.count_nonzero((clocks > start) & (clocks <= done[0] + 1e-10)))


def conversion_errors(table, vdd, vref, source="vsrc"):
    """Return rows of (instant, input, code, ideal, error) for every code after calibration."""
    instants, codes = pair(sampling_instants(table, vdd), *output_codes(table, vdd))
    volts = value_at(column(table, "time"), column(table, source), instants)
    ideal = ideal_code(volts, vref)
    return list(zip(instants, volts, codes, ideal, codes - ideal))


def worst_error(rows):
    """Return the largest error magnitude, and its row."""
    if not rows:
        raise WaveError("no conversion to judge")
    worst = max(rows, key=lambda row: abs(row[4]))
    return abs(int(worst[4])), worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="codes of a converter run against the ideal transfer")
    parser.add_argument("table", help="wrdata file of the run")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0") or 0))
    parser.add_argument("--vref", type=float, default=1.0)
    parser.add_argument("--csv", help="write every code to this file")
    parser.add_argument("--expect", type=int, default=0, help="fail unless at least this many codes were given")
    args = parser.parse_args(argv)
    if args.vdd <= 0:
        parser.error("give --vdd or set SIGNOFF_VDD")
    try:
        table = read_table(args.table)
        rows = conversion_errors(table, args.vdd, args.vref)
        error, worst = worst_error(rows)
        cycles = cal_cycles(table, args.vdd)
    except WaveError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    if len(rows) < args.expect:
        print(f"error: {len(rows)} codes where {args.expect} were expected", file=sys.stderr)
        return 1

    # report each code, then the figures
    for instant, volts, code, ideal, difference in rows:
        print(f"code at {instant * 1e6:9.4f} us: input {volts:.6f} V, code {code:4d}, ideal {ideal:4d}, error {difference:+d}")
    if args.csv:
        with open(args.csv, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["instant_s", "input_v", "code", "ideal", "error"])
            writer.writerows(rows)
    print(f"conversions = {len(rows)}")
    print(f"cal_cycles = {cycles}")
    print(f"max_error_lsb = {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
