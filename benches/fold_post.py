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
    time = columns["time"]
    crossings = {}
    for index in range(fm.FINE_SIGNALS):
        crossings[index] = fm.zero_crossings(time, columns[f"f{index}p"] - columns[f"f{index}n"])

    rows, used = [], set()
    for leg, direction, transition, at, rate in events:
        index = fm.fine_signal(transition)
        times, slopes = crossings[index]
        wanted = direction * fm.rising_direction(transition)
        lag = times - at
        near = np.nonzero((lag >= 0) & (lag < DELAY_WINDOW) & (np.sign(slopes) == wanted))[0]
        if near.size != 1:
            raise fm.MeasureError(f"{near.size} crossings of fine signal {index} answer {transition:+d} LSB on the {leg} leg")
        if (index, near[0]) in used:
            raise fm.MeasureError(f"one crossing of fine signal {index} answers two transitions")
        used.add((index, near[0]))
        slope = 1e3 * abs(slopes[near[0]] / rate)
        rows.append((leg, direction, transition, index, at, lag[near[0]], rate, slope))
    return rows


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        columns = fm.read_wrdata(os.path.join(directory, "fold.dat"), PINS + FINE)
        x_lsb = fm.input_lsb(*(columns[name] for name in PINS))
        rows = match_events(columns, input_events(columns["time"], x_lsb))
    except fm.MeasureError as error:
        sys.exit(f"fold_post: {error}")

    # common delay taken out, the rest read as input error at the leg's rate
    common = float(np.mean([row[5] for row in rows]))
    errors = [(lag - common) * rate for _, _, _, _, _, lag, rate, _ in rows]

    # each signal's delay over both legs, where its static error cancels
    delays = [np.mean([row[5] for row in rows if row[3] == index]) for index in range(fm.FINE_SIGNALS)]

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
        "delay_spread_ps":              1e12 * (max(delays) - min(delays)),
        "common_delay_ps":              1e12 * common,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
