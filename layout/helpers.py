# Layout script helpers

import os
import re
import sys


def fail(message):
    """Stop with a non-zero status, which sys.exit(text) does not give under klayout -r.
    The message is prefixed with the running script's name (rdac, cdac or comparator)."""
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
