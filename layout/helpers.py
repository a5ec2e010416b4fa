# Layout script helpers

import os
import re
import sys
from collections import defaultdict

import klayout.db as db

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "salblock": (28, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
          "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
          "m3label": (30, 25), "m3pin": (30, 2), "m4label": (50, 25), "m4pin": (50, 2),
          "tm1label": (126, 25), "tm1pin": (126, 2)}
GAP = 0.5             # between elements in a row
GATE_Y = 0.23         # gate contacts this far beyond the active


def fail(message):
    """Stop with a non-zero status, which sys.exit(text) does not give under klayout -r.
    The message is prefixed with the running script's name (rdac, cdac, comparator or bias)."""
    script = getattr(sys.modules["__main__"], "__file__", "layout")
    print(f"{os.path.splitext(os.path.basename(script))[0]}: {message}", file=sys.stderr)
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


def flatten(subckts, name, nets, params, path, models, devices, skipped, skip=""):
    """Collect the leaf devices of name in netlist order, each with its nets, its w and l in um,
    its fingers and the instance names from the top down (path)."""
    local = dict(subckts[name]["params"], **params)
    mapping = dict(zip(subckts[name]["pins"], nets))
    prefix = "".join(p + "_" for p in path)

    def value(text):
        text = text.strip("{}'")
        return local.get(text, text)

    for words in subckts[name]["body"]:
        kind = words[0][0].lower()
        if kind in skip:
            skipped.append(prefix + words[0])
            continue
        if kind != "x":
            fail(f"{prefix + words[0]} in {name} is an ideal element, which LVS refuses")
        values = {k: value(v) for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        plain = [w for w in words[1:] if "=" not in w]
        if number(values.get("m", "1")) != 1:
            fail(f"{prefix + words[0]} has m={values['m']}; draw repeated instances instead")
        model, nodes = plain[-1], [mapping.get(node, prefix + node) for node in plain[:-1]]
        if model in subckts:
            flatten(subckts, model, nodes, values, path + [words[0]], models, devices, skipped, skip)
        elif model in models:
            device = {"name": prefix + words[0], "model": model, "nets": nodes, "path": path + [words[0]],
                      "ng": int(values.get("ng", 1))}
            device.update({key: number(values[key]) * 1e6 for key in ("w", "l") if key in values})
            devices.append(device)
        else:
            fail(f"no drawing for model {model} of {prefix + words[0]}")


def flat_netlist(path, top, models, skip=""):
    """Ports and flat devices of top; an NMOS or rppd body off vss would need an isolated p-well."""
    subckts = read_subckts(path)
    if top not in subckts:
        fail(f"{path} has no subcircuit {top}")
    devices, skipped = [], []
    flatten(subckts, top, subckts[top]["pins"], {}, [], models, devices, skipped, skip)
    for device in devices:
        bulk = {"sg13_lv_nmos": 3, "rppd": 2}.get(device["model"])
        if bulk is not None and device["nets"][bulk] != "vss":
            fail(f"{device['name']} has its bulk on {device['nets'][bulk]}, which needs an isolated p-well")
    return subckts[top]["pins"], devices, skipped


def terminals(device):
    """A MOS device with its d, g, s and b nets by name."""
    return dict(device, **dict(zip("dgsb", device["nets"])))


# Drawing

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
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

    def place(self, cell, x, y, mirrored=False, flipped=False):
        """mirrored turns y over, flipped turns x over, both about the given origin."""
        code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[flipped, mirrored]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(code, db.DVector(x, y))))

    def boxes(self, cell, layer):
        found, shapes = [], cell.begin_shapes_rec(self.layers[layer])
        while not shapes.at_end():
            if shapes.shape().is_box():
                found.append(shapes.shape().dbox.transformed(shapes.dtrans()))
            shapes.next()
        return found

    def write(self, path):
        box = self.top.dbbox()
        self.layout.write(path)
        return box


# Elements

class Element:
    """Shapes, PCell instances and pins (net, x, y, side) in local um; the near side (y < 0)
    faces the row's channel. cells holds (cell, dx, dy, mirrored)."""

    def __init__(self, name):
        self.name = name
        self.shapes, self.pins, self.cells = [], [], []
        self.cell = None
        self.x, self.flip = 0.0, False
        self.left = self.right = self.top = self.height = 0.0
        self.bottom = -0.31

    def add(self, other, dx):
        self.shapes += [(layer, x1 + dx, y1, x2 + dx, y2) for layer, x1, y1, x2, y2 in other.shapes]
        self.pins += [(net, x + dx, y, side) for net, x, y, side in other.pins]
        self.cells += [(cell, x + dx, y, mirrored) for cell, x, y, mirrored in other.cells]
        self.right = max(self.right, other.right + dx)
        self.left = min(self.left, other.left + dx)
        self.bottom, self.top = min(self.bottom, other.bottom), max(self.top, other.top)


