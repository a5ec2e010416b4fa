"""Total power at 2 MS/s: the converter on transistors, then the controller's kit cells on the same record"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .benchenv import SetupError, bench_environment
from .ctrlstate import (StateError, initial_conditions, input_events, read_state_map, replay as replay_rtl,
                        unheld_conditions, write_events)
from .dacpower import ModelError, design_figures
from .power import average_power
from .waves import WaveError, column, crossings, read_table

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 24e6
LEAD_CLOCKS = 2
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OUTPUTS = ["sample", "cal"] + [f"sel{k}" for k in range(32)] + [f"b{i}" for i in range(5)] + \
          [f"trim{i}" for i in range(7)] + ["cmp_en"] + [f"dout{i}" for i in range(10)] + ["valid", "cal_done"]
RTL_NAMES = {name: re.sub(r"^(sel|b|trim|dout)(\d+)$", r"\1[\2]", name) for name in OUTPUTS}
OPERATING_POINT_TROUBLE = r"(?im)^.*(?:stepping failed|transient op|no convergence|iteration limit).*$"


class BenchError(RuntimeError):
    """A simulation that failed or left no record."""


def testbench_core():
    """Return the converter testbench with its paths made absolute."""
    text = (ROOT / "benches" / "converter.inc").read_text()
    text = text.replace("$ROOT", str(ROOT))
    return re.sub(r"(?m)^\.include \.\./", f".include {ROOT}/", text)


def ramp_time():
    """Return the supply ramp of the converter testbench (its tramp parameter), in s."""
    found = re.search(r"(?m)^\.param tramp = ([0-9.]+)u$", (ROOT / "benches" / "converter.inc").read_text())
    if not found:
        raise BenchError("benches/converter.inc sets no tramp in microseconds")
    return float(found.group(1)) * 1e-6


def converter_deck(header, netlist):
    return f"""* urbsar power: converter record
.include {header}
.include {netlist}
{testbench_core()}
.param tconvert = {{trelease - 0.3 * period + 62 * period}}
.param tstop = {{tconvert + 27 * period}}

* -1 dBFS near-Nyquist tone
bsource vsrc 0 v = 0.5 + 0.4456 * sin(6.283185307 * 977k * time)

.tran 2n {{tstop}}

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


def held_nodes(conditions):
    """Return deck lines that hold each node of the .ic conditions at its level through a switch that opens at 20 to 40 ps.

    ngspice's operating point under the controller's .ic lines took over ten times longer an
    iteration than without them (design notes), so the state is held through switches instead:
    the operating point sees each node tied to vdd or ground through 1 Ohm, and the run lets go
    of it long before the first clock edge.
    """
    lines = ["vhold hold 0 pwl(0 {vdd} 20p {vdd} 40p 0)",
             ".model holdswitch sw(vt = {vdd / 2} vh = 0 ron = 1 roff = 1e15)",
             "vhigh level_high 0 {vdd}"]
    for index, condition in enumerate(conditions):
        match = re.fullmatch(r"\.ic v\((\S+)\)=(\S+)", condition)
        if not match:
            raise BenchError(f"cannot read the initial condition '{condition}'")
        node, level = match.group(1), float(match.group(2))
        lines.append(f"shold{index} {node} {'level_high' if level > 0 else '0'} hold 0 holdswitch")
    return lines


