#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_sine.py            model on the transistor sine bench's input
# ---------------------------------------------------------------------------
"""Command bench for runs outside CI: the block simulations at the corner
without mismatch, then the model on the sine bench's 128-sample input at
61/128 of the clock. Prints model_sndr_db, to set beside the transistor
sines recorded at the same corner."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

import fold_measure as fm  # noqa: E402
import model_bench  # noqa: E402


def main():
    folder, header, netlist = model_bench.command_paths("model_sine")
    try:
        sndr = model_bench.model_sine_gap(os.path.join(folder, "model"), header, netlist)
    except (model_bench.BenchError, fm.MeasureError) as error:
        sys.exit(f"model_sine: {error}")
    print(f"model_sndr_db = {sndr:.6g}")


if __name__ == "__main__":
    main()
