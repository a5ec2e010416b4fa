#!/usr/bin/env python3
"""LU.b and wide-metal spacing on a GDS"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# Layers (layer, datatype) as the kit's KLayout DRC deck reads them
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# LU.b, SG13G2 Layout Rules section 7.2 (Latch-up Guidelines)
TIE_REACH_UM = 20.0

# Wide-metal spacing: rule, layer, width a line must exceed, parallel run it must exceed, least space.
# SG13G2 Layout Rules sections 5.16 (Metal1), 5.17 (Metal(n=2-5)) and 5.25 (TopMetal2)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for n in range(2, 6):
    WIDE_RULES += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24), (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60)]
WIDE_RULES += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]

# A 256-gon inside the circle reaches at most 0.008 % short of it, which
# errs toward a longer distance, so the check stays on the safe side.
CIRCLE_POINTS = 256


class LayoutError(RuntimeError):
    """A layout that is missing, unreadable or empty."""


def load(path, cell_name=None):
    """Return the layout and its cell to check."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise LayoutError(f"{path}: cannot read the layout ({str(problem).splitlines()[0]})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise LayoutError(f"{path}: give --cell, the top cells are {names}")
        cell = tops[0]
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def shapes(layout, cell, layer):
    """Return the merged shapes of one layer, flattened below the cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    """Return a polygon of CIRCLE_POINTS corners inscribed in a circle about the origin, in database units."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance(layout, cell):
    """Return the largest distance in um from N+ Activ outside NWell to a substrate tie, with its place.

    None as the distance means there is no N+ Activ to check, and infinity that there is no tie.
    """
    # Derive the regions as the kit's deck does
    # The deck's own LU.b only asks whether each N+ shape touches the ties
    # grown by 20 um. Here every point of N+ is measured instead.
    chip = db.Region(cell.bbox())
    digisub = shapes(layout, cell, DIGISUB)
    pwell = chip - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL) - (digisub - digisub.sized(-1))
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    n_plus = (activ - (psd + shapes(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    if n_plus.is_empty():
        return None, None
    if ties.is_empty():
        box = n_plus.bbox()
        return math.inf, box.center().to_dtype(layout.dbu)

    def beyond(reach):
        return n_plus - ties.minkowski_sum(circle(reach)) if reach > 0 else n_plus - ties

    # Search the reach that just covers every point of N+
    low, high = 0, 2 * max(chip.bbox().width(), chip.bbox().height()) + 1
    if beyond(low).is_empty():
        return 0.0, None
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    place = beyond(low).bbox().center().to_dtype(layout.dbu)
    return high * layout.dbu, place


def wide_spacing(layout, cell, layer, width, run, space):
    """Return the places (x, y in um) where a line beside a wide one is closer than space over a run above run."""
    # Keep the kit's deck's reading: the wide part is what survives shrinking
    # by half the width and growing back, and a run must pass the figure by
    # one grid step.
    metal = shapes(layout, cell, METALS[layer])
    if metal.is_empty():
        return []
    if layer == "TopMetal2":
        wide = metal - shapes(layout, cell, INDUCTOR)
    else:
        wide = metal
    half = round(width / 2 / layout.dbu)
    wide = wide.sized(-half).sized(half)
    if wide.is_empty():
        return []
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Region.Euclidian, None,
                                   round(run / layout.dbu) + 1, None)
    return sorted((pair.bbox().center().x * layout.dbu, pair.bbox().center().y * layout.dbu) for pair in pairs.each())


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure LU.b and the wide-metal spacing rules on a GDS")
    parser.add_argument("gds", help="the layout to check")
    parser.add_argument("--cell", help="the cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.gds}", flush=True)
        layout, cell = load(args.gds, args.cell)
    except LayoutError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    box = cell.dbbox()
    print(f"cell {cell.name}, {box.width():.3f} x {box.height():.3f} um", flush=True)
    violations = 0

    # LU.b
    distance, place = tie_distance(layout, cell)
    if distance is None:
        print("LU.b: no N+ Activ outside NWell")
        print("lu_b_distance_um = 0")
    elif math.isinf(distance):
        print(f"LU.b: N+ Activ outside NWell and no substrate tie, near ({place.x:.3f}, {place.y:.3f})")
        print("lu_b_distance_um = inf")
        violations += 1
    else:
        where = f" at ({place.x:.3f}, {place.y:.3f})" if place else ""
        verdict = "violated" if distance > TIE_REACH_UM else "met"
        print(f"LU.b: largest distance from N+ Activ outside NWell to a substrate tie is {distance:.3f} um{where}, "
              f"limit {TIE_REACH_UM:g} um, {verdict}")
        print(f"lu_b_distance_um = {distance:.3f}")
        violations += distance > TIE_REACH_UM

    # Wide-metal spacing
    for rule, layer, width, run, space in WIDE_RULES:
        places = wide_spacing(layout, cell, layer, width, run, space)
        print(f"{rule}: {len(places)} places on {layer} closer than {space:g} um beside a line wider than {width:g} um "
              f"over a run above {run:g} um", flush=True)
        for x, y in places[:20]:
            print(f"  at ({x:.3f}, {y:.3f})")
        if len(places) > 20:
            print(f"  and {len(places) - 20} more")
        violations += len(places)

    print(f"violations = {violations}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
