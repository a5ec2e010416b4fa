# cdac layout

import re
import sys
from collections import defaultdict

import klayout.db as db

NETLIST = globals().get("netlist", "circuits/cdac.spice")
OUTPUT = globals().get("output", "build/layout/cdac.gds")
TOP = "cdac"

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
          "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
          "tm1": (126, 0), "m3label": (30, 25), "m3pin": (30, 2), "m4label": (50, 25), "m4pin": (50, 2),
          "tm1label": (126, 25), "tm1pin": (126, 2)}

# Unit grid, bottom row first. Each bit's units are point-symmetric about the
# centre, and bp0 and bp5 take the two central places that no pair can fill.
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
GAP = 0.5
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


def fail(message):
    """Stop with a non-zero status, which sys.exit(text) does not give under klayout -r."""
    print(f"cdac: {message}", file=sys.stderr)
    raise SystemExit(1)


def snap(value):
    return round(value / 0.005) * 0.005


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+\d.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        fail(f"cannot read the value {text}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


# Netlist

def read_subckts(path):
    lines = []
    for raw in open(path).read().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            pins = [w for w in words[2:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = subckts[words[1]] = {"pins": pins, "params": params, "body": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["body"].append(words)
    return subckts


def flatten(subckts, name, nets, params, prefix, devices, bit=None):
    local = dict(subckts[name]["params"], **params)
    mapping = dict(zip(subckts[name]["pins"], nets))

    def net(node):
        return mapping.get(node, prefix + node)

    def value(text):
        text = text.strip("{}'")
        return local.get(text, text)

    for words in subckts[name]["body"]:
        if words[0][0].lower() != "x":
            fail(f"cannot draw element {words[0]} in {name}")
        values = {k: value(v) for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        plain = [w for w in words[1:] if "=" not in w]
        if number(values.get("m", "1")) != 1:
            fail(f"{prefix + words[0]} has m={values['m']}; draw repeated instances instead")
        model, nodes = plain[-1], [net(node) for node in plain[:-1]]
        group = bit
        if group is None:
            found = re.fullmatch(r"xbit(\d+)", words[0])
            group = int(found[1]) if found else 5
        if model in subckts:
            flatten(subckts, model, nodes, values, prefix + words[0] + "_", devices, group)
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices.append({"name": prefix + words[0], "model": model, "d": nodes[0], "g": nodes[1],
                            "s": nodes[2], "b": nodes[3], "w": number(values["w"]) * 1e6,
                            "l": number(values["l"]) * 1e6, "ng": int(values.get("ng", 1)), "bit": group})
        elif model == "cap_cmim":
            devices.append({"name": prefix + words[0], "model": model, "plus": nodes[0], "minus": nodes[1],
                            "w": number(values["w"]) * 1e6, "l": number(values["l"]) * 1e6})
        else:
            fail(f"no drawing for model {model} of {prefix + words[0]}")


# Layout helpers

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.layers = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def via(self, layer, x, y):
        self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def label(self, port, layer, x1, y1, x2, y2):
        self.box(layer + "pin", x1, y1, x2, y2)
        where = db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        self.top.shapes(self.layers[layer + "label"]).insert(db.DText(port, where))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                fail(f"the kit's PCell {name} is not available (KLAYOUT_PATH?)")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, x, y, mirrored=False):
        trans = db.DTrans(db.DTrans.M0 if mirrored else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def boxes(self, cell, layer):
        found, shapes = [], cell.begin_shapes_rec(self.layers[layer])
        while not shapes.at_end():
            if shapes.shape().is_box():
                found.append(shapes.shape().dbox.transformed(shapes.dtrans()))
            shapes.next()
        return found


# Capacitor array

def draw_array(drawing, units):
    """Units, dummy ring, top plate and bottom-plate lines. Returns the lines' exits, the ring's
    vss tap and the array's lowest y."""
    rows, columns = len(GRID), len(GRID[0])
    counts = defaultdict(int)
    for row in GRID:
        for bit in row:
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
        bits = sorted({GRID[r][c] for r in range(rows)})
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

class Element:
    """A device or tie in a row, drawn with its pins facing the row's channel (local y < 0)."""

    def __init__(self, kind):
        self.kind = kind
        self.shapes, self.pins, self.cell = [], [], None
        self.left = self.right = self.top = self.height = self.x = 0.0
        self.bottom = -0.31


def mos_element(drawing, device):
    params = {"w": f"{device['w']:g}u", "l": f"{device['l']:g}u", "ng": str(device["ng"])}
    cell = drawing.pcell("nmos" if device["model"].endswith("nmos") else "pmos", params)
    active = max(drawing.boxes(cell, "activ"), key=lambda b: b.area())
    stripes = sorted({(b.left, b.right) for b in drawing.boxes(cell, "m1") if b.height() >= active.height() - 1e-6})
    fingers = drawing.boxes(cell, "poly")
    if len(stripes) != device["ng"] + 1 or abs(active.left) > 1e-6 or abs(active.bottom) > 1e-6:
        fail(f"unexpected PCell geometry for {device['name']}")
    element = Element("mos")
    element.cell, height = cell, active.height()

    # source and drain stripes, via to Metal2 at the channel end
    for index, (left, right) in enumerate(stripes):
        centre = (left + right) / 2
        element.shapes += [("m1", centre - 0.145, -0.06, centre + 0.145, 0.29), ("via1", centre - 0.095, 0.05, centre + 0.095, 0.24)]
        element.pins.append((device["s"] if index % 2 == 0 else device["d"], centre, 0.145))

    # gate fingers joined on the far side, contacted beside the device
    right = max(f.right for f in fingers)
    element.shapes += [("poly", -0.52, height + 0.12, right, height + 0.42),
                       ("cont", -0.45, height + 0.19, -0.29, height + 0.35),
                       ("m1", -0.525, height + 0.115, -0.215, height + 0.425),
                       ("via1", -0.465, height + 0.175, -0.275, height + 0.365)]
    element.pins.append((device["g"], -0.37, height + 0.27))
    element.left, element.right, element.top = -0.525, active.right + 0.18, height + 0.425
    element.height = height
    return element


def tie_element(kind, net):
    element = Element(kind)
    element.shapes = [("activ", 0, 0, 0.4, 0.4), ("cont", 0.12, 0.12, 0.28, 0.28),
                      ("m1", 0.045, 0.045, 0.355, 0.355), ("via1", 0.105, 0.105, 0.295, 0.295)]
    if kind == "ptap":
        element.shapes.append(("psd", -0.18, -0.18, 0.58, 0.58))
    element.pins = [(net, 0.2, 0.2)]
    element.left, element.right, element.top = -0.18, 0.58, 0.58
    element.height = 0.4
    return element


class Row:
    """Elements side by side; mirrored rows face their channel upwards."""

    def __init__(self, name, mirrored):
        self.name, self.channel, self.mirrored = name, name, mirrored
        self.elements, self.wells, self.y = [], [], 0.0

    def place(self, element, gap=GAP):
        cursor = self.elements[-1].x + self.elements[-1].right + gap if self.elements else 0.0
        element.x = snap(cursor - element.left)
        self.elements.append(element)
        return element

    def end(self):
        return self.elements[-1].x + self.elements[-1].right if self.elements else 0.0

    def shift(self, dx):
        for element in self.elements:
            element.x = snap(element.x + dx)

    def to_global(self, x, y):
        return x, (self.y - y if self.mirrored else self.y + y)

    def extent(self):
        return min(e.bottom for e in self.elements), max(e.top for e in self.elements)


def fill_row(drawing, row, devices):
    """Place devices in order, PMOS in wells of their bulk net, ties within TAP_EVERY."""
    well, last_ptap, last_ntap = None, None, None

    def close_well():
        nonlocal well
        if well is not None:
            row.wells.append((well[1], len(row.elements)))
            well = None

    for device in devices:
        element = mos_element(drawing, device)
        reach = row.end() + GAP - element.left + element.right
        if device["model"].endswith("pmos"):
            if well is None or device["b"] != well[0]:
                close_well()
                row.place(tie_element("ntap", device["b"]), WELL_GAP if row.wells else GAP)
                well, last_ntap = (device["b"], len(row.elements) - 1), row.end()
            elif reach - last_ntap > TAP_EVERY:
                row.place(tie_element("ntap", device["b"]))
                last_ntap = row.end()
        else:
            if well is not None:
                close_well()
                row.place(tie_element("ptap", "vss"), WELL_GAP)
                last_ptap = row.end()
            elif last_ptap is None or reach - last_ptap > TAP_EVERY:
                row.place(tie_element("ptap", "vss"))
                last_ptap = row.end()
        row.place(element)
    close_well()
    if last_ptap is not None:
        row.place(tie_element("ptap", "vss"))


# Order in every row: the bits from the MSB, then the dummy unit's switch and the conv buffer
ORDER = [4, 3, 2, 1, 0, 5]
LOGIC = ["xinb", "xbuf", "xpgate", "xpdrv1", "xpdrv2", "xngate", "xndrv1", "xndrv2", "xinconv", "xdumdrv"]


def build_rows(drawing, devices):
    def is_switch(device):
        return any(re.fullmatch(r"bp\d", device[t]) for t in "ds")

    def logic_key(device):
        stage = next(i for i, name in enumerate(LOGIC) if name in device["name"])
        return ORDER.index(device["bit"]), stage, device["name"]

    rows = {"switch_p": Row("switch_p", False), "switch_n": Row("switch_n", True),
            "logic_p": Row("logic_p", False), "logic_n": Row("logic_n", True)}
    for name, row in rows.items():
        kind = "pmos" if name.endswith("_p") else "nmos"
        members = [d for d in devices if d["model"].endswith(kind) and is_switch(d) == name.startswith("switch")]
        if name.startswith("switch"):
            members.sort(key=lambda d: (ORDER.index(d["bit"]), d["s"], d["name"]))
        else:
            members.sort(key=logic_key)
        fill_row(drawing, row, members)
    return [rows["switch_p"], rows["switch_n"], rows["logic_p"], rows["logic_n"]]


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
    subckts = read_subckts(NETLIST)
    ports = subckts[TOP]["pins"]
    devices = []
    flatten(subckts, TOP, ports, {}, "", devices)
    units = [d for d in devices if d["model"] == "cap_cmim"]
    transistors = [d for d in devices if d["model"] != "cap_cmim"]
    print(f"cdac: {len(units)} units and {len(transistors)} transistors from {NETLIST}")
    for device in transistors:
        if device["model"].endswith("nmos") and device["b"] != "vss":
            fail(f"{device['name']} has its bulk on {device['b']}, which needs an isolated p-well")

    drawing = Drawing()
    array = draw_array(drawing, units)

    # Rows under the array, centred on it
    rows = build_rows(drawing, transistors)
    for row in rows:
        row.shift(array["centre"] - row.end() / 2)
        print(f"cdac: row {row.name}: {len(row.elements)} elements, {row.end() - row.elements[0].x:.1f} um")
    order = [row.channel for row in rows]
    index = {name: i for i, name in enumerate(order)}

    pins = defaultdict(list)
    for row in rows:
        for element in row.elements:
            for net, x, y in element.pins:
                pins[row.channel].append((net, element.x + x, row, (element, y)))
    reach = defaultdict(set)
    for channel, found in pins.items():
        for pin in found:
            reach[pin[0]].add(index[channel])

    # Metal4 slots: the bottom-plate lines and the ring's tie first, then the nets of several channels
    slots, taken = {}, []
    free = list(array["exits"])
    for net in sorted((n for n in reach if re.fullmatch(r"bp\d", n)), key=lambda n: ORDER.index(int(n[2:]))):
        xs = sorted(p[1] for c in order for p in pins[c] if p[0] == net)
        target = xs[len(xs) // 2]
        best = min(free, key=lambda x: abs(x - target))
        free = [x for x in free if abs(x - best) >= SLOT_PITCH]
        slots[net] = best
        taken.append((best, (-1, max(reach[net])), 2.5 * SLOT_PITCH))
    slots[RING] = array["tap"][0]
    taken.append((slots[RING], (-1, max(reach[RING])), 2.5 * SLOT_PITCH))
    left_all = min(min(r.elements[0].x for r in rows), array["bottom"])
    right_all = max(max(r.end() for r in rows), array["width"] - array["bottom"])
    for net in sorted((n for n in reach if len(reach[n]) > 1 and n not in slots),
                      key=lambda n: (n not in WIDE, -(max(reach[n]) - min(reach[n])), n)):
        xs = sorted(p[1] for c in order for p in pins[c] if p[0] == net)
        target = xs[len(xs) // 2]
        span = (min(reach[net]), max(reach[net]))
        keep = 2.5 * SLOT_PITCH if net in WIDE else 0.99 * SLOT_PITCH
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

    bottom = array["bottom"] - ARRAY_CLEAR
    for row in rows:
        low, high = row.extent()
        if not row.mirrored:
            row.y = snap(bottom - ROW_GAP - high)
            bottom = lay_tracks(row.channel, row.y - CLEAR)
        else:
            last = lay_tracks(row.channel, bottom - 2 * TRACK_PITCH)
            row.y = snap(last - CLEAR)
            bottom = row.y - high

    # Draw rows
    for row in rows:
        for element in row.elements:
            for layer, x1, y1, x2, y2 in element.shapes:
                gx1, gy1 = row.to_global(element.x + x1, y1)
                gx2, gy2 = row.to_global(element.x + x2, y2)
                drawing.box(layer, gx1, gy1, gx2, gy2)
            if element.cell is not None:
                drawing.place(element.cell, element.x, row.y, row.mirrored)
        for first, past in row.wells:
            members = row.elements[first:past]
            x1 = members[0].x - 0.31
            x2 = max(e.x + (e.right - 0.18 if e.kind == "mos" else 0.4) for e in members) + 0.31
            top = max(e.height for e in members) + 0.31
            drawing.box("nwell", *row.to_global(x1, -0.31), *row.to_global(x2, top))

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

    # Slots in Metal4; the bottom-plate lines start at their bus under the bottom row
    for net, x in slots.items():
        ys = [track_y[c, net][0] for c in order if (c, net) in track_y]
        if not ys:
            fail(f"{net} has a slot and no track")
        for y in ys:
            drawing.via("via3", x, y)
        if net in BUS_Y:
            ys.append(BUS_Y[net])
            drawing.via("via3", x, BUS_Y[net])
            xs = array["line_x"][net] + [x]
            drawing.box("m3", min(xs) - 0.145, BUS_Y[net] - TRACK_WIDTH / 2, max(xs) + 0.145, BUS_Y[net] + TRACK_WIDTH / 2)
        elif net == RING:
            ys.append(array["tap"][1])
        drawing.box("m4", x - 0.12, min(ys) - 0.145, x + 0.12, max(ys) + 0.145)

    # Port labels
    for port in ports:
        if port == "top":
            continue
        if port in BUS_Y:
            x = slots[port]
            drawing.label(port, "m4", x - 0.12, array["bottom"] - 1.0, x + 0.12, array["bottom"] - 0.2)
            continue
        found = [(c, seg) for c in order for _, lane in tracks[c] for seg in lane if seg[2] == port]
        if not found:
            fail(f"port {port} has no wire")
        channel, (left, right, _) = found[0]
        y, width = track_y[channel, port]
        drawing.label(port, "m3", left, y - width / 2, right, y + width / 2)

    box = drawing.top.dbbox()
    drawing.layout.write(OUTPUT)
    print(f"cdac: wrote {OUTPUT}, {box.width():.1f} x {box.height():.1f} um = {box.area():.0f} um2")


main()
