#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py           block simulations, model parameters, model records
# ---------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import comparators  # noqa: E402
import fold_measure as fm  # noqa: E402
import frontend_post  # noqa: E402

LSB = 0.5 / 32
PERIOD = 10e-9
MISMATCH_SEED = 7
MODEL_SOURCES = ("model/fold_model.sv", "model/feldspar_fold_model.sv", "rtl/fold_logic.sv", "model/fold_model_tb.sv")

# model records
SINE_AMPLITUDE = 0.472          # -0.5 dBFS, as the transistor sine
SINE_SAMPLES = 4096
SINE_BIN = 1951
RECORD_START = 1000e-9          # well after the trim search
RESET_RELEASE = 200e-9
RAMP_SPAN = 33.0                # LSB each side of mid-scale
RAMP_PER_LSB = 16

# transistor sine bench, benches/sine.sp and converter_post.py
TRANSISTOR_SINE = {"amplitude": 0.472, "frequency": 47.65625e6, "start": 700e-9,
                   "window": (800e-9, 2080e-9), "samples": 128, "bin": 61}

# fast triangle at the sine's peak slope, as the fold bench
TRIANGLE_AMPLITUDE = 0.65625
TRIANGLE_LEG = 9.2866e-9
TRIANGLE_HOLD = 2e-9
TRIANGLE_STEP = "1p"
TRIANGLE_TMAX = "20p"



class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Simulation runs
# ---------------------------------------------------------------------------

CPU = {}


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime


def run(name, command, folder, cwd=None):
    """One tool run, its log kept in the folder and its user CPU counted."""
    before = child_cpu()
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd or folder, stdout=handle, stderr=subprocess.STDOUT)
    CPU[name] = CPU.get(name, 0.0) + child_cpu() - before
    if done.returncode != 0:
        raise BenchError(f"{name} exited with {done.returncode}, see {log}")
    return log


def spice(name, deck, folder):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = run(name, ["ngspice", "-b", path], folder)
    with open(log) as handle:
        text = handle.read()
    failed = re.search(r"(?m)^(Error|ERROR|Fatal).*|Timestep too small|simulation\(s\) aborted", text)
    if failed:
        raise BenchError(f"{name}: ngspice: {failed[0].strip()[:120]}")


