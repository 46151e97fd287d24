#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# coarse_post.py           trip point and delays of a coarse comparator
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
import fold_measure as fm  # noqa: E402

# The deck prints the trip point and hysteresis from its bisection; this
# script reads the delay run that follows it.

PERIOD = 10e-9
SMALL = (41e-9, 101e-9)     # 10 mV past each trip point
LARGE = (101e-9, 140e-9)    # 250 mV


def edges_in(edges, window):
    start, stop = window
    return edges[(edges >= start) & (edges < stop)]


def delays(columns, edges, threshold):
    """Clock-to-q of each edge in the window, q rising and q falling."""
    time, q = columns["time"], columns["q"]
    crossings = np.sort(np.concatenate((fm.rising_edges(time, q, threshold),
                                        fm.rising_edges(time, -q, -threshold))))
    rise, fall = [], []
    for edge in edges:
        after = crossings[(crossings > edge) & (crossings < edge + PERIOD)]
        if after.size != 1:
            raise fm.MeasureError(f"{after.size} q transitions after the edge at {edge * 1e9:.1f} ns, not 1")
        level = fm.sample(time, q, after[0] + 1e-10)
        (rise if level > threshold else fall).append(after[0] - edge)
    if not rise or not fall:
        raise fm.MeasureError("q did not both rise and fall in the step window")
    return np.array(rise), np.array(fall)


def main():
    columns = fm.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "coarse.dat"),
                             ("vdiff", "ck", "q", "cm"))
    threshold = np.max(columns["ck"]) / 2
    edges = fm.rising_edges(columns["time"], columns["ck"], threshold)

    try:
        small_rise, small_fall = delays(columns, edges_in(edges, SMALL), threshold)
        large_rise, large_fall = delays(columns, edges_in(edges, LARGE), threshold)
    except fm.MeasureError as error:
        sys.exit(f"coarse_post: {error}")

    figures = {
        "clk_to_q_ps":      1e12 * max(small_rise.max(), small_fall.max()),
        "clk_to_q_rise_ps": 1e12 * small_rise.max(),
        "clk_to_q_fall_ps": 1e12 * small_fall.max(),
        "clk_to_q_min_ps":  1e12 * min(large_rise.min(), large_fall.min()),
        "input_cm_v":       float(np.mean(columns["cm"])),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
