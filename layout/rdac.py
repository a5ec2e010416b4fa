# rdac layout

import os
import re
import sys
from collections import defaultdict

# add this folder to sys.path, which klayout -r leaves out, to import the helpers
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from helpers import GAP, Drawing, Row, fail, flat_netlist, mos_element, snap, terminals, tie

NETLIST = globals().get("netlist", "circuits/rdac.spice")
OUTPUT = globals().get("output", "build/layout/rdac.gds")
TOP = "rdac"

# Placement and routing grid, um
WELL_GAP = 2.2       # extra gap between n-wells on different nets (NW.b1 1.8)
TAP_EVERY = 12.0     # substrate and well ties, well inside LU.a and LU.b (20 um)
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.24   # 0.24 um of Metal3 carries about 0.2 mA, the string needs 50 uA
TRACK_END = 0.3
CLEAR = 0.9          # first track below or above a row's pins
ROW_GAP = 2.0
SLOT_PITCH = 0.6
BUSES = r"g[np]\d+|vrefn|vrefp"   # long analog tracks, kept a track apart from others
UNIT_SPACE = 0.5     # between the rppd units' SalBlock (Sal.b 0.42)


def fill_row(drawing, row, devices):
    """Place devices at their targets, PMOS in wells of their bulk net, ties within TAP_EVERY."""
    well, last_ptap, last_ntap = None, None, None

    def close_well():
        nonlocal well
        if well is not None:
            row.wells.append((well[1], len(row.elements)))
            well = None

    for device in devices:
        element = mos_element(drawing, device)
        reach = row.next_x(element, GAP, device["x"]) + element.right
        if device["model"].endswith("pmos"):
            if well is None or device["b"] != well[0]:
                close_well()
                row.place(tie("ntap", device["b"]), WELL_GAP if row.wells else GAP, device["x"])
                well, last_ntap = (device["b"], len(row.elements) - 1), row.end()
            elif reach - last_ntap > TAP_EVERY:
                row.place(tie("ntap", device["b"]), GAP, device["x"])
                last_ntap = row.end()
        else:
            close_well()
            if last_ptap is None or reach - last_ptap > TAP_EVERY:
                row.place(tie("ptap", "vss"), GAP, device["x"])
                last_ptap = row.end()
        row.place(element, GAP, device["x"])
    close_well()
    if last_ptap is not None:
        row.place(tie("ptap", "vss"))


