#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fold_post.py             end-fold slopes and crossing delays on the triangle
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
import fold_measure as fm  # noqa: E402

HOLD = 2e-9
LEG = 9.2866e-9
LEGS = (("rising", HOLD + 2 * LEG, HOLD + 3 * LEG, 1), ("falling", HOLD + 3 * LEG, HOLD + 4 * LEG, -1))
DELAY_WINDOW = 3.0e-9       # crossings of one signal in one direction are 3.5 ns apart
PINS = ("vinp", "vinn", "vrefp", "vrefn")
FINE = tuple(f"f{i}{side}" for i in range(fm.FINE_SIGNALS) for side in "pn")
CROSSINGS = "fold_crossings.txt"


def input_events(time, x_lsb):
    """Time and input rate (LSB/s) at which the pin input passes each code
    transition, on the rising and the falling leg read."""
    events = []
    for leg, start, stop, direction in LEGS:
        keep = (time >= start) & (time <= stop)
        for transition in fm.TRANSITIONS:
            at, rate = fm.zero_crossings(time[keep], x_lsb[keep] - transition)
            if at.size != 1 or np.sign(rate[0]) != direction:
                raise fm.MeasureError(f"input passes {transition:+d} LSB {at.size} times on the {leg} leg")
            events.append((leg, direction, transition, at[0], rate[0]))
    return events


def match_events(columns, events):
    """The fine-signal crossing that answers each input event: same signal,
    the plan's direction, and within DELAY_WINDOW after the event."""
    signals = {index: columns[f"f{index}p"] - columns[f"f{index}n"] for index in range(fm.FINE_SIGNALS)}
    levels = [(transition, at, rate) for _, _, transition, at, rate in events]
    lags, slopes = fm.fine_lags(columns["time"], signals, levels, (0.0, DELAY_WINDOW))
    rows = []
    for (leg, direction, transition, at, rate), lag, slope in zip(events, lags, slopes):
        rows.append((leg, direction, transition, fm.fine_signal(transition), at, lag, rate,
                     1e3 * abs(slope / rate)))
    return rows


def measure(directory):
    columns = fm.read_wrdata(os.path.join(directory, "fold.dat"), PINS + FINE)
    x_lsb = fm.input_lsb(*(columns[name] for name in PINS))
    return match_events(columns, input_events(columns["time"], x_lsb))


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        rows = measure(directory)
        spread = fm.delay_spread([row[2] for row in rows], [row[5] for row in rows])
    except fm.MeasureError as error:
        sys.exit(f"fold_post: {error}")

    # common delay taken out, the rest read as input error at the leg's rate
    common = float(np.mean([row[5] for row in rows]))
    errors = [(lag - common) * rate for _, _, _, _, _, lag, rate, _ in rows]

    # end folds, each read as the input leaves saturation
    first = next(row[7] for row in rows if row[0] == "rising" and row[2] == -31)
    last = next(row[7] for row in rows if row[0] == "falling" and row[2] == 31)

    with open(os.path.join(directory, CROSSINGS), "w") as handle:
        handle.write("# written by benches/fold_post.py from fold.dat; common delay "
                     f"{1e12 * common:.1f} ps\n")
        handle.write("leg      transition  signal  event_ns   delay_ps  error_lsb  slope_mv_per_lsb\n")
        for row, error in zip(rows, errors):
            leg, _, transition, index, at, lag, _, slope = row
            handle.write(f"{leg:<8} {transition:>10d} {index:>7d} {1e9 * at:>9.4f} {1e12 * lag:>10.1f} "
                         f"{error:>10.4f} {slope:>17.2f}\n")

    figures = {
        "end_slope_ratio":              min(first, last) / max(first, last),
        "first_slope_mv_per_lsb":       first,
        "last_slope_mv_per_lsb":        last,
        "transitions_error_lsb":        max(abs(error) for error in errors),
        "delay_spread_ps":              1e12 * spread,
        "common_delay_ps":              1e12 * common,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
