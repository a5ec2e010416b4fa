"""The error and noise model at one corner, from its own block simulations"""

import json
import sys

import numpy as np

from . import model
from .benchenv import SetupError, bench_environment
from .blocks import BlockError, printed_lines, run_blocks
from .waves import WaveError


def main(argv=None):
    try:
        bench = bench_environment()
    except SetupError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    folder, corner = bench.folder, bench.corner
    try:
        # block simulations at this corner
        block_figures = run_blocks(bench.header, bench.netlist, folder, corner, bench.vdd, bench.temp)
        lines = printed_lines(block_figures)
        blocks = model.Blocks.from_dict(block_figures)
        mismatch = model.Mismatch.from_netlists()

        # mismatch draws
        result = model.run(blocks, mismatch, progress=lambda text: print(text, file=sys.stderr, flush=True))
    except (BlockError, WaveError, model.ModelError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    figures = model.report(blocks, mismatch, result)

    # shares of the decision noise at the converter's input, each an estimate from .noise
    print(f"decision_noise_preamp_uv = {block_figures['preamp_uv_rms'] / blocks.attenuation:.1f}")
    print(f"decision_noise_latch_uv = {block_figures['latch_uv_rms'] / blocks.attenuation:.1f}")
    print(f"decision_noise_reference_uv = {blocks.reference_input_uv_rms:.1f}")

    # distortion of the median draw's spectrum
    median, codes = model.median_draw_codes(blocks, mismatch, result.sndr)
    sfdr, thd = model.spectrum_figures(codes)
    print(f"median_draw = {median}")
    print(f"median_draw_sndr_db = {model.sndr_db(codes):.4f}")
    print(f"sfdr_db = {sfdr:.4f}")
    print(f"thd_db = {thd:.4f}")
    figures.update({"median_draw": median, "sfdr_db": sfdr, "thd_db": thd})

    # the draws and the worst one's curves, for the datasheet
    worst = model.draw_converters(mismatch, blocks, result.worst["index"] + 1)[-1]
    dnl, inl = model.linearity(worst, blocks)
    record = {"corner": corner, "figures": figures, "dnl_max": result.dnl_max.tolist(),
              "inl_max": result.inl_max.tolist(), "sndr_db": result.sndr.tolist(),
              "worst_draw": result.worst["index"], "worst_dnl": np.round(dnl, 5).tolist(),
              "worst_inl": np.round(inl, 5).tolist()}
    (folder / "model.json").write_text(json.dumps(record) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