def controller_deck(header, gates, conditions, q_points, stop):
    """Return the kit-cell deck that starts a quarter period into a clock's high phase, from the given state."""
    loads = "\n".join(f"cload_{name} {name} 0 5f" for name in OUTPUTS)
    ports = " ".join(OUTPUTS)
    return f"""* urbsar power: controller kit cells on the converter's record
.include {header}
.include {STDCELLS}
.include {gates}
* The kit cells' logic takes half the time points at reltol = 1e-3, and its power over the
* window moved by 1.0 % against 1e-4 on the same record (design notes).
.option klu reltol=1e-3
.param period = {PERIOD!r}

vsupply vdd_source 0 {{vdd}}
rsupply vdd_source vdd 1
vclock clk_source 0 pulse({{vdd}} 0 {{period / 4}} 300p 300p {{period / 2 - 300p}} {{period}})
rclock clk_source clk 50
vreset rst_n 0 {{vdd}}
vdecision q 0 pwl({q_points})

xcontroller clk rst_n q {ports} vdd 0 sar_ctrl_gates

* each output drives one block input inverter and its wire
{loads}

* register state of the RTL at the start, held until 40 ps
{chr(10).join(held_nodes(conditions))}

.tran 1n {stop:.6e}

.control
set wr_singlescale
set wr_vecnames
save clk vdd_source clk_source vsupply#branch vclock#branch {ports}
run
wrdata controller.dat clk vdd_source clk_source i(vsupply) i(vclock) {ports}
.endc
.end
"""


def compare_outputs(logic, dump, shift, vdd):
    """Return (instants, mismatches, first code) of the kit-cell outputs against the RTL at mid-low of each clock."""
    time = column(logic, "time")
    instants = np.arange(PERIOD / 2, time[-1], PERIOD)
    stamps = np.round((instants + shift) * 1e12).astype(np.int64)
    mismatches = []
    for name in OUTPUTS:
        cells = np.interp(instants, time, column(logic, name)) > vdd / 2
        rtl = dump.trace(RTL_NAMES[name], stamps)
        mismatches += [f"{name} at {instant * 1e9:.1f} ns" for instant in instants[cells != rtl]]
    code = sum(dump.bit(f"dout[{i}]", stamps[-1]) << i for i in range(10))
    return instants, mismatches, code


