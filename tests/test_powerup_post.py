# ---------------------------------------------------------------------------
# test_powerup_post.py     power-up figures on synthetic waveforms
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import converter_post as post  # noqa: E402
import fold_measure as fm  # noqa: E402

VDD = 1.8
RELEASE = 1.9e-6
STOP = 2.98e-6
LATENCY = 20e-9


# ---------------------------------------------------------------------------
# Synthetic power-up record
# ---------------------------------------------------------------------------

def write_record(directory, cal_done_at=2.4364e-6, bias_ua=20.8, floating_cal_done=False):
    time = np.arange(0, STOP + 0.125e-9, 0.25e-9)
    vdd = VDD * np.clip(time / 1e-6, 0, 1)
    clk = np.where(((time - 5e-9) % 10e-9 < 5e-9) & (time >= 5e-9), VDD, 0.0)
    rst_n = np.where(time >= RELEASE, VDD, 0.0)

    cal_done = np.zeros_like(time)
    if cal_done_at is not None:
        cal_done[time >= cal_done_at] = VDD
    if floating_cal_done:
        cal_done[(time > 0.3e-6) & (time < 0.6e-6)] = VDD

    # code 20 and code 44 centres, the step 862 ns after release
    step = RELEASE + 862e-9
    x_lsb = np.where(time < step, -11.5, 12.5)
    vinp = 1.0 + x_lsb * 0.015625 / 2
    vinn = 1.0 - x_lsb * 0.015625 / 2
    codes = fm.ideal_codes(np.interp(time - LATENCY, time, x_lsb))

    columns = {"vinp": vinp, "vinn": vinn, "vrefp": np.full_like(time, 1.25), "vrefn": np.full_like(time, 0.75),
               "clk": clk, "rst_n": rst_n, "cal_done": cal_done}
    for bit, name in enumerate(fm.CODE_BITS):
        columns[name] = VDD * ((codes >> (5 - bit)) & 1)
    columns["v.xdut.vbias_meter#branch"] = np.full_like(time, post.BIAS_UNITS * bias_ua * 1e-6)
    columns["vdd"] = vdd

    names = ["time"] + list(columns)
    rows = np.column_stack([time] + list(columns.values()))
    with open(os.path.join(directory, "powerup.dat"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# ---------------------------------------------------------------------------
# Figures and refusals
# ---------------------------------------------------------------------------

def test_clean_power_up_gives_known_figures(run_folder):
    write_record(run_folder)
    figures = post.powerup()
    assert figures["cal_cycles"] == 54
    assert figures["worst_error_lsb"] == 0
    assert figures["low_code"] == 20 and figures["high_code"] == 44
    assert figures["bias_ua"] == pytest.approx(20.8)


def test_cal_done_that_never_rises_is_refused(run_folder):
    write_record(run_folder, cal_done_at=None)
    with pytest.raises(fm.MeasureError, match="never rose"):
        post.powerup()


def test_cal_done_high_only_during_the_ramp_is_refused(run_folder):
    write_record(run_folder, cal_done_at=None, floating_cal_done=True)
    with pytest.raises(fm.MeasureError, match="never rose"):
        post.powerup()


def test_dead_bias_is_refused(run_folder):
    write_record(run_folder, bias_ua=0.05)
    with pytest.raises(fm.MeasureError, match="did not start"):
        post.powerup()


def test_calibration_running_into_the_conversions_is_refused(run_folder):
    write_record(run_folder, cal_done_at=RELEASE + 750e-9)
    with pytest.raises(fm.MeasureError, match="after the conversions began"):
        post.powerup()
