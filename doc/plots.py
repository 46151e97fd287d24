#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py                 datasheet curves from sign-off runs
# ---------------------------------------------------------------------------
# Writes the datasheet curves in doc/img from the runs of the last
# `signoff run signoff/feldspar_fold.toml`: the transistor and model spectra,
# the ramp, the ripple record, the offset histograms, the model's DNL and
# INL and its SNDR over corner and temperature, which is drawn beside the
# transistor table in doc/data/sndr_table.csv. doc/img/trim_curves.png comes
# from doc/failures/data/trim_curves.csv. The PNGs in doc/img are generated
# by this script, the layout picture by layout_png.py.

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import converter_post as post  # noqa: E402
import fold_measure as fm  # noqa: E402
import offset_post  # noqa: E402

import glob  # noqa: E402
import re  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff", "feldspar_fold", "spec")
IMAGES = os.path.join(ROOT, "doc", "img")


def run_folder(bench, where="tt"):
    folder = os.path.join(RUNS, bench, where)
    if not os.path.isdir(folder):
        sys.exit(f"plots: no typical-corner {bench} run in {folder}")
    os.environ["SIGNOFF_DIR"] = folder
    return folder


def sine_spectrum():
    run_folder("sine")
    supplies = ("vdd_s", "vrefp_s", "vrefn_s", "i(vsup)", "i(vrefp_src)", "i(vrefn_src)")
    columns, edges, threshold = post.load("sine", supplies)
    _, codes = post.conversions(columns, edges, threshold, 800e-9, 2080e-9)
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    spectrum_db = 10 * np.log10(np.maximum(spectrum / spectrum.max(), 1e-12))
    frequency_mhz = np.arange(spectrum.size) * 100.0 / codes.size

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency_mhz, spectrum_db, color="tab:blue", linewidth=1)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBc)")
    axes.set_ylim(-80, 5)
    axes.set_xlim(0, 50)
    axes.grid(True, alpha=0.3)
    axes.set_title(f"128-point spectrum, 47.66 MHz, SNDR {fm.sndr_db(codes, 61):.1f} dB "
                   "(fold_core extracted, tt)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(IMAGES, "sine_spectrum.png"))


def ramp_transfer():
    run_folder("ramp")
    columns, edges, threshold = post.load("ramp")
    x_lsb, codes = post.conversions(columns, edges, threshold, 800e-9, 3680e-9)
    error = codes - fm.ideal_codes(x_lsb)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    upper.step(x_lsb, codes, where="post", color="tab:blue", linewidth=1)
    upper.set_ylabel("Code")
    upper.grid(True, alpha=0.3)
    upper.set_title("288-cycle ramp, codes and error (fold_core extracted, tt)", fontsize=9)
    lower.plot(x_lsb, error, ".", color="tab:red", markersize=3)
    lower.set_ylabel("Error (LSB)")
    lower.set_xlabel("Input (LSB from mid-scale)")
    lower.set_ylim(-2.5, 2.5)
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(IMAGES, "ramp_transfer.png"))


