"""Controller register state from an Icarus replay, as kit-cell initial conditions"""

import re
import subprocess
from pathlib import Path

import numpy as np

from .waves import crossings

# Storage nodes of the kit's state-holding cells, with their sense against Q
# (or against the latched enable of the clock gate). Read from the cell
# subcircuits of the kit's SPICE netlist: net6/net4 are the master loop,
# net5/net2 the slave loop, whose net5 drives Q through two inverters, and
# net1/int_GATE the gating latch.
STORAGE = {
    "sg13g2_dfrbpq_1": {"net4": True, "net6": False, "net5": True, "net2": False},
    "sg13g2_dfrbpq_2": {"net4": True, "net6": False, "net5": True, "net2": False},
    "sg13g2_dfrbp_1": {"net4": True, "net6": False, "net5": True, "net2": False},
    "sg13g2_dfrbp_2": {"net4": True, "net6": False, "net5": True, "net2": False},
    "sg13g2_lgcp_1": {"int_GATE": True, "net1": False},
}
SEQUENTIAL = re.compile(r"sg13g2_(s?df\w*|dl[hl]\w*|s?lgcp\w*|sighold)")


class StateError(ValueError):
    """A replay, dump or state map that is missing, garbled or inconsistent."""


class Dump:
    """Value changes of a VCD file, by hierarchical name below the scope root."""

    def __init__(self, path, root="ctrl_replay.dut"):
        path = Path(path)
        if not path.is_file():
            raise StateError(f"{path}: no such dump")
        self.path = path
        self.kinds, self.widths, self.lowest, self.changes = {}, {}, {}, {}
        codes = {}
        scope = []
        instant = 0
        stamped = False
        words = iter(path.read_text(errors="replace").split())
        for word in words:
            if word == "$scope":
                next(words)
                scope.append(next(words).lstrip("\\"))
                self._skip(words)
            elif word == "$upscope":
                scope.pop()
                self._skip(words)
            elif word == "$var":
                kind, width, code, name = next(words), int(next(words)), next(words), next(words)
                span = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", "".join(self._skip(words)))
                full = ".".join(scope + [name.lstrip("\\")])
                names = codes.setdefault(code, [])
                if not full.startswith(root + "."):
                    continue
                full = full[len(root) + 1:]
                self.kinds[full], self.widths[full] = kind, width
                self.lowest[full] = min(int(number) for number in span.groups() if number) if span else None
                names.append(full)
                self.changes[full] = ([], [])
            elif word in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
                continue
            elif word.startswith("$"):
                self._skip(words)
            elif word.startswith("#"):
                instant, stamped = int(word[1:]), True
            elif word[0] in "bBrR":
                self._record(codes, next(words), instant, word[1:])
            elif word[0] in "01xXzZ":
                self._record(codes, word[1:], instant, word[0])
            else:
                raise StateError(f"{path}: cannot read '{word[:30]}'")
        if not stamped or not self.changes:
            raise StateError(f"{path}: the dump holds no values")
        self.end = instant

    @staticmethod
    def _skip(words):
        rest = []
        for word in words:
            if word == "$end":
                return rest
            rest.append(word)
        raise StateError("the dump ends inside a declaration")

    def _record(self, codes, code, instant, value):
        if code not in codes:
            raise StateError(f"{self.path}: a value of an undeclared signal")
        for name in codes[code]:
            times, values = self.changes[name]
            if times and times[-1] == instant:
                values[-1] = value.lower()
            else:
                times.append(instant)
                values.append(value.lower())

    def _locate(self, name):
        if name in self.changes and self.lowest[name] is None:
            return name, 0
        match = re.fullmatch(r"(.+?)\[(\d+)\]", name)
        if not match or match.group(1) not in self.changes:
            raise StateError(f"{self.path}: no signal {name}")
        signal, index = match.group(1), int(match.group(2)) - (self.lowest[match.group(1)] or 0)
        if not 0 <= index < self.widths[signal]:
            raise StateError(f"{self.path}: {name} is outside the vector")
        return signal, index

    def trace(self, name, instants_ps):
        """Return one bit, such as 'trim_code[6]' or 'cal_gate.enable_latched', at each instant in ps."""
        signal, index = self._locate(name)
        times, values = self.changes[signal]
        positions = np.searchsorted(times, instants_ps, side="right") - 1
        if np.any(positions < 0):
            raise StateError(f"{name} is not dumped before {np.min(instants_ps)} ps")
        width = self.widths[signal]
        levels = []
        for value in values:
            bit = value.rjust(width, "0" if value[0] in "01" else value[0])[-1 - index]
            levels.append(int(bit) if bit in "01" else -1)
        result = np.array(levels)[positions]
        if np.any(result < 0):
            bad = np.asarray(instants_ps)[result < 0][0]
            raise StateError(f"{name} is unknown at {bad} ps")
        return result.astype(bool)

    def bit(self, name, instant_ps):
        """Return one bit at one instant in ps."""
        return int(self.trace(name, [instant_ps])[0])

    def bits(self):
        """Return every single-bit name of the dump, vectors split into bits, parameters left out."""
        names = []
        for signal, width in self.widths.items():
            if self.kinds[signal] == "parameter":
                continue
            if self.lowest[signal] is None:
                names.append(signal)
            else:
                names += [f"{signal}[{self.lowest[signal] + i}]" for i in range(width)]
        return names


