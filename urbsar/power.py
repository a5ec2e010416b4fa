"""Average power drawn from supplies and references over a window of a run"""

import numpy as np

from .waves import WaveError, column


def average_power(table, voltage, current, start, stop):
    """Return the mean of v * i over [start, stop], with i the current delivered by the source."""
    time = column(table, "time")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"the window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = np.linspace(start, stop, 20001)
    power = np.interp(grid, time, column(table, voltage) * column(table, current))
    return float(np.trapezoid(power, grid) / (stop - start))
