#!/usr/bin/env python3
"""Decision instant of the comparator, read from a levels waveform table"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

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


def preamp_lag(table, vdd, smallest=0.3e-3, largest=20e-3, step=5e-12, lags=np.arange(0.1e-9, 4.0e-9, 0.01e-9)):
    """Return the preamp's time constant, fitted as one pole from the top plate to its output.

    In every clock after calibration whose top plate moves by a small step from the rising edge
    to the falling one (so that the preamp stays linear), the top plate from 10 ns before the
    rising edge is passed through one pole, and the preamp's output from 0.5 ns after that edge
    to 0.1 ns before the falling one is fitted to it with a gain and an offset of its own. The lag with the least summed residual,
    each window's scaled by its output swing, is returned. A half-way delay is not used: the top
    plate settles along its own time constant, and the latch's kickback moves the output at
    every strobe, so single delays scatter over several nanoseconds.
    """
    time = column(table, "time")
    clock, top = column(table, "clk"), column(table, TOP)
    output = column(table, PREAMP[0]) - column(table, PREAMP[1])
    done = crossings(time, column(table, "cal_done"), vdd / 2)
    if len(done) == 0:
        raise WaveError("cal_done never rose")
    windows = []
    for rise in crossings(time, clock, vdd / 2):
        if rise < done[0] + PERIOD:
            continue
        first, last = rise + 0.5e-9, rise + PERIOD / 2 - 0.1e-9
        if first - 10e-9 < time[0] or last > time[-1]:
            continue
        grid = np.arange(first - 10e-9, last, step)
        inside = grid >= first
        drive, response = np.interp(grid, time, top), np.interp(grid, time, output)
        swing = abs(drive[-1] - np.interp(rise, time, top))
        if not smallest <= swing <= largest or np.ptp(response[inside]) < 1e-3:
            continue
        windows.append((drive, response, inside))
    if len(windows) < 5:
        raise WaveError(f"only {len(windows)} small steps to fit the preamp's lag to")
    residuals = []
    for lag in lags:
        decay = math.exp(-step / lag)
        total = 0.0
        for drive, response, inside in windows:
            filtered = lfilter([1 - decay], [1, -decay], drive - drive[0], zi=[0.0])[0] + drive[0]
            basis = np.vstack([filtered[inside], np.ones(inside.sum())]).T
            fitted = basis @ np.linalg.lstsq(basis, response[inside], rcond=None)[0]
            total += float(np.sum((fitted - response[inside]) ** 2)) / np.ptp(response[inside]) ** 2
        residuals.append(total)
    best = int(np.argmin(residuals))
    if best in (0, len(lags) - 1):
        raise WaveError(f"the preamp's lag fits best at the end of the range searched ({lags[best] * 1e9:.2f} ns)")
    return float(lags[best])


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