def input_events(time, clock, reset, decision, level):
    """Return (ps, clk, rst_n, q) rows: the levels at the start, then a row at each crossing of level."""
    signals = [np.asarray(clock), np.asarray(reset), np.asarray(decision)]
    levels = [int(signal[0] > level) for signal in signals]
    changes = []
    for number, signal in enumerate(signals):
        for rising in (True, False):
            changes += [(round(instant * 1e12), number, int(rising)) for instant in crossings(time, signal, level, rising)]
    rows = [(0, *levels)]
    for instant, number, value in sorted(changes):
        levels[number] = value
        if rows[-1][0] == instant:
            rows[-1] = (instant, *levels)
        else:
            rows.append((instant, *levels))
    return rows


def write_events(path, rows):
    Path(path).write_text("".join(f"{row[0]} {row[1]} {row[2]} {row[3]}\n" for row in rows))


def replay(vvp, events, dump, folder):
    """Run the replay testbench on an events file, and return its dump."""
    if not Path(vvp).is_file():
        raise StateError(f"{vvp} is missing; run make rtl-gates")
    done = subprocess.run(["vvp", "-n", str(Path(vvp).resolve()), f"+events={events}", f"+vcd={dump}"], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0 or "replayed" not in done.stdout:
        raise StateError(f"the replay of {events} failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-300:]}")
    return Dump(Path(folder) / dump)


def read_state_map(path):
    """Return (instance, cell, signal, inverted) rows of a state map written by scripts/ctrl_state_map.py."""
    path = Path(path)
    if not path.is_file():
        raise StateError(f"{path} is missing; run make rtl-gates")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 4 or words[1] not in STORAGE or words[3] not in ("same", "inverted"):
            raise StateError(f"{path}:{number}: expected 'instance cell signal same|inverted', found '{line.strip()[:60]}'")
        rows.append((words[0], words[1], words[2], words[3] == "inverted"))
    if not rows:
        raise StateError(f"{path}: the map names no storage cell")
    return rows


def initial_conditions(rows, dump, instant_ps, vdd, prefix):
    """Return .ic lines that set every storage node of the mapped cells to the dumped state."""
    lines = []
    for instance, cell, signal, inverted in rows:
        value = dump.bit(signal, instant_ps) ^ inverted
        for node, sense in STORAGE[cell].items():
            level = vdd if value == sense else 0.0
            lines.append(f".ic v({prefix}.{instance}.{node})={level:g}")
    return lines


def unheld_conditions(log, conditions, tolerance):
    """Return the initial conditions that ngspice's initial transient solution does not show within tolerance."""
    table = re.search(r"Initial Transient Solution\s*-+\s*Node\s+Voltage\s*-+\s+-+[ \t]*\n(.*?)(?:\n\s*\n|\Z)", log, flags=re.S)
    if not table:
        raise StateError("the log shows no initial transient solution")
    voltages = {}
    for line in table.group(1).splitlines():
        words = line.split()
        if len(words) == 2:
            try:
                voltages[words[0].lower()] = float(words[1])
            except ValueError:
                raise StateError(f"cannot read '{line.strip()}' in the initial transient solution") from None
    unheld = []
    for condition in conditions:
        match = re.fullmatch(r"\.ic v\((\S+)\)=(\S+)", condition)
        if not match:
            raise StateError(f"cannot read the initial condition '{condition}'")
        node, level = match.group(1).lower(), float(match.group(2))
        if node not in voltages or abs(voltages[node] - level) > tolerance:
            unheld.append(f"{node} is {voltages.get(node, 'missing')} for {level:g}")
    return unheld
