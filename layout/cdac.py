# cdac layout

import os
import re
import sys
from collections import defaultdict

# add this folder to sys.path, which klayout -r leaves out, to import the helpers
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from helpers import GAP, Drawing, Element, Row, fail, flat_netlist, mos_element, pcell_stripes, snap, terminals, tie

NETLIST = globals().get("netlist", "circuits/cdac.spice")
OUTPUT = globals().get("output", "build/layout/cdac.gds")
TOP = "cdac"

# Unit grid, bottom row first. Each bit's units are point-symmetric about the
# centre, and bp0 and bp5 take the two central places that no pair can fill.
# A "." leaves its place empty.
GRID = ["34344243",
        "42415434",
        "43401424",
        "34244343"]
UNIT = 4.0            # MIM side, um
PLATE = 5.2           # Metal5 plate of the kit's PCell, 0.6 um around the MIM
PITCH = 5.5           # plates 0.3 um apart, electrodes 1.72 um (TM1.b 1.64)
RING_SPACE = 3.0      # active plates to the dummy ring
SPINE = (-0.9, 0.9)   # top-plate spine about the centre line, overlapping both central electrodes
STRAP = (1.78, 3.42)  # row strap of the top plate, plate-relative y
SPINE_CLEAR = 1.0     # spine to the plates of the ring's two central dummies
RING = "vss"          # both plates of every dummy

# Bottom-plate lines under the plates, and the buses under the bottom row
LINE_OFFSETS = [0.4, 1.0, 1.6]            # from a column's outer edge
EXIT_OFFSETS = [2.2, 2.8, 3.4, 4.0, 4.6]  # free places for the lines down to the switches
BUS_Y = {"bp4": 0.35, "bp3": 0.8, "bp2": 1.25, "bp1": 3.95, "bp0": 4.4, "bp5": 4.85}
LINE_WIDTH = 0.24

# Switch rows, placement and routing grid
WELL_GAP = 2.2
TAP_EVERY = 12.0      # substrate and well ties, well inside LU.a and LU.b (20 um)
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.24
TRACK_END = 0.3
STRAP_WIDTH = 0.6     # vrefn and vrefp straps
STRAP_SPACE = 0.8
CLEAR = 0.9
ROW_GAP = 2.0
SLOT_PITCH = 0.6
ARRAY_CLEAR = 1.0     # bottom ring to the first switch row
WIDE = ("vrefn", "vrefp")

# Switch block: PMOS row over NMOS row, sources facing the straps between them
STRAP_W = 0.3         # vrefn and vrefp straps on Metal3
SHIELD_W = 0.5        # vrefp on Metal1 under the vrefn strap
STRAP_STEP = 0.7      # source bar to strap to strap to source bar
GROUP_GAP = 0.8       # between two bits' switch groups
JOG_PITCH = 0.6       # Metal3 jogs from an exit to its group
SLOT_CLEAR = 0.45     # bottom-plate slot to a gate line, both on Metal4


# Capacitor array

