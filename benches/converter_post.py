#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# converter_post.py        figures of the converter benches
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
import fold_measure as fm  # noqa: E402

PERIOD = 10e-9
READ_DELAY = 25e-9          # code valid two cycles after its edge, read mid-cycle
LOGIC_POWER = "build/flow/figures.txt"  # routed fold_logic, logic bench activity
POWERUP_FIRST = (700e-9, 860e-9)    # after reset release, code 20
POWERUP_SECOND = (880e-9, 1040e-9)  # code 44
BIAS_DEAD_UA = 5

PINS = ("vinp", "vinn", "vrefp", "vrefn", "clk", "rst_n", "cal_done") + fm.CODE_BITS
BIAS = "i(v.xdut.vbias_meter)"
BIAS_UNITS = 8              # the reference runs eight unit diodes in parallel
FINE_PAIRS = tuple((f"v(xdut.f{index}p)", f"v(xdut.f{index}n)") for index in range(fm.FINE_SIGNALS))
FINE_LINES = tuple(name for pair in FINE_PAIRS for name in pair)
SINE_RECORD = (800e-9, 2080e-9)     # 128 cycles after the trim search


def load(bench, extra=()):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{bench}.dat")
    columns = fm.read_wrdata(path, PINS + (BIAS,) + tuple(extra))
    high = np.max(columns["clk"])
    edges = fm.rising_edges(columns["time"], columns["clk"], high / 2)
    return columns, edges, high / 2


def conversions(columns, edges, threshold, start, stop):
    """Pin input in LSB at each sampling edge in [start, stop), and the code
    that edge produced."""
    taken = edges[(edges >= start) & (edges < stop)]
    if taken.size == 0:
        raise fm.MeasureError("no sampling edge in the window")
    time = columns["time"]
    x_lsb = fm.input_lsb(*(fm.sample(time, columns[name], taken) for name in ("vinp", "vinn", "vrefp", "vrefn")))
    codes = fm.decode(columns, taken + READ_DELAY, threshold)
    return x_lsb, codes


def bias_ua(columns, start, stop):
    """Reference supply current per unit diode."""
    grid = np.linspace(start, stop, 1001)
    return 1e6 * float(np.mean(fm.sample(columns["time"], columns[BIAS], grid))) / BIAS_UNITS


def calibration_cycles(columns, threshold):
    time = columns["time"]
    release = fm.rising_edges(time, columns["rst_n"], threshold)
    done = fm.rising_edges(time, columns["cal_done"], threshold)
    if release.size == 0:
        raise fm.MeasureError("reset never released")
    if done.size == 0:
        raise fm.MeasureError("cal_done never rose")
    return int(np.ceil((done[0] - release[0]) / PERIOD))


def common_offset(columns, x_lsb, codes, start, stop):
    """Fold-signed mean transition error within +-28 LSB, in mV at the
    comparator input. Each transition's LSB is taken at the slope of its
    own fine line in the same run."""
    inner = fm.INNER_TRANSITIONS
    errors = fm.ramp_transitions(x_lsb, codes, inner) - np.array(inner)

    time = columns["time"]
    keep = (time >= start) & (time <= stop)
    x_line = fm.input_lsb(*(columns[name][keep] for name in ("vinp", "vinn", "vrefp", "vrefn")))
    signals = {index: columns[positive][keep] - columns[negative][keep]
               for index, (positive, negative) in enumerate(FINE_PAIRS)}
    return fm.common_offset_mv(errors, fm.transition_slopes(x_line, signals, inner))


def ramp():
    columns, edges, threshold = load("ramp", FINE_LINES)
    x_lsb, codes = conversions(columns, edges, threshold, 800e-9, 3680e-9)
    ideal = fm.ideal_codes(x_lsb)
    return {
        "missing_codes":   fm.missing_codes(codes),
        "worst_error_lsb": fm.worst_error(codes, ideal),
        "cal_cycles":      calibration_cycles(columns, threshold),
        "code1_width_lsb": fm.code_width(codes, x_lsb, 1),
        "code62_width_lsb": fm.code_width(codes, x_lsb, 62),
        "bias_ua":         bias_ua(columns, 800e-9, 3680e-9),
        "common_offset_mv": common_offset(columns, x_lsb, codes, 800e-9, 3680e-9),
    }