def simulate(folder, name, text, operating_point=False):
    """Run one deck in the folder, and fail unless it ran cleanly and wrote its table.

    With operating_point set, a failed operating point fails the run too, because ngspice then
    goes on from a transient start that ignores the initial conditions.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / f"{name}.dat").unlink(missing_ok=True)
    print(f"running {deck.name}", flush=True)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    trouble = re.findall(r"(?m)^(?:Error|ERROR|Fatal).*$|Timestep too small.*$|simulation\(s\) aborted", text)
    if operating_point:
        trouble += re.findall(OPERATING_POINT_TROUBLE, text)
    if done.returncode != 0 or trouble or not (folder / f"{name}.dat").is_file():
        raise BenchError(f"{name} failed (exit {done.returncode}): {'; '.join(trouble[:2]) or 'no table'}; see {folder / name}.log")
    return read_table(folder / f"{name}.dat")


# A record that stops on a too small time step is run once more with this charge tolerance
# (see the design notes on the offset runs)
STOPPED = "Timestep too small"
RERUN_CHGTOL = 1e-16


def stopped(folder, name):
    """Return the time at which a record stopped on a too small time step, or None."""
    log = (folder / f"{name}.log").read_text(errors="replace")
    found = re.search(rf"{STOPPED}; time = (\S+),", log)
    return float(found.group(1)) if found else None


def rerun_deck(text, name, chgtol=RERUN_CHGTOL):
    """Return the deck with a smaller charge tolerance, writing its table as NAME_rerun.dat."""
    if "\n.tran " not in text or f"wrdata {name}.dat" not in text:
        raise BenchError(f"the {name} deck has no .tran line or no wrdata {name}.dat to rerun")
    text = text.replace("\n.tran ", f"\n.option chgtol={chgtol:g}\n.tran ", 1)
    return text.replace(f"wrdata {name}.dat", f"wrdata {name}_rerun.dat")


def simulate_or_rerun(folder, name, text):
    """Run a deck, and run it once more with a smaller charge tolerance if it stopped on a too small step.

    signoff voids a run whose output quotes ngspice's message, so the note words it afresh. A
    rerun that fails fails the bench.
    """
    try:
        return simulate(folder, name, text)
    except BenchError:
        instant = stopped(folder, name)
        if instant is None:
            raise
    print(f"note: the {name} record stopped at {instant * 1e6:.5f} us, where ngspice found no time step it "
          f"could take (see {name}.log); rerun with chgtol = {RERUN_CHGTOL:g}", flush=True)
    return simulate(folder, f"{name}_rerun", rerun_deck(text, name))


def window(table, vdd, first=1, count=1):
    """Return the span from the start of sampling of conversion first to that of first + count.

    One conversion, sampling and ten trials, is one period of the converter at 2 MS/s; the
    second conversion after calibration is taken, so that the first one's start has passed.
    """
    time = column(table, "time")
    done = crossings(time, column(table, "cal_done"), vdd / 2)
    if len(done) == 0:
        raise WaveError("cal_done never rose")
    starts = crossings(time, column(table, "sample"), vdd / 2)
    starts = starts[starts > done[0] - PERIOD / 2]
    if len(starts) < first + count + 1:
        raise WaveError(f"only {len(starts)} conversions after calibration")
    return starts[first], starts[first + count]


def reference_split(table, vdd, start, stop):
    """Return (static, switching) mean v * i of the reference source over the window, in W.

    The static part is the mean in the second half of every sampling phase that begins in the
    window, when the array is off the reference and the buses have settled on their tap. The
    switching part is what the window's mean holds beyond it.
    """
    time = column(table, "time")
    sample = column(table, "sample")
    rises, falls = crossings(time, sample, vdd / 2), crossings(time, sample, vdd / 2, rising=False)
    quiet = []
    for rise in rises[(rises >= start - 1e-12) & (rises < stop)]:
        ends = falls[falls > rise]
        if len(ends) == 0:
            raise WaveError(f"the sampling phase from {rise * 1e6:.4f} us never ends")
        quiet.append(average_power(table, "vrefh_source", "i(vreference)", (rise + ends[0]) / 2, ends[0] - PERIOD / 10))
    if not quiet:
        raise WaveError(f"no sampling phase begins between {start * 1e6:.4f} and {stop * 1e6:.4f} us")
    static = float(np.mean(quiet))
    return static, average_power(table, "vrefh_source", "i(vreference)", start, stop) - static


def controller_power(folder, header, gates, state_map, record, vdd, start, stop):
    """Return the controller's supply and clock power over the window, from a kit-cell run started a few clocks before it."""
    time = column(record, "time")

    # replay the record on the RTL
    print("replaying the converter's decisions on the RTL", flush=True)
    write_events(folder / "controller.events", input_events(time, column(record, "clk"), column(record, "rst_n"),
                                                           column(record, "q"), vdd / 2))
    dump = replay_rtl(ROOT / "build" / "ctrl_replay.vvp", "controller.events", "controller.vcd", folder)
    checks = crossings(time, column(record, "clk"), vdd / 2)[2:-1] + 0.75 * PERIOD
    for name in ("sample", "cal_done"):
        converter = np.interp(checks, time, column(record, name)) > vdd / 2
        if np.any(converter != dump.trace(name, np.round(checks * 1e12).astype(np.int64))):
            raise StateError(f"the RTL replay's {name} differs from the converter run's")

    # start a quarter period into a high phase, a few clocks before the window
    ramp = ramp_time()
    edge = np.floor((start - ramp) / PERIOD)
    shift = ramp + (edge - LEAD_CLOCKS) * PERIOD + PERIOD / 4
    conditions = initial_conditions(read_state_map(state_map), dump, round(shift * 1e12), vdd, "xcontroller")
    print(f"starting the kit cells at {shift * 1e6:.4f} us from {len(conditions)} storage node voltages", flush=True)

    q_points = replay(time, column(record, "q"), vdd / 2, shift)
    logic = simulate(folder, "controller", controller_deck(header, gates, conditions, q_points, stop - shift + 5e-9),
                     operating_point=True)

    power = average_power(logic, "vdd_source", "i(vsupply)", start - shift, stop - shift) + \
        average_power(logic, "clk_source", "i(vclock)", start - shift, stop - shift)

    # check the start against the RTL
    problems = []
    unheld = unheld_conditions((folder / "controller.log").read_text(errors="replace"), conditions, 0.1 * vdd)
    if unheld:
        problems.append(f"{len(unheld)} initial conditions did not hold: {', '.join(unheld[:4])}")
    instants, mismatches, code = compare_outputs(logic, dump, shift, vdd)
    if mismatches:
        problems.append(f"the kit cells' outputs differ from the RTL's at {len(mismatches)} of "
                        f"{len(instants) * len(OUTPUTS)} samples: {', '.join(mismatches[:6])}")
    else:
        print(f"outputs match the RTL at {len(instants)} clocks, first code {code}", flush=True)
    return power, code, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="total power of urbsar at 2 MS/s")
    parser.parse_args(argv)
    try:
        bench = bench_environment()
    except SetupError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    folder, header, netlist, vdd = bench.folder, bench.header, bench.netlist, bench.vdd
    gates, state_map = ROOT / "build" / "sar_ctrl_gates.spice", ROOT / "build" / "sar_ctrl_gates.state"
    for built in (gates, state_map, ROOT / "build" / "ctrl_replay.vvp"):
        if not built.is_file():
            print(f"error: {built} is missing; run make rtl-gates", file=sys.stderr)
            return 2

    # DAC power model, which holds the kit's typical values
    corner = bench.corner
    model = None
    if corner == "tt":
        try:
            model = design_figures()
        except (ModelError, OSError) as problem:
            print(f"error: the DAC power model failed: {problem}", file=sys.stderr)
            return 1

    try:
        # converter with its references
        record = simulate_or_rerun(folder, "converter", converter_deck(header, netlist))
        start, stop = window(record, vdd)
        analog = average_power(record, "vdd_source", "i(vsupply)", start, stop)
        reference = average_power(record, "vrefh_source", "i(vreference)", start, stop) + \
            average_power(record, "vcm_source", "i(vcommon)", start, stop)
        clock = average_power(record, "clk_source", "i(vclock)", start, stop)
        static, switching = reference_split(record, vdd, start, stop)

        # controller on the same decisions
        controller, code, problems = controller_power(folder, header, gates, state_map, record, vdd, start, stop)
    except (BenchError, WaveError, StateError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    # sources deliver power as v times minus their branch current
    analog, reference, clock, controller, static, switching = (
        -1e6 * value for value in (analog, reference, clock, controller, static, switching))
    if problems:
        for problem in problems:
            print(f"error: {problem}", file=sys.stderr)
        print(f"error: no figures, the window's powers would read analog {analog:.3f}, reference {reference:.3f}, "
              f"clock {clock:.3f} and controller {controller:.3f} uW", file=sys.stderr)
        return 1
    print(f"window_start_us = {start * 1e6:.4f}")
    print(f"window_stop_us = {stop * 1e6:.4f}")
    print(f"first_code = {code}")
    print(f"analog_uw = {analog:.3f}")
    print(f"reference_uw = {reference:.3f}")
    print(f"clock_uw = {clock:.3f}")
    print(f"controller_uw = {controller:.3f}")
    print(f"total_uw = {analog + reference + clock + controller:.3f}")

    # vrefh alone, beside the DAC power model
    print(f"reference_static_uw = {static:.5f}")
    print(f"switching_uw = {switching:.5f}")
    if model is None:
        print(f"note: no DAC power model figures at {corner}, because the model holds the kit's typical values")
    else:
        for name in ("model_reference_static_uw", "model_switching_uw", "model_reference_uw"):
            print(f"{name} = {model[name]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
