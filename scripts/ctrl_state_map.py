#!/usr/bin/env python3
"""Controller state map"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from gates_to_spice import spice_name  # noqa: E402
from urbsar.ctrlstate import SEQUENTIAL, STORAGE, StateError, replay, write_events  # noqa: E402

PERIOD_PS = 1e12 / 24e6
CLOCKS = 1200
RELEASE_CLOCKS = 3
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
LATCH_OUTPUT = {"sg13g2_lgcp_1": "int_fwire_int_GATE"}


def storage_cells(text):
    """Return (instance, cell, Q net) of every state-holding cell of a Yosys netlist."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    found = []
    for cell, name, body in re.findall(r"^\s*(sg13g2_\w+)\s+(\\?\S+)\s*\((.*?)\);", text, flags=re.S | re.M):
        if not SEQUENTIAL.fullmatch(cell):
            continue
        if cell not in STORAGE:
            raise StateError(f"{name.lstrip(chr(92))}: no storage nodes are known for {cell}")
        pins = {pin: net.strip().lstrip("\\").strip() for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)}
        found.append((name.lstrip("\\"), cell, pins.get("Q")))
    if not found:
        raise StateError("the netlist holds no storage cell")
    return found


def random_events(seed):
    """Return replay rows: reset released between edges after a few clocks, then a random decision every clock."""
    generator = np.random.default_rng(seed)
    rows = [(0, 0, 0, 0)]
    reset, decision = 0, 0
    for clock in range(CLOCKS):
        edge = round(clock * PERIOD_PS) + 1000
        rows.append((edge, 1, reset, decision))
        reset = int(clock >= RELEASE_CLOCKS)
        rows.append((edge + round(0.3 * PERIOD_PS), 1, reset, decision))
        rows.append((edge + round(0.5 * PERIOD_PS), 0, reset, decision))
        decision = int(generator.integers(2))
        rows.append((edge + round(0.65 * PERIOD_PS), 0, reset, decision))
    return rows


def compile_replay(target, sources, flags=()):
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-implicit-dimensions", *flags,
               "-s", "ctrl_replay", "-o", str(target), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    trouble = [line for line in (done.stdout + done.stderr).splitlines()
               if "sorry: ifnone" not in line and re.search(r"error|sorry", line, flags=re.I)]
    if done.returncode != 0 or trouble or not target.is_file():
        raise StateError(f"iverilog failed on {target.name}: {' '.join(trouble)[:400]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="match the controller's storage cells to its RTL registers")
    parser.add_argument("gates", help="the gate netlist from Yosys")
    parser.add_argument("rtl", help="the controller's RTL")
    parser.add_argument("bench", help="the replay testbench")
    parser.add_argument("output", help="the state map to write")
    parser.add_argument("--work", default=None, help="folder for the replays (default: beside the output)")
    args = parser.parse_args(argv)

    try:
        cells = storage_cells(Path(args.gates).read_text())
        work = Path(args.work or Path(args.output).parent / "ctl" / "state_map")
        work.mkdir(parents=True, exist_ok=True)
        library = Path(os.environ["PDK_ROOT"]) / CELLS

        # replay one random record on both views
        print(f"replaying {CLOCKS} clocks of random decisions on the RTL and on {len(cells)} storage cells", flush=True)
        write_events(work / "random.events", random_events(seed=1))
        compile_replay(work / "rtl.vvp", [args.bench, args.rtl])
        compile_replay(work / "gates.vvp", [args.bench, args.gates, library / "sg13g2_stdcell.v", library / "sg13g2_udp.v"],
                       flags=["-gno-specify"])
        rtl = replay(work / "rtl.vvp", "random.events", "rtl.vcd", work)
        gates = replay(work / "gates.vvp", "random.events", "gates.vcd", work)

        # sample each clock's high and low phase
        instants = [round(clock * PERIOD_PS + 1000 + share * PERIOD_PS)
                    for clock in range(RELEASE_CLOCKS + 4, CLOCKS - 1) for share in (0.25, 0.85)]
        traces = {}
        for name in rtl.bits():
            try:
                traces[name] = rtl.trace(name, instants)
            except StateError:
                continue

        # match every cell to the bit that it holds
        # Yosys renames the flip-flops whose reset sets them and stores them
        # inverted, so those are found by their trace alone.
        lines = []
        for instance, cell, net in cells:
            probe = f"{instance}.{LATCH_OUTPUT.get(cell, 'Q')}"
            held = gates.trace(probe, instants)
            scope = instance.rsplit(".", 1)[0] + "." if "." in instance else None

            def preference(match):
                name, inverted = match
                return (name != net, not (scope and name.startswith(scope)), rtl.kinds[re.sub(r"\[\d+\]$", "", name)] != "reg",
                        inverted, len(name), name)

            matches = sorted(((name, inverted) for name, trace in traces.items()
                              for inverted in (False, True) if np.array_equal(trace ^ inverted, held)), key=preference)
            if not matches:
                raise StateError(f"{instance} ({cell}, Q {net}) follows no RTL register")
            if net in traces and matches[0][0] != net:
                raise StateError(f"{instance} drives {net} but does not follow the RTL's {net}")
            name, inverted = matches[0]
            lines.append(f"x{spice_name(instance)} {cell} {name} {'inverted' if inverted else 'same'}")
            if net not in traces:
                print(f"{instance}: {name} {'inverted' if inverted else ''} ({len(matches)} equal bits)")
    except (StateError, KeyError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    Path(args.output).write_text("# storage cell, kit cell, RTL bit, sense\n" + "\n".join(lines) + "\n")
    print(f"wrote {args.output}: {len(lines)} storage cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
