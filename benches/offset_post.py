#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset_post.py           trip points, offsets and trim DAC of one comparator
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
import fold_measure as fm  # noqa: E402

DAC_SPAN = 0.192            # harness input DAC, volts differential
DAC_STEPS = 8192
READ_DELAY = 2.5e-9         # into the cycle in which valid is high
TRIM_BITS = ("t4", "t3", "t2", "t1", "t0")
DECISION_DELAY = 4.5e-9      # latch read while the clock is still high
LINES = 4
SWEEP_CODES = 32
CODE_LEAD = 1e-9             # code read this far ahead of valid
CARRIES = (7, 8, 9, 15, 16, 17, 24)
STEPS = {
    "offset": ("reset", "trimmed"),
    "trim":   ("reset", "zero", "full"),
}


def trip_points(columns, steps):
    """Input trip point at the end of each approximation, half a DAC step
    above its final code. q = 1 once vin + vos > 0."""
    time = columns["time"]
    threshold = np.max(columns["clk"]) / 2
    ends = fm.rising_edges(time, columns["valid"], threshold)
    if ends.size != len(steps):
        raise fm.MeasureError(f"{ends.size} approximations ended, not {len(steps)}")
    trips = fm.sample(time, columns["vdiff"], ends + READ_DELAY) + 0.5 * DAC_SPAN / DAC_STEPS
    return dict(zip(steps, trips)), ends + READ_DELAY, threshold


def offset(directory):
    columns = fm.read_wrdata(os.path.join(directory, "offset.dat"),
                             ("vdiff", "valid", "cal_done", "clk") + TRIM_BITS)
    if fm.rising_edges(columns["time"], columns["cal_done"], np.max(columns["clk"]) / 2).size == 0:
        raise fm.MeasureError("trim search never finished")
    trips, read, threshold = trip_points(columns, STEPS["offset"])
    code = 0
    for name in TRIM_BITS:
        code = 2 * code + int(fm.sample(columns["time"], columns[name], read[-1:])[0] > threshold)
    return {
        "raw_mv":      -1e3 * trips["reset"],
        "residual_mv": -1e3 * trips["trimmed"],
        "trim_code":   code,
    }


def trim(directory):
    columns = fm.read_wrdata(os.path.join(directory, "trim.dat"), ("vdiff", "valid", "clk"))
    trips, _, _ = trip_points(columns, STEPS["trim"])
    span = trips["zero"] - trips["full"]
    return {
        "trim_step_mv":  1e3 * span / 31,
        "trim_range_mv": 1e3 * span / 2,
    }


def sweep(directory):
    """Trip point at every trim code of the sweep harness. The code moves on
    the edge that raises valid, so it is read just ahead of that edge. The
    step into code k is trip(k - 1) - trip(k), positive for a working trim."""
    columns = fm.read_wrdata(os.path.join(directory, "sweep.dat"), ("vdiff", "valid", "clk") + TRIM_BITS)
    time = columns["time"]
    threshold = np.max(columns["clk"]) / 2
    ends = fm.rising_edges(time, columns["valid"], threshold)
    if ends.size != SWEEP_CODES:
        raise fm.MeasureError(f"{ends.size} approximations ended, not {SWEEP_CODES}")
    codes = np.zeros(ends.size, dtype=int)
    for name in TRIM_BITS:
        codes = 2 * codes + (fm.sample(time, columns[name], ends - CODE_LEAD) > threshold)
    if not np.array_equal(codes, np.arange(SWEEP_CODES)):
        raise fm.MeasureError(f"codes out of order: {codes.tolist()}")
    trips = fm.sample(time, columns["vdiff"], ends + READ_DELAY) + 0.5 * DAC_SPAN / DAC_STEPS

    trips_mv = 1e3 * trips
    steps = trips_mv[:-1] - trips_mv[1:]
    mean = (trips_mv[0] - trips_mv[-1]) / (SWEEP_CODES - 1)
    with open(os.path.join(directory, "sweep.csv"), "w") as table:
        table.write("code,trip_mv\n")
        for code, trip in zip(codes, trips_mv):
            table.write(f"{code},{trip:.4f}\n")

    figures = {f"step_{k - 1}_{k}_mv": steps[k - 1] for k in CARRIES}
    figures["step_mean_mv"] = mean
    figures["step_max_ratio"] = float(np.max(steps)) / mean
    figures["step_min_ratio"] = float(np.min(steps)) / mean
    figures["worst_step_code"] = int(np.argmax(np.abs(steps - mean))) + 1
    figures["range_mv"] = (trips_mv[0] - trips_mv[-1]) / 2
    figures["trip16_mv"] = trips_mv[16]
    return figures


def line_trip(reference, decision):
    """Trip point of one comparator from its decisions over a window of
    input steps: the threshold on the ideally sampled input that the fewest
    decisions contradict, midway between the references on either side."""
    order = np.argsort(reference)
    reference, decision = reference[order], decision[order]
    if decision.all() or not decision.any():
        raise fm.MeasureError("the window does not bracket the trip point")
    # errors with the threshold placed below index k: ones below, zeros above
    ones_below = np.concatenate(([0], np.cumsum(decision)))
    zeros_above = np.concatenate((np.cumsum((~decision)[::-1])[::-1], [0]))
    errors = ones_below + zeros_above
    best = int(np.argmin(errors[1:-1])) + 1
    return 0.5 * (reference[best - 1] + reference[best]), int(errors[best])


def conversion(directory):
    names = ("ck", "live", "line", "ap") + tuple(f"q{m}" for m in range(LINES)) \
        + tuple(f"ref{m}" for m in range(LINES)) + tuple(f"gate{m}" for m in range(LINES))
    columns = fm.read_wrdata(os.path.join(directory, "conversion.dat"), names)
    time = columns["time"]
    threshold = np.max(columns["ck"]) / 2
    edges = fm.rising_edges(time, columns["ck"], threshold)
    edges = edges[edges + 10e-9 <= time[-1]]
    live = fm.sample(time, columns["live"], edges) > 0.5
    edges = edges[live]
    if edges.size == 0:
        raise fm.MeasureError("no measured cycles")
    line = np.rint(fm.sample(time, columns["line"], edges)).astype(int)
    aperture = fm.sample(time, columns["ap"], edges[:1])[0]

    figures = {}
    offsets = []
    for m in range(LINES):
        at = edges[line == m]
        if at.size < 4:
            raise fm.MeasureError(f"line {m}: {at.size} cycles")
        reference = fm.sample(time, columns[f"ref{m}"], at + aperture)
        decision = fm.sample(time, columns[f"q{m}"], at + DECISION_DELAY) > threshold
        trip, errors = line_trip(reference, decision)
        gate = fm.sample(time, columns[f"gate{m}"], at + aperture)
        offsets.append(-1e3 * trip)
        figures[f"offset{m}_mv"] = -1e3 * trip
        figures[f"contradicted{m}"] = errors
        figures[f"gate_error{m}_mv"] = 1e3 * float(np.mean(gate - reference))
    figures["offset_mean_mv"] = float(np.mean(offsets))
    return figures


def main():
    benches = {"offset": offset, "trim": trim, "conversion": conversion, "sweep": sweep}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: offset_post.py {'|'.join(benches)}")
    try:
        figures = benches[sys.argv[1]](os.environ.get("SIGNOFF_DIR", "."))
    except fm.MeasureError as error:
        sys.exit(f"offset_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
