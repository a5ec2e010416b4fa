#!/usr/bin/env python3
"""Decision instant of the comparator, read from a levels waveform table"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from urbsar.waves import WaveError, column, crossings, read_table  # noqa: E402

PERIOD = 1 / 24e6
SELECTS = ["sel8", "sel12", "sel16", "sel20", "sel24"]
TOP, STROBE = "xdut.top", "xdut.xcomparator.xlatch.eval"
PREAMP = ("xdut.xcomparator.outp", "xdut.xcomparator.outn")


def select_delay(table, vdd):
    """Return the median delay from a rising clock edge to a select edge at the rdac."""
    time = column(table, "time")
    rises = crossings(time, column(table, "clk"), vdd / 2)
    delays = []
    for name in SELECTS:
        signal = column(table, name)
        for rising in (True, False):
            for edge in crossings(time, signal, vdd / 2, rising):
                earlier = rises[rises < edge]
                if len(earlier) and edge - earlier[-1] < PERIOD / 4:
                    delays.append(edge - earlier[-1])
    if not delays:
        raise WaveError("no select edge follows a rising clock edge")
    return float(np.median(delays))


def strobe_delay(table, vdd):
    """Return the median delay from a falling clock edge to the latch's strobe."""
    time = column(table, "time")
    falls = crossings(time, column(table, "clk"), vdd / 2, rising=False)
    delays = []
    for edge in crossings(time, column(table, STROBE), vdd / 2):
        earlier = falls[falls < edge]
        if len(earlier) and edge - earlier[-1] < PERIOD / 4:
            delays.append(edge - earlier[-1])
    if not delays:
        raise WaveError("no strobe follows a falling clock edge")
    return float(np.median(delays))


def preamp_lag(table, vdd, smallest=0.3e-3, largest=8e-3):
    """Return the preamp's time constant from the half-way delays of its small steps.

    Steps of the top plate after calibration, between a rising edge and the next falling
    edge, small enough to keep the preamp linear, are used. The half-way delay of a single
    pole is its time constant times ln 2.
    """
    time = column(table, "time")
    clock, top = column(table, "clk"), column(table, TOP)
    output = column(table, PREAMP[0]) - column(table, PREAMP[1])
    done = crossings(time, column(table, "cal_done"), vdd / 2)
    if len(done) == 0:
        raise WaveError("cal_done never rose")
    delays = []
    for rise in crossings(time, clock, vdd / 2):
        if rise < done[0] + PERIOD:
            continue
        fall = rise + PERIOD / 2 - 0.1e-9
        inside = (time >= rise - 0.5e-9) & (time <= fall)
        if inside.sum() < 10:
            continue
        window = time[inside]
        start_top, end_top = top[inside][0], np.interp(fall, time, top)
        start_out, end_out = output[inside][0], np.interp(fall, time, output)
        if not smallest <= abs(end_top - start_top) <= largest or abs(end_out - start_out) < 1e-3:
            continue
        half_top = crossings(window, top[inside], (start_top + end_top) / 2, end_top > start_top)
        half_out = crossings(window, output[inside], (start_out + end_out) / 2, end_out > start_out)
        if len(half_top) and len(half_out):
            delays.append(half_out[0] - half_top[0])
    if len(delays) < 5:
        raise WaveError(f"only {len(delays)} small steps to read the preamp's delay from")
    return float(np.median(delays)) / math.log(2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file of a levels run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--edge", type=float, default=50e-12, help="half of the bench's select edge, in s")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table)
        selects, strobe, lag = select_delay(table, args.vdd), strobe_delay(table, args.vdd), preamp_lag(table, args.vdd)
    except WaveError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    decide = PERIOD / 2 + strobe - selects - lag - args.edge
    print(f"select_delay_ns = {selects * 1e9:.3f}")
    print(f"strobe_delay_ns = {strobe * 1e9:.3f}")
    print(f"preamp_lag_ns = {lag * 1e9:.3f}")
    print(f"decide_ns = {decide * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
