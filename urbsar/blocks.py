"""Block simulations for the error model at one corner"""

import json
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from .benchenv import SetupError, bench_environment
from .waves import WaveError, crossings, read_table

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LSB = 1.0 / 1024
VCM = 0.5
TCLK = 41.6667e-9
PREFIX = "block_"

# trim codes, and the staircase of each around its expected trip, in volts
TRIM_CODES = ((64, -4e-3, 4e-3, 1e-3), (72, -2e-3, 10e-3, 1e-3), (0, -40e-3, -8e-3, 1e-3), (127, 8e-3, 40e-3, 1e-3))
TRIM_CENTRE, TRIM_NEAR = 64, 72
REGENERATION_SHARE = 0.25

# settling trials: name, clock of the trial, and the vrefn (or vrefp) level it must end on
# The first trial starts from the plates as the opening sampler leaves them, 0.5 mV under tap 16.
SETTLE_TRIALS = (("tap8", 3, "vrefn", 0.25), ("tap12", 4, "vrefn", 0.375),
                 ("tap24", 8, "vrefn", 0.75), ("tap20", 9, "vrefn", 0.625), ("lsb_b4", 10, "vrefp", 0.65625),
                 ("tap16_first", 13, "vrefn", 0.5))
MSB_TRIALS = ("tap8", "tap12", "tap24", "tap20")
FIRST_TRIAL = "tap16_first"
SETTLE_READ_EARLY = 0.2e-9

TROUBLE = re.compile(r"(?im)^\s*error\b.*$|timestep too small.*$|simulation\(s\) aborted.*$|"
                     r"source stepping failed.*$|no convergence.*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class BlockError(RuntimeError):
    """A block simulation that failed, or a result that is missing or garbled."""


# SPICE text

def spice_number(word):
    """Return the value of a SPICE number such as 4u, 1.5e-15 or 10meg."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkgt])?[a-z]*", word.strip().lower())
    if not match:
        raise BlockError(f"'{word}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def joined_lines(text):
    """Return the lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt(text, name):
    """Return (ports, body lines) of one subcircuit of a netlist."""
    body, ports = None, None
    for line in joined_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body, ports = [], [word for word in words[2:] if "=" not in word]
        elif body is not None and words[0].lower() == ".ends":
            return ports, body
        elif body is not None:
            body.append(line)
    raise BlockError(f"the netlist has no complete subcircuit {name}")


def instance_parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def array_units(netlist):
    """Return {segment index: [(w, l), ...]} of the cap_cmim units between the top plate and each bottom plate."""
    ports, body = subckt(netlist, "cdac")
    top = ports[0]
    segments = {}
    for line in body:
        words = line.split()
        if len(words) < 4 or words[3].lower() != "cap_cmim":
            continue
        plus, minus = words[1], words[2]
        # a drawn array's dummy units have both plates on one net
        if plus == minus:
            continue
        match = re.fullmatch(r"bp(\d+)", minus)
        if plus != top or not match:
            raise BlockError(f"array capacitor '{line}' is not between the top plate and a bottom plate")
        parameters = instance_parameters(words[4:])
        try:
            size = (spice_number(parameters["w"]), spice_number(parameters["l"]))
        except KeyError:
            raise BlockError(f"array capacitor '{line}' gives no w and l") from None
        segments.setdefault(int(match.group(1)), []).append(size)
    if not segments:
        raise BlockError("the cdac has no cap_cmim between its top plate and a bottom plate")
    return dict(sorted(segments.items()))


def kit_cap_model(header):
    """Return the cmim area and perimeter capacitance and temperature coefficients of the header's corner.

    The values are read from the kit's ngspice capacitor corners (CORNERS OF CAPACITORS,
    sections cap_typ, cap_bcs and cap_wcs) and its capacitor models (section cmim, model
    cmim_core). Lengths are in um there, because the cap_cmim subcircuit scales w and l by 1e6.
    """
    match = re.search(r"(?im)^\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)", header)
    if not match:
        raise BlockError("the header loads no capacitor corner library")
    library, section = Path(match.group(1)), match.group(2).lower()
    try:
        corners = library.read_text(errors="replace")
    except OSError as problem:
        raise BlockError(f"cannot read {library}: {problem}") from None
    found = re.search(rf"(?ims)^\.lib\s+{section}\s*$(.*?)^\.endl", corners)
    if not found:
        raise BlockError(f"{library} has no section {section}")
    area = re.search(r"(?im)^\.param\s+cap_carea\s*=\s*(\S+)", found.group(1))
    model_file = re.search(r"(?im)^\.include\s+(\S+)", found.group(1))
    if not area or not model_file:
        raise BlockError(f"section {section} of {library} sets no cap_carea or includes no models")
    carea = arithmetic(area.group(1))
    try:
        models = (library.parent / model_file.group(1)).read_text(errors="replace")
    except OSError as problem:
        raise BlockError(f"cannot read the capacitor models: {problem}") from None
    card = re.search(r"(?im)^\.model\s+cmim_core\s+c\s*\((.*?)\)", models)
    if not card:
        raise BlockError("the capacitor models have no cmim_core")
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", card.group(1)))
    values = {key.lower(): value for key, value in values.items()}
    try:
        return {"carea_f_per_um2": carea, "cjsw_f_per_um": arithmetic(values["cjsw"]),
                "tc1": arithmetic(values["tc1"]), "tc2": arithmetic(values["tc2"]), "tnom": arithmetic(values["tnom"])}
    except KeyError as missing:
        raise BlockError(f"cmim_core gives no {missing}") from None


def arithmetic(expression):
    """Return the value of a plain numeric expression such as 1.1*1.5E-15."""
    text = expression.strip().strip("'{}")
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", text):
        raise BlockError(f"'{expression}' is not a plain number")
    try:
        return float(eval(text, {"__builtins__": {}}, {}))
    except (SyntaxError, ZeroDivisionError, TypeError, OverflowError):
        raise BlockError(f"'{expression}' is not a plain number") from None


def unit_capacitance(model, width, length, temp):
    """Return the capacitance of one cap_cmim of the given size at the temperature."""
    w, l = width * 1e6, length * 1e6
    nominal = model["carea_f_per_um2"] * w * l + model["cjsw_f_per_um"] * 2 * (w + l)
    delta = temp - model["tnom"]
    return nominal * (1 + model["tc1"] * delta + model["tc2"] * delta ** 2)


# ngspice runs and their output

def fill(template, **fields):
    """Return a deck of benches/model with its @NAME@ fields filled in."""
    text = (DECKS / template).read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name.upper()}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise BlockError(f"{template}: fields left unfilled: {', '.join(left)}")
    return text


