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
        figures = run_blocks(bench.header, bench.netlist, folder, corner, bench.vdd, bench.temp)
        lines = printed_lines(figures)
        blocks = model.Blocks.from_dict(figures)
        mismatch = model.Mismatch.from_netlists()

        # mismatch draws
        result = model.run(blocks, mismatch, progress=lambda text: print(text, file=sys.stderr, flush=True))
    except (BlockError, WaveError, model.ModelError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    figures = model.report(blocks, mismatch, result)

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
