# bias layout

import os
import sys
from collections import defaultdict

# add this folder to sys.path, which klayout -r leaves out, to import the helpers
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from helpers import GAP, Drawing, Element, Row, channel_pins, fail, flat_netlist, mos, resistor, snap, tie

NETLIST = globals().get("netlist", "circuits/bias.spice")
OUTPUT = globals().get("output", "build/layout/bias.gds")
TOP = "bias"

UNITS = 4             # series rppd units of the core resistor, one row
GROUP_GAP = 2.0       # matched devices to the start-up devices
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.24
TRACK_END = 0.3
CLEAR = 0.5           # between a row and the nearest track of its channel
SLOT_PITCH = 0.6
SLOT_CLEAR = 1.0      # rows to the first Metal4 vertical


def nets(device):
    return dict(zip("dgsb", device["nets"]))


def mirror(drawing, devices):
    """The PMOS mirror as one PCell: dummy, each device's two fingers about its own drain, dummy."""
    first = devices[0]
    supply = nets(first)["s"]
    if any((d["w"], d["l"], d["ng"]) != (first["w"], first["l"], 2) or nets(d)["s"] != supply or nets(d)["b"] != supply
           for d in devices):
        fail("the mirror must be equal PMOS devices of two fingers on one supply")
    stripes, gates = [supply, supply], [supply]
    for device in devices:
        stripes += [nets(device)["d"], supply]
        gates += [nets(device)["g"]] * 2
    stripes.append(supply)
    gates.append(supply)
    return mos(drawing, "mirror", first["model"], len(gates) * first["w"] / 2, first["l"], len(gates), stripes, gates)


def core(drawing, diode, units):
    """The NMOS 1:4 core, common-centroid: two units, the diode, two units, each flanked by
    dummy fingers whose nets are all one of its own."""
    if len(units) != 4 or any((d["w"], d["l"], d["ng"]) != (diode["w"], diode["l"], 1) for d in units) \
            or len({tuple(d["nets"]) for d in units}) != 1:
        fail("the core must be a diode and four equal parallel units of one finger")
    unit, one = nets(units[0]), nets(diode)
    parts = [(units[:2], [unit["s"], unit["s"], unit["d"], unit["s"]], [unit["s"], unit["g"], unit["g"]]),
             ([diode], [one["s"], one["s"], one["d"], one["d"]], [one["s"], one["g"], one["d"]]),
             (units[2:], [unit["s"], unit["d"], unit["s"], unit["s"]], [unit["g"], unit["g"], unit["s"]])]
    return [mos(drawing, "+".join(d["name"] for d in group), diode["model"], 3 * diode["w"], diode["l"], 3, stripes,
                gates) for group, stripes, gates in parts]


def single(drawing, device):
    d = nets(device)
    return mos(drawing, device["name"], device["model"], device["w"], device["l"], 1, [d["s"], d["d"]], d["g"])


def pull_up(drawing, upper, lower):
    """The two start-up PMOS in series as one PCell of two fingers."""
    a, b = nets(upper), nets(lower)
    if (upper["w"], upper["l"]) != (lower["w"], lower["l"]) or a["d"] != b["s"] or a["g"] != b["g"]:
        fail("the pull-up must be two equal PMOS in series with one gate")
    return mos(drawing, "pullup", upper["model"], 2 * upper["w"], upper["l"], 2, [a["s"], a["d"], b["d"]], a["g"])


def string(drawing, device, ground):
    """The resistor as UNITS series units between shorted dummies. Each unit turns at alternate
    heads, joined in Metal2 to its neighbour, so only the two ends leave as pins."""
    low_net, high_net = device["nets"][:2]
    nodes = [low_net] + [f"{device['name']}_{k}" for k in range(1, UNITS)] + [high_net]
    row = Element("string")
    pitch = snap(device["w"] + 0.4 + GAP)
    heads = {}
    for k in range(UNITS + 2):
        if k in (0, UNITS + 1):
            unit = resistor(drawing, "dummy", device["w"], device["l"] / UNITS, ground, ground)
            # the far head is tied to the near one in Metal1 and has no via of its own
            unit.pins.pop()
            head_low, head_high = unit.shapes[0], unit.shapes[2]
            del unit.shapes[3]
            unit.shapes.append(("m1", head_low[1], head_low[2], head_low[1] + 0.31, head_high[4]))
        else:
            first, second = nodes[k - 1], nodes[k]
            low, high = (first, second) if k % 2 else (second, first)
            unit = resistor(drawing, device["name"], device["w"], device["l"] / UNITS, low, high)
            for net, x, y, _ in unit.pins:
                heads.setdefault(net, []).append((x + k * pitch, y))
            unit.pins = [pin for pin in unit.pins if pin[0] in (low_net, high_net)]
        row.add(unit, k * pitch)
    for net in nodes[1:-1]:
        (x1, y), (x2, _) = sorted(heads[net])
        row.shapes.append(("m2", x1 - 0.1, y - 0.145, x2 + 0.1, y + 0.145))
    row.height = max(shape[4] for shape in row.shapes)
    return row


