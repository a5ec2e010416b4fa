"""Datasheet curves from a sign-off run's folders"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from urbsar import model  # noqa: E402

SIZE = (6.4, 3.2)
DPI = 100


def figure_lines(path):
    """Return {name: value} of the 'name = number' lines of a bench's output."""
    text = Path(path).read_text(errors="replace")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", text)}


def worst_corner(spec):
    """Return the corner whose model run has the lowest SNDR."""
    runs = {path.parent.name: json.loads(path.read_text()) for path in (spec / "model").glob("*/model.json")}
    if not runs:
        raise FileNotFoundError(f"no model.json under {spec / 'model'}")
    return min(runs.items(), key=lambda item: item[1]["figures"]["sndr_db"])


def linearity(spec, out):
    corner, run = worst_corner(spec)
    codes = np.arange(1, len(run["worst_dnl"]) + 1)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    top.plot(codes, run["worst_dnl"], lw=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(codes, run["worst_inl"], lw=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"model, {corner}: draw {run['worst_draw']} of 200 (largest INL)", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "datasheet_linearity.png", dpi=DPI)
    return corner


def spectrum(spec, out):
    corner, run = worst_corner(spec)
    blocks = model.read_blocks(spec / "model" / corner / "blocks.json")
    mismatch = model.Mismatch.from_netlists()
    # the draw whose SNDR is the median of the run
    index, codes = model.median_draw_codes(blocks, mismatch, np.array(run["sndr_db"]))
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power /= power[model.TONE_BIN]
    amplitude, frequency = model.tone()
    bins = np.arange(len(power)) * model.FS / model.RECORD
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(bins[1:] / 1e3, 10 * np.log10(power[1:] + 1e-20) + model.TONE_DBFS, lw=0.5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_title(f"model, {corner}: {frequency / 1e3:.1f} kHz at {model.TONE_DBFS:g} dBFS, "
                   f"{model.RECORD} samples\ndraw {index} (median SNDR), SNDR {model.sndr_db(codes):.1f} dB, "
                   f"comparator noise estimated from .noise", fontsize=8)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "datasheet_spectrum.png", dpi=DPI)


def trim(spec, out):
    fig, axis = plt.subplots(figsize=SIZE)
    for path in sorted((spec / "model").glob("*/blocks.json")):
        trips = json.loads(path.read_text())["trip_mv"]
        codes = sorted(int(code) for code in trips)
        axis.plot(codes, [trips[str(code)] for code in codes], "o-", label=path.parent.name)
    axis.set_xlabel("trim code")
    axis.set_ylabel("trip point (mV, comparator input)")
    axis.set_title("comparator trip point against the trim code (model's block runs)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "datasheet_trim.png", dpi=DPI)


def offsets(spec, out):
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for temp, colour in (("-40", "tab:blue"), ("85", "tab:red")):
        untrimmed, trimmed = [], []
        for path in sorted((spec / "offset").glob(f"*_temp_{temp}_sample_*/command.log")):
            figures = figure_lines(path)
            if "trimmed_mv" in figures:
                untrimmed.append(figures["untrimmed_mv"])
                trimmed.append(figures["trimmed_mv"])
        left.hist(untrimmed, bins=np.arange(-10, 10.5, 1), alpha=0.5, color=colour, label=f"{temp} C, {len(untrimmed)}")
        right.hist(trimmed, bins=np.arange(-1, 1.05, 0.064), alpha=0.5, color=colour, label=f"{temp} C, {len(trimmed)}")
    left.set_xlabel("untrimmed offset (mV)")
    right.set_xlabel("offset after trim (mV)")
    left.set_ylabel("samples")
    for axis in (left, right):
        axis.legend(fontsize=8)
        axis.grid(alpha=0.3)
    fig.suptitle("offset bench, ss_cold at 1.08 V, 40 mismatch samples at each temperature", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "datasheet_offset.png", dpi=DPI)


def power(spec, out):
    figures = figure_lines(spec / "power" / "tt" / "command.log")
    parts = ["analog_uw", "reference_uw", "controller_uw", "clock_uw"]
    fig, axis = plt.subplots(figsize=SIZE)
    axis.barh([part.replace("_uw", "") for part in parts], [figures[part] for part in parts])
    for index, part in enumerate(parts):
        axis.text(figures[part] + 1, index, f"{figures[part]:.1f} uW", va="center", fontsize=8)
    axis.set_xlabel("uW at 1.2 V, 27 C, 2 MS/s")
    axis.set_title(f"power bench, tt: total {figures['total_uw']:.1f} uW", fontsize=9)
    axis.set_xlim(0, max(figures[part] for part in parts) * 1.25)
    fig.tight_layout()
    fig.savefig(out / "datasheet_power.png", dpi=DPI)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("spec", help="the run's spec folder, e.g. build/signoff/urbsar/spec")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    spec, out = Path(args.spec), Path(args.out)
    for step in (linearity, spectrum, trim, offsets, power):
        print(f"drawing {step.__name__}", flush=True)
        step(spec, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