def trim_curves():
    path = os.path.join(ROOT, "doc", "failures", "data", "trim_curves.csv")
    try:
        with open(path) as handle:
            lines = [line.strip().split(",") for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise fm.MeasureError(f"{path}: {error}") from error
    if len(lines) < 2 or lines[0] != ["case", "code", "trip_mv", "cal_ones"]:
        raise fm.MeasureError(f"{path}: no curve table")
    cases = np.array([row[0] for row in lines[1:]])
    values = np.array([[float(row[1]), float(row[2]), float(row[3] or "nan")] for row in lines[1:]])
    table = {"case": cases, "code": values[:, 0], "trip_mv": values[:, 1], "cal_ones": values[:, 2]}

    figure, panels = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    for axes, sample, title in zip(panels, ("ff_hot_19", "tt_1"), ("ff_hot, sample 19", "tt, sample 1")):
        for state, colour in (("before", "tab:red"), ("after", "tab:blue")):
            mask = table["case"] == f"{sample}_{state}"
            if not mask.any():
                raise fm.MeasureError(f"{path}: no {sample}_{state} rows")
            axes.plot(table["code"][mask], table["trip_mv"][mask], ".-", color=colour, linewidth=1,
                      markersize=3, label=f"conversion path, {state}")
            ones = table["code"][mask][table["cal_ones"][mask] >= 2]
            if ones.size:
                axes.axvline(ones.min() - 0.5, color=colour, linestyle="--", linewidth=1,
                             label=f"cal path flips, {state}")
        axes.axhline(0, color="black", linewidth=0.5)
        axes.set_xlabel("Trim code")
        axes.set_title(f"{title} (schematic)", fontsize=9)
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("Trip point (mV)")
    panels[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(IMAGES, "trim_curves.png"))


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def model_codes(path):
    """Codes of a model record (edge time in ns, code, trims set)."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise fm.MeasureError(f"{path}: {error}") from error
    if rows.shape[1] != 3:
        raise fm.MeasureError(f"{path}: {rows.shape[1]} columns, not 3")
    return rows[:, 0] * 1e-9, rows[:, 1].astype(int)


def spectrum_db(codes):
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    return 10 * np.log10(np.maximum(spectrum / spectrum.max(), 1e-12))


def model_spectra():
    """Transistor and model records of the sine bench, on the same input."""
    folder = run_folder("sine")
    supplies = ("vdd_s", "vrefp_s", "vrefn_s", "i(vsup)", "i(vrefp_src)", "i(vrefn_src)")
    columns, edges, threshold = post.load("sine", supplies)
    _, transistor = post.conversions(columns, edges, threshold, 800e-9, 2080e-9)
    times, codes = model_codes(os.path.join(folder, "model", "model_sine128.txt"))
    model = codes[(times >= 800e-9 - 1e-12) & (times < 2080e-9)]
    if model.size != transistor.size:
        raise fm.MeasureError(f"{model.size} model samples against {transistor.size} transistor samples")
    frequency_mhz = np.arange(transistor.size // 2 + 1) * 100.0 / transistor.size

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency_mhz, spectrum_db(transistor), color="tab:blue", linewidth=1,
              label=f"transistors, extracted core, {fm.sndr_db(transistor, 61):.1f} dB")
    axes.plot(frequency_mhz, spectrum_db(model), color="tab:orange", linewidth=1,
              label=f"model, {fm.sndr_db(model, 61):.1f} dB")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBc)")
    axes.set_ylim(-80, 5)
    axes.set_xlim(0, 50)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title("128-point spectra at 47.66 MHz, tt, same input", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(IMAGES, "model_spectra.png"))


def model_linearity():
    """DNL and INL of the model's code-density ramp at tt."""
    folder = os.path.join(RUNS, "model", "tt")
    _, codes = model_codes(os.path.join(folder, "model_ramp.txt"))
    counts = np.bincount(codes, minlength=64)[1:63].astype(float)
    if counts.sum() == 0 or np.any(counts == 0):
        raise fm.MeasureError(f"{folder}: missing codes in the model ramp")
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    code = np.arange(1, 63)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    upper.bar(code, dnl, width=0.8, color="tab:blue")
    upper.set_ylabel("DNL (LSB)")
    upper.grid(True, alpha=0.3)
    upper.set_title("Code density after trim, model from block simulations with mismatch, tt", fontsize=9)
    lower.plot(code, inl, ".-", color="tab:red", linewidth=1, markersize=3)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(IMAGES, "model_linearity.png"))


def printed(path, name):
    with open(path) as handle:
        for line in handle:
            match = re.match(rf"^{name}\s*=\s*(\S+)\s*$", line)
            if match:
                return float(match.group(1))
    raise fm.MeasureError(f"{path}: no {name}")