def trouble(log):
    """Return the lines of an ngspice log that void its run."""
    return [match.group(0).strip() for match in TROUBLE.finditer(log)]


class Runner:
    """Runs decks one at a time in a folder and adds up their CPU time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cpu = {}

    def run(self, name, text, outputs=()):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        print(f"running {deck.name}", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        # ngspice's notes go to stderr, in a file of their own, so that none can land inside a
        # printed value on stdout
        with open(self.folder / f"{name}.log", "w") as log, open(self.folder / f"{name}.err", "w") as notes:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log, stderr=notes)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = round(after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime, 2)
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        problems = trouble(text) + trouble((self.folder / f"{name}.err").read_text(errors="replace"))
        missing = [output for output in outputs if not (self.folder / output).is_file()]
        if done.returncode != 0 or problems or missing:
            reason = "; ".join(problems[:2]) or (f"no {', '.join(missing)}" if missing else "")
            raise BlockError(f"{name} failed (exit {done.returncode}): {reason}; see {self.folder / name}.log and .err")
        print(f"  {name}: {self.cpu[name]:.1f} s of CPU", flush=True)
        return text


def printed_values(log):
    """Return {name: value} of the 'name = value' lines that ngspice printed.

    A value that is not a finite real number, or a name printed twice, is kept as the reason
    it cannot serve, and needed() refuses it.
    """
    values = {}
    for match in re.finditer(r"(?m)^([A-Za-z_][\w().#,\[\]]*)\s*=\s*(\S+)\s*$", log):
        name, word, line = match.group(1).lower(), match.group(2), match.group(0).strip()
        try:
            numbers = [float(part) for part in word.rstrip(",").split(",")]
        except ValueError:
            numbers = []
        if name in values:
            values[name] = f"{name} was printed twice"
        elif not numbers or len(numbers) > 2 or (len(numbers) == 2 and numbers[1] != 0):
            values[name] = f"'{line}' is not a real number"
        elif not math.isfinite(numbers[0]):
            values[name] = f"'{line}' is not finite"
        else:
            values[name] = numbers[0]
    return values


def needed(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"the run printed no {', '.join(missing)}")
    for name in names:
        if isinstance(values[name], str):
            raise BlockError(values[name])
    return [values[name] for name in names]


def tagged_rows(log, tag, width):
    """Return the rows of numbers that echo lines starting with tag carry, each of the given width."""
    rows = []
    for match in re.finditer(rf"(?m)^{re.escape(tag)}\s+(.*)$", log):
        words = match.group(1).split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BlockError(f"'{match.group(0).strip()}' does not hold numbers") from None
        if len(row) != width or not all(math.isfinite(value) for value in row):
            raise BlockError(f"'{match.group(0).strip()}' does not hold {width} finite numbers")
        rows.append(row)
    return rows


def read_sweep(path):
    """Return {name: array} of a wrdata table with its names on the first line, whatever its scale."""
    try:
        return read_table(path, timed=False)
    except WaveError as problem:
        raise BlockError(str(problem)) from None


def column(table, name):
    if name not in table:
        raise BlockError(f"no column {name}; the table has {', '.join(sorted(table))}")
    return table[name]


# sampler

def sampler_figures(runner, header, netlist, temp):
    """Return the sampler's figures from its clocked run, each taken while the switch is boosted."""
    from .samplerbench import SamplerError, model_sampler_figures

    try:
        return model_sampler_figures(runner, header, netlist, temp)
    except SamplerError as problem:
        raise BlockError(f"sampler: {problem}") from None


