#!/usr/bin/env python3
"""Merge the fingers of each transistor in an extracted netlist"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(RuntimeError):
    """A netlist line that can't be read."""


def value(word):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumk])?", word.strip().lower())
    if not match:
        raise NetlistError(f"'{word}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def parse_device(line):
    """Return (name, nodes, model, {parameter: text}) of an X line."""
    words = line.split()
    plain = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    if len(plain) < 3:
        raise NetlistError(f"cannot read the device '{line}'")
    return plain[0], plain[1:-1], plain[-1], parameters


def merge(lines):
    """Return the lines with parallel fingers merged into one device, and (fingers, devices, dropped).

    Fingers are parallel when model, gate, bulk and length agree and they join the same two
    diffusion nets, in either order. The merged device gets the summed width, area and
    perimeter on each side, and ng for the number of fingers, as the kit's MOS wrapper reads
    them. A device whose every terminal is on one net (a shorted dummy) carries no current
    and is left out.
    """
    out, groups, order = [], defaultdict(list), []
    fingers = dropped = 0
    for line in lines:
        if not line[:1].lower() == "x" or line.startswith("+"):
            out.append(line)
            continue
        name, nodes, model, parameters = parse_device(line)
        if len(set(nodes)) == 1:
            dropped += 1
            continue
        if model not in MOS:
            out.append(line)
            continue
        if len(nodes) != 4:
            raise NetlistError(f"a transistor without four terminals: '{line}'")
        drain, gate, source, bulk = nodes
        try:
            length = value(parameters["l"])
            width = value(parameters["w"])
        except KeyError:
            raise NetlistError(f"a transistor without w or l: '{line}'") from None
        if int(parameters.get("ng", "1")) != 1 or parameters.get("m", "1") != "1":
            raise NetlistError(f"a transistor that is already more than one finger: '{line}'")
        key = (model, gate, bulk, round(length * 1e12), tuple(sorted((drain, source))))
        if key not in groups:
            order.append(key)
            out.append(key)
        sides = {"d": drain, "s": source}
        groups[key].append((name, sides, width, {k: value(parameters[k]) for k in ("ad", "as", "pd", "ps")
                                                  if k in parameters}, parameters))
        fingers += 1

    merged = []
    for entry in out:
        if not isinstance(entry, tuple):
            merged.append(entry)
            continue
        members = groups[entry]
        model, gate, bulk = entry[0], entry[1], entry[2]
        name, sides, _, _, first = members[0]
        drain, source = sides["d"], sides["s"]
        total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, own, width, junctions, _ in members:
            total["w"] += width
            flipped = own["d"] != drain
            for side in "ds":
                other = {"d": "s", "s": "d"}[side] if flipped else side
                total[f"a{side}"] += junctions.get(f"a{other}", 0.0)
                total[f"p{side}"] += junctions.get(f"p{other}", 0.0)
        words = [name, drain, gate, source, bulk, model,
                 f"ad={total['ad']:.6g}", f"pd={total['pd']:.6g}", f"as={total['as']:.6g}", f"ps={total['ps']:.6g}",
                 f"w={total['w']:.6g}", f"l={first['l']}", f"ng={len(members)}"]
        words += [f"{key}={text}" for key, text in first.items() if key not in ("ad", "as", "pd", "ps", "w", "l", "ng")]
        merged.append(" ".join(words))
    return merged, (fingers, len(order), dropped)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat netlist that signoff extract wrote")
    parser.add_argument("output", help="the netlist with merged fingers")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        lines = text.splitlines()
        if any(line.startswith("+") for line in lines):
            raise NetlistError("continuation lines are not read; the extraction writes none")
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError("no subcircuit in the netlist")
        merged, (fingers, devices, dropped) = merge(lines)
    except (OSError, NetlistError) as problem:
        print(f"merge_fingers: {problem}", file=sys.stderr)
        return 1
    merged[0:0] = [f"* fingers merged by scripts/merge_fingers.py from {Path(args.netlist).name}"]
    Path(args.output).write_text("\n".join(merged) + "\n")
    print(f"merge_fingers: {args.netlist}: {fingers} transistor fingers into {devices} devices, "
          f"{dropped} shorted dummies left out, wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