def via_pin(element, net, x, y, side="near"):
    element.shapes += [("m1", x - 0.155, y - 0.155, x + 0.155, y + 0.155),
                       ("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)]
    element.pins.append((net, x, y, side))


def pcell_stripes(drawing, cell, name, fingers):
    """Active box, source and drain stripe centres and right end of the poly of a MOS PCell."""
    active = max(drawing.boxes(cell, "activ"), key=lambda b: b.area())
    stripes = sorted({(b.left, b.right) for b in drawing.boxes(cell, "m1") if b.height() >= active.height() - 1e-6})
    polys = drawing.boxes(cell, "poly")
    if len(stripes) != fingers + 1 or abs(active.left) > 1e-6 or abs(active.bottom) > 1e-6:
        fail(f"unexpected PCell geometry for {name}")
    return active, [(a + b) / 2 for a, b in stripes], max(p.right for p in polys)


def mos_element(drawing, device, stripe_bottom=0.0):
    """A schematic MOS device as its PCell, sources and drains by Via1 at the channel end, the
    gate fingers joined on the far side and contacted beside the device."""
    params = {"w": f"{device['w']:g}u", "l": f"{device['l']:g}u", "ng": str(device["ng"])}
    cell = drawing.pcell("nmos" if device["model"].endswith("nmos") else "pmos", params)
    active, centres, poly_right = pcell_stripes(drawing, cell, device["name"], device["ng"])
    element = Element("mos")
    element.cell, height = cell, active.height()
    for index, centre in enumerate(centres):
        element.shapes += [("m1", centre - 0.145, stripe_bottom, centre + 0.145, 0.29),
                           ("via1", centre - 0.095, 0.05, centre + 0.095, 0.24)]
        element.pins.append((device["s"] if index % 2 == 0 else device["d"], centre, 0.145, "near"))
    element.shapes += [("poly", -0.52, height + 0.12, poly_right, height + 0.42),
                       ("cont", -0.45, height + 0.19, -0.29, height + 0.35),
                       ("m1", -0.525, height + 0.115, -0.215, height + 0.425),
                       ("via1", -0.465, height + 0.175, -0.275, height + 0.365)]
    element.pins.append((device["g"], -0.37, height + 0.27, "near"))
    element.left, element.right, element.top = -0.525, active.right + 0.18, height + 0.425
    element.height = height
    return element


def mos(drawing, name, model, width, length, fingers, stripes, gates, joined=False, gate_pin=True, gate_side="near"):
    """One PCell device with a net for each stripe; gates is one net (fingers joined on the far
    side) or one net per finger, whose contacts go to the channel on gate_side."""
    cell = drawing.pcell("nmos" if model.endswith("nmos") else "pmos",
                         {"w": f"{width:.4g}u", "l": f"{length:.4g}u", "ng": str(fingers)})
    active = db.DBox()
    for piece in drawing.boxes(cell, "activ"):
        active += piece
    height = active.height()
    columns = sorted({(b.left, b.right) for b in drawing.boxes(cell, "m1") if b.height() >= 0.8 * height})
    polys = sorted({(b.left, b.right) for b in drawing.boxes(cell, "poly")})
    if len(columns) != fingers + 1 or len(polys) != fingers or len(stripes) != fingers + 1 \
            or abs(active.left) > 1e-6 or abs(active.bottom) > 1e-6:
        fail(f"unexpected PCell geometry for {name}")
    element = Element(name)
    element.cells.append((cell, 0.0, 0.0, False))
    centres = [(left + right) / 2 for left, right in columns]

    # source and drain stripes, each with a via at the channel end, or joined in Metal1
    if joined:
        for centre in centres:
            element.shapes.append(("m1", centre - 0.08, -0.40, centre + 0.08, 0.1))
        element.shapes.append(("m1", centres[0] - 0.08, -0.40, centres[-1] + 0.08, -0.22))
        via_pin(element, stripes[0], centres[0], 0.145)
        element.bottom = -0.40
    else:
        for net, centre in zip(stripes, centres):
            via_pin(element, net, centre, 0.145)

    # gate contacts on the far side
    contact_y = height + GATE_Y
    if isinstance(gates, str):
        element.shapes.append(("poly", -0.52, height + 0.07, polys[-1][1], height + 0.39))
        if gate_pin:
            element.shapes.append(("cont", -0.45, contact_y - 0.08, -0.29, contact_y + 0.08))
            via_pin(element, gates, -0.37, contact_y)
        element.left = -0.525
    else:
        if len(gates) != fingers or polys[0][1] - polys[0][0] < 0.3:
            fail(f"{name}: one gate contact per finger needs fingers of at least 0.3 um")
        for net, (left, right) in zip(gates, polys):
            centre = (left + right) / 2
            element.shapes += [("poly", left, height, right, height + 0.39),
                               ("cont", centre - 0.08, contact_y - 0.08, centre + 0.08, contact_y + 0.08)]
            via_pin(element, net, centre, contact_y, gate_side)
        element.left = -0.18
    element.right, element.top = active.right + 0.18, height + 0.39
    element.height = height
    return element


def tie(kind, net="vss"):
    """A substrate (ptap) or well (ntap) contact with its pin on Metal2."""
    element = Element(kind)
    element.shapes = [("activ", 0, 0, 0.4, 0.4), ("cont", 0.12, 0.12, 0.28, 0.28)]
    via_pin(element, net, 0.2, 0.2)
    if kind == "ptap":
        element.shapes.append(("psd", -0.18, -0.18, 0.58, 0.58))
    element.left, element.right, element.top = -0.18, 0.58, 0.58
    element.height = 0.4
    return element


def resistor(drawing, name, width, length, low, high):
    """An rppd unit standing in its row, the low head on the near side."""
    cell = drawing.pcell("rppd", {"w": f"{width:.4g}u", "l": f"{length:.4g}u"})
    heads = sorted(drawing.boxes(cell, "m1"), key=lambda b: b.bottom)
    element = Element(name)
    element.cells.append((cell, 0.0, 0.0, False))
    via_pin(element, low, heads[0].center().x, heads[0].center().y, "near")
    via_pin(element, high, heads[-1].center().x, heads[-1].center().y, "far")
    element.left, element.right = -0.2, width + 0.2
    element.bottom, element.top = heads[0].bottom - 0.18, heads[-1].top + 0.18
    element.height = heads[-1].top
    return element


# Rows

class Row:
    """Elements side by side; a mirrored row is turned over about its y and faces its channel
    upwards. A row is packed from the left (place) or at given places (put, pack)."""

    def __init__(self, name, mirrored, channel=None, channels=None, well=False):
        self.name, self.mirrored, self.well = name, mirrored, well
        self.channel, self.channels = channel or name, channels or {}
        self.elements, self.wells, self.y = [], [], 0.0

    def next_x(self, element, gap=GAP, at=None):
        cursor = self.elements[-1].x + self.elements[-1].right + gap if self.elements else 0.0
        x = cursor - element.left
        if at is not None:
            x = max(x, at - (element.left + element.right) / 2)
        return x

    def place(self, element, gap=GAP, at=None):
        """Pack element after the last one, or centre it on at when that lies further right."""
        element.x = snap(self.next_x(element, gap, at))
        self.elements.append(element)
        return element

    def put(self, element, x, flip=False):
        element.x, element.flip = snap(x), flip
        self.elements.append(element)
        return element

    def pack(self, elements, start, direction=1, flip=False):
        """Place elements one after another from start, rightwards or leftwards; return the far end."""
        cursor = start
        for element in elements:
            left, right = (-element.right, -element.left) if flip else (element.left, element.right)
            x = cursor - left if direction > 0 else cursor - right
            self.put(element, x, flip)
            cursor = x + right + GAP if direction > 0 else x + left - GAP
        return cursor

    def end(self):
        return self.elements[-1].x + self.elements[-1].right if self.elements else 0.0

    def shift(self, dx):
        for element in self.elements:
            element.x = snap(element.x + dx)

    def to_global(self, x, y):
        return x, (self.y - y if self.mirrored else self.y + y)

    def point(self, element, x, y):
        """A point of element in the cell's coordinates."""
        return self.to_global(element.x + (-x if element.flip else x), y)

    def extent(self):
        """Lowest and highest local y of the row."""
        return min(e.bottom for e in self.elements), max(e.top for e in self.elements)

    def span(self):
        low, high = self.extent()
        return (self.y - high, self.y - low) if self.mirrored else (self.y + low, self.y + high)

    def side(self, local):
        """The channel a pin on the near or far side goes to."""
        facing = ("below" if local == "near" else "above") if not self.mirrored else \
                 ("above" if local == "near" else "below")
        if facing not in self.channels:
            fail(f"row {self.name} has no channel {facing}")
        return self.channels[facing]

    def draw(self, drawing):
        """Shapes, PCells and n-wells: one well over the whole row, or one over each range in wells."""
        for element in self.elements:
            for layer, x1, y1, x2, y2 in element.shapes:
                drawing.box(layer, *self.point(element, x1, y1), *self.point(element, x2, y2))
            if element.cell is not None:
                drawing.place(element.cell, element.x, self.y, self.mirrored)
            for cell, dx, dy, mirrored in element.cells:
                drawing.place(cell, *self.point(element, dx, dy), self.mirrored != mirrored, element.flip)
        for first, past in self.wells:
            members = self.elements[first:past]
            x1 = members[0].x - 0.31
            x2 = max(e.x + (e.right - 0.18 if e.name == "mos" else 0.4) for e in members) + 0.31
            top = max(e.height for e in members) + 0.31
            drawing.box("nwell", *self.to_global(x1, -0.31), *self.to_global(x2, top))
        if self.well:
            xs = [self.point(e, px, 0)[0] for e in self.elements for px in (e.left + 0.18, e.right - 0.18)]
            tall = max(e.height for e in self.elements)
            drawing.box("nwell", min(xs) - 0.31, self.to_global(0, -0.31)[1],
                        max(xs) + 0.31, self.to_global(0, tall + 0.31)[1])


def channel_pins(rows):
    """Return {channel: [(net, x, row, element, y)]} of every element's pins, by the channel on the pin's side."""
    pins = defaultdict(list)
    for row in rows:
        for element in row.elements:
            for net, x, y, side in element.pins:
                pins[row.side(side)].append((net, row.point(element, x, 0)[0], row, element, y))
    return pins