def draw_array(drawing, units):
    """Units, dummy ring, top plate and bottom-plate lines. Returns the lines' exits, the ring's
    vss tap and the array's lowest y."""
    rows, columns = len(GRID), len(GRID[0])
    counts = defaultdict(int)
    for row in GRID:
        for bit in row.replace(".", ""):
            counts[f"bp{bit}"] += 1
    drawn = defaultdict(int)
    for unit in units:
        if unit["plus"] != "top" or abs(unit["w"] - UNIT) > 1e-6 or abs(unit["l"] - UNIT) > 1e-6:
            fail(f"{unit['name']} is not a {UNIT:g} um unit on the top plate")
        drawn[unit["minus"]] += 1
    if dict(drawn) != dict(counts):
        fail(f"the grid holds {dict(counts)} units, the schematic {dict(drawn)}")

    cell = drawing.pcell("cmim", {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"})
    inset = PLATE - UNIT  # plate to MIM, twice
    width, height = columns * PITCH - (PITCH - PLATE), rows * PITCH - (PITCH - PLATE)
    centre = width / 2
    print(f"cdac: array {columns} x {rows} units, {width:.2f} x {height:.2f} um of plates")

    def unit_at(x, y):
        drawing.place(cell, x + inset / 2, y + inset / 2)

    # active units, plates at (c PITCH, r PITCH)
    for r, row in enumerate(GRID):
        for c, bit in enumerate(row):
            if bit != ".":
                unit_at(c * PITCH, r * PITCH)

    # dummy ring, its two central top units moved apart for the spine
    low, high = -RING_SPACE - PLATE, width + RING_SPACE
    top_y = height + RING_SPACE
    ring = [(low, low)] + [(c * PITCH, low) for c in range(columns)] + [(high, low)]
    ring += [(high, r * PITCH) for r in range(rows)]
    shift = SPINE[1] + SPINE_CLEAR - (PITCH - PLATE) / 2
    ring += [(high, top_y)] + [(c * PITCH + (shift if c >= columns // 2 else -shift), top_y)
                               for c in reversed(range(columns))] + [(low, top_y)]
    ring += [(low, r * PITCH) for r in reversed(range(rows))]
    for x, y in ring:
        unit_at(x, y)

    # ring straps on Metal5 and TopMetal1, open where the spine leaves
    opening = columns + 2 + rows + 1 + columns // 2 - 1
    for index, (first, second) in enumerate(zip(ring, ring[1:] + ring[:1])):
        if index == opening:
            continue
        bridge(drawing, first, second)

    # ring's tap: TopVia1 and Via4 in the bridge beside the bottom-left corner
    tap_x, tap_y = snap((low + PLATE) / 2), snap(low + PLATE / 2)
    drawing.box("topvia1", tap_x - 0.21, tap_y - 0.21, tap_x + 0.21, tap_y + 0.21)
    drawing.box("m5", tap_x - 0.4, tap_y - 0.6, tap_x + 0.4, tap_y + 0.6)
    drawing.via("via4", tap_x, tap_y)

    # top plate: a strap along each row and a spine across the rows to the port
    electrode = (inset / 2 + 0.11, PLATE - inset / 2 - 0.11)
    for r in range(rows):
        drawing.box("tm1", electrode[0], r * PITCH + STRAP[0], width - electrode[0], r * PITCH + STRAP[1])
    spine_top = top_y + PLATE + 2.5
    drawing.box("tm1", centre + SPINE[0], STRAP[0], centre + SPINE[1], spine_top)
    drawing.label("top", "tm1", centre + SPINE[0], spine_top - 1.8, centre + SPINE[1], spine_top)

    # bottom-plate lines down each column, mirrored about the centre
    exits, taken = [], set()
    line_low = {}
    for c in range(columns):
        bits = sorted({GRID[r][c] for r in range(rows)} - {"."})
        if len(bits) > len(LINE_OFFSETS):
            fail(f"column {c} holds {len(bits)} bits, more than its {len(LINE_OFFSETS)} lines")

        def across(offset):
            return c * PITCH + offset if c < columns // 2 else c * PITCH + PLATE - offset

        for offset, bit in zip(LINE_OFFSETS, bits):
            net, x = f"bp{bit}", across(offset)
            taken.add(snap(x))
            rows_of_bit = [r for r in range(rows) if GRID[r][c] == bit]
            via_y = [r * PITCH + 0.295 for r in rows_of_bit]
            for y in via_y:
                drawing.via("via4", x, y)
            bus = BUS_Y[net]
            drawing.box("m4", x - LINE_WIDTH / 2, min(via_y + [bus]) - 0.145,
                        x + LINE_WIDTH / 2, max(via_y + [bus]) + 0.145)
            drawing.via("via3", x, bus)
            line_low.setdefault(net, []).append(x)
        exits += [snap(across(offset)) for offset in EXIT_OFFSETS]
    return {"exits": sorted(set(exits) - taken), "line_x": line_low, "tap": (tap_x, tap_y),
            "bottom": low, "width": width, "centre": centre}


def bridge(drawing, first, second):
    """Metal5 and TopMetal1 between two neighbouring ring units."""
    (x1, y1), (x2, y2) = first, second
    inset = (PLATE - UNIT) / 2 + 0.11
    if abs(y1 - y2) < 1e-6:
        left, right = sorted((x1, x2))
        middle = y1 + PLATE / 2
        drawing.box("m5", left + PLATE - 0.1, middle - 0.5, right + 0.1, middle + 0.5)
        drawing.box("tm1", left + PLATE - inset - 0.1, middle - 0.9, right + inset + 0.1, middle + 0.9)
    else:
        low, high = sorted((first, second), key=lambda p: p[1])
        span = (max(low[0], high[0]), min(low[0], high[0]) + PLATE)
        middle = (span[0] + span[1]) / 2
        if span[1] - span[0] < 2.5:
            fail("ring units too far apart across to bridge")
        drawing.box("m5", middle - 0.5, low[1] + PLATE - 0.1, middle + 0.5, high[1] + 0.1)
        drawing.box("tm1", middle - 0.9, low[1] + PLATE - inset - 0.1, middle + 0.9, high[1] + inset + 0.1)


# Switch rows

def fill_row(drawing, row, devices):
    """Place devices in order, PMOS in wells of their bulk net, ties within TAP_EVERY."""
    well, last_ptap, last_ntap = None, None, None

    def close_well():
        nonlocal well
        if well is not None:
            row.wells.append((well[1], len(row.elements)))
            well = None

    for device in devices:
        element = mos_element(drawing, device, stripe_bottom=-0.06)
        reach = row.end() + GAP - element.left + element.right
        if device["model"].endswith("pmos"):
            if well is None or device["b"] != well[0]:
                close_well()
                row.place(tie("ntap", device["b"]), WELL_GAP if row.wells else GAP)
                well, last_ntap = (device["b"], len(row.elements) - 1), row.end()
            elif reach - last_ntap > TAP_EVERY:
                row.place(tie("ntap", device["b"]))
                last_ntap = row.end()
        else:
            if well is not None:
                close_well()
                row.place(tie("ptap", "vss"), WELL_GAP)
                last_ptap = row.end()
            elif last_ptap is None or reach - last_ptap > TAP_EVERY:
                row.place(tie("ptap", "vss"))
                last_ptap = row.end()
        row.place(element)
    close_well()
    if last_ptap is not None:
        row.place(tie("ptap", "vss"))


# Order of the switch groups from the left, the largest last so that its long bar reaches an exit
ORDER = [4, 3, 2, 1, 0, 5]
GROUPS = [5, 0, 1, 2, 3, 4]
LOGIC = ["xinb", "xbuf", "xpgate", "xpdrv1", "xpdrv2", "xngate", "xndrv1", "xndrv2", "xinconv", "xdumdrv"]
# bits of each pair of logic rows, under their own switch groups
LOGIC_ROWS = [[5, 0, 1], [2, 3], [4]]


def is_switch(device):
    return any(re.fullmatch(r"bp\d", device[t]) for t in "ds")


def switch_block(drawing, devices, ring_x):
    """Each bit's four switches in one group: PMOS over NMOS, bottom plate on one Metal2 bar per
    row and one joiner, sources on Metal1 bars to the straps between the rows. Returns the block
    as one element, the landing places of the bottom-plate slots and the straps."""
    block = Element("block")
    shapes = block.shapes

    def add(layer, x1, y1, x2, y2):
        shapes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(layer, x, y):
        add(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    by_bit = defaultdict(dict)
    for device in devices:
        kind = "p" if device["model"].endswith("pmos") else "n"
        side = "n" if device["s"] == "vrefn" else "p"
        by_bit[device["bit"]][kind + side] = device

    # rows' heights from the PCells
    cells, geometry = {}, {}
    for bit, group in by_bit.items():
        for key, device in group.items():
            params = {"w": f"{device['w']:g}u", "l": f"{device['l']:g}u", "ng": str(device["ng"])}
            cell = drawing.pcell("nmos" if key[0] == "n" else "pmos", params)
            cells[device["name"]] = cell
            geometry[device["name"]] = pcell_stripes(drawing, cell, device["name"], device["ng"])
    heights = {kind: {round(geometry[d["name"]][0].height(), 3) for g in by_bit.values()
                      for k, d in g.items() if k[0] == kind} for kind in "np"}
    if len(heights["n"]) != 1 or len(heights["p"]) != 1:
        fail(f"switch fingers of unequal width: {heights}")
    hn, hp = heights["n"].pop(), heights["p"].pop()

    # vertical plan, block-local y
    rail = (0.2, 0.56)
    y_n = 1.45
    bar_n = y_n + hn + 0.45
    strap_p = bar_n + STRAP_STEP
    strap_n = strap_p + STRAP_STEP
    bar_p = strap_n + STRAP_STEP
    y_p = bar_p + 0.45 + hp
    tie_p = (y_p + 0.605, y_p + 0.965)
    straps = {"vrefn": strap_n, "vrefp": strap_p}

    def width_of(device):
        active = geometry[device["name"]][0]
        return 0.525 + active.right + 0.18

    # place the groups from the left
    x = ring_x + 1.2
    placed = {}
    for bit in GROUPS:
        group = by_bit[bit]
        row_n = [group[k] for k in ("nn", "np") if k in group]
        row_p = [group[k] for k in ("pn", "pp") if k in group]
        span_n = sum(width_of(d) for d in row_n) + GAP * (len(row_n) - 1)
        span_p = sum(width_of(d) for d in row_p) + GAP * (len(row_p) - 1)
        span = max(span_n, span_p)
        for row, length in ((row_n, span_n), (row_p, span_p)):
            cursor = x + (span - length) / 2
            for device in row:
                placed[device["name"]] = snap(cursor + 0.525)
                cursor += width_of(device) + GAP
        placed[bit] = (x, x + span)
        x += span + GROUP_GAP
    left, right = ring_x + 0.6, x - GROUP_GAP + 0.6

    landing, gate_lines = {}, []
    for bit in GROUPS:
        group = by_bit[bit]
        net = f"bp{bit}"
        bars, risers = {}, {}
        for key, device in sorted(group.items(), key=lambda item: item[0][0] != "n"):
            active, centres, poly_right = geometry[device["name"]]
            h = active.height()
            x0 = placed[device["name"]]
            top = key[0] == "n"

            def gy(local):
                return y_n + local if top else y_p - local

            block.cells.append((cells[device["name"]], x0, y_n if top else y_p, not top))

            # gate bar and contact on the far side from the straps
            add("poly", x0 - 0.52, gy(-0.42), x0 + poly_right, gy(-0.12))
            add("cont", x0 - 0.45, gy(-0.35), x0 - 0.29, gy(-0.19))
            add("m1", x0 - 0.525, gy(-0.425), x0 - 0.215, gy(-0.115))
            via("via1", x0 - 0.37, gy(-0.27))
            if top:
                block.pins.append((device["g"], x0 - 0.37, gy(-0.27), "near"))
            else:
                gate_lines.append((device["g"], x0 - 0.37, gy(-0.27)))

            # drains to the bottom-plate bar, sources to their own bar
            drains = [x0 + c for i, c in enumerate(centres) if i % 2 == 1]
            sources = [x0 + c for i, c in enumerate(centres) if i % 2 == 0]
            for c in drains:
                add("m1", c - 0.145, gy(h - 0.29), c + 0.145, gy(h + 0.06))
                via("via1", c, gy(h - 0.145))
            for c in sources:
                add("m1", c - 0.145, gy(h - 0.29), c + 0.145, gy(h + 0.6))
            add("m1", sources[0] - 0.145, gy(h + 0.3), sources[-1] + 0.145, gy(h + 0.6))
            bars.setdefault(key[0], []).extend(drains)
            bars[key[0] + "y"] = gy(h - 0.145)

            # riser from the source bar to its strap, at the outer stripe of the NMOS, whose source
            # bar the PMOS's reaches so that the two share one Via2
            bar_y, strap_y = gy(h + 0.45), straps[device["s"]]
            if top:
                riser = sources[0] if key[1] == "n" else sources[-1]
                risers[key[1]] = riser
            else:
                riser = risers[key[1]]
                add("m1", min(riser, sources[0]) - 0.145, gy(h + 0.3), max(riser, sources[-1]) + 0.145, gy(h + 0.6))
            via("via1", riser, bar_y)
            add("m2", riser - 0.1, min(bar_y, strap_y) - 0.145, riser + 0.1, max(bar_y, strap_y) + 0.145)
            if top:
                via("via2", riser, strap_y)
            elif device["s"] == "vrefp":
                via("via1", riser, straps["vrefn"])

        # one bar per row, one joiner between the rows, the bars stretched to it where needed
        low, high = max(min(bars["n"]), min(bars["p"])), min(max(bars["n"]), max(bars["p"]))
        middle = snap((low + high) / 2)
        joiner = min(bars["n"] + bars["p"], key=lambda x: abs(x - middle))
        for kind in "np":
            xs, y = bars[kind] + [joiner], bars[kind + "y"]
            add("m2", min(xs) - 0.1, y - 0.145, max(xs) + 0.1, y + 0.145)
        add("m2", joiner - 0.1, bars["ny"] - 0.145, joiner + 0.1, bars["py"] + 0.145)
        landing[net] = {"xs": sorted(bars["p"]), "y": bars["py"], "joiner": joiner}

    # gate lines of the PMOS rows down to the block's foot on Metal4, clear of the NMOS gates' stubs
    foot = -0.1
    used = [p[1] for p in block.pins]
    lines = []
    for net, gx, gy_ in gate_lines:
        line = next(x for x in (gx + step * 0.5 for step in (0, 1, 2, -1, 3, -2, 4))
                    if all(abs(x - other) >= 0.5 for other in used))
        used.append(line)
        lines.append((net, line))
        add("m2", gx - 0.1, gy_ - 0.145, gx + 0.1, gy_ + 0.6)
        via("via2", gx, gy_)
        add("m3", min(gx, line) - 0.26, gy_ - 0.145, max(gx, line) + 0.26, gy_ + 0.145)
        via("via3", line, gy_)
        add("m4", line - 0.1, foot - 0.145, line + 0.1, gy_ + 0.145)
        via("via3", line, foot)
        add("m3", line - 0.26, foot - 0.145, line + 0.26, foot + 0.145)
        via("via2", line, foot)
        block.pins.append((net, line, foot, "near"))

    # slot landings go on the PMOS bar once the exits are chosen
    block.lines = [line for _, line in lines]

    # straps between the rows; vrefp also runs on Metal1 under vrefn, which keeps vrefn's strap
    # off the substrate, because the two taps move together in every MSB trial
    ends = {}
    for net, y in straps.items():
        add("m3", left, y - STRAP_W / 2, right, y + STRAP_W / 2)
        ends[net] = (left, right, y)
    add("m1", left, straps["vrefn"] - SHIELD_W / 2, right, straps["vrefn"] + SHIELD_W / 2)

    # substrate tie along the foot, well tie along the top
    add("activ", left, rail[0], right, rail[1])
    add("psd", left - 0.18, rail[0] - 0.18, right + 0.18, rail[1] + 0.18)
    add("m1", left, rail[0] + 0.025, right, rail[1] - 0.025)
    add("activ", left, tie_p[0], right, tie_p[1])
    add("m1", left, tie_p[0] + 0.025, right, tie_p[1] - 0.025)
    contact = left + 0.2
    while contact + 0.2 < right:
        for y0, y1 in (rail, tie_p):
            middle = (y0 + y1) / 2
            add("cont", contact - 0.08, middle - 0.08, contact + 0.08, middle + 0.08)
        contact += 0.5
    add("nwell", left - 0.31, y_p - hp - 0.31, right + 0.31, tie_p[1] + 0.31)

    # supply pins: vss from the rail between the groups, vdd down the left edge
    taken = [p[1] for p in block.pins]
    for bit in GROUPS:
        x = snap(placed[bit][1] + GROUP_GAP / 2)
        if x < right - 0.3 and all(abs(x - t) >= 0.45 for t in taken):
            via("via1", x, sum(rail) / 2)
            block.pins.append(("vss", x, sum(rail) / 2, "near"))
            taken.append(x)
    via("via1", left + 0.3, sum(tie_p) / 2)
    block.pins.append(("vdd", left + 0.3, sum(tie_p) / 2, "near"))

    block.left, block.right = left - 0.5, right + 0.5
    block.bottom, block.top = rail[0] - 0.18, tie_p[1] + 0.31
    block.height = block.top
    return block, landing, ends


def build_rows(drawing, devices, ring_x):
    switches = [d for d in devices if is_switch(d)]
    block, landing, straps = switch_block(drawing, switches, ring_x)
    top = Row("switch", False)
    top.elements.append(block)
    rows = [top]
    for index, bits in enumerate(LOGIC_ROWS):
        for kind in ("pmos", "nmos"):
            row = Row(f"logic_{kind[0]}{index + 1}", kind == "nmos")
            members = [d for d in devices if d["model"].endswith(kind) and not is_switch(d) and d["bit"] in bits]
            members.sort(key=lambda d: (bits.index(d["bit"]), next(i for i, n in enumerate(LOGIC) if n in d["name"]), d["name"]))
            fill_row(drawing, row, members)
            rows.append(row)
    return rows, landing, straps


# Channels

def lanes_of(spans):
    """Left-edge packing of (left, right, net) spans into lanes."""
    lanes = []
    for left, right, net in sorted(spans):
        for lane in lanes:
            if lane[-1][1] + TRACK_END <= left:
                lane.append((left, right, net))
                break
        else:
            lanes.append([(left, right, net)])
    return lanes


def channel_lanes(pins, slots):
    """Lanes of one channel, the straps nearest its row, then the bottom plates, then the rest."""
    xs = defaultdict(list)
    for net, x, _, _ in pins:
        xs[net].append(x)
    spans = {"strap": [], "plate": [], "other": []}
    for net, found in xs.items():
        found = found + ([slots[net]] if net in slots else [])
        group = "strap" if net in WIDE else "plate" if re.fullmatch(r"bp\d", net) else "other"
        spans[group].append((min(found) - TRACK_END, max(found) + TRACK_END, net))
    lanes = []
    for group in ("strap", "plate", "other"):
        for lane in lanes_of(spans[group]):
            lanes.append((STRAP_WIDTH if group == "strap" else TRACK_WIDTH, lane))
    return lanes


def main():
    ports, flat, _ = flat_netlist(NETLIST, TOP, ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"))
    devices = []
    for device in flat:
        found = re.fullmatch(r"xbit(\d+)", device["path"][0])
        bit = int(found[1]) if found else 5
        if device["model"] == "cap_cmim":
            devices.append(dict(device, plus=device["nets"][0], minus=device["nets"][1]))
        else:
            devices.append(dict(terminals(device), bit=bit))
    units = [d for d in devices if d["model"] == "cap_cmim"]
    transistors = [d for d in devices if d["model"] != "cap_cmim"]
    print(f"cdac: {len(units)} units and {len(transistors)} transistors from {NETLIST}")

    drawing = Drawing(TOP)
    array = draw_array(drawing, units)

    # Switch block, then the logic rows centred under it
    rows, landing, straps = build_rows(drawing, transistors, array["tap"][0])
    block = rows[0].elements[0]
    block_centre = (block.left + block.right) / 2
    for row in rows[1:]:
        row.shift(block_centre - (row.elements[0].x + row.end()) / 2)
    for row in rows:
        low = min(e.x + e.left for e in row.elements)
        print(f"cdac: row {row.name}: {len(row.elements)} elements, {row.end() - low:.1f} um")
    order = [row.channel for row in rows]
    index = {name: i for i, name in enumerate(order)}

    pins = defaultdict(list)
    for row in rows:
        for element in row.elements:
            for net, x, y, _ in element.pins:
                pins[row.channel].append((net, element.x + x, row, (element, y)))
    reach = defaultdict(set)
    for channel, found in pins.items():
        for pin in found:
            reach[pin[0]].add(index[channel])

    # Exits from the buses: the free place nearest each group's middle, the landing on the PMOS bar
    # nearest the exit and clear of the gate lines, and a Metal3 jog where the two differ
    free = list(array["exits"])
    exits = {}
    for net in sorted(landing, key=lambda n: ORDER.index(int(n[2:]))):
        land = landing[net]
        best = min(free, key=lambda x: abs(x - land["joiner"]))
        free = [x for x in free if abs(x - best) >= SLOT_PITCH]
        exits[net] = best
        low, high = land["xs"][0], land["xs"][-1]
        places = [snap(min(max(best, low), high))] + sorted(land["xs"], key=lambda x: abs(x - best))
        clear = [x for x in places if all(abs(x - line) >= SLOT_CLEAR for line in block.lines)
                 and (abs(x - best) < 1e-6 or abs(x - best) >= SLOT_PITCH)]
        if not clear:
            fail(f"{net}: no place on its bar clear of the gate lines for its slot")
        land["x"] = clear[0]
        block.shapes += [("via2", land["x"] - 0.095, land["y"] - 0.095, land["x"] + 0.095, land["y"] + 0.095),
                         ("m3", land["x"] - 0.145, land["y"] - 0.26, land["x"] + 0.145, land["y"] + 0.26),
                         ("via3", land["x"] - 0.095, land["y"] - 0.095, land["x"] + 0.095, land["y"] + 0.095)]
        print(f"cdac: {net} leaves the array at x = {best:.2f} and lands at x = {land['x']:.2f}")

    # Metal4 slots of the nets of several channels, clear of the block's own Metal4
    slots, taken = {}, []
    slots[RING] = array["tap"][0]
    taken.append((slots[RING], (-1, max(reach[RING], default=0)), 2.5 * SLOT_PITCH))
    for layer, x1, y1, x2, y2 in block.shapes:
        if layer == "m4":
            taken.append(((x1 + x2) / 2, (0, 0), 0.99 * SLOT_PITCH))
    for net, land in landing.items():
        taken.append((land["x"], (0, 0), 0.99 * SLOT_PITCH))
    left_all = min(min(r.elements[0].x + r.elements[0].left for r in rows), array["bottom"])
    right_all = max(max(r.end() for r in rows), array["width"] - array["bottom"])
    for net in sorted((n for n in reach if len(reach[n]) > 1 and n not in slots),
                      key=lambda n: (-(max(reach[n]) - min(reach[n])), n)):
        xs = sorted(p[1] for c in order for p in pins[c] if p[0] == net)
        target = xs[len(xs) // 2]
        span = (min(reach[net]), max(reach[net]))
        keep = 0.99 * SLOT_PITCH
        best = None
        for step in range(int((right_all - left_all) / SLOT_PITCH) + 1):
            x = snap(left_all + SLOT_PITCH * (step + 1))
            if any(abs(x - other) < max(keep, room) and not (span[1] < a or b < span[0])
                   for other, (a, b), room in taken):
                continue
            if best is None or abs(x - target) < abs(best - target):
                best = x
        if best is None:
            fail(f"no Metal4 slot for {net}")
        slots[net] = best
        taken.append((best, span, keep))

    # Tracks of each channel
    tracks = {channel: channel_lanes(pins[channel], slots) for channel in order}
    for channel in order:
        nets = {seg[2] for _, lane in tracks[channel] for seg in lane}
        print(f"cdac: channel {channel}: {len(nets)} nets on {len(tracks[channel])} tracks")

    # Stack from the array down: each row with its channel
    track_y = {}

    def lay_tracks(channel, first_y):
        y, last_width = first_y, None
        for width, lane in tracks[channel]:
            if last_width is not None:
                space = STRAP_SPACE if STRAP_WIDTH in (width, last_width) else TRACK_PITCH - TRACK_WIDTH
                y -= last_width / 2 + space + width / 2
            for left, right, net in lane:
                track_y[channel, net] = (snap(y), width)
            last_width = width
        return snap(y - (last_width or 0) / 2)

    jogs = [net for net in landing if abs(exits[net] - landing[net]["x"]) > 1e-6]
    bottom = array["bottom"] - ARRAY_CLEAR - JOG_PITCH * len(jogs)
    for row in rows:
        low, high = row.extent()
        if row is rows[0]:
            row.y = snap(bottom - JOG_PITCH - high)
            bottom = lay_tracks(row.channel, row.y - CLEAR)
        elif not row.mirrored:
            row.y = snap(bottom - ROW_GAP - high)
            bottom = lay_tracks(row.channel, row.y - CLEAR)
        else:
            last = lay_tracks(row.channel, bottom - 2 * TRACK_PITCH)
            row.y = snap(last - CLEAR)
            bottom = row.y - high

    # Draw rows
    for row in rows:
        row.draw(drawing)

    # Stubs in Metal2 from each pin to its track
    for channel in order:
        for net, x, row, (element, y_local) in pins[channel]:
            y_pin = row.to_global(0, y_local)[1]
            y_track = track_y[channel, net][0]
            drawing.box("m2", x - 0.1, min(y_pin, y_track) - 0.145, x + 0.1, max(y_pin, y_track) + 0.145)
            drawing.via("via2", x, y_track)

    # Tracks in Metal3
    for channel in order:
        for width, lane in tracks[channel]:
            for left, right, net in lane:
                y = track_y[channel, net][0]
                drawing.box("m3", left, y - width / 2, right, y + width / 2)

    # Slots in Metal4
    for net, x in slots.items():
        ys = [track_y[c, net][0] for c in order if (c, net) in track_y]
        if net in straps:
            ys.append(rows[0].y + straps[net][2])
        if not ys:
            fail(f"{net} has a slot and no track")
        for y in ys:
            drawing.via("via3", x, y)
        if net == RING:
            ys.append(array["tap"][1])
        if net in straps:
            # a strap that is also the ring's net reaches the ring's slot
            y = rows[0].y + straps[net][2]
            drawing.box("m3", x - 0.145, y - STRAP_W / 2, straps[net][0], y + STRAP_W / 2)
        drawing.box("m4", x - 0.12, min(ys) - 0.145, x + 0.12, max(ys) + 0.145)

    # Bottom-plate exits: bus, Metal4 through the ring, a Metal3 jog where needed, Metal4 to the landing
    jog_y = snap(array["bottom"] - ARRAY_CLEAR + 0.1)
    lowest = {}
    for net in sorted(landing, key=lambda n: ORDER.index(int(n[2:]))):
        x_exit, x_land = exits[net], landing[net]["x"]
        y_land = rows[0].y + landing[net]["y"]
        bus = BUS_Y[net]
        drawing.via("via3", x_exit, bus)
        xs = array["line_x"][net] + [x_exit]
        drawing.box("m3", min(xs) - 0.145, bus - TRACK_WIDTH / 2, max(xs) + 0.145, bus + TRACK_WIDTH / 2)
        if abs(x_exit - x_land) < 1e-6:
            drawing.box("m4", x_exit - 0.12, y_land - 0.145, x_exit + 0.12, bus + 0.145)
            continue
        jog_y -= JOG_PITCH
        drawing.box("m4", x_exit - 0.12, jog_y - 0.145, x_exit + 0.12, bus + 0.145)
        drawing.via("via3", x_exit, jog_y)
        drawing.box("m3", min(x_exit, x_land) - 0.145, jog_y - 0.12, max(x_exit, x_land) + 0.145, jog_y + 0.12)
        drawing.via("via3", x_land, jog_y)
        drawing.box("m4", x_land - 0.12, y_land - 0.145, x_land + 0.12, jog_y + 0.145)

    # Port labels
    for port in ports:
        if port == "top":
            continue
        if port in straps:
            x1, x2, y = straps[port]
            drawing.label(port, "m3", x1, rows[0].y + y - STRAP_W / 2, x1 + 1.0, rows[0].y + y + STRAP_W / 2)
            continue
        if port in BUS_Y:
            x = exits[port]
            drawing.label(port, "m4", x - 0.12, array["bottom"] - 1.0, x + 0.12, array["bottom"] - 0.2)
            continue
        found = [(c, seg) for c in order for _, lane in tracks[c] for seg in lane if seg[2] == port]
        if not found:
            fail(f"port {port} has no wire")
        channel, (left, right, _) = found[0]
        y, width = track_y[channel, port]
        drawing.label(port, "m3", left, y - width / 2, right, y + width / 2)

    box = drawing.write(OUTPUT)
    print(f"cdac: wrote {OUTPUT}, {box.width():.1f} x {box.height():.1f} um = {box.area():.0f} um2")


main()