def mismatch_header(header, folder, seed):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    with open(header) as handle:
        text = handle.read()
    text, switched = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?im)^\.option\s+seed\s*=\s*\d+", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise BenchError(f"{header}: no single mismatch switch and seed to set")
    path = os.path.join(folder, f"header_seed{seed}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


# ---------------------------------------------------------------------------
# Front end
# ---------------------------------------------------------------------------

FRONT_END = """* feldspar_fold front end for the model, {what}
.include {header}
.include {netlist}
.include {root}/spice/fold_frontend.spice

xfront vinp vinn vrefp vrefn
+ f0p f0n f1p f1n f2p f2n f3p f3n f4p f4n f5p f5n f6p f6n f7p f7n
+ f8p f8n f9p f9n f10p f10n f11p f11n f12p f12n f13p f13n f14p f14n f15p f15n
+ vcm c0p c0n c1p c1n c2p c2n nbias vdd vss fold_frontend
xbias nbias vdd vss bias

vsup  vdd_s 0 {{vdd}}
rsup  vdd_s vdd 1
vgnd  vss_s 0 0
rgnd  vss_s vss 1
vrefp_src vrefp_s 0 1.25
vrefn_src vrefn_s 0 0.75
rrefp     vrefp_s vrefp 1
rrefn     vrefn_s vrefn 1

{load}
vdiff diff 0 pwl({stimulus})
vcm_src cm 0 1.0
einp vinp_s cm diff 0  0.5
einn vinn_s cm diff 0 -0.5
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* The default sparse solver. KLU stops at the first time step of the
* nominal front end at tt (timestep too small on vss) and is no faster here.
.save {vectors}
.control
set num_threads=1
tran {step} {stop} 0 {tmax}
set wr_singlescale
set wr_vecnames
wrdata {data} {vectors}
.endc
.end
"""

PINS = ("vinp", "vinn", "vrefp", "vrefn")
FINE = tuple(f"f{i}{side}" for i in range(16) for side in "pn")
COARSE = tuple(f"c{k}{side}" for k in range(3) for side in "pn")
FOLDS = tuple(f"xfront.fold{4 * j}{side}" for j in range(4) for side in "pn")
PREAMP_NODES = tuple(f"c{k // 4 - 1}" if k in (4, 8, 12) else f"xfront.a{k}" for k in range(16))
PREAMPS = tuple(f"{node}{side}" for node in PREAMP_NODES if node.startswith("xfront") for side in "pn")
SLOW_VECTORS = PINS + FINE + COARSE + FOLDS + PREAMPS
FAST_VECTORS = PINS + FINE + COARSE + FOLDS
GATES = tuple(f"g{i}{side}" for i in range(16) for side in "pn")


def front_end_deck(what, header, netlist, stimulus, step, stop, tmax, data, vectors, load=None):
    return FRONT_END.format(what=what, header=header, netlist=netlist, root=ROOT, stimulus=stimulus, step=step,
                            stop=stop, tmax=tmax, data=data, vectors=" ".join(f"v({name})" for name in vectors),
                            load=input_networks(load))


def input_networks(load):
    """Each fine line's comparator input, as a series switch resistance
    and the gate capacitance behind it."""
    if load is None:
        return "* fine lines unloaded"
    lines = ["* comparator inputs on the fine lines"]
    for node in FINE:
        lines.append(f"rsw_{node} {node} g{node[1:]} {load['r']:.6g}")
        lines.append(f"cgate_{node} g{node[1:]} vss {load['c']:.6g}")
    return "\n".join(lines)


def slow_ramp(name, header, netlist, folder):
    """Quasi-static sweep up and down, as the front-end bench."""
    stimulus = "0 -0.525 20n -0.525 1020n 0.525 2020n -0.525"
    spice(name, front_end_deck("slow ramp", header, netlist, stimulus, "1n", "2020n", "4n", f"{name}.dat",
                               SLOW_VECTORS), folder)
    columns = fm.read_wrdata(os.path.join(folder, f"{name}.dat"), SLOW_VECTORS)
    columns["x"] = 0.5 * fm.input_lsb(*(columns[pin] for pin in PINS)) / 32
    return columns


def triangle(name, header, netlist, folder, load):
    """Down and up once from a hold at the top, so both legs are read."""
    a, leg, hold = TRIANGLE_AMPLITUDE, TRIANGLE_LEG, TRIANGLE_HOLD
    times = [0, hold, hold + leg, hold + 2 * leg]
    levels = [a, a, -a, a]
    stimulus = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, levels))
    stop = hold + 2 * leg + 3e-9
    vectors = FAST_VECTORS + GATES + PREAMPS
    spice(name, front_end_deck("fast triangle", header, netlist, stimulus, TRIANGLE_STEP, f"{stop:.6g}",
                               TRIANGLE_TMAX, f"{name}.dat", vectors, load), folder)
    columns = fm.read_wrdata(os.path.join(folder, f"{name}.dat"), vectors)
    columns["x"] = 0.5 * fm.input_lsb(*(columns[pin] for pin in PINS)) / 32
    return columns


def pair(columns, node):
    return columns[f"{node}p"] - columns[f"{node}n"]


def rising_leg(columns):
    keep = (columns["time"] >= 20e-9) & (columns["time"] <= 1020e-9)
    return {name: value[keep] for name, value in columns.items()}


# ---------------------------------------------------------------------------
# Comparator input network
# ---------------------------------------------------------------------------

INPUT_FREQUENCY = 100e6

