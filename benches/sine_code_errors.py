#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sine_code_errors.py      sine codes against the delayed pin input
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
import converter_post as post  # noqa: E402
import fold_measure as fm  # noqa: E402

DELAYS = np.arange(0.0, 3.0e-9, 0.05e-9)


def fitted_errors(time, x_lsb, edges, codes):
    """Common input delay that best explains the codes, and the code error
    of each sample against the ideal quantiser of the delayed input."""
    if len(edges) != len(codes) or len(codes) == 0:
        raise fm.MeasureError("edges and codes differ in length or are empty")
    best = None
    for delay in DELAYS:
        errors = np.asarray(codes) - fm.ideal_codes(np.interp(np.asarray(edges) - delay, time, x_lsb))
        power = float(np.mean(errors.astype(float) ** 2))
        if best is None or power < best[0]:
            best = (power, delay, errors)
    return best[1], best[2]


def main():
    try:
        columns, edges, threshold = post.load("sine")
        start, stop = post.SINE_RECORD
        taken = edges[(edges >= start) & (edges < stop)]
        codes = fm.decode(columns, taken + post.READ_DELAY, threshold)
        x_lsb = fm.input_lsb(*(columns[name] for name in ("vinp", "vinn", "vrefp", "vrefn")))
        delay, errors = fitted_errors(columns["time"], x_lsb, taken, codes)
    except fm.MeasureError as error:
        sys.exit(f"sine_code_errors: {error}")
    print(f"delay_ns = {1e9 * delay:.3g}")
    for value, count in zip(*np.unique(errors, return_counts=True)):
        print(f"error_{value:+d}_lsb = {count}")


if __name__ == "__main__":
    main()