# settling

def settle_errors(table, tclk, decide):
    """Return (attenuation, {trial: error in LSB}, {trial: step in volts}) of the settling run.

    The error of a trial is the top plate at its decision instant against its value at the
    end of the clock, and its step is the top plate's move from the end of the clock before,
    both referred to the input through the array's attenuation. The attenuation is the top
    plate's move over the move of vrefn between the ends of two settled trials, on either
    side of mid-rail.
    """
    time = column(table, "time")
    last = max(clock for _, clock, _, _ in SETTLE_TRIALS) + 1
    if time[-1] < last * tclk - SETTLE_READ_EARLY:
        raise BlockError(f"the settling run ends at {time[-1]:.4e} s, before its last trial")

    def at(name, instant):
        return float(np.interp(instant, time, column(table, name)))

    def end(clock):
        return (clock + 1) * tclk - SETTLE_READ_EARLY

    # check the references that each trial ends on
    for name, clock, bus, level in SETTLE_TRIALS:
        if abs(at(bus, end(clock)) - level) > 5e-3:
            raise BlockError(f"trial {name} ends with {bus} at {at(bus, end(clock)):.4f} V, not near {level} V")

    gains = [(at("top", end(second)) - at("top", end(first))) / (at("vrefn", end(second)) - at("vrefn", end(first)))
             for first, second in ((3, 4), (8, 9))]
    if not all(0.5 < gain < 1.0 for gain in gains) or abs(gains[0] - gains[1]) > 0.01 * max(gains):
        raise BlockError(f"the array attenuation reads {gains[0]:.4f} and {gains[1]:.4f}")
    attenuation = sum(gains) / 2

    errors = {name: abs(at("top", clock * tclk + decide) - at("top", end(clock))) / attenuation / LSB
              for name, clock, _, _ in SETTLE_TRIALS}
    steps = {name: abs(at("top", end(clock)) - at("top", end(clock - 1))) / attenuation
             for name, clock, _, _ in SETTLE_TRIALS}
    if steps["lsb_b4"] < 0.25 * 16 * LSB:
        raise BlockError(f"the LSB trial moved the top plate by only {steps['lsb_b4'] * 1e3:.3f} mV")
    return attenuation, errors, steps