def sndr_conditions():
    """Transistor SNDR table beside the model's SNDR at the same conditions."""
    path = os.path.join(ROOT, "doc", "data", "sndr_table.csv")
    try:
        with open(path) as handle:
            rows = [line.strip().split(",") for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise fm.MeasureError(f"{path}: {error}") from error
    if not rows or rows[0][:3] != ["corner", "temp", "sndr_db"]:
        raise fm.MeasureError(f"{path}: no SNDR table")
    transistor = {(row[0], int(row[1])): float(row[2]) for row in rows[1:]}
    temperatures = (-40, 27, 85)

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, colour in (("tt", "tab:blue"), ("ss_cold", "tab:green"), ("ff_hot", "tab:red")):
        model = [printed(os.path.join(RUNS, "model", f"{corner}_temp_{temp}", "command.log"), "sndr_db")
                 for temp in temperatures]
        measured = [transistor[(corner, temp)] for temp in temperatures]
        process = corner.split("_")[0]
        axes.plot(temperatures, measured, "o-", color=colour, label=f"{process}, transistors, nominal, 128 samples")
        axes.plot(temperatures, model, "s--", color=colour, label=f"{process}, model with mismatch, 4096 samples")
    axes.axhline(33, color="black", linewidth=0.8)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("SNDR (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    axes.set_title("SNDR near Nyquist over process, supply and temperature", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(IMAGES, "sndr_conditions.png"))


# ---------------------------------------------------------------------------
# Ripple and offsets
# ---------------------------------------------------------------------------

def ripple_record():
    run_folder("ripple", "tt_vdd_1.62")
    columns, edges, threshold = post.load("ripple")
    figure, axes = plt.subplots(figsize=(6, 3.0), dpi=100)
    for name, start, stop, colour in (("ripple on vdd", 800e-9, 2080e-9, "tab:blue"),
                                      ("ripple on vss", 2080e-9, 3360e-9, "tab:red")):
        x_lsb, codes = post.conversions(columns, edges, threshold, start, stop)
        cycles = np.arange(codes.size)
        axes.step(cycles, codes - fm.ideal_codes(x_lsb), where="post", color=colour, linewidth=1,
                  label=f"{name}, {codes.size} cycles")
    axes.set_ylim(-2.5, 2.5)
    axes.set_xlabel("Cycle of the record")
    axes.set_ylabel("Code error (LSB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Mid-scale input, 50 mVpp 12.5 MHz ripple, 1.62 V (fold_core extracted, tt)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(IMAGES, "ripple_record.png"))


def offset_histograms():
    figure, panels = plt.subplots(1, 2, figsize=(7, 3.0), dpi=100)
    for corner, colour in (("tt", "tab:blue"), ("ss_cold", "tab:green"), ("ff_hot", "tab:red")):
        folders = sorted(glob.glob(os.path.join(RUNS, "offset", f"{corner}_*sample_*")))
        if len(folders) < 2:
            raise fm.MeasureError(f"no mismatch samples of the offset bench at {corner}")
        figures = [offset_post.offset(folder) for folder in folders]
        for axes, key in zip(panels, ("raw_mv", "residual_mv")):
            values = np.array([item[key] for item in figures])
            axes.hist(values, bins=12, histtype="step", color=colour,
                      label=f"{corner}, sigma {np.std(values, ddof=1):.2f} mV")
    for axes, title in zip(panels, ("Raw offset, 30 samples a corner", "Residual after trim")):
        axes.set_xlabel("Offset at the comparator input (mV)")
        axes.set_title(f"{title} (schematic)", fontsize=9)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=6)
    panels[0].set_ylabel("Samples")
    figure.tight_layout()
    figure.savefig(os.path.join(IMAGES, "offset_histograms.png"))


def main():
    os.makedirs(IMAGES, exist_ok=True)
    try:
        trim_curves()
        sine_spectrum()
        ramp_transfer()
        model_spectra()
        model_linearity()
        sndr_conditions()
        ripple_record()
        offset_histograms()
    except fm.MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
