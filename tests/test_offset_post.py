# ---------------------------------------------------------------------------
# test_offset_post.py      trip points of the offset and trim benches
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
sys.path.insert(0, BENCHES)
import offset_post as post  # noqa: E402

VDD = 1.8
HALF_STEP = 0.5 * post.DAC_SPAN / post.DAC_STEPS


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------

def write_record(path, names, trips, valid_at, code=21, cal_done_at=0.8e-6):
    """A record whose DAC holds each trip point in the cycle where valid is
    high, and another value elsewhere."""
    time = np.arange(0, 1.0e-6, 0.1e-9)
    clk = np.where(((time - 5e-9) % 10e-9 < 5e-9) & (time >= 5e-9), VDD, 0.0)
    vdiff = np.full_like(time, 0.05)
    valid = np.zeros_like(time)
    for at, trip in zip(valid_at, trips):
        window = (time >= at) & (time < at + 10e-9)
        valid[window] = VDD
        vdiff[window] = trip - HALF_STEP
    columns = {"time": time, "vdiff": vdiff, "valid": valid, "clk": clk}
    if "cal_done" in names:
        columns["cal_done"] = np.where(time >= cal_done_at, VDD, 0.0)
    for bit, name in enumerate(post.TRIM_BITS):
        columns[name] = np.full_like(time, VDD * ((code >> (4 - bit)) & 1))
    header = ["time"] + [f"v({name})" for name in names]
    table = np.column_stack([columns[name] for name in ["time"] + list(names)])
    np.savetxt(path, table, header=" ".join(header), comments="")


def run_post(directory, bench):
    env = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "offset_post.py"), bench],
                          capture_output=True, text=True, env=env)


def figures(output):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in output.splitlines()}


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

def test_offset_signs_and_code(tmp_path):
    names = ("vdiff", "valid", "cal_done", "clk") + post.TRIM_BITS
    write_record(tmp_path / "offset.dat", names, [-0.0075, 0.0012], [0.15e-6, 0.9e-6], code=21)
    result = run_post(tmp_path, "offset")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["raw_mv"] == pytest.approx(7.5, abs=1e-3)
    assert values["residual_mv"] == pytest.approx(-1.2, abs=1e-3)
    assert values["trim_code"] == 21


def test_trim_step_and_range_both_orders(tmp_path):
    names = ("vdiff", "valid", "clk")
    write_record(tmp_path / "trim.dat", names, [0.002, 0.0465, -0.0435], [0.15e-6, 0.3e-6, 0.45e-6])
    values = figures(run_post(tmp_path, "trim").stdout)
    assert values["trim_step_mv"] == pytest.approx(90 / 31, abs=1e-3)
    assert values["trim_range_mv"] == pytest.approx(45.0, abs=1e-3)

    # codes 0 and 31 swapped: a reversed trim reads as a negative range
    write_record(tmp_path / "trim.dat", names, [0.002, -0.0435, 0.0465], [0.15e-6, 0.3e-6, 0.45e-6])
    values = figures(run_post(tmp_path, "trim").stdout)
    assert values["trim_range_mv"] == pytest.approx(-45.0, abs=1e-3)


def test_search_that_never_ends_fails(tmp_path):
    names = ("vdiff", "valid", "cal_done", "clk") + post.TRIM_BITS
    write_record(tmp_path / "offset.dat", names, [-0.0075, 0.0012], [0.15e-6, 0.9e-6], cal_done_at=2e-6)
    result = run_post(tmp_path, "offset")
    assert result.returncode != 0
    assert "never finished" in result.stderr


def test_missing_approximation_fails(tmp_path):
    names = ("vdiff", "valid", "clk")
    write_record(tmp_path / "trim.dat", names, [0.002, 0.0465], [0.15e-6, 0.3e-6])
    assert run_post(tmp_path, "trim").returncode != 0


def test_missing_or_garbled_record_fails(tmp_path):
    assert run_post(tmp_path, "offset").returncode != 0
    (tmp_path / "trim.dat").write_text("time v(vdiff)\n0 x\n")
    assert run_post(tmp_path, "trim").returncode != 0
    assert run_post(tmp_path, "nokind").returncode != 0
