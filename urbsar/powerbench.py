"""Total power at 2 MS/s: the converter on transistors, then the controller's kit cells on the same record"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .power import average_power
from .waves import WaveError, column, crossings, read_table

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 24e6
TRAMP = 1e-6
LEAD_CLOCKS = 44
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OUTPUTS = ["sample", "cal"] + [f"sel{k}" for k in range(32)] + [f"b{i}" for i in range(5)] + \
          [f"trim{i}" for i in range(7)] + ["cmp_en"] + [f"dout{i}" for i in range(10)] + ["valid", "cal_done"]


class BenchError(RuntimeError):
    """A simulation that failed or left no record."""


def testbench_core():
    """Return the converter testbench with its paths made absolute."""
    text = (ROOT / "benches" / "converter.inc").read_text()
    text = text.replace("$ROOT", str(ROOT))
    return re.sub(r"(?m)^\.include \.\./", f".include {ROOT}/", text)


def converter_deck(header, netlist):
    return f"""* urbsar power: converter record
.include {header}
.include {netlist}
{testbench_core()}
.param tconvert = {{tramp + 110 * period}}
.param tstop = {{tconvert + 39 * period}}

* -1 dBFS near-Nyquist tone
bsource vsrc 0 v = 0.5 + 0.4456 * sin(6.283185307 * 977k * time)

.tran 1n {{tstop}}

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save clk rst_n cal_done sample q vdd_source vrefh_source vcm_source clk_source vsupply#branch vreference#branch vcommon#branch vclock#branch
run
wrdata converter.dat clk rst_n cal_done sample q vdd_source vrefh_source vcm_source clk_source i(vsupply) i(vreference) i(vcommon) i(vclock)
.endc
.end
"""


def replay(time, signal, level, shift, edge=100e-12):
    """Return PWL points of a logic waveform from shift on, moved earlier by shift, with edges of the given length."""
    high = bool(np.interp(shift, time, signal) > level)
    words = [f"0 {'{vdd}' if high else '0'}"]
    changes = np.sort(np.concatenate([crossings(time, signal, level), crossings(time, signal, level, rising=False)]))
    for instant in changes[changes > shift + edge] - shift:
        words.append(f"{instant:.6e} {'{vdd}' if high else '0'}")
        high = not high
        words.append(f"{instant + edge:.6e} {'{vdd}' if high else '0'}")
    return " ".join(words)


def controller_deck(header, gates, q_points, reset_at, stop):
    loads = "\n".join(f"cload_{name} {name} 0 5f" for name in OUTPUTS)
    ports = " ".join(OUTPUTS)
    return f"""* urbsar power: controller kit cells on the converter's record
.include {header}
.include {STDCELLS}
.include {gates}
.option klu
.param period = {PERIOD!r}

vsupply vdd_source 0 {{vdd}}
rsupply vdd_source vdd 1
vclock clk_source 0 pulse(0 {{vdd}} 0 300p 300p {{period / 2 - 300p}} {{period}})
rclock clk_source clk 50
vreset rst_n 0 pwl(0 0 {reset_at:.6e} 0 {reset_at + 300e-12:.6e} {{vdd}})
vdecision q 0 pwl({q_points})

xcontroller clk rst_n q {ports} vdd 0 sar_ctrl_gates

* each output drives one block input inverter and its wire
{loads}

.tran 1n {stop:.6e}

.control
set wr_singlescale
set wr_vecnames
save clk rst_n cal_done sample vdd_source clk_source vsupply#branch vclock#branch
run
wrdata controller.dat clk rst_n cal_done sample vdd_source clk_source i(vsupply) i(vclock)
.endc
.end
"""


def simulate(folder, name, text):
    """Run one deck in the folder, and fail unless it ran cleanly and wrote its table."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / f"{name}.dat").unlink(missing_ok=True)
    print(f"running {deck.name}", flush=True)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    trouble = re.findall(r"(?m)^(?:Error|ERROR|Fatal).*$|Timestep too small.*$|simulation\(s\) aborted", text)
    if done.returncode != 0 or trouble or not (folder / f"{name}.dat").is_file():
        raise BenchError(f"{name} failed (exit {done.returncode}): {'; '.join(trouble[:2]) or 'no table'}; see {folder / name}.log")
    return read_table(folder / f"{name}.dat")


def window(table, vdd, first=1, count=2):
    """Return the span from the start of sampling of conversion first to that of first + count."""
    time = column(table, "time")
    done = crossings(time, column(table, "cal_done"), vdd / 2)
    if len(done) == 0:
        raise WaveError("cal_done never rose")
    starts = crossings(time, column(table, "sample"), vdd / 2)
    starts = starts[starts > done[0] - PERIOD / 2]
    if len(starts) < first + count + 1:
        raise WaveError(f"only {len(starts)} conversions after calibration")
    return starts[first], starts[first + count]


def main(argv=None):
    parser = argparse.ArgumentParser(description="total power of urbsar at 2 MS/s")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"error: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    gates = ROOT / "build" / "sar_ctrl_gates.spice"
    if not gates.is_file():
        print(f"error: {gates} is missing; run make rtl-gates", file=sys.stderr)
        return 2

    try:
        # converter with its references
        record = simulate(folder, "converter", converter_deck(header, netlist))
        start, stop = window(record, vdd)
        analog = average_power(record, "vdd_source", "i(vsupply)", start, stop)
        reference = average_power(record, "vrefh_source", "i(vreference)", start, stop) + \
            average_power(record, "vcm_source", "i(vcommon)", start, stop)
        clock = average_power(record, "clk_source", "i(vclock)", start, stop)

        # controller on the same decisions, started a few clocks before reset release
        shift = TRAMP + LEAD_CLOCKS * PERIOD
        time = column(record, "time")
        release = crossings(time, column(record, "rst_n"), vdd / 2)[0]
        q_points = replay(time, column(record, "q"), vdd / 2, shift)
        logic = simulate(folder, "controller", controller_deck(header, gates, q_points, release - shift, stop - shift + 5e-9))
        controller = average_power(logic, "vdd_source", "i(vsupply)", start - shift, stop - shift)
        controller += average_power(logic, "clk_source", "i(vclock)", start - shift, stop - shift)
    except (BenchError, WaveError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    # sources deliver power as v times minus their branch current
    analog, reference, clock, controller = (-1e6 * value for value in (analog, reference, clock, controller))
    print(f"window_start_us = {start * 1e6:.4f}")
    print(f"window_stop_us = {stop * 1e6:.4f}")
    print(f"analog_uw = {analog:.3f}")
    print(f"reference_uw = {reference:.3f}")
    print(f"clock_uw = {clock:.3f}")
    print(f"controller_uw = {controller:.3f}")
    print(f"total_uw = {analog + reference + clock + controller:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
