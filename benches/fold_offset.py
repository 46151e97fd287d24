#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fold_offset.py           fold-signed offset of the fine lines and crossings
# ---------------------------------------------------------------------------
"""Splits a conversion offset between the front end and the comparators.

  fold_offset.py ramp DIR        ramp.dat of the ramp bench
  fold_offset.py frontend DIR    frontend_dc.dat of the front-end DC bench
  fold_offset.py sine DIR        frontend_sine.dat of the front-end sine bench
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
import fold_measure as fm  # noqa: E402

RAMP_WINDOW = (800e-9, 3680e-9)


def crossing_parts(levels, rates, residuals):
    """Rms over the levels of the part of the crossing residual that is the
    same in both directions (a level error) and of the part that changes
    sign with the direction (a delay)."""
    levels, rates, residuals = (np.asarray(a, dtype=float) for a in (levels, rates, residuals))
    same, opposite = [], []
    for level in np.unique(levels):
        rising = residuals[(levels == level) & (rates > 0)]
        falling = residuals[(levels == level) & (rates < 0)]
        if rising.size == 0 or falling.size == 0:
            raise fm.MeasureError(f"the input passes {level:+g} LSB in one direction only")
        same.append((rising.mean() + falling.mean()) / 2)
        opposite.append((rising.mean() - falling.mean()) / 2)
    return float(np.sqrt(np.mean(np.square(same)))), float(np.sqrt(np.mean(np.square(opposite))))


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def ramp(directory):
    os.environ["SIGNOFF_DIR"] = directory
    import converter_post as post

    columns, edges, threshold = post.load("ramp", post.FINE_LINES)
    x_lsb, codes = post.conversions(columns, edges, threshold, *RAMP_WINDOW)
    inner = fm.INNER_TRANSITIONS
    decided = fm.ramp_transitions(x_lsb, codes, inner) - np.array(inner)

    time = columns["time"]
    keep = (time >= RAMP_WINDOW[0]) & (time <= RAMP_WINDOW[1])
    x_line = fm.input_lsb(*(columns[name][keep] for name in ("vinp", "vinn", "vrefp", "vrefn")))
    signals = {index: columns[p][keep] - columns[n][keep] for index, (p, n) in enumerate(post.FINE_PAIRS)}
    slopes, lines = fm.transition_fits(x_line, signals, inner)
    return {
        "decisions_offset_mv": fm.common_offset_mv(decided, slopes),
        "fine_line_offset_mv": fm.common_offset_mv(lines, slopes),
        "comparator_offset_mv": fm.common_offset_mv(decided - lines, slopes),
    }


def frontend(directory):
    import frontend_post as post

    columns = fm.read_wrdata(os.path.join(directory, "frontend_dc.dat"),
                             post.PINS + post.FINE + post.COARSE + (post.BIAS,))
    x_lsb = fm.input_lsb(*(columns[name] for name in post.PINS))
    rows = [row for row in post.transitions(columns, x_lsb) if row[0] == "fine" and abs(row[2]) <= fm.INNER_LIMIT]
    errors = np.array([(rising + falling) / 2 - ideal for _, _, ideal, rising, falling, _ in rows])
    slopes = np.array([fm.rising_direction(int(round(row[2]))) * row[5] for row in rows])
    return {"fine_line_offset_mv": fm.common_offset_mv(errors, slopes)}


def sine(directory):
    import frontend_sine_post as post

    params, _ = post.stimulus(os.path.join(os.path.dirname(os.path.abspath(__file__)), "frontend_sine.sp"))
    names = post.PINS + tuple(name for group in post.GROUPS.values() for pair in group.values() for name in pair)
    columns = fm.read_wrdata(os.path.join(directory, "frontend_sine.dat"), names)
    time = columns["time"]
    x_lsb = fm.input_lsb(*(columns[name] for name in post.PINS))
    window = (params["startup"], params["startup"] + params["periods"] / params["fin"])
    rate = np.gradient(x_lsb, time)

    figures = {}
    for group in ("preamp", "folder", "fine"):
        levels = post.group_levels(group)
        signals = {i: s for i, s in post.differences(columns, group).items() if i in levels}
        level, at, _ = post.level_crossings(time, x_lsb, signals, levels, window, planned=group != "preamp")
        _, gain, delay = fm.crossing_error(time, x_lsb, level, at)
        residual = fm.sample(time, x_lsb, at - delay) - gain * level
        same, opposite = crossing_parts(level, np.interp(at - delay, time, rate), residual)
        figures[f"{group}_level_part_lsb"] = same
        figures[f"{group}_delay_part_lsb"] = opposite
    return figures


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("ramp", "frontend", "sine"):
        sys.exit(__doc__)
    try:
        figures = {"ramp": ramp, "frontend": frontend, "sine": sine}[sys.argv[1]](sys.argv[2])
    except (fm.MeasureError, OSError) as error:
        sys.exit(f"fold_offset: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:+.4g}")


if __name__ == "__main__":
    main()
