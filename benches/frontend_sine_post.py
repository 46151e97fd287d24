#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# frontend_sine_post.py    SINAD and crossings of the front end on the sine
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
import fold_measure as fm  # noqa: E402

DECK = "benches/frontend_sine.sp"
SAMPLES = 128
PHASES = 128                # 1.3 ps apart over the input period
WORST_SETS = 16
WINDOW = (-0.2e-9, 4.0e-9)  # a crossing that could answer another pass is 4.8 ns away or more

# The input turns at about 29.3 LSB at the pins, and there the fine signals
# lag by up to 1.9 ns at tt or miss the +-28 transitions altogether.
# Crossings are therefore timed within +-24 LSB, where the input slews at
# more than half its peak rate.
LIMIT = 24

PINS = ("vinp", "vinn", "vrefp", "vrefn")
PREAMP_NODES = tuple({4: "c0", 8: "c1", 12: "c2"}.get(k, f"xfront.a{k}") for k in range(fm.FINE_SIGNALS))
FOLDERS = (0, 4, 8, 12)


def pair_names(node):
    return (f"v({node}p)", f"v({node}n)")


GROUPS = {
    "preamp":     {k: pair_names(PREAMP_NODES[k]) for k in range(fm.FINE_SIGNALS)},
    "folder":     {i: pair_names(f"xfront.fold{i}") for i in FOLDERS},
    "fine":       {i: pair_names(f"f{i}") for i in range(fm.FINE_SIGNALS)},
    "gate":       {i: (f"v(xfine{i}.gp)", f"v(xfine{i}.gn)") for i in range(fm.FINE_SIGNALS)},
}


def preamp_level(index):
    return 4 * index - 30


def differences(columns, group):
    return {index: columns[positive] - columns[negative] for index, (positive, negative) in GROUPS[group].items()}


def stimulus(path):
    params = fm.deck_params(path, ("fclk", "fin", "startup", "periods"))
    signal_bin = SAMPLES * params["fin"] / params["fclk"]
    if abs(signal_bin - round(signal_bin)) > 1e-9 or np.gcd(int(round(signal_bin)), SAMPLES) != 1:
        raise fm.MeasureError(f"{path}: the input is not coherent with {SAMPLES} clock samples")
    return params, int(round(signal_bin))


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def level_crossings(time, x_lsb, signals, levels, window, planned):
    """Input level and crossing time of every pass through the levels of
    each signal. Fine signals are held to the plan's direction."""
    found_levels, found_times, lags = [], [], []
    for index, signal in signals.items():
        events = fm.level_events(time, x_lsb, levels[index])
        events = [event for event in events if window[0] <= event[1] < window[1]]
        if not events:
            raise fm.MeasureError(f"the input never passes the levels of signal {index}")
        directions = [fm.rising_direction(event[0]) for event in events] if planned else None
        lag, _ = fm.answer_crossings(time, signal, events, WINDOW, directions)
        found_levels += [event[0] for event in events]
        found_times += [event[1] + delay for event, delay in zip(events, lag)]
        lags += list(lag)
    return np.array(found_levels), np.array(found_times), np.array(lags)


def group_levels(group):
    inner = [x for x in fm.TRANSITIONS if abs(x) <= LIMIT]
    if group == "preamp":
        return {k: [preamp_level(k)] for k in range(fm.FINE_SIGNALS) if abs(preamp_level(k)) <= LIMIT}
    indices = FOLDERS if group == "folder" else range(fm.FINE_SIGNALS)
    return {i: [x for x in inner if fm.fine_signal(x) == i] for i in indices}


def crossings(columns, x_lsb, window):
    time = columns["time"]
    figures, fits = {}, {}
    for group in GROUPS:
        levels = group_levels(group)
        signals = {index: signal for index, signal in differences(columns, group).items() if index in levels}
        level, at, lags = level_crossings(time, x_lsb, signals, levels, window, planned=group != "preamp")
        rms, gain, delay = fm.crossing_error(time, x_lsb, level, at)
        figures[f"{group}_crossing_error_lsb"] = rms
        fits[group] = (level, lags, gain, delay)
    return figures, fits


# ---------------------------------------------------------------------------
# SINAD
# ---------------------------------------------------------------------------

def decoded_sinad(columns, x_lsb, params, signal_bin, coarse_delay):
    """Mean and worst SINAD of the fine decisions at every sampling phase.
    The coarse count comes from the input one fitted fine-line delay
    earlier, so it names the fold pair that the fine signals show."""
    time = columns["time"]
    period = 1 / params["fin"]
    span = params["periods"] * period
    instants = fm.phase_instants(period, 1 / params["fclk"], params["startup"], span, SAMPLES, PHASES)
    flat = instants.ravel()
    fine = differences(columns, "fine")
    signs = np.array([fm.sample(time, fine[index], flat) > 0 for index in range(fm.FINE_SIGNALS)])
    coarse = fm.coarse_count(fm.sample(time, x_lsb, flat - coarse_delay))
    codes = fm.fold_codes(signs, coarse).reshape(instants.shape)
    return fm.sinad_over_phases(codes, signal_bin, WORST_SETS)


def measure(directory, deck=DECK):
    params, signal_bin = stimulus(deck)
    names = PINS + tuple(name for group in GROUPS.values() for pair in group.values() for name in pair)
    columns = fm.read_wrdata(os.path.join(directory, "frontend_sine.dat"), names)
    x_lsb = fm.input_lsb(*(columns[name] for name in PINS))
    window = (params["startup"], params["startup"] + params["periods"] / params["fin"])

    figures, fits = crossings(columns, x_lsb, window)
    level, lags, _, fine_delay = fits["fine"]
    mean, worst = decoded_sinad(columns, x_lsb, params, signal_bin, fine_delay)
    return {
        "sinad_mean_db":    mean,
        "sinad_worst_db":   worst,
        "delay_spread_ps":  1e12 * fm.delay_spread(level.astype(int), lags, LIMIT),
        "fine_delay_ps":    1e12 * fine_delay,
        **figures,
    }


def main():
    try:
        figures = measure(os.environ.get("SIGNOFF_DIR", "."))
    except fm.MeasureError as error:
        sys.exit(f"frontend_sine_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
