#!/usr/bin/env python3
"""Run time of each bench of a sign-off run, from its run folders"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    """Return the time from the first file a run wrote to the last, in seconds."""
    written = [path.lstat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if len(written) < 2:
        raise FileNotFoundError(f"{folder}: fewer than two files, so no run time")
    return max(written) - min(written)


def bench_times(spec):
    """Return {bench: (runs, summed seconds, longest seconds)} for a spec folder of signoff."""
    spec = Path(spec)
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec}: no such folder")
    times = defaultdict(list)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            times[bench.name].append(run_seconds(run))
    if not times:
        raise FileNotFoundError(f"{spec}: no bench ran")
    return {name: (len(runs), sum(runs), max(runs)) for name, runs in times.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="+", help="spec folders of signoff runs, such as build/signoff/urbsar/spec")
    args = parser.parse_args(argv)
    total = 0.0
    print(f"{'bench':<24} {'runs':>5} {'minutes':>8} {'longest':>8}")
    for spec in args.spec:
        try:
            times = bench_times(spec)
        except FileNotFoundError as problem:
            print(f"error: {problem}", file=sys.stderr)
            return 1
        for name, (runs, seconds, longest) in sorted(times.items(), key=lambda item: -item[1][1]):
            print(f"{name:<24} {runs:>5} {seconds / 60:>8.1f} {longest / 60:>8.1f}")
            total += seconds
    print(f"{'all runs':<24} {'':>5} {total / 60:>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