# A fine comparator held in reset with its inputs at the fold common mode,
# which half a folder's load and tail set at each corner. Both decks below
# start from it.
COMMON_MODE = """vsup vdd 0 {{vdd}}
vgnd vss 0 0
xbias nbias vdd vss bias
xload cm vdd vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
xtail cm nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=25
+ ad=7.54 as=7.54 pd=59.54 ps=59.54 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
bvcm vcm 0 v = v(cm)
"""
HELD_COMPARATOR = """vclk ck 0 0
vcal cal 0 0
vmid tmid 0 {{vdd}}
xcmp inp inn vcm ck cal tmid vss vss vss vss q nbias vdd vss comparator
.ic v(q)=0
"""

COMPARATOR_INPUT = """* feldspar_fold fine comparator input admittance for the model
.include {header}
.include {netlist}
""" + COMMON_MODE + """bp inp_s 0 v = v(cm)
bn inn_s 0 v = v(cm)
vp inp inp_s dc 0 ac 0.5
vn inn inn_s dc 0 ac -0.5
""" + HELD_COMPARATOR + """.control
ac lin 1 {frequency:.6g} {frequency:.6g}
set wr_singlescale
wrdata {data} real(i(vp)) imag(i(vp))
.endc
.end
"""


def comparator_input(name, header, netlist, folder):
    """Series resistance and capacitance of one comparator input, from its
    admittance at 100 MHz with the clock low (reset), the state in which
    the fine lines settle before each sampling edge."""
    data = f"{name}.dat"
    spice(name, COMPARATOR_INPUT.format(header=header, netlist=netlist, frequency=INPUT_FREQUENCY, data=data),
          folder)
    try:
        values = np.loadtxt(os.path.join(folder, data), ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{data}: {error}") from error
    if values.shape != (1, 3) or not np.all(np.isfinite(values)):
        raise BenchError(f"{data}: not one frequency with the real and imaginary current")
    current = complex(values[0, 1], values[0, 2])
    if abs(current) == 0:
        raise BenchError(f"{data}: no current into the comparator input")
    impedance = -0.5 / current
    omega = 2 * np.pi * INPUT_FREQUENCY
    if impedance.real <= 0 or impedance.imag >= 0:
        raise BenchError(f"{data}: the input is not a resistance and a capacitance ({impedance:.4g} Ohm)")
    return {"r": impedance.real, "c": -1 / (omega * impedance.imag)}


# ---------------------------------------------------------------------------
# Static parameters
# ---------------------------------------------------------------------------

def levenberg(model, start, x, y, iterations=60):
    """Least-squares fit of model(parameters, x) to y."""
    params = np.array(start, dtype=float)
    damping = 1e-3
    cost = np.sum((y - model(params, x)) ** 2)
    for _ in range(iterations):
        residual = y - model(params, x)
        jacobian = np.empty((x.size, params.size))
        for n in range(params.size):
            delta = 1e-7 * max(1.0, abs(params[n]))
            shifted = params.copy()
            shifted[n] += delta
            jacobian[:, n] = (model(shifted, x) - model(params, x)) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        trial = params + np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
        trial_cost = np.sum((y - model(trial, x)) ** 2)
        if trial_cost < cost:
            params, cost, damping = trial, trial_cost, damping / 3
        else:
            damping *= 5
        if damping > 1e8:
            break
    return params, float(np.sqrt(cost / x.size))


def preamp_gains(columns):
    """Slope of each preamplifier's differential output at its zero crossing,
    against the differential input (V/V), on the rising leg."""
    leg = rising_leg(columns)
    gains = []
    for k, node in enumerate(PREAMP_NODES):
        signal = pair(leg, node)
        ideal = (4 * k - 30) * LSB
        near = np.abs(leg["x"] - ideal) < 4 * LSB
        slope = np.polyfit(leg["x"][near], signal[near], 1)[0]
        gains.append(abs(slope))
    return np.array(gains)


def folder_model(gains):
    def model(params, x):
        crossings, swings = params[:4], params[4:8]
        gain, saturation = params[8], params[9]
        total = np.zeros_like(x)
        for n in range(4):
            total += (-1) ** n * swings[n] * np.tanh(gains[n] * (x - crossings[n]) / swings[n])
        return gain * total + saturation
    return model


def static_parameters(columns):
    """Preamplifier crossings, gains and swings and the folders' gains and
    end-fold saturation, fitted to the folder outputs on the rising leg. The
    crossings hold the preamplifier and folder pair offsets."""
    leg = rising_leg(columns)
    gains = preamp_gains(columns)
    crossing, swing = np.zeros(16), np.zeros(16)
    folder_gain, saturation, fit_error = np.zeros(4), np.zeros(4), np.zeros(4)
    for j in range(4):
        pairs = [j + 4 * n for n in range(4)]
        measured = pair(leg, f"xfront.fold{4 * j}")
        start_crossing = []
        times, _ = fm.zero_crossings(leg["x"], measured)
        for k in pairs:
            ideal = (4 * k - 30) * LSB
            start_crossing.append(times[np.argmin(np.abs(times - ideal))] if times.size else ideal)
        start_swing = [3 * LSB * gains[k] for k in pairs]
        peak = 0.5 * (measured.max() - measured.min())
        start = np.r_[start_crossing, start_swing, peak / np.mean(start_swing), -peak]
        params, error = levenberg(folder_model(gains[pairs]), start, leg["x"], measured)
        crossing[pairs], swing[pairs] = params[:4], np.abs(params[4:8])
        folder_gain[j], saturation[j], fit_error[j] = params[8], params[9], error
    return {"preamp_crossing": crossing, "preamp_gain": gains, "preamp_swing": swing,
            "folder_gain": folder_gain, "folder_saturation": saturation}, fit_error


def crossings(columns, folder):
    """The 63 fine-signal transitions and the three coarse crossings (V), each
    the mean of the two legs, from the front-end bench's own measurement."""
    x_lsb = fm.input_lsb(*(columns[pin] for pin in PINS))
    rows = frontend_post.transitions(columns, x_lsb)
    fine = sorted((row[2], (row[3] + row[4]) / 2) for row in rows if row[0] == "fine")
    coarse = [(row[3] + row[4]) / 2 for row in rows if row[0] == "coarse"]
    if [ideal for ideal, _ in fine] != list(fm.TRANSITIONS):
        raise BenchError("the front end's transitions are not the 63 of the plan")
    return np.array([position for _, position in fine]) * LSB, np.array(coarse) * LSB


# ---------------------------------------------------------------------------
# Dynamic parameters
# ---------------------------------------------------------------------------

def first_order(time, signal, tau):
    """signal through a first-order pole, exact for a signal linear between samples."""
    out = np.empty_like(signal)
    out[0] = signal[0]
    if tau <= 0:
        return signal.copy()
    for n in range(1, signal.size):
        h = time[n] - time[n - 1]
        decay = np.exp(-h / tau)
        slope = (signal[n] - signal[n - 1]) / h
        out[n] = decay * (out[n - 1] - signal[n - 1]) + signal[n] - slope * tau * (1 - decay)
    return out


def lags(reference, reference_slopes, measured, measured_slopes, window):
    """Delay from each reference crossing to the measured crossing of the same
    direction nearest it, for those within the window. Crossings of one
    direction lie 3.5 ns apart on the triangle."""
    found = []
    for at, slope in zip(reference, reference_slopes):
        same = measured[np.sign(measured_slopes) == np.sign(slope)]
        if same.size and np.min(np.abs(same - at)) < window:
            found.append(same[np.argmin(np.abs(same - at))] - at)
    return np.array(found)


def golden(cost, low, high, steps=40):
    ratio = (np.sqrt(5) - 1) / 2
    a, b = low, high
    for _ in range(steps):
        c, d = b - ratio * (b - a), a + ratio * (b - a)
        if cost(c) < cost(d):
            b = d
        else:
            a = c
    return (a + b) / 2


def preamp_pole(fast, crossing):
    """The preamplifier's delay on the triangle, from each preamplifier
    output's zero crossings to those of the input at its crossing, taken as
    one pole that attenuates a sine as much.

    The delay comes from two poles of about equal size, the resistive input
    summing into the gates and the output load, and one pole of 1/sqrt(2)
    of their sum gives the same loss at the sine's frequency. On the
    triangle every pole ahead of the limiting reads as a delay alone."""
    found = []
    for k, node in enumerate(PREAMP_NODES):
        measured = fm.zero_crossings(fast["time"], pair(fast, node))
        reference = fm.zero_crossings(fast["time"], fast["x"] - crossing[k])
        found.extend(lags(*reference, *measured, 1.7e-9))
    if len(found) < 16:
        raise BenchError(f"{len(found)} preamplifier crossings answer the input on the triangle")
    return float(np.median(found)) / np.sqrt(2)


def dynamic_parameters(slow, fast, fine_crossing, coarse_crossing, pre_pole):
    """Folder poles fitted to the folder outputs on the fast triangle, then
    each fine signal's delay beyond its poles and each coarse path's delay."""
    leg = rising_leg(slow)
    order = np.argsort(leg["x"])
    grid = np.linspace(fast["time"][0], fast["time"][-1], int(round((fast["time"][-1] - fast["time"][0]) / 10e-12)) + 1)
    x = np.interp(grid, fast["time"], fast["x"])
    ahead = first_order(grid, x, pre_pole)
    read = grid >= TRIANGLE_HOLD

    # What is left of the delay ahead of the folding after the preamplifier
    # pole is common to the folders, so each fit takes it from the
    # crossings and the fine delays then hold it.
    static, poles = [], np.zeros(4)
    for j in range(4):
        table = pair(leg, f"xfront.fold{4 * j}")[order]
        static.append(np.interp(ahead, leg["x"][order], table))
        measured = np.interp(grid, fast["time"], pair(fast, f"xfront.fold{4 * j}"))
        measured_times = fm.zero_crossings(grid[read], measured[read])

        def misfit(tau):
            model = first_order(grid, static[j], tau)
            lag = np.median(lags(*fm.zero_crossings(grid[read], model[read]), *measured_times, 1.7e-9))
            return np.sum((np.interp(grid - lag, grid, model) - measured)[read] ** 2)

        poles[j] = golden(misfit, 0.0, 1.0e-9, steps=25)
    filtered = [first_order(grid, static[j], poles[j]) for j in range(4)]
    filtered.append(-filtered[0])

    delays = np.zeros(16)
    for i in range(16):
        j, m = divmod(i, 4)
        predicted = ((4 - m) * filtered[j] + m * filtered[j + 1]) / 4
        model_times = fm.zero_crossings(grid[read], predicted[read])
        measured_times = fm.zero_crossings(fast["time"], pair(fast, f"g{i}"))
        found = lags(*model_times, *measured_times, 1.7e-9)
        if found.size == 0:
            raise BenchError(f"no crossing of fine signal {i} on the triangle answers the model")
        delays[i] = np.mean(found)

    coarse_delays = np.zeros(3)
    for k in range(3):
        found = lags(*fm.zero_crossings(grid, x - coarse_crossing[k]), *fm.zero_crossings(fast["time"], pair(fast, f"c{k}")),
                     1.7e-9)
        if found.size == 0:
            raise BenchError(f"no crossing of coarse preamplifier {k} on the triangle")
        coarse_delays[k] = np.mean(found)
    return poles, delays, coarse_delays


# ---------------------------------------------------------------------------
# Comparator
# ---------------------------------------------------------------------------

def comparator_nominal(name, header, netlist, folder):
    """Raw offset, trim step, search code and path offset of a nominal
    comparator at each source position, one comparator a run."""
    runs = {}
    for i in comparators.NOMINAL:
        run_name = f"{name}_{comparators.position(i)}"
        spice(run_name, comparators.deck("nominal", header, netlist, f"{run_name}.dat", (i,)), folder)
        runs[i] = fm.read_wrdata(os.path.join(folder, f"{run_name}.dat"), (f"s{i}", f"k{i}"))
    try:
        return comparators.nominal(runs)
    except comparators.SearchError as error:
        raise BenchError(f"{name}: {error}") from error


def comparator_offsets(name, header, netlist, folder):
    """Raw offset of each of the sixteen comparators, four to a run, each
    run a fixed-seed mismatch sample of its own. A run of all sixteen costs
    about three times as much, since every decision near a trip point
    shortens the time step of the whole circuit."""
    raw = np.zeros(16)
    for group in range(4):
        members = tuple(range(4 * group, 4 * group + 4))
        sample = mismatch_header(header, folder, MISMATCH_SEED + 1 + group)
        run_name = f"{name}{group}"
        spice(run_name, comparators.deck(f"mismatch sample {MISMATCH_SEED + 1 + group}", sample, netlist,
                                         f"{run_name}.dat", members, raw_only=True), folder)
        columns = fm.read_wrdata(os.path.join(folder, f"{run_name}.dat"), tuple(f"s{i}" for i in members))
        try:
            for i, value in comparators.raw_offsets(columns, members).items():
                raw[i] = value
        except comparators.SearchError as error:
            raise BenchError(f"{run_name}: {error}") from error
    return raw


NOISE = """* feldspar_fold fine comparator input noise for the model
.include {header}
.include {netlist}
""" + COMMON_MODE + """vdm dm 0 dc 0 ac 1
bp inp_s 0 v = v(cm) + v(dm) / 2
bn inn_s 0 v = v(cm) - v(dm) / 2
xsrcp inp_s inp vss sky130_fd_pr__res_high_po W=1.41 L={length:.4g} mult=1 m=1
xsrcn inn_s inn vss sky130_fd_pr__res_high_po W=1.41 L={length:.4g} mult=1 m=1
cinp inp vss 20f
cinn inn vss 20f
""" + HELD_COMPARATOR + """.control
noise v(xcmp.gp, xcmp.gn) vdm dec 10 1meg 100g 1
setplot noise2
let poly = onoise_total_r.xsrcp.rbody^2 + onoise_total_r.xsrcp.rhead^2
+ + onoise_total_r.xsrcn.rbody^2 + onoise_total_r.xsrcn.rhead^2
let share = poly / onoise_total^2
echo noise_rms = $&onoise_total
echo poly_share = $&share
.endc
.end
"""


def comparator_noise(name, header, netlist, folder, rsrc):
    """Noise at the input pair's gates through one source impedance, and
    the kit poly resistors' share of its power.

    This is an estimate from .noise: ngspice has no periodic noise
    analysis, and the StrongARM's integration has no operating point, so
    the noise is taken with the clock low, where the gates follow the fold
    network through the input switches, integrated over the whole band. It
    holds the source's kit poly resistors and the switches, not the input
    pair's channel noise during the decision."""
    # a 2 kOhm res_high_po is 7.48 um long at 1.41 um wide
    deck = NOISE.format(header=header, netlist=netlist, length=7.48 * rsrc / 2e3)
    spice(name, deck, folder)
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()
    found = {key: re.findall(rf"(?m)^{key} = (\S+)$", text) for key in ("noise_rms", "poly_share")}
    if any(len(values) != 1 for values in found.values()):
        raise BenchError(f"{name}: no single noise figure in the log")
    try:
        rms, share = (float(found[key][0]) for key in ("noise_rms", "poly_share"))
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from error
    if not (0 < rms < 0.01 and 0 < share <= 1):
        raise BenchError(f"{name}: noise {rms:.3g} V with a poly share of {share:.3g}")
    return rms, share


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

ORDER = ("preamp_crossing", "preamp_gain", "preamp_swing", "preamp_pole", "folder_gain", "folder_saturation", "folder_pole",
         "fine_crossing", "fine_delay", "coarse_crossing", "coarse_delay", "comparator_offset", "path_offset",
         "comparator_noise", "trim_step", "noise_seed")


def write_parameters(path, params, source):
    with open(path, "w") as handle:
        handle.write(f"# model parameters written by model/model_bench.py from {source}\n")
        for name in ORDER:
            values = np.atleast_1d(params[name])
            handle.write(f"{name:<18} " + " ".join(f"{value:.6e}" for value in values) + "\n")


def block_parameters(header, netlist, folder, mismatch):
    """Every model parameter from the block simulations at one corner. With
    mismatch the front end and the sixteen comparators are fixed-seed
    samples, and the pair offsets move the crossings."""
    sample = mismatch_header(header, folder, MISMATCH_SEED) if mismatch else header
    load = comparator_input("comparator_input", header, netlist, folder)
    slow = slow_ramp("frontend_slow", sample, netlist, folder)
    fast = triangle("frontend_triangle", sample, netlist, folder, load)
    params, fit_error = static_parameters(slow)
    fine_crossing, coarse_crossing = crossings(slow, folder)
    pre_pole = preamp_pole(fast, params["preamp_crossing"])
    poles, delays, coarse_delays = dynamic_parameters(slow, fast, fine_crossing, coarse_crossing, pre_pole)

    found = comparator_nominal("comparator_nominal", header, netlist, folder)
    noise = {where: comparator_noise(f"noise_{where}", header, netlist, folder, comparators.SOURCE[where])
             for where in comparators.SOURCE}
    where = [comparators.position(i) for i in range(16)]
    if mismatch:
        raw = comparator_offsets("comparator_mismatch", header, netlist, folder)
    else:
        raw = np.array([found[w]["raw"] for w in where])

    # The model's comparator offset is that of the cal path, and the path
    # offset is added on the conversion path alone.
    path = np.array([found[w]["path"] for w in where])
    params.update({
        "preamp_pole":       pre_pole,
        "folder_pole":       poles,
        "fine_crossing":     fine_crossing,
        "fine_delay":        np.clip(delays, 0.0, None),
        "coarse_crossing":   coarse_crossing,
        "coarse_delay":      np.clip(coarse_delays, 0.0, None),
        "comparator_offset": raw - path,
        "path_offset":       path,
        "comparator_noise":  np.array([noise[w][0] for w in where]),
        "trim_step":         np.array([found[w]["step"] for w in where]),
        "noise_seed":        1,
    })

    # A negative delay means the pole alone is late there. The model takes
    # no delay below zero, so the pole's share is kept and the rest dropped.
    quality = {"fit_error_mv": 1e3 * float(np.max(fit_error)),
               "negative_delay_ps": 1e12 * float(-min(0.0, delays.min())),
               "input_r_kohm": 1e-3 * load["r"], "input_c_ff": 1e15 * load["c"],
               "raw_sigma_mv": 1e3 * float(np.std(raw))}
    for w in comparators.SOURCE:
        quality.update({f"raw_nominal_{w}_mv": 1e3 * found[w]["raw"], f"trim_step_{w}_mv": 1e3 * found[w]["step"],
                        f"trim_reach_{w}_mv": 1e3 * comparators.MID_CODE * found[w]["step"],
                        f"search_code_{w}": found[w]["code"], f"path_offset_{w}_mv": 1e3 * found[w]["path"],
                        f"residual_nominal_{w}_mv": 1e3 * found[w]["residual"],
                        f"noise_estimate_{w}_mv": 1e3 * noise[w][0], f"noise_poly_share_{w}": noise[w][1]})
    return params, quality


# ---------------------------------------------------------------------------
# Model records
# ---------------------------------------------------------------------------

def build_model(folder):
    binary = os.path.join(folder, "fold_model.vvp")
    run("iverilog", ["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, path) for path in MODEL_SOURCES], folder)
    return binary


def record(binary, folder, name, parameters, **settings):
    """Codes of the model with fold_logic, one per sampling edge from start
    to stop, as (edge time in s, code)."""
    out = os.path.join(folder, f"{name}.txt")
    args = [f"+out={out}", f"+release={RESET_RELEASE * 1e9:.6f}"]
    if parameters:
        args.append(f"+model_params={parameters}")
    for key, value in settings.items():
        args.append(f"+{key}={value * 1e9 if key in ('start', 'stop') else value}" if key != "shape" else f"+shape={value}")
    run(name, ["vvp", "-n", binary] + args, folder)
    try:
        rows = np.loadtxt(out, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{out}: {error}") from error
    if rows.shape[1] != 3:
        raise BenchError(f"{out}: {rows.shape[1]} columns, not 3")
    return rows[:, 0] * 1e-9, rows[:, 1].astype(int), rows[:, 2] == 1


def finished(done, name):
    if not np.all(done):
        raise BenchError(f"{name}: the trim search had not finished before the record")


def sine_sndr(binary, folder, parameters, name="model_sine"):
    frequency = SINE_BIN / SINE_SAMPLES / PERIOD
    stop = RECORD_START + SINE_SAMPLES * PERIOD
    _, codes, done = record(binary, folder, name, parameters, shape="sine", start=RECORD_START, stop=stop,
                            amplitude=SINE_AMPLITUDE, frequency=frequency)
    finished(done, name)
    if codes.size < SINE_SAMPLES:
        raise BenchError(f"{codes.size} model samples, not {SINE_SAMPLES}")
    return fm.sndr_db(codes[:SINE_SAMPLES], SINE_BIN)


def ramp_dnl(binary, folder, parameters):
    samples = int(2 * RAMP_SPAN * RAMP_PER_LSB)
    stop = RECORD_START + samples * PERIOD
    _, codes, done = record(binary, folder, "model_ramp", parameters, shape="ramp", start=RECORD_START, stop=stop,
                            low=-RAMP_SPAN * LSB, high=RAMP_SPAN * LSB)
    finished(done, "model_ramp")
    return fm.dnl_lsb(codes[:samples], RAMP_PER_LSB)


def transistor_sine_sndr(binary, folder, parameters):
    """The model on the transistor sine bench's own input and record: 128
    samples at 61/128 of the clock."""
    sine = TRANSISTOR_SINE
    times, codes, done = record(binary, folder, "model_sine128", parameters, shape="sine", start=sine["start"],
                                stop=sine["window"][1], amplitude=sine["amplitude"], frequency=sine["frequency"])
    taken = (times >= sine["window"][0] - 1e-12) & (times < sine["window"][1])
    finished(done[taken], "model_sine128")
    if np.count_nonzero(taken) != sine["samples"]:
        raise BenchError(f"{np.count_nonzero(taken)} model samples in the sine window, not {sine['samples']}")
    return fm.sndr_db(codes[taken], sine["bin"])


def model_sine_gap(folder, header, netlist):
    """For the sine bench: block simulations at its corner without mismatch,
    then the model's SNDR on the sine bench's 128-sample input."""
    os.makedirs(folder, exist_ok=True)
    params, _ = block_parameters(header, netlist, folder, mismatch=False)
    path = os.path.join(folder, "model_nominal.txt")
    write_parameters(path, params, "the block simulations without mismatch")
    return transistor_sine_sndr(build_model(folder), folder, path)


# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------

def command_paths(caller):
    """Run folder, corner header and cells that signoff gives a command
    bench; a missing one ends the bench."""
    try:
        return tuple(os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        sys.exit(f"{caller}: {missing} is not set; run it as signoff's command bench")


def main():
    folder, header, netlist = command_paths("model_bench")
    try:
        params, quality = block_parameters(header, netlist, folder, mismatch=True)
        path = os.path.join(folder, "model_parameters.txt")
        write_parameters(path, params, f"the block simulations at {os.environ.get('SIGNOFF_CORNER', 'this corner')}")
        binary = build_model(folder)
        figures = {"sndr_db": sine_sndr(binary, folder, path), "dnl_lsb": ramp_dnl(binary, folder, path)}
    except (BenchError, fm.MeasureError) as failure:
        sys.exit(f"model_bench: {failure}")

    with open(path) as handle:
        for line in handle:
            if not line.startswith("#"):
                print("parameter " + line.rstrip())
    figures.update(quality)
    for name, seconds in CPU.items():
        figures[f"cpu_{name}_s"] = seconds
    figures["cpu_total_s"] = sum(CPU.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