def settle_figures(runner, header, netlist, step="250p"):
    log = runner.run("settle", fill("settle.sp", header=header, netlist=netlist, root=ROOT, step=step), ["settle.dat"])
    tclk, decide = needed(printed_values(log), "tclk", "decide")
    attenuation, errors, steps = settle_errors(read_sweep(runner.folder / "settle.dat"), tclk, decide)
    # The model takes the settling of the later trials; the row takes the first one as well.
    worst = max(MSB_TRIALS, key=lambda name: errors[name])
    return {
        "msb_error_lsb": errors[worst],
        "msb_step_v": steps[worst],
        "msb_worst_trial": worst,
        "first_trial_error_lsb": errors[FIRST_TRIAL],
        "first_trial_step_v": steps[FIRST_TRIAL],
        "msb_settling_lsb": max(errors[worst], errors[FIRST_TRIAL]),
        "lsb_error_lsb": errors["lsb_b4"],
        "lsb_step_v": steps["lsb_b4"],
        "settle_trials_lsb": {name: round(value, 5) for name, value in errors.items()},
        "settle_steps_v": {name: round(value, 6) for name, value in steps.items()},
        "decide_s": decide,
        "attenuation": attenuation,
    }


# comparator trip points

def trim_plan(codes=TRIM_CODES, shift=0.0):
    """Return the clocks of the trim run as (code, level, counted) from clock 0 on.

    Each code starts with one uncounted clock at its first level, while the trim lines settle.
    The first code gets two more, while the bias starts.
    """
    plan = []
    for index, (code, low, high, step) in enumerate(codes):
        count = int(round((high - low) / step)) + 1
        levels = [low + shift * step + k * step for k in range(count)]
        plan += [(code, levels[0], False)] * (3 if index == 0 else 1)
        plan += [(code, level, True) for level in levels]
    return plan


def staircase(values, edge=100e-12, period=TCLK):
    """Return PWL points that hold values[k] over clock k, stepping at each rising edge."""
    points = [f"0 {values[0]:.6g}"]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            points.append(f"{k * period:.6e} {values[k - 1]:.6g}")
            points.append(f"{k * period + edge:.6e} {values[k]:.6g}")
    return " ".join(points)


