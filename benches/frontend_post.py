#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# frontend_post.py         front-end transitions from the quasi-static sweep
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
import fold_measure as fm  # noqa: E402

RISE = (20e-9, 1020e-9)
FALL = (1020e-9, 2020e-9)
PINS = ("vinp", "vinn", "vrefp", "vrefn")
FINE = tuple(f"f{i}{side}" for i in range(fm.FINE_SIGNALS) for side in "pn")
COARSE = tuple(f"c{k}{side}" for k in range(3) for side in "pn")
BIAS = "i(vbias_meter)"
POSITIONS = "frontend_transitions.txt"


def leg_crossings(columns, x_lsb, window, positive, negative):
    """Input in LSB and slope in mV/LSB at each zero crossing of one signal
    pair within a leg of the sweep."""
    time = columns["time"]
    keep = (time >= window[0]) & (time <= window[1])
    time, x_lsb = time[keep], x_lsb[keep]
    signal = columns[positive][keep] - columns[negative][keep]
    at, slope = fm.zero_crossings(time, signal)
    rate = np.interp(at, time, np.gradient(x_lsb, time))
    return np.interp(at, time, x_lsb), 1e3 * np.abs(slope / rate)


def transitions(columns, x_lsb):
    rows = []

    # fine signals, 63 code transitions
    for index in range(fm.FINE_SIGNALS):
        legs = []
        for window in (RISE, FALL):
            x_cross, slope = leg_crossings(columns, x_lsb, window, f"f{index}p", f"f{index}n")
            expected, matched = fm.fine_transitions(x_cross, index)
            legs.append((x_cross[matched], slope[matched]))
        for n, ideal in enumerate(expected):
            rows.append(("fine", index, ideal, legs[0][0][n], legs[1][0][n], min(legs[0][1][n], legs[1][1][n])))

    # coarse comparators
    for index, ideal in enumerate(fm.COARSE_CROSSINGS):
        legs = []
        for window in (RISE, FALL):
            x_cross, slope = leg_crossings(columns, x_lsb, window, f"c{index}p", f"c{index}n")
            matched = fm.match_crossings(x_cross, [ideal], window=8.0)
            legs.append((x_cross[matched[0]], slope[matched[0]]))
        rows.append(("coarse", index, ideal, legs[0][0], legs[1][0], min(legs[0][1], legs[1][1])))

    if sum(row[0] == "fine" for row in rows) != len(fm.TRANSITIONS):
        raise fm.MeasureError("not every code transition was found")
    return rows


def write_positions(path, rows):
    with open(path, "w") as handle:
        handle.write("# written by benches/frontend_post.py from frontend_dc.dat; x in LSB, slope in mV/LSB\n")
        handle.write("kind    signal  ideal_x   rising_x   falling_x  position   error    slope\n")
        for kind, index, ideal, rising, falling, slope in rows:
            position = (rising + falling) / 2
            handle.write(f"{kind:<7} {index:>6} {ideal:>8.1f} {rising:>10.4f} {falling:>10.4f} "
                         f"{position:>9.4f} {position - ideal:>8.4f} {slope:>8.2f}\n")


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        columns = fm.read_wrdata(os.path.join(directory, "frontend_dc.dat"), PINS + FINE + COARSE + (BIAS,))
        x_lsb = fm.input_lsb(*(columns[name] for name in PINS))
        rows = transitions(columns, x_lsb)
    except fm.MeasureError as error:
        sys.exit(f"frontend_post: {error}")

    write_positions(os.path.join(directory, POSITIONS), rows)

    fine = [row for row in rows if row[0] == "fine"]
    coarse = [row for row in rows if row[0] == "coarse"]
    figures = {
        "transitions_error_lsb": max(abs((r[3] + r[4]) / 2 - r[2]) for r in fine),
        "coarse_error_lsb":      max(abs((r[3] + r[4]) / 2 - r[2]) for r in coarse),
        "min_slope_mv_per_lsb":  min(r[5] for r in fine),
        "sweep_lag_lsb":         max(abs(r[3] - r[4]) / 2 for r in rows),
        "bias_ua":               1e6 * float(np.mean(columns[BIAS])),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
