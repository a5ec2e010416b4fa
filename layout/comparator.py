# comparator layout: preamp and latch

import os
import re
import sys
from collections import defaultdict

import klayout.db as db

# add this folder to sys.path, which klayout -r leaves out, to import the helpers
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from helpers import GAP, Drawing, Element, Row, channel_pins, fail, flat_netlist, mos, resistor, snap, tie

PREAMP_NETLIST = globals().get("preamp_netlist", "circuits/preamp.spice")
LATCH_NETLIST = globals().get("latch_netlist", "circuits/latch.spice")
FOLDER = globals().get("folder", "build/layout")


# Placement and routing grid, um
PAIR_GAP = 2.0        # between an NMOS and a PMOS row back to back
TAP_PITCH = 10.0      # substrate and well ties, well inside LU.b (20 um)
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.24
TRACK_END = 0.3
CLEAR = 0.5           # between a row and the nearest track of its channel
SLOT_PITCH = 0.6
MAX_FINGER = 2.4      # logic devices wider than this are folded
UNIT_SPACE = 0.5      # between rppd units' SalBlock (Sal.b 0.42)
GUARDED = {"da", "db"}   # integrating nodes: their verticals keep the slots beside them free
MIRROR = {"inp": "inn", "da": "db", "xa": "xb", "outp": "outn", "ya": "yb"}
MIRROR.update({value: key for key, value in MIRROR.items()})
MIRROR.update({f"tb{bit}": f"t{bit}" for bit in range(7)})
MIRROR.update({f"t{bit}": f"tb{bit}" for bit in range(7)})


# Netlist