def build_rows(drawing, devices, groups):
    """Rows from the top: select logic and switches of the lower groups, the string, then
    switches and select logic of the upper groups. Switches face the string."""
    above, below = [], []
    for band, rows in ((0, above), (1, below)):
        members = [d for d in devices if d["model"] != "rppd" and (d["group"] >= groups // 2) == band]
        members.sort(key=lambda d: (d["x"], d["model"], d["name"]))
        logic = [Row(f"logic_p{band}", False), Row(f"logic_n{band}", True)]
        switches = [Row(f"switch_p{band}", band == 1), Row(f"switch_n{band}", band == 1)]
        for row in logic:
            kind = row.name.split("_")[1][0] + "mos"
            fill_row(drawing, row, [d for d in members if not d["switch"] and d["model"].endswith(kind)])
        # group switches go with the few NMOS, as the PMOS row is full
        fill_row(drawing, switches[0], [d for d in members if d["switch"] == "tap" and d["model"].endswith("pmos")])
        fill_row(drawing, switches[1], [d for d in members if d["switch"] == "group"
                                        or d["switch"] == "tap" and d["model"].endswith("nmos")])
        switches = [row for row in switches if row.elements]
        rows += logic + switches if band == 0 else switches + logic
    return above, below


def string_units(resistors):
    """Order the string, give each unit a position and its two head nets (bottom, top)."""
    ends = defaultdict(list)
    for unit in resistors:
        ends[unit["a"]].append(unit)
        ends[unit["b"]].append(unit)
    start = "vrefl" if "vrefl" in ends else next(n for n, u in ends.items() if len(u) == 1)
    chain, node = [], start
    while True:
        following = [u for u in ends[node] if all(u is not c for c, _ in chain)]
        if not following:
            break
        unit = following[0]
        chain.append((unit, node))
        node = unit["b"] if unit["a"] == node else unit["a"]
    if len(chain) != len(resistors):
        fail("the rppd units do not form one string")

    # Two interleaved halves, the second running back, so each unit lies beside
    # its mirror in the string (u and n - 1 - u) and a linear gradient's bow is about
    # halved. Every strap then spans two pitches: the straps carry the string
    # current, so they must add the same resistance to each unit.
    count, placed = len(chain), []
    for index, (unit, low) in enumerate(chain):
        high = unit["b"] if unit["a"] == low else unit["a"]
        position = 2 * index + 1 if index < count // 2 else 2 * (count - index)
        # Odd taps meet at the top heads, even taps at the bottom heads.
        bottom, top = (low, high) if index % 2 == 0 else (high, low)
        placed.append((position, unit, bottom, top))
    return placed, count


def assign_targets(devices, tap_x):
    """Group and target x of each device: a switch sits under its tap, and the select logic
    beside the switches it drives. A group switch sits at the end of its group nearest the
    middle of the string, where vrefn and vrefp run across, or in the middle of a group that
    has both NMOS and PMOS tap switches, whose group nodes then run in two rows."""
    group_x, select_x, select_group, kinds = defaultdict(list), defaultdict(list), {}, defaultdict(set)
    middle = (min(tap_x.values()) + max(tap_x.values())) / 2
    for device in devices:
        if device["model"] == "rppd":
            continue
        buses = [int(device[t][2:]) for t in "ds" if re.fullmatch(r"g[np]\d+", device[t])]
        taps = [device[t] for t in "ds" if device[t] in tap_x]
        device["switch"] = ("tap" if taps else "group") if buses else ""
        if buses and taps:
            device["group"], device["x"] = buses[0], tap_x[taps[0]]
            group_x[buses[0]].append(device["x"])
            kinds[buses[0]].add(device["model"])
            select = int(re.sub(r"\D", "", device["g"]))
            select_x[select].append(device["x"])
            select_group[select] = buses[0]
    for device in devices:
        if device["model"] == "rppd" or "x" in device:
            continue
        nets = [device[t] for t in "dgs"]
        select = [int(m[2]) for n in nets if (m := re.fullmatch(r"(sel|selb|selt)(\d+)", n))]
        own = [int(m[2]) for n in nets if (m := re.match(r"(gn|gp|en|enb|any)(\d+)", n))]
        if select:
            device["group"] = select_group[min(select)]
            device["x"] = sum(select_x[min(select)]) / len(select_x[min(select)])
        elif own and device["switch"]:
            device["group"] = own[0]
            ends = (min(group_x[own[0]]), max(group_x[own[0]]))
            device["x"] = min(ends, key=lambda x: abs(x - middle))
            if len(kinds[own[0]]) > 1:
                device["x"] = sum(group_x[own[0]]) / len(group_x[own[0]])
        elif own:
            device["group"] = own[0]
            device["x"] = sum(group_x[own[0]]) / len(group_x[own[0]])
        else:
            fail(f"cannot tell the group of {device['name']}")


def main():
    ports, flat, skipped = flat_netlist(NETLIST, TOP, ("sg13_lv_nmos", "sg13_lv_pmos", "rppd"), skip="c")
    devices = [terminals(d) if d["model"] != "rppd" else dict(d, a=d["nets"][0], b=d["nets"][1], bulk=d["nets"][2])
               for d in flat]
    taps = len([p for p in ports if re.fullmatch(r"sel\d+", p)])
    nets = {n for d in devices for k, n in d.items() if k in "dgsab" or k == "bulk"}
    groups = len([n for n in nets if re.fullmatch(r"gn\d+", n)])
    print(f"rdac: {len(devices)} devices from {NETLIST}, {taps} taps in {groups} groups; "
          f"left out {len(skipped)} wire-load capacitors")

    drawing = Drawing(TOP)
    resistors = [d for d in devices if d["model"] == "rppd"]
    units, count = string_units(resistors)

    # String with a shorted dummy at each end, pins on the heads
    sizes = {(u["w"], u["l"]) for _, u, _, _ in units}
    if len(sizes) != 1:
        fail("string units differ in size")
    width, length = sizes.pop()
    unit_cell = drawing.pcell("rppd", {"w": f"{width:g}u", "l": f"{length:g}u"})
    heads = sorted(drawing.boxes(unit_cell, "m1"), key=lambda b: b.bottom)
    low_head, high_head = heads[0], heads[-1]
    unit_pitch = snap(max(b.width() for b in drawing.boxes(unit_cell, "salblock")) + UNIT_SPACE)
    string = [(0, None, "vss", "vss")] + [(p, u, b, t) for p, u, b, t in units] + [(count + 1, None, "vss", "vss")]
    string_x0 = 0.0

    # Rows: select logic, then switches under the taps they connect
    tap_x = defaultdict(list)
    for position, unit, bottom, top in units:
        for net in (bottom, top):
            tap_x[net].append(string_x0 + position * unit_pitch + low_head.center().x)
    tap_x = {net: sum(xs) / len(xs) for net, xs in tap_x.items()}
    assign_targets(devices, tap_x)
    above, below = build_rows(drawing, devices, groups)
    rows = above + below
    for row in rows:
        print(f"rdac: row {row.name}: {len(row.elements)} elements, {row.end():.1f} um")
    width_all = max(max(r.end() for r in rows), (count + 2) * unit_pitch)

    # Pins by channel: (net, x, string side or row, position or (element, local y))
    pins = defaultdict(list)
    for position, unit, bottom, top in string:
        centre = string_x0 + position * unit_pitch + low_head.center().x
        pins["top"].append((top, centre, "string_top", position))
        pins["bottom"].append((bottom, centre, "string_bottom", position))
    for row in rows:
        for element in row.elements:
            for net, x, y, _ in element.pins:
                pins[row.channel].append((net, element.x + x, row, (element, y)))

    order = [r.channel for r in above] + ["top", "bottom"] + [r.channel for r in below]
    index = {name: i for i, name in enumerate(order)}

    # Metal4 verticals for nets that reach more than one channel
    reach = defaultdict(set)
    for channel, found in pins.items():
        for pin in found:
            reach[pin[0]].add(index[channel])
    def analog(net):
        return re.fullmatch(BUSES + r"|t\d+|vrefl|vrefh", net) is not None

    # analog nets first, with two slots either side kept free
    slots = {}
    taken = defaultdict(list)
    for net in sorted((n for n in reach if len(reach[n]) > 1),
                      key=lambda n: (not analog(n), -(max(reach[n]) - min(reach[n])), n)):
        xs = sorted(p[1] for c in order for p in pins[c] if p[0] == net)
        target = xs[len(xs) // 2]
        span = (min(reach[net]), max(reach[net]))
        best = None
        for step in range(int(width_all / SLOT_PITCH) + 1):
            x = snap(SLOT_PITCH * (step + 1))
            near = [snap(x + k * SLOT_PITCH) for k in ((-2, -1, 0, 1, 2) if analog(net) else (0,))]
            if any(not (span[1] < a or b < span[0]) for n in near for a, b in taken[n]):
                continue
            if best is None or abs(x - target) < abs(best - target):
                best, best_near = x, near
        for x in best_near:
            taken[x].append(span)
        slots[net] = best

    # Tracks: left-edge packing of each net's span in its channel
    tracks = {}
    for channel in order:
        spans = defaultdict(list)
        for pin in pins[channel]:
            spans[pin[0]].append(pin[1])
        intervals = []
        for net, xs in spans.items():
            xs = xs + ([slots[net]] if net in slots else [])
            intervals.append((min(xs) - TRACK_END, max(xs) + TRACK_END, net))
        buses, lanes = [], []
        for left, right, net in sorted(intervals):
            spaced = re.fullmatch(BUSES, net) is not None
            for lane in (buses if spaced else lanes):
                if lane[-1][1] + TRACK_END <= left:
                    lane.append((left, right, net))
                    break
            else:
                (buses if spaced else lanes).append([(left, right, net)])

        # leave an empty track beside each bus track, and between the string's straps
        if channel in ("top", "bottom"):
            tracks[channel] = [lane for strap in buses + lanes for lane in (strap, [])]
        else:
            tracks[channel] = [lane for bus in buses for lane in (bus, [])] + lanes
        print(f"rdac: channel {channel}: {len(spans)} nets on {len(tracks[channel])} tracks")

    # Stack from the top: the upper rows, channel, string, channel, the lower rows
    track_y = {}

    def lay_tracks(channel, first_y, direction):
        for lane_index, lane in enumerate(tracks[channel]):
            for left, right, net in lane:
                track_y[channel, net] = snap(first_y + direction * lane_index * TRACK_PITCH)
        return snap(first_y + direction * max(len(tracks[channel]) - 1, 0) * TRACK_PITCH)

    def lay_row(row, bottom):
        low, high = row.extent()
        if not row.mirrored:
            row.y = snap(bottom - ROW_GAP - high)
            bottom = lay_tracks(row.channel, row.y - CLEAR, -1)
        else:
            last = lay_tracks(row.channel, bottom - 2 * TRACK_PITCH, -1)
            row.y = snap(last - CLEAR)
            bottom = row.y - high
        return bottom

    bottom = 0.0
    for row in above:
        bottom = lay_row(row, bottom)
    last = lay_tracks("top", bottom - 2 * TRACK_PITCH, -1)
    string_y = snap(last - CLEAR - high_head.center().y)
    bottom = lay_tracks("bottom", string_y + low_head.center().y - CLEAR, -1)
    for row in below:
        bottom = lay_row(row, bottom)

    # Draw rows
    for row in rows:
        row.draw(drawing)

    # Draw the string
    for position, unit, bottom_net, top_net in string:
        x = string_x0 + position * unit_pitch
        drawing.place(unit_cell, x, string_y)
        for head in (low_head, high_head):
            cx, cy = x + head.center().x, string_y + head.center().y
            drawing.box("via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        if unit is None:
            # tie the dummy's heads together as well, so it stays shorted on its own
            drawing.box("m1", x + low_head.left, string_y + low_head.bottom, x + low_head.left + 0.3,
                        string_y + high_head.top)

    # Stubs in Metal2 from each pin to its track
    def stub(x, y_pin, y_track):
        drawing.box("m2", x - 0.1, min(y_pin, y_track) - 0.145, x + 0.1, max(y_pin, y_track) + 0.145)
        drawing.box("via2", x - 0.095, y_track - 0.095, x + 0.095, y_track + 0.095)

    for channel in order:
        for net, x, where, extra in pins[channel]:
            if where == "string_top":
                y_pin = string_y + high_head.center().y
            elif where == "string_bottom":
                y_pin = string_y + low_head.center().y
            else:
                element, y_local = extra
                y_pin = where.to_global(0, y_local)[1]
            stub(x, y_pin, track_y[channel, net])

    # Tracks in Metal3, and the verticals in Metal4
    for channel in order:
        for lane in tracks[channel]:
            for left, right, net in lane:
                y = track_y[channel, net]
                drawing.box("m3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
    for net, x in slots.items():
        ys = [track_y[c, net] for c in order if (c, net) in track_y]
        for y in ys:
            drawing.box("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        drawing.box("m4", x - 0.12, min(ys) - 0.145, x + 0.12, max(ys) + 0.145)

    # Port labels on their tracks
    for port in ports:
        found = [(c, lane) for c in order for lane in tracks[c] for seg in lane if seg[2] == port]
        if not found:
            fail(f"port {port} has no wire")
        channel = found[0][0]
        left, right, _ = next(seg for seg in found[0][1] if seg[2] == port)
        y = track_y[channel, port]
        drawing.label(port, "m3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

    box = drawing.write(OUTPUT)
    print(f"rdac: wrote {OUTPUT}, {box.width():.1f} x {box.height():.1f} um = {box.area():.0f} um2")


main()