def ripple():
    columns, edges, threshold = load("ripple")
    figures = {}
    for name, start, stop in (("supply_error_lsb", 800e-9, 2080e-9), ("ground_error_lsb", 2080e-9, 3360e-9)):
        x_lsb, codes = conversions(columns, edges, threshold, start, stop)
        figures[name] = fm.worst_error(codes, fm.ideal_codes(x_lsb))
    figures["bias_ua"] = bias_ua(columns, 800e-9, 3360e-9)
    return figures


def sine():
    supplies = ("vdd_s", "vrefp_s", "vrefn_s", "i(vsup)", "i(vrefp_src)", "i(vrefn_src)")
    columns, edges, threshold = load("sine", supplies)
    _, codes = conversions(columns, edges, threshold, *SINE_RECORD)
    if codes.size != 128:
        raise fm.MeasureError(f"{codes.size} samples in the record, not 128")

    # ngspice gives a source's current flowing into its positive node
    pairs = [(columns[node], -columns[current]) for node, current in
             (("vdd_s", "i(vsup)"), ("vrefp_s", "i(vrefp_src)"), ("vrefn_s", "i(vrefn_src)"))]
    analog = fm.average_power_mw(columns["time"], pairs, *SINE_RECORD)
    logic = fm.read_figure(LOGIC_POWER, "logic_power_mw")
    return {
        "sndr_db":         fm.sndr_db(codes, 61),
        "analog_power_mw": analog,
        "logic_power_mw":  logic,
        "power_mw":        analog + logic,
        "bias_ua":         bias_ua(columns, *SINE_RECORD),
    }


def powerup():
    columns, edges, threshold = load("powerup")
    time = columns["time"]
    release = fm.rising_edges(time, columns["rst_n"], threshold)
    if release.size != 1:
        raise fm.MeasureError(f"reset released {release.size} times, not once")
    release = release[0]

    # cal_done may float up with the supply before the logic is reset, so
    # only a rise after release counts.
    done = fm.rising_edges(time, columns["cal_done"], threshold)
    done = done[done > release]
    if done.size == 0:
        raise fm.MeasureError("cal_done never rose after reset release")
    cal_cycles = int(np.ceil((done[0] - release) / PERIOD))

    first = (release + POWERUP_FIRST[0], release + POWERUP_FIRST[1])
    second = (release + POWERUP_SECOND[0], release + POWERUP_SECOND[1])
    if done[0] > first[0]:
        raise fm.MeasureError(f"cal_done rose {cal_cycles} cycles after release, after the conversions began")
    bias = bias_ua(columns, *first)
    if bias < BIAS_DEAD_UA:
        raise fm.MeasureError(f"bias reference did not start, {bias:.3g} uA")

    errors, figures = [], {}
    for name, window in (("low", first), ("high", second)):
        x_lsb, codes = conversions(columns, edges, threshold, *window)
        if codes.size != 16:
            raise fm.MeasureError(f"{codes.size} conversions in the {name} window, not 16")
        errors.append(fm.worst_error(codes, fm.ideal_codes(x_lsb)))
        figures[f"{name}_code"] = int(np.median(codes))
    return {
        "cal_cycles":      cal_cycles,
        "bias_ua":         bias,
        "worst_error_lsb": max(errors),
        **figures,
    }


def main():
    benches = {"ramp": ramp, "ripple": ripple, "sine": sine, "powerup": powerup}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: converter_post.py {'|'.join(benches)}")
    try:
        figures = benches[sys.argv[1]]()
    except fm.MeasureError as error:
        sys.exit(f"converter_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
