#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset_post.py           raw offset, trim step and residual of one comparator
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
import fold_measure as fm  # noqa: E402

STAIR_START = 600e-9
STAIR_STOP = 1600e-9
READ_DELAY = 4.8e-9         # just before the falling edge, where the logic reads q


def offsets(directory):
    trips = {}
    for point in ("0", "1", "2"):
        trips[point] = fm.read_figure(os.path.join(directory, "run.log"), f"trip_{point}")
    return trips


def residual(directory):
    columns = fm.read_wrdata(os.path.join(directory, "offset_stair.dat"), ("q", "inp", "inn", "cal_done", "clk"))
    time = columns["time"]
    threshold = np.max(columns["clk"]) / 2
    if fm.rising_edges(time, columns["cal_done"], threshold).size == 0:
        raise fm.MeasureError("trim search never finished")
    edges = fm.rising_edges(time, columns["clk"], threshold)
    edges = edges[(edges > STAIR_START) & (edges < STAIR_STOP)]
    decisions = fm.sample(time, columns["q"], edges + READ_DELAY) > threshold
    inputs = fm.sample(time, columns["inp"] - columns["inn"], edges)
    return fm.first_trip(inputs, decisions)


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        trips = offsets(directory)
    except fm.MeasureError as error:
        sys.exit(f"offset_post: {error}")

    # q = 1 once vin + vos > 0, so the offset is minus the trip point
    span = trips["1"] - trips["2"]
    figures = {
        "raw_mv":        -1e3 * trips["0"],
        "trim_step_mv":  1e3 * span / 31,
        "trim_range_mv": 1e3 * span / 2,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # A failed staircase leaves residual_mv unprinted, so its row fails as
    # not measured while the trip-point figures still stand.
    try:
        print(f"residual_mv = {-1e3 * residual(directory):.6g}")
    except fm.MeasureError as error:
        print(f"offset_post: residual not measured: {error}", file=sys.stderr)


if __name__ == "__main__":
    main()