def netlist(path, top):
    ports, found, _ = flat_netlist(path, top, ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"))
    devices = {device["name"]: device for device in found}
    print(f"comparator: {top}: {len(devices)} devices from {path}")
    return ports, devices


# Elements

def transistor(drawing, device, fingers=None, joined=False, gate_pin=True):
    """A schematic device as one PCell, folded to MAX_FINGER unless its fingers are given."""
    drain, gate, source, _ = device["nets"]
    fingers = fingers or max(device["ng"], -int(-device["w"] // (MAX_FINGER + 1e-9)))
    stripes = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return mos(drawing, device["name"], device["model"], device["w"], device["l"], fingers, stripes, gate,
               joined, gate_pin)


def mim(drawing, name, width, length, top_net, bottom_net):
    """cap_cmim with both plates brought to Metal2 pins on the near side."""
    cell = drawing.pcell("cmim", {"w": f"{width:.4g}u", "l": f"{length:.4g}u"})
    plate = drawing.boxes(cell, "m5")[0]
    element = Element(name)
    element.cells.append((cell, 0.0, 0.0, False))

    def stack(x, y, net, top):
        for layer, half in (("m2", 0.2), ("via2", 0.095), ("m3", 0.2), ("via3", 0.095), ("m4", 0.2),
                            ("via4", 0.095)):
            element.shapes.append((layer, x - half, y - half, x + half, y + half))
        element.pins.append((net, x, y, "near"))
        if top:
            element.shapes += [("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31),
                               ("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)]

    # bottom plate from its margin, top plate through a TopMetal1 strap to its own Metal5 island
    stack(plate.left + 0.4, plate.bottom + 0.3, bottom_net, False)
    island_y = plate.bottom - 0.5 - 0.31
    stack(length + 0.06 - 0.82, island_y, top_net, True)
    element.shapes.append(("tm1", length + 0.06 - 1.64, island_y - 0.7, length + 0.06, 0.0))
    element.left, element.right = plate.left, plate.right
    element.bottom, element.top = island_y - 0.7, plate.top
    element.height = plate.top
    return element


def varactor_strip(drawing, name, segments, gate, contact):
    """Varactors side by side on one gate bar, contacted at the left if at all; segments are (net, device, fingers)."""
    strip, cursor = Element(name), 0.0
    for index, (net, device, fingers) in enumerate(segments):
        part = mos(drawing, device["name"], device["model"], fingers * device["w"] / device["ng"], device["l"],
                   fingers, [net] * (fingers + 1), gate, joined=True, gate_pin=contact and index == 0)
        dx = cursor - part.left if index else 0.0
        strip.add(part, dx)
        cursor = dx + part.right + GAP
        strip.height = part.height
    bars = [shape for shape in strip.shapes if shape[0] == "poly" and abs(shape[2] - strip.height - 0.07) < 1e-6]
    strip.shapes.append(("poly", -0.52, bars[0][2], max(shape[3] for shape in bars), bars[0][4]))
    return strip


# Rows, channels and wires

def route(drawing, rows, stack, ports, forced=None, keep_out=()):
    """Lay the rows and channels from the top, then draw stubs, tracks and verticals."""
    forced = dict(forced or {})

    # pins by channel
    pins = channel_pins(rows)
    channels = [item for kind, item in stack if kind == "channel"]
    index = {name: k for k, name in enumerate(channels)}
    reach = defaultdict(set)
    for channel, found in pins.items():
        if channel not in index:
            fail(f"channel {channel} is not in the stack")
        for pin in found:
            reach[pin[0]].add(index[channel])
    low = min(e.x - e.right if e.flip else e.x + e.left for r in rows for e in r.elements)
    high = max(e.x - e.left if e.flip else e.x + e.right for r in rows for e in r.elements)

    # verticals in Metal4, forced ones first, then analog pairs mirrored about the axis
    slots, taken = {}, defaultdict(list)
    for net, x in forced.items():
        span = (min(reach[net]), max(reach[net]))
        slots[net] = x
        taken[snap(x)].append(span)
    # on a grid through x = 0, so that mirrored slots and the axis line up
    candidates = [snap(SLOT_PITCH * k) for k in range(int(low / SLOT_PITCH) + 1, int(high / SLOT_PITCH))]
    for net in sorted((n for n in reach if len(reach[n]) > 1 and n not in slots),
                      key=lambda n: (n not in MIRROR, -(max(reach[n]) - min(reach[n])), n)):
        span = (min(reach[net]), max(reach[net]))
        xs = sorted(p[1] for c in pins for p in pins[c] if p[0] == net)
        target = xs[len(xs) // 2]
        partner = slots.get(MIRROR.get(net))
        reserved = (-SLOT_PITCH, 0.0, SLOT_PITCH) if net in GUARDED else (0.0,)
        free = [x for x in candidates
                if not any(not (span[1] < a or b < span[0]) for d in reserved for a, b in taken[snap(x + d)])
                and not any(a - 0.6 < x < b + 0.6 for a, b in keep_out)]
        if not free:
            fail(f"no free vertical for {net}")
        best = -partner if partner is not None and snap(-partner) in free else min(free, key=lambda x: abs(x - target))
        slots[net] = best
        for d in reserved:
            taken[snap(best + d)].append(span)

    # tracks in Metal3, left-edge packing in each channel
    tracks = {}
    for channel in channels:
        spans = defaultdict(list)
        for pin in pins[channel]:
            spans[pin[0]].append(pin[1])
        for net in spans:
            if net in slots:
                spans[net].append(slots[net])
        intervals = sorted((min(xs) - TRACK_END, max(xs) + TRACK_END, net) for net, xs in spans.items())
        lanes = []
        for left, right, net in intervals:
            for lane in lanes:
                if lane[-1][1] + TRACK_END <= left:
                    lane.append((left, right, net))
                    break
            else:
                lanes.append([(left, right, net)])
        tracks[channel] = lanes

    # stack from the top
    track_y, cursor, previous = {}, 0.0, None
    for kind, item in stack:
        if kind == "channel":
            for lane_index, lane in enumerate(tracks[item]):
                for left, right, net in lane:
                    track_y[item, net] = snap(cursor - CLEAR - lane_index * TRACK_PITCH)
            cursor = snap(cursor - 2 * CLEAR - max(len(tracks[item]) - 1, 0) * TRACK_PITCH)
        else:
            row, gap = item
            if gap == "shared":
                # back to back on one gate bar: far sides coincide
                bar = max(element.height for element in row.elements if element.name.startswith("strip"))
                row.y = snap(previous.y - 2 * bar - 0.46)
            else:
                row.y = 0.0
                row.y = snap(cursor - gap - row.span()[1])
            cursor, previous = row.span()[0], row

    # rows
    for row in rows:
        row.draw(drawing)

    # stubs in Metal2, tracks in Metal3, verticals in Metal4, each kept by net for the check below
    wires = defaultdict(list)

    def wire(layer, net, x1, y1, x2, y2):
        drawing.box(layer, x1, y1, x2, y2)
        wires[layer].append((db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)), net))

    for channel in channels:
        for net, x, row, element, py in pins[channel]:
            y_pin, y_track = row.point(element, 0, py)[1], track_y[channel, net]
            wire("m2", net, x - 0.1, min(y_pin, y_track) - 0.145, x + 0.1, max(y_pin, y_track) + 0.145)
            drawing.box("via2", x - 0.095, y_track - 0.095, x + 0.095, y_track + 0.095)
    for channel in channels:
        for lane in tracks[channel]:
            for left, right, net in lane:
                y = track_y[channel, net]
                wire("m3", net, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
    for net, x in slots.items():
        ys = [track_y[c, net] for c in channels if (c, net) in track_y]
        for y in ys:
            drawing.box("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        wire("m4", net, x - 0.12, min(ys) - 0.145, x + 0.12, max(ys) + 0.145)

    # wires of different nets must keep the metal space (0.21 um)
    for layer, found in wires.items():
        for k, (box, net) in enumerate(found):
            grown = box.enlarged(0.205, 0.205)
            for other, other_net in found[k + 1:]:
                if other_net != net and grown.overlaps(other):
                    fail(f"{layer} of {net} and {other_net} clash near ({box.center().x:.2f}, {box.center().y:.2f})")

    # port labels on their tracks
    for port in ports:
        found = [(c, seg) for c in channels for lane in tracks[c] for seg in lane if seg[2] == port]
        if not found:
            fail(f"port {port} has no wire")
        channel, (left, right, _) = found[0]
        y = track_y[channel, port]
        drawing.label(port, "m3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
    for channel in channels:
        print(f"comparator: {drawing.top.name}: channel {channel}: {len(tracks[channel])} tracks")
    print(f"comparator: {drawing.top.name}: {len(slots)} verticals")


def check_all_drawn(devices, drawn):
    missing = sorted(set(devices) - set(drawn))
    extra = sorted(set(drawn) - set(devices))
    if missing or extra:
        fail(f"devices not drawn: {missing}; drawn but not in the netlist: {extra}")


def write(drawing, path):
    box = drawing.write(path)
    print(f"comparator: wrote {path}, {box.width():.1f} x {box.height():.1f} um")


# Preamp

def preamp():
    ports, devices = netlist(PREAMP_NETLIST, "preamp")
    drawing = Drawing("preamp")
    drawn = []

    # input pair in one row of fingers: dummy, A A B B B B A A, dummy; the dummies' gates and
    # sources sit on the tail, so they are shorted
    pair_a, pair_b = devices["xma"], devices["xmb"]
    if pair_a["ng"] != 4 or pair_b["ng"] != 4 or (pair_a["w"], pair_a["l"]) != (pair_b["w"], pair_b["l"]) \
            or pair_a["nets"][2] != pair_b["nets"][2]:
        fail("the input pair must be two equal devices of four fingers on one tail")
    drain_a, gate_a, tail, _ = pair_a["nets"]
    drain_b, gate_b = pair_b["nets"][:2]
    finger = pair_a["w"] / 4
    stripes = [tail, tail, drain_a, tail, drain_b, tail, drain_b, tail, drain_a, tail, tail]
    gates = [tail] + [gate_a] * 2 + [gate_b] * 4 + [gate_a] * 2 + [tail]
    # the gates leave on the far side, so that no gate wire crosses a drain
    pair = mos(drawing, "pair", pair_a["model"], 10 * finger, pair_a["l"], 10, stripes, gates, gate_side="far")
    drawn += ["xma", "xmb"]

    # tail mirror beside the pair
    tail_device = transistor(drawing, devices["xmt"], fingers=devices["xmt"]["ng"])
    diode = transistor(drawing, devices["xmd"], fingers=1)
    drawn += ["xmt", "xmd"]
    bottom = Row("pair", channels={"above": "pair", "below": "gates"}, mirrored=True)
    end = bottom.pack([tie("ptap"), pair, tie("ptap"), tail_device, tie("ptap"), diode, tie("ptap")], 0.0)

    # loads: four series units each, A B B A A B B A between shorted dummies
    units = {}
    for prefix in ("xrn", "xrp"):
        chain = sorted((name for name in devices if re.fullmatch(prefix + r"\d+", name)), key=lambda n: int(n[3:]))
        if len(chain) != 4 or any(devices[a]["nets"][1] != devices[b]["nets"][0] for a, b in zip(chain, chain[1:])):
            fail(f"the load {prefix} must be four rppd units in series")
        units[prefix] = chain
        drawn += chain
    sizes = {(devices[n]["w"], devices[n]["l"]) for chain in units.values() for n in chain}
    if len(sizes) != 1:
        fail("the load units differ in size")
    width, length = sizes.pop()
    order = ["xrn", "xrp", "xrp", "xrn", "xrn", "xrp", "xrp", "xrn"]
    count = defaultdict(int)
    loads = Row("loads", channels={"above": "top", "below": "bottom"}, mirrored=False)
    pitch = snap(width + 0.4 + UNIT_SPACE)
    pair_x = pair.x
    start = pair_x + (pair.left + pair.right) / 2 - 4.5 * pitch
    loads.put(resistor(drawing, "dummy", width, length, "vss", "vss"), start)
    for position, prefix in enumerate(order, 1):
        name = units[prefix][count[prefix]]
        first, second = devices[name]["nets"][:2]
        # the chain turns at alternate ends of the units
        low, high = (second, first) if count[prefix] % 2 == 0 else (first, second)
        loads.put(resistor(drawing, name, width, length, low, high), start + position * pitch)
        count[prefix] += 1
    loads.put(resistor(drawing, "dummy", width, length, "vss", "vss"), start + 9 * pitch)

    # band-limit capacitor beside the loads
    band = devices["xcband"]
    cap = mim(drawing, "xcband", band["w"], band["l"], band["nets"][0], band["nets"][1])
    cap_x = start + 10 * pitch + 1.0
    loads.put(cap, cap_x)
    drawn.append("xcband")
    check_all_drawn(devices, drawn)

    stack = [("channel", "top"), ("row", (loads, 0.0)), ("channel", "bottom"), ("channel", "pair"),
             ("row", (bottom, 0.0)), ("channel", "gates")]
    route(drawing, [loads, bottom], stack, ports, keep_out=[(cap_x + cap.left, cap_x + cap.right)])
    write(drawing, f"{FOLDER}/preamp.gds")


# Latch

def latch():
    ports, devices = netlist(LATCH_NETLIST, "latch")
    drawing = Drawing("latch")
    drawn = []

    def device(name):
        drawn.append(name)
        return transistor(drawing, devices[name])

    def columns(row_n, row_p, gates, start, direction=1, flip=False):
        """An NMOS row and a PMOS row filled from the same start, gate by gate; return the far end."""
        cursor = start
        for gate in gates:
            if gate == "tie":
                n_side, p_side = [tie("ptap")], [tie("ntap", "vdd")]
            else:
                names = gate if isinstance(gate, tuple) else (gate,)
                parts = sorted(n for n in devices for g in names if n == g or n.startswith(g + "_"))
                n_side = [device(n) for n in parts if devices[n]["model"].endswith("nmos")]
                p_side = [device(n) for n in parts if devices[n]["model"].endswith("pmos")]
            ends = row_n.pack(n_side, cursor, direction, flip), row_p.pack(p_side, cursor, direction, flip)
            cursor = max(ends) if direction > 0 else min(ends)
        return cursor

    # strobe gate on the axis, the SR latch and the input inverters beside it
    logic_p = Row("logic_p", channels={"above": "logic_p"}, mirrored=True, well=True)
    logic_n = Row("logic_n", channels={"below": "logic_n"}, mirrored=False)
    before = columns(logic_n, logic_p, ["tie", "xiq", "xsr1", "xsr2", "tie"], 0.0)
    after = columns(logic_n, logic_p, [("xnev", "xpev")], before)
    columns(logic_n, logic_p, ["tie", "xnand", "xien2", "xien", "xiclk", "tie"], after)
    for row in (logic_n, logic_p):
        row.shift(-(before + after - GAP) / 2)

    # StrongARM, mirrored about x = 0: tail on the axis, then the input, cross-coupled and reset
    # devices, and the output inverters at the ends, which keeps xa and xb in the core's channels
    core_p = Row("core_p", channels={"above": "core_p"}, mirrored=True, well=True)
    core_n = Row("core_n", channels={"below": "core_n"}, mirrored=False)
    strobe = transistor(drawing, devices["xmt"], fingers=2)
    drawn.append("xmt")
    core_n.put(strobe, -(strobe.right - 0.18) / 2)
    edge = (strobe.right - 0.18) / 2 - strobe.left + GAP
    for suffix, flip, direction in (("b", False, 1), ("a", True, -1)):
        core_n.pack([device(f"xmi{suffix}"), device(f"xmn{suffix}"), device(f"xo{suffix}_xn"), tie("ptap")],
                    direction * edge, direction, flip)
        core_p.pack([tie("ntap", "vdd"), device(f"xmrd{suffix}"), device(f"xmp{suffix}"), device(f"xmrx{suffix}"),
                     device(f"xo{suffix}_xp"), tie("ntap", "vdd")], direction * 0.3, direction, flip)

    # trim varactors, the same order on both sides: bits 0 to 4, 5, 6, 6 from the core down, in
    # two pairs of rows back to back, which keeps the gate bars and the da and db verticals short
    plan = [[0, 1, 2, 3, 4], [5], [6], [6]]
    used = defaultdict(int)
    varactor_rows, strips = [], {}
    for number_in_plan, bits in enumerate(plan):
        upper = number_in_plan % 2 == 0
        channel = {"above" if upper else "below": f"varactor{number_in_plan}"}
        varactor_rows.append(Row(f"varactor{number_in_plan}", channels=channel, mirrored=upper))
        for side, gate in (("b", "db"), ("a", "da")):
            segments = []
            for bit in bits:
                varactor = devices[f"xv{side}{bit}"]
                fingers = min(32, varactor["ng"])
                used[side, bit] += fingers
                segments.append((varactor["nets"][0], varactor, fingers))
                if used[side, bit] == varactor["ng"]:
                    drawn.append(varactor["name"])
            strips[number_in_plan, side] = varactor_strip(drawing, f"strip{side}{number_in_plan}", segments, gate,
                                                          contact=upper)

    # Rows back to back share their gate bar, so both end on ties at the same place, past the longer strip
    for number_in_plan, row in enumerate(varactor_rows):
        partner = number_in_plan ^ 1
        for side, flip, direction in (("b", False, 1), ("a", True, -1)):
            row.pack([tie("ptap"), strips[number_in_plan, side]], direction * -0.38, direction, flip)
            longest = max(strips[k, side].right - strips[k, side].left for k in (number_in_plan, partner))
            end = 0.38 + GAP + longest + GAP
            row.pack([tie("ptap")], direction * end, direction, flip)

    # trim drivers: t from the left side's inverters, tb to the right side's
    trim_n = Row("trim_n", channels={"above": "trim_n"}, mirrored=True)
    trim_p = Row("trim_p", channels={"below": "trim_p"}, mirrored=False, well=True)
    columns(trim_n, trim_p, [f"xib{bit}" for bit in range(7)] + ["tie"], 0.9, 1)
    columns(trim_n, trim_p, [f"xit{bit}" for bit in range(7)] + ["tie"], -0.9, -1, flip=True)
    trim_n.put(tie("ptap"), -0.2)
    trim_p.put(tie("ntap", "vdd"), -0.2)
    check_all_drawn(devices, drawn)

    rows = [logic_p, logic_n, core_p, core_n] + varactor_rows + [trim_n, trim_p]
    stack = [("channel", "logic_p"), ("row", (logic_p, 0.0)), ("row", (logic_n, PAIR_GAP)), ("channel", "logic_n"),
             ("channel", "core_p"), ("row", (core_p, 0.0)), ("row", (core_n, PAIR_GAP)), ("channel", "core_n")]
    for k, row in enumerate(varactor_rows):
        if k % 2 == 0:
            stack += [("channel", row.name), ("row", (row, 0.0))]
        else:
            stack += [("row", (row, "shared")), ("channel", row.name)]
    stack += [("channel", "trim_n"), ("row", (trim_n, 0.0)), ("row", (trim_p, PAIR_GAP)), ("channel", "trim_p")]
    route(drawing, rows, stack, ports, forced={"eval": 0.0})
    write(drawing, f"{FOLDER}/latch.gds")


preamp()
latch()