def clock_windows(table, vdd, period=TCLK):
    """Return {clock: (instant eval rose, time, xa - xb, da - db)} over each strobe of the trim run.

    A window ends where eval falls again, before the latch is precharged.
    """
    time = column(table, "time")
    strobe = column(table, "xdut.xlatch.eval")
    rises, falls = crossings(time, strobe, vdd / 2), crossings(time, strobe, vdd / 2, rising=False)
    windows = {}
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if len(later) else time[-1]
        if end > rise + period:
            raise BlockError(f"the strobe at {rise:.4e} s lasts longer than a clock")
        inside = (time >= rise) & (time < end)
        if np.count_nonzero(inside) < 5:
            raise BlockError(f"the strobe at {rise:.4e} s has too few time points")
        windows[int(rise // period)] = (rise, time[inside] - rise,
                                        column(table, "xdut.xlatch.xa")[inside] - column(table, "xdut.xlatch.xb")[inside],
                                        column(table, "xdut.xlatch.da")[inside] - column(table, "xdut.xlatch.db")[inside])
    return windows


def growth_interp(instants, time, values):
    """Interpolate a growing imbalance geometrically between samples of one sign, linearly elsewhere.

    A latch's imbalance grows exponentially while it regenerates, and its time steps there are
    about as long as the regeneration time constant, where a straight line would be far off.
    """
    index = np.clip(np.searchsorted(time, instants) - 1, 0, len(time) - 2)
    first, second = values[index], values[index + 1]
    share = np.clip((instants - time[index]) / (time[index + 1] - time[index]), 0, 1)
    linear = first + share * (second - first)
    same = (first * second > 0)
    ratio = np.where(same, second / np.where(same, first, 1), 1)
    geometric = first * np.abs(ratio) ** share
    return np.where(same, geometric, linear)


def bracket_trip(low, high, share):
    """Return the trip between two strobes on either side of it, and the instant it was read.

    low and high are (level, time, xa - xb) of the strobe below the trip (xa - xb ends
    positive) and above it (ends negative). Early in the regeneration the imbalance grows as
    the input's distance from the trip, so it is read at the first instant when the larger of
    the two has reached share of the supply with the two of opposite sign, and the trip is
    interpolated linearly there.
    """
    (level_low, time_low, diff_low), (level_high, time_high, diff_high) = low, high
    grid = np.union1d(time_low, time_high)
    grid = grid[grid <= min(time_low[-1], time_high[-1])]
    a, b = growth_interp(grid, time_low, diff_low), growth_interp(grid, time_high, diff_high)
    ready = np.nonzero((np.maximum(np.abs(a), np.abs(b)) >= share) & (a > 0) & (b < 0))[0]
    if len(ready) == 0:
        raise BlockError(f"the strobes at {level_low * 1e3:.3f} and {level_high * 1e3:.3f} mV never separated")
    index = ready[0]
    return level_low + (level_high - level_low) * a[index] / (a[index] - b[index]), grid[index]


def trip_points(table, plan, vdd, period=TCLK, share=REGENERATION_SHARE):
    """Return {code: (trip in volts, instant read, clocks below and above)} of the trim run."""
    windows = clock_windows(table, vdd, period)
    source = column(table, "inps")
    time = column(table, "time")
    result = {}
    for code in dict.fromkeys(code for code, _, _ in plan):
        clocks = [clock for clock, (this, _, counted) in enumerate(plan) if this == code and counted]
        missing = [clock for clock in clocks if clock not in windows]
        if missing:
            raise BlockError(f"code {code}: no strobe in clock {missing[0]}")
        rows = []
        for clock in clocks:
            rise, offsets, diff, _ = windows[clock]
            level = plan[clock][1]
            if abs(float(np.interp(rise, time, source)) - VCM - level) > 1e-6:
                raise BlockError(f"code {code}: the input at clock {clock} is not the planned {level * 1e3:.3f} mV")
            if abs(diff[-1]) < 0.5 * vdd:
                raise BlockError(f"code {code}: the strobe at {level * 1e3:.3f} mV did not decide")
            rows.append((level, offsets, diff, clock))
        signs = [row[2][-1] > 0 for row in rows]
        flips = [k for k in range(len(signs) - 1) if signs[k] != signs[k + 1]]
        if not signs[0]:
            raise BlockError(f"code {code}: the trip lies below {rows[0][0] * 1e3:.3f} mV")
        if signs[-1]:
            raise BlockError(f"code {code}: the trip lies above {rows[-1][0] * 1e3:.3f} mV")
        if len(flips) != 1:
            raise BlockError(f"code {code}: the decisions change {len(flips)} times along the staircase")
        below, above = rows[flips[0]], rows[flips[0] + 1]
        trip, instant = bracket_trip(below[:3], above[:3], share * vdd)
        result[code] = (trip, instant, below[3], above[3])
    return result


def integration_peak(offsets, integrated, start=0.5e-3):
    """Return the time after the strobe at which |da - db| ends its growth in the input's direction.

    The input pair integrates onto da and db until the cross-coupled pair takes over, where
    their difference stops growing and falls back. The peak is the largest difference in the
    first direction before it has fallen to half of that, which passes over the smaller
    ripple of the strobe's edge.
    """
    grown = np.nonzero(np.abs(integrated) >= start)[0]
    if len(grown) == 0:
        raise BlockError(f"|da - db| never reaches {start * 1e3:.1f} mV")
    signed = np.sign(integrated[grown[0]]) * integrated
    highest = np.maximum.accumulate(signed)
    fallen = np.nonzero((np.arange(len(signed)) > grown[0]) & (signed < 0.5 * highest))[0]
    if len(fallen) == 0:
        raise BlockError("|da - db| never falls back, so the integration shows no end")
    return float(offsets[np.argmax(signed[:fallen[0]])])


def integration_time(windows, clocks):
    """Return the median integration time of the latch over the given clocks."""
    return float(np.median([integration_peak(windows[clock][1], windows[clock][3]) for clock in clocks]))


def latch_bias(table, windows, clocks, instant):
    """Return the latch's input common mode, and its integrating and regenerating nodes, at the given time after the strobe."""
    time = column(table, "time")

    def mean(*names):
        return float(np.mean([np.interp(windows[clock][0] + instant, time, column(table, name))
                              for clock in clocks for name in names]))

    return mean("xdut.outp", "xdut.outn"), mean("xdut.xlatch.da", "xdut.xlatch.db"), \
        mean("xdut.xlatch.xa", "xdut.xlatch.xb")


def integrating_pair(values, integrating):
    """Return the tail voltage and the pair's current of the latch noise run, which must integrate."""
    tail, current = needed(values, "tail_v", "pair_a")
    if not 0 <= tail < integrating or current <= 0:
        raise BlockError(f"the latch's input pair does not integrate (tail {tail:.4g} V under da at "
                         f"{integrating:.4g} V, {current:.4g} A)")
    return tail, current


def trim_figures(runner, header, netlist, vdd, codes=TRIM_CODES):
    """Return the trim figures, the strobe windows of the run and the bracketing clocks of the centre code."""
    reruns = []
    for shift in (0.0, 0.5):
        plan = trim_plan(codes, shift=shift)
        clock_codes = [code for code, _, _ in plan]
        fields = {f"trim{bit}": staircase([vdd * ((code >> bit) & 1) for code in clock_codes]) for bit in range(7)}
        try:
            runner.run("trim", fill("trim.sp", header=header, netlist=netlist, root=ROOT,
                                    stairs=staircase([level for _, level, _ in plan]),
                                    stop=f"{len(plan) * TCLK + 2e-9:.6e}", **fields), ["trim.dat"])
            break
        except BlockError as problem:
            # a staircase level that sits on a trip can stop the run, so step every level by half a step
            if "timestep too small" not in str(problem).lower() or shift > 0:
                raise
            print(f"  trim run stopped ({problem}); stepping the staircase by half a step", flush=True)
            reruns.append(str(problem))
    table = read_sweep(runner.folder / "trim.dat")
    trips = trip_points(table, plan, vdd)
    windows = clock_windows(table, vdd)
    centre = trips[TRIM_CENTRE]
    low, high = trips[0][0] - centre[0], trips[127][0] - centre[0]
    figures = {
        "trim_step_mv": (trips[TRIM_NEAR][0] - centre[0]) / (TRIM_NEAR - TRIM_CENTRE) * 1e3,
        "trim_range_mv": [low * 1e3, high * 1e3],
        "trim_range_low_mv": low * 1e3,
        "trim_range_high_mv": high * 1e3,
        "trip_mv": {str(code): round(trip * 1e3, 5) for code, (trip, _, _, _) in trips.items()},
        "trim_reruns": reruns,
    }
    if not (low < 0 < high) or figures["trim_step_mv"] <= 0:
        raise BlockError(f"the trim does not move the trip as its code does: {figures['trip_mv']}")
    near = [clock for clock, (code, level, counted) in enumerate(plan)
            if code == TRIM_CENTRE and counted and abs(level - centre[0]) <= 3e-3]
    return figures, table, windows, near


# noise

def window_weight(frequency, window):
    """Return the power response of a latch that averages its input over the window."""
    return np.sinc(frequency * window) ** 2


def integrated_rms(frequency, density, weight=1.0):
    """Return the rms of a noise density in V/sqrt(Hz), weighted in power and integrated over frequency."""
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise BlockError("the noise run's frequencies do not rise")
    return float(np.sqrt(trapezoid(density ** 2 * weight, frequency)))


def corner_frequency(frequency, gain):
    """Return the frequency where the gain first falls 3 dB below its value at the lowest frequency."""
    level = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise BlockError("the gain never falls 3 dB within the noise run")
    k = below[0]
    share = (gain[k - 1] - level) / (gain[k - 1] - gain[k])
    return float(frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share)


def noise_table(runner, name, names):
    table = read_sweep(runner.folder / f"{name}.dat")
    frequency = column(table, "frequency")
    return frequency, [column(table, column_name) for column_name in names]


def comparator_noise(runner, header, netlist, trim_table, windows, clocks):
    """Return the comparator's noise figures at its input, and the preamp's gain and the window for the reference."""
    # preamp with the latch precharged
    runner.run("preamp_noise", fill("preamp_noise.sp", header=header, netlist=netlist, root=ROOT), ["preamp_noise.dat"])
    frequency, (output, referred) = noise_table(runner, "preamp_noise", ["onoise_spectrum", "inoise_spectrum"])
    gain = output / referred
    window = integration_time(windows, clocks)
    preamp = integrated_rms(frequency, output, window_weight(frequency, window)) / gain[0]
    preamp_full = integrated_rms(frequency, output) / gain[0]
    pole = corner_frequency(frequency, gain)

    # The whole latch midway through its integration: the input pair, the tail, the
    # cross-coupled pairs, the trim varactors and their drivers all add their noise, and its
    # input-referred density at da - db is averaged over the integration window like the
    # preamp's.
    level, integrating, regenerating = latch_bias(trim_table, windows, clocks, window / 2)
    log = runner.run("latch_noise", fill("latch_noise.sp", header=header, netlist=netlist, input_v=f"{level:.6f}",
                                         integrating_v=f"{integrating:.6f}", regenerating_v=f"{regenerating:.6f}"),
                     ["latch_noise.dat"])
    tail, current = integrating_pair(printed_values(log), integrating)
    latch_frequency, (_, latch_density) = noise_table(runner, "latch_noise", ["onoise_spectrum", "inoise_spectrum"])
    latch = integrated_rms(latch_frequency, latch_density, window_weight(latch_frequency, window)) / gain[0]

    total = math.hypot(preamp, latch)
    return {
        "comparator_uv_rms": total * 1e6,
        "preamp_uv_rms": preamp * 1e6,
        "preamp_unwindowed_uv_rms": preamp_full * 1e6,
        "latch_uv_rms": latch * 1e6,
        "preamp_gain": float(gain[0]),
        "preamp_pole_hz": pole,
        "integration_time_s": window,
        "latch_bias_v": {"input": level, "integrating": integrating, "regenerating": regenerating, "tail": tail},
        "latch_pair_a": current,
        "noise_note": ("estimate from .noise, not a transient figure: the preamp's output noise with the latch "
                       "precharged, and the whole latch's input-referred noise at da - db with the strobe on and its "
                       "nodes held at their levels midway through the integration, both averaged over the latch's "
                       f"integration time ({window * 1e12:.0f} ps, strobe to the peak of |da - db| in the trim run) "
                       "and referred to the comparator input by the preamp's "
                       "low-frequency gain, integrated from 1 kHz to 100 GHz"),
    }, (frequency, gain, window)


def noise_figures(runner, header, netlist, trim_table, windows, clocks, attenuation):
    figures, comparator = comparator_noise(runner, header, netlist, trim_table, windows, clocks)
    figures["comparator_input_uv_rms"] = figures["comparator_uv_rms"] / attenuation
    figures["noise_note"] += "; comparator_input_uv_rms is referred to the converter's input through the array's attenuation"
    return figures, comparator


# reference

def string_resistance(values):
    """Return (total resistance, unit resistances) of the string from its operating point."""
    current, high, low = needed(values, "string_a", "v(vrefh)", "v(vrefl)")
    taps = [low] + needed(values, *[f"v(xrdac.t{k})" for k in range(1, 32)]) + [high]
    if current <= 0:
        raise BlockError(f"the string carries {current:.4e} A")
    units = np.diff(taps) / current
    if np.any(units <= 0):
        raise BlockError("a string unit shows no positive resistance")
    return (high - low) / current, units, (np.array(taps) - low) / (high - low)


def vrefn_loads(log, codes=(16,)):
    """Return {code: (capacitance, resistance)} that the vrefn admittance lines of the reference run carry."""
    rows = tagged_rows(log, "vrefn_load", 3)
    loads = {int(code): (c, r) for code, c, r in rows}
    if len(rows) != len(codes) or sorted(loads) != sorted(codes):
        raise BlockError(f"the reference run printed vrefn loads for codes {[int(row[0]) for row in rows]}, "
                         f"not {list(codes)}")
    if any(c <= 0 or r <= 0 for c, r in loads.values()):
        raise BlockError(f"a vrefn load is not positive: {loads}")
    return loads


def reference_figures(runner, header, netlist, comparator=None, attenuation=None):
    """Return the string's taps and the load on vrefn, and with comparator the reference node's noise."""
    noise = comparator is not None
    log = runner.run("reference", fill("reference.sp", header=header, netlist=netlist, root=ROOT, noise_run=int(noise)),
                     ["reference_noise.dat"] if noise else [])
    total, units, fractions = string_resistance(printed_values(log))
    loads = vrefn_loads(log)
    figures = {
        "r_total_ohm": total,
        "r_unit_ohm": float(np.mean(units)),
        "r_unit_range_ohm": [float(units.min()), float(units.max())],
        "tap_fraction": [float(value) for value in fractions],
        "c_vrefn_f": loads[16][0],
        "r_vrefn_ohm": loads[16][1],
    }
    if not noise:
        return figures

    # top-plate noise through the comparator's response
    frequency, (density,) = noise_table(runner, "reference_noise", ["onoise_spectrum"])
    preamp_frequency, gain, window = comparator
    response = (np.interp(frequency, preamp_frequency, gain) / gain[0]) ** 2 * window_weight(frequency, window)
    top = integrated_rms(frequency, density, response)
    figures.update({
        "reference_top_uv_rms": top * 1e6,
        "reference_input_uv_rms": top / attenuation * 1e6,
        "reference_unfiltered_top_uv_rms": integrated_rms(frequency, density) * 1e6,
    })
    return figures


# array

def array_figures(runner, header, netlist):
    """Return each bit's share of the array, and the offset that the opening top-plate switch leaves.

    Each share is the top plate's response to vrefp with that bit on it.

    The last run moves both buses, so its response is the whole array's (with the dummy unit)
    over the top plate's total capacitance; each share is a bit's response over it.
    """
    log = runner.run("array", fill("array.sp", header=header, netlist=netlist, root=ROOT))
    rows = tagged_rows(log, "bit_weight", 2)
    weights = {int(bit): value for bit, value in rows}
    if sorted(weights) != list(range(6)):
        raise BlockError(f"the array run printed weights for bits {sorted(weights)}, not 0 to 5")
    whole = weights[5]
    shares = [weights[bit] / whole for bit in range(5)]
    if not 0 < whole <= 1 or any(share <= 0 for share in shares):
        raise BlockError(f"the array's weights are out of range: {weights}")
    injection = tagged_rows(log, "top_injection", 1)
    if len(injection) != 1:
        raise BlockError("the array run printed no top-plate injection")
    return {"bit_share": shares, "array_attenuation": whole, "top_injection_mv": injection[0][0] * 1e3}


# all blocks

def run_blocks(header, netlist, workdir, corner, vdd, temp, static=False):
    """Run the block simulations at one corner and return their figures, also written to blocks.json.

    Scalars and lists are in SI units unless the name says otherwise. The error model reads
    the figures that urbsar.model names in STATIC_FIGURES and DYNAMIC_FIGURES, and the other
    figures show where they come from. With
    static, only the runs of the model's noise-free transfer are made (settling, trim, string
    and array), without the sampler's tracking runs and the .noise decks. Any failed run or
    unreadable result raises BlockError.
    """
    header, netlist, workdir = str(Path(header).resolve()), str(Path(netlist).resolve()), Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    runner = Runner(workdir)
    figures = {"corner": corner, "vdd": float(vdd), "temp": float(temp)}

    if not static:
        figures.update(sampler_figures(runner, header, netlist, float(temp)))
    figures.update(settle_figures(runner, header, netlist))
    trim, trim_table, windows, clocks = trim_figures(runner, header, netlist, float(vdd))
    figures.update(trim)
    if static:
        figures.update(reference_figures(runner, header, netlist))
    else:
        noise, comparator = noise_figures(runner, header, netlist, trim_table, windows, clocks, figures["attenuation"])
        figures.update(noise)
        figures.update(reference_figures(runner, header, netlist, comparator, figures["attenuation"]))
    figures.update(array_figures(runner, header, netlist))

    figures["cpu_s"] = dict(runner.cpu)
    figures["cpu_total_s"] = round(sum(runner.cpu.values()), 2)
    (workdir / "blocks.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def printed_lines(figures, prefix=PREFIX):
    """Return 'name = value' lines of every number among the figures, lists and tables by index or key."""
    lines = []

    def add(name, value):
        if isinstance(value, bool) or isinstance(value, str):
            return
        if isinstance(value, dict):
            for key, item in value.items():
                add(f"{name}_{key}", item)
        elif isinstance(value, (list, tuple)):
            if value and all(isinstance(item, str) for item in value) or not value:
                lines.append(f"{prefix}{name}_count = {len(value)}")
                return
            for index, item in enumerate(value):
                add(f"{name}_{index}", item)
        else:
            number = float(value)
            if not math.isfinite(number):
                raise BlockError(f"{name} is not finite")
            lines.append(f"{prefix}{name} = {number:.6g}")

    for name, value in figures.items():
        add(name, value)
    return lines


def main(argv=None):
    try:
        bench = bench_environment()
    except SetupError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    try:
        figures = run_blocks(bench.header, bench.netlist, bench.folder, bench.corner, bench.vdd, bench.temp)
        lines = printed_lines(figures)
    except (BlockError, WaveError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