def wire(drawing, rows, stack, ports):
    """Stack the rows and channels from the top and draw each pin's Metal2 stub, one Metal3 track
    for each net in each channel, and Metal4 verticals right of the rows for nets in several channels."""
    pins = channel_pins(rows)
    channels = [item for kind, item in stack if kind == "channel"]
    reach = defaultdict(set)
    for channel in channels:
        for pin in pins[channel]:
            reach[pin[0]].add(channel)
    right = max(row.point(e, e.left if e.flip else e.right, 0)[0] for row in rows for e in row.elements)
    shared = sorted(net for net in reach if len(reach[net]) > 1)
    verticals = {net: snap(right + SLOT_CLEAR + k * SLOT_PITCH) for k, net in enumerate(shared)}

    # one track a net in each channel, ordered by their left ends
    tracks = {}
    for channel in channels:
        xs = defaultdict(list)
        for net, x, *_ in pins[channel]:
            xs[net].append(x)
        for net in xs:
            xs[net] += [verticals[net]] if net in verticals else []
        tracks[channel] = sorted((min(found) - TRACK_END, max(found) + TRACK_END, net) for net, found in xs.items())

    # rows and channels from the top
    track_y, cursor = {}, 0.0
    for kind, item in stack:
        if kind == "channel":
            for k, (_, _, net) in enumerate(tracks[item]):
                track_y[item, net] = snap(cursor - CLEAR - k * TRACK_PITCH)
            cursor = snap(cursor - 2 * CLEAR - (len(tracks[item]) - 1) * TRACK_PITCH)
        else:
            item.y = 0.0
            item.y = snap(cursor - item.span()[1])
            cursor = item.span()[0]
    for row in rows:
        row.draw(drawing)

    # stubs, tracks and verticals
    for channel in channels:
        for net, x, row, element, y in pins[channel]:
            y_pin, y_track = row.point(element, 0, y)[1], track_y[channel, net]
            drawing.box("m2", x - 0.1, min(y_pin, y_track) - 0.145, x + 0.1, max(y_pin, y_track) + 0.145)
            drawing.via("via2", x, y_track)
        for left, end, net in tracks[channel]:
            y = track_y[channel, net]
            drawing.box("m3", left, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)
    for net, x in verticals.items():
        ys = [track_y[channel, net] for channel in channels if (channel, net) in track_y]
        for y in ys:
            drawing.via("via3", x, y)
        drawing.box("m4", x - 0.12, min(ys) - 0.145, x + 0.12, max(ys) + 0.145)

    # port labels on their first tracks
    for port in ports:
        channel = next((c for c in channels if (c, port) in track_y), None)
        if channel is None:
            fail(f"port {port} has no wire")
        left, end, _ = next(track for track in tracks[channel] if track[2] == port)
        y = track_y[channel, port]
        drawing.label(port, "m3", left, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)
    print(f"bias: {', '.join(f'{c} {len(tracks[c])} tracks' for c in channels)}; verticals {', '.join(shared)}")


def main():
    ports, found, _ = flat_netlist(NETLIST, TOP, ("sg13_lv_nmos", "sg13_lv_pmos", "rppd"))
    devices = {device["name"]: device for device in found}
    print(f"bias: {len(devices)} devices from {NETLIST}")
    vdd, vss = "vdd", "vss"
    drawing = Drawing(TOP)

    # Mirror: the core's two PMOS and the output, interdigitated pairs between dummies
    names = ["xmp1", "xmpo", "xmp2"]
    pmos_row = Row("pmos", False, channels={"below": "p"}, well=True)
    pmos_end = pmos_row.pack([tie("ntap", vdd), mirror(drawing, [devices[n] for n in names]), tie("ntap", vdd)], 0.0)

    # Core under the mirror, and the resistor's row of units beside it
    resistors = [n for n in devices if devices[n]["model"] == "rppd"]
    if len(resistors) != 1:
        fail("the core must have one rppd resistor")
    nmos_row = Row("nmos", True, channels={"above": "n"})
    units = sorted(n for n in devices if n.startswith("xmn2"))
    names += ["xmn1"] + units + resistors
    parts = core(drawing, devices["xmn1"], [devices[n] for n in units])
    parts += [tie("ptap", vss), string(drawing, devices[resistors[0]], vss)]
    nmos_end = nmos_row.pack([tie("ptap", vss)] + parts + [tie("ptap", vss)], 0.0)

    # Start-up apart, at the right of each row
    names += ["xms1", "xms2", "xmss", "xmsk"]
    pmos_row.pack([pull_up(drawing, devices["xms1"], devices["xms2"]), tie("ntap", vdd)], pmos_end + GROUP_GAP)
    nmos_row.pack([single(drawing, devices["xmss"]), single(drawing, devices["xmsk"]), tie("ptap", vss)],
                  nmos_end + GROUP_GAP)

    missing = sorted(set(devices) - set(names))
    if missing:
        fail(f"devices not drawn: {missing}")
    rows = [pmos_row, nmos_row]
    stack = [("row", pmos_row), ("channel", "p"), ("channel", "n"), ("row", nmos_row)]
    wire(drawing, rows, stack, ports)
    box = drawing.write(OUTPUT)
    print(f"bias: wrote {OUTPUT}, {box.width():.1f} x {box.height():.1f} um = {box.area():.0f} um2")


main()
