#!/usr/bin/env python3
"""Gate netlist to SPICE."""

import os
import re
import sys

PORTS = (
    ["clk", "rst_n", "q", "sample", "cal"]
    + [f"sel{i}" for i in range(32)]
    + [f"b{i}" for i in range(5)]
    + [f"trim{i}" for i in range(7)]
    + ["cmp_en"]
    + [f"dout{i}" for i in range(10)]
    + ["valid", "cal_done", "vdd", "vss"]
)

CELL_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_cell_pins(path):
    """Return the subcircuit pin order of every kit cell."""
    pins = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    return pins


def spice_name(net):
    """Turn a Verilog net name into a SPICE node name."""
    net = net.strip().lstrip("\\").strip()
    match = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if match:
        base, index = match.groups()
        if any(port == f"{base}{index}" for port in PORTS):
            return f"{base}{index}"
        return f"{base}_{index}"
    return re.sub(r"[^\w]", "_", net)


def parse_netlist(text):
    """Return the cell instances and the aliases of a Yosys netlist."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    instances = []
    for match in re.finditer(r"^\s*(sg13g2_\w+)\s+(\\?\S+)\s*\((.*?)\);", text, flags=re.S | re.M):
        cell, name, body = match.groups()
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body):
            connections[pin] = spice_name(net)
        instances.append((cell, spice_name(name), connections))
    aliases = []
    for left, right in re.findall(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", text, flags=re.M):
        aliases.append((spice_name(left), spice_name(right)))
    return instances, aliases


def resolve(aliases):
    """Map each aliased net onto one name, a port where there is one."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right in aliases:
        root_left, root_right = find(left), find(right)
        if root_left == root_right:
            continue
        if root_left in PORTS and root_right in PORTS:
            raise SystemExit(f"ports {root_left} and {root_right} are shorted")
        if root_right in PORTS:
            parent[root_left] = root_right
        else:
            parent[root_right] = root_left
    return {net: find(net) for net in parent}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: gates_to_spice.py GATES.v OUT.spice")
    source, target = sys.argv[1:]
    library = os.path.join(os.environ["PDK_ROOT"], CELL_LIBRARY)
    print(f"reading {source}")
    pins = read_cell_pins(library)
    with open(source) as handle:
        instances, aliases = parse_netlist(handle.read())
    if not instances:
        raise SystemExit("no cell instances found")
    names = resolve(aliases)

    lines = [
        "* SAR controller on kit cells",
        f"* Include the kit's cell netlist ($PDK_ROOT/{CELL_LIBRARY}) beside this file.",
        "",
        ".subckt sar_ctrl_gates " + " ".join(PORTS),
    ]
    used = set()
    for cell, name, connections in instances:
        if cell not in pins:
            raise SystemExit(f"cell {cell} is not in the kit's netlist")
        nodes = []
        for pin in pins[cell]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in connections:
                net = names.get(connections[pin], connections[pin])
                nodes.append(net)
                used.add(net)
            elif pin == "Q_N":
                nodes.append(f"{name}_q_n")
            else:
                raise SystemExit(f"{name}: pin {pin} of {cell} is not connected")
        lines.append(f"x{name} " + " ".join(nodes) + f" {cell}")
    lines.append(".ends sar_ctrl_gates")

    missing = [port for port in PORTS if port not in used and port not in ("vdd", "vss")]
    if missing:
        raise SystemExit("ports without a cell: " + " ".join(missing))

    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {target}: {len(instances)} cells")


if __name__ == "__main__":
    main()
