#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_profile.py           short converter deck with solver statistics
# ---------------------------------------------------------------------------

import argparse
import os
import shutil
import sys

import numpy as np

PERIOD = 10e-9
FIRST_EDGE = 5e-9
STOPS = (("reset", "200n"), ("search", "800n"), ("convert", None))
CYCLES = {"reset": 20, "search": 60, "convert": 30}
STATISTICS = (
    ("iterations", "Transient iterations"),
    ("accepted",   "Accepted timepoints"),
    ("rejected",   "Rejected timepoints"),
    ("seconds",    "Transient analysis time"),
    ("load",       "Transient load time"),
    ("factor",     "Transient factor time"),
    ("solve",      "Transient solve time"),
    ("trunc",      "Transient trunc time"),
)
WINDOWS = ((0.0, 0.5), (0.5, 1.0), (1.0, 1.5), (1.5, 5.0), (5.0, 5.5), (5.5, 10.0))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def make(run_sp, folder, xtrtol, tmax):
    """Copy a sign-off run deck of the ramp bench, cut at 1100 ns, with
    rusage read at the end of reset, of the trim search and of the window."""
    source = os.path.dirname(os.path.abspath(run_sp))
    with open(run_sp) as handle:
        text = handle.read()
    head, rest = text.split(".control\n", 1)
    _, tail = rest.split(".endc\n", 1)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(source, "cells.spice"), folder)
    spiceinit = os.path.join(source, "..", "..", "..", "spice", ".spiceinit")
    if os.path.exists(spiceinit):
        shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))

    # The ngspice stop condition stays true after it fires, so each one is
    # deleted before the run resumes.
    control = [".control"]
    if xtrtol:
        control.append(f"set xtrtol={xtrtol}")
    control.append(f"stop when time > {STOPS[0][1]}")
    control.append(f"tran 0.25n 1100n 0 {tmax}")
    for (phase, _), (_, stop) in zip(STOPS, STOPS[1:] + ((None, None),)):
        control += [f"echo phase {phase}", "rusage all", "delete all"]
        if stop:
            control.append(f"stop when time > {stop}")
        if phase != STOPS[-1][0]:
            control.append("resume")
    control += ["set wr_singlescale", "set wr_vecnames", "wrdata points.dat v(clk)", ".endc", ""]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(head + "\n".join(control) + tail)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def statistics(folder):
    phases, phase = {}, None
    with open(os.path.join(folder, "run.log")) as handle:
        for line in handle:
            if line.startswith("phase "):
                phase = line.split()[1]
                phases[phase] = {}
            for key, label in STATISTICS:
                if phase and line.startswith(label + " ="):
                    phases[phase][key] = float(line.split("=")[1])
    names = [name for name, _ in STOPS]
    if names != list(phases) or any(len(phases[name]) != len(STATISTICS) for name in names):
        sys.exit(f"cpu_profile: {folder}/run.log lacks a phase or a statistic")
    per_cycle, before = {}, {key: 0.0 for key, _ in STATISTICS}
    for name in names:
        per_cycle[name] = {key: (phases[name][key] - before[key]) / CYCLES[name] for key, _ in STATISTICS}
        before = phases[name]
    return per_cycle


def point_windows(folder):
    data = np.loadtxt(os.path.join(folder, "points.dat"), skiprows=1, ndmin=2)
    time = data[:, 0]
    time = time[(time >= 800e-9) & (time < 1100e-9)]
    phase = ((time - FIRST_EDGE) % PERIOD) * 1e9
    return [np.count_nonzero((phase >= low) & (phase < high)) / CYCLES["convert"] for low, high in WINDOWS]


def report(folder):
    per_cycle = statistics(folder)
    for name, values in per_cycle.items():
        rest = values["seconds"] - values["load"] - values["factor"] - values["solve"] - values["trunc"]
        print(f"{name:8s} seconds {values['seconds']:6.2f}  accepted {values['accepted']:6.1f}  "
              f"rejected {values['rejected']:5.1f}  iterations {values['iterations']:6.0f}  "
              f"load {values['load']:5.2f}  factor {values['factor']:5.3f}  solve {values['solve']:5.3f}  "
              f"trunc {values['trunc']:5.3f}  rest {rest:5.2f}")
    counts = point_windows(folder)
    print("accepted points a cycle after the rising clock edge, convert window")
    for (low, high), count in zip(WINDOWS, counts):
        print(f"  {low:4.1f} to {high:4.1f} ns  {count:6.1f}")


def main():
    parser = argparse.ArgumentParser(description="short converter deck with solver statistics")
    parser.add_argument("folder")
    parser.add_argument("--deck", help="run.sp of a sign-off run of the ramp bench")
    parser.add_argument("--xtrtol", type=int, default=0)
    parser.add_argument("--tmax", default="0.2n")
    options = parser.parse_args()
    if options.deck:
        make(options.deck, options.folder, options.xtrtol, options.tmax)
    else:
        report(options.folder)


if __name__ == "__main__":
    main()
