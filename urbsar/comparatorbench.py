"""Noise and trim of the drawn comparator at one corner"""

import math
import sys
from pathlib import Path

from . import blocks
from .benchenv import SetupError, bench_environment
from .blocks import BlockError
from .waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
NOTE = ("note: input_uv is an estimate from .noise, not a transient noise run, since ngspice's devices make "
        "no noise in a transient")

# The extreme codes' staircases reach the centre, because the drawn latch's wiring on da and db
# can pull their trips well inside the model's 8 mV. They also reach 40 mV, because the trip of
# code 127 lies near 31 mV at ff_hot, where the centre code sits about 2.5 mV above zero.
TRIM_CODES = ((64, -4e-3, 4e-3, 1e-3), (72, -2e-3, 10e-3, 1e-3), (0, -40e-3, 0.0, 1e-3), (127, 0.0, 40e-3, 1e-3))

# printed name, figure of the block runs, scale
PRINTED = (("input_uv", "comparator_uv_rms", 1.0), ("preamp_uv", "preamp_uv_rms", 1.0),
           ("latch_uv", "latch_uv_rms", 1.0), ("preamp_unwindowed_uv", "preamp_unwindowed_uv_rms", 1.0),
           ("preamp_gain", "preamp_gain", 1.0), ("preamp_pole_mhz", "preamp_pole_hz", 1e-6),
           ("integration_ps", "integration_time_s", 1e12), ("trim_range_low_mv", "trim_range_low_mv", 1.0),
           ("trim_range_high_mv", "trim_range_high_mv", 1.0), ("trim_step_mv", "trim_step_mv", 1.0))


# The drawn bias's extraction, which signoff/bias.toml signs off and make extracted writes
DRAWN_BIAS = ROOT / "build" / "extracted" / "bias.merged.spice"


def cells_with_bias(folder, netlist, bias=ROOT / "circuits" / "bias.spice"):
    """Write and return a netlist of the cells under test and the bias."""
    if not Path(bias).is_file():
        raise BlockError(f"{bias} is missing (make extracted)")
    path = Path(folder) / "comparator_cells.spice"
    path.write_text(f".include {netlist}\n.include {bias}\n")
    return path


def measure(runner, header, netlist, vdd):
    """Return the trim and noise figures of the comparator, with the CPU time of each run."""
    trim, table, windows, clocks = blocks.trim_figures(runner, header, netlist, vdd, TRIM_CODES)
    noise, _ = blocks.comparator_noise(runner, header, netlist, table, windows, clocks)
    figures = dict(trim, **noise)
    figures["cpu_s"] = sum(runner.cpu.values())
    return figures


def printed_lines(figures):
    """Return the 'name = value' lines of the figures that the configuration judges or shows."""
    lines = []
    for name, key, scale in PRINTED + (("cpu_s", "cpu_s", 1.0),):
        if key not in figures:
            raise BlockError(f"the runs gave no {key}")
        value = float(figures[key]) * scale
        if not math.isfinite(value):
            raise BlockError(f"{key} is not finite")
        lines.append(f"{name} = {value:.6g}")
    return lines


def main(argv=None):
    try:
        bench = bench_environment()
    except SetupError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    try:
        netlist = cells_with_bias(bench.folder, Path(bench.netlist).resolve(), DRAWN_BIAS)
        runner = blocks.Runner(bench.folder)
        figures = measure(runner, str(Path(bench.header).resolve()), str(netlist), bench.vdd)
        lines = printed_lines(figures)
    except (BlockError, WaveError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print(NOTE)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
