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
import fold_measure as fm  # noqa: E402
import frontend_post  # noqa: E402
import offset_post  # noqa: E402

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

# comparator source impedance at the folder-direct and interpolated positions
POSITIONS = {"folder_direct": "3.1k", "interpolated": "1.6k"}
FOLDER_DIRECT = (0, 4, 8, 12)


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

vdiff diff 0 pwl({stimulus})
vcm_src cm 0 1.0
einp vinp_s cm diff 0  0.5
einn vinn_s cm diff 0 -0.5
rinp vinp_s vinp 50
rinn vinn_s vinn 50

.option klu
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


def front_end_deck(what, header, netlist, stimulus, step, stop, tmax, data, vectors):
    return FRONT_END.format(what=what, header=header, netlist=netlist, root=ROOT, stimulus=stimulus, step=step,
                            stop=stop, tmax=tmax, data=data, vectors=" ".join(f"v({name})" for name in vectors))


def slow_ramp(name, header, netlist, folder):
    """Quasi-static sweep up and down, as the front-end bench."""
    stimulus = "0 -0.525 20n -0.525 1020n 0.525 2020n -0.525"
    spice(name, front_end_deck("slow ramp", header, netlist, stimulus, "1n", "2020n", "4n", f"{name}.dat",
                               SLOW_VECTORS), folder)
    columns = fm.read_wrdata(os.path.join(folder, f"{name}.dat"), SLOW_VECTORS)
    columns["x"] = 0.5 * fm.input_lsb(*(columns[pin] for pin in PINS)) / 32
    return columns


def triangle(name, header, netlist, folder):
    a, leg, hold = TRIANGLE_AMPLITUDE, TRIANGLE_LEG, TRIANGLE_HOLD
    times = [0, hold, hold + leg, hold + 2 * leg, hold + 3 * leg]
    levels = [-a, -a, a, -a, a]
    stimulus = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, levels))
    stop = hold + 3 * leg + 3e-9
    spice(name, front_end_deck("fast triangle", header, netlist, stimulus, "1p", f"{stop:.6g}", "10p",
                               f"{name}.dat", FAST_VECTORS), folder)
    columns = fm.read_wrdata(os.path.join(folder, f"{name}.dat"), FAST_VECTORS)
    columns["x"] = 0.5 * fm.input_lsb(*(columns[pin] for pin in PINS)) / 32
    return columns


def pair(columns, node):
    return columns[f"{node}p"] - columns[f"{node}n"]


def rising_leg(columns):
    keep = (columns["time"] >= 20e-9) & (columns["time"] <= 1020e-9)
    return {name: value[keep] for name, value in columns.items()}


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


def dynamic_parameters(slow, fast, fine_crossing, coarse_crossing):
    """Folder poles fitted to the folder outputs on the fast triangle, then
    each fine signal's delay beyond its pole and each coarse path's delay."""
    leg = rising_leg(slow)
    order = np.argsort(leg["x"])
    grid = np.linspace(fast["time"][0], fast["time"][-1], int(round((fast["time"][-1] - fast["time"][0]) / 10e-12)) + 1)
    x = np.interp(grid, fast["time"], fast["x"])
    read = grid >= TRIANGLE_HOLD + TRIANGLE_LEG

    # The preamplifiers' input pole comes before the folding and acts as a
    # common delay, which each fit takes from the crossings and which the
    # fine delays then hold.
    static, poles = [], np.zeros(4)
    for j in range(4):
        table = pair(leg, f"xfront.fold{4 * j}")[order]
        static.append(np.interp(x, leg["x"][order], table))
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
        measured_times = fm.zero_crossings(fast["time"], pair(fast, f"f{i}"))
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

def comparator_trim(name, header, netlist, folder, rsrc):
    """Trip points of one fine comparator at trim codes 16, 0 and 31 through
    the given source impedance, from the trim bench's deck and harness."""
    def body(path):
        with open(os.path.join(ROOT, path)) as handle:
            return handle.read().replace("$ROOT", ROOT)

    load = body("benches/comparator_load.spice")
    bench = body("benches/comparator_bench.spice").replace(".include benches/comparator_load.spice", load)
    bench = re.sub(r"(?m)^\.param rsrc=.*$", f".param rsrc={rsrc}", bench)
    control = body("benches/trim.sp")
    control = control[control.index(".save"):]
    deck = f"* fine comparator trim for the model\n.include {header}\n.include {netlist}\n.param ends=1\n{bench}\n{control}"
    spice(name, deck.replace("trim.dat", f"{name}.dat"), folder)
    columns = fm.read_wrdata(os.path.join(folder, f"{name}.dat"), ("vdiff", "valid", "clk"))
    trips, _, _ = offset_post.trip_points(columns, offset_post.STEPS["trim"])
    return {"step": (trips["zero"] - trips["full"]) / 31, "raw": -trips["reset"]}


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

ORDER = ("preamp_crossing", "preamp_gain", "preamp_swing", "folder_gain", "folder_saturation", "folder_pole",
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
    mismatch the front end is a fixed-seed sample, and its pair offsets move
    the crossings."""
    slow = slow_ramp("frontend_slow", header, netlist, folder)
    fast = triangle("frontend_triangle", header, netlist, folder)
    params, fit_error = static_parameters(slow)
    fine_crossing, coarse_crossing = crossings(slow, folder)
    poles, delays, coarse_delays = dynamic_parameters(slow, fast, fine_crossing, coarse_crossing)

    if mismatch:
        sample = mismatch_header(header, folder, MISMATCH_SEED)
        slow = slow_ramp("frontend_mismatch", sample, netlist, folder)
        params, fit_error = static_parameters(slow)
        fine_crossing, coarse_crossing = crossings(slow, folder)

    trims = {position: comparator_trim(f"trim_{position}", header, netlist, folder, rsrc)
             for position, rsrc in POSITIONS.items()}
    where = ["folder_direct" if i in FOLDER_DIRECT else "interpolated" for i in range(16)]

    # A negative delay means the pole alone is late there. The model takes
    # no delay below zero, so the pole's share is kept and the rest dropped.
    params.update({
        "folder_pole":       poles,
        "fine_crossing":     fine_crossing,
        "fine_delay":        np.clip(delays, 0.0, None),
        "coarse_crossing":   coarse_crossing,
        "coarse_delay":      np.clip(coarse_delays, 0.0, None),
        "comparator_offset": np.array([trims[w]["raw"] for w in where]),
        "path_offset":       np.zeros(16),
        "comparator_noise":  np.zeros(16),
        "trim_step":         np.array([trims[w]["step"] for w in where]),
        "noise_seed":        1,
    })
    quality = {"fit_error_mv": 1e3 * float(np.max(fit_error)), "negative_delay_ps": 1e12 * float(-min(0.0, delays.min()))}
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

def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("model_bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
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
    figures["trim_range_mv"] = 1e3 * 15.5 * float(np.min(params["trim_step"]))
    for name, seconds in CPU.items():
        figures[f"cpu_{name}_s"] = seconds
    figures["cpu_total_s"] = sum(CPU.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
