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


# ---------------------------------------------------------------------------
# Conversion trip points
# ---------------------------------------------------------------------------

def write_conversion(path, offsets_mv, cycles=20, aperture=0.6e-9, drop=None):
    """Four lines, each stepped through a window of references in turn; a
    comparator decides one once the reference plus its offset is positive."""
    warmup = 3
    total = warmup + 4 * cycles
    time = np.arange(0, (total + 1) * 10e-9, 0.05e-9)
    clk = np.where(((time - 5.05e-9) % 10e-9 < 5e-9) & (time >= 5.05e-9), VDD, 0.0)
    cycle = np.floor((time - 0.05e-9) / 10e-9)
    step = np.maximum(cycle - warmup, 0)
    line = np.floor(step / cycles)
    live = (cycle >= warmup).astype(float)
    ramp = -0.008 + (step - cycles * line) * 0.0008
    columns = {"time": time, "ck": clk, "live": live, "line": line, "ap": np.full_like(time, aperture)}
    for m, offset in enumerate(offsets_mv):
        reference = np.where(line == m, ramp, 0.05)
        decision = (reference + 1e-3 * offset > 0) & (line == m)
        columns[f"q{m}"] = VDD * decision
        columns[f"ref{m}"] = reference
        columns[f"gate{m}"] = reference + 0.5e-3
    names = ["ck", "live", "line", "ap"] + [f"{kind}{m}" for kind in ("q", "ref", "gate") for m in range(4)]
    if drop:
        names.remove(drop)
    header = ["time"] + [f"v({name})" for name in names]
    table = np.column_stack([columns[name] for name in ["time"] + names])
    np.savetxt(path, table, header=" ".join(header), comments="")


def test_conversion_offsets_signed_per_line(tmp_path):
    write_conversion(tmp_path / "conversion.dat", [2.0, -3.0, 0.5, 5.0])
    result = run_post(tmp_path, "conversion")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for m, expected in enumerate([2.0, -3.0, 0.5, 5.0]):
        assert values[f"offset{m}_mv"] == pytest.approx(expected, abs=0.45)
        assert values[f"contradicted{m}"] == 0
        assert values[f"gate_error{m}_mv"] == pytest.approx(0.5, abs=1e-3)
    assert values["offset_mean_mv"] == pytest.approx(1.125, abs=0.25)


def test_line_trip_takes_fewest_contradictions():
    reference = np.array([0.003, -0.002, 0.001, -0.001, 0.002, 0.0])
    decision = np.array([True, False, False, True, True, True])
    trip, errors = post.line_trip(reference, decision)
    assert errors == 1
    assert trip == pytest.approx(-0.0015)


def test_conversion_window_missing_trip_or_vector_fails(tmp_path):
    write_conversion(tmp_path / "conversion.dat", [2.0, -3.0, 0.5, 12.0])
    result = run_post(tmp_path, "conversion")
    assert result.returncode != 0
    assert "bracket" in result.stderr
    write_conversion(tmp_path / "conversion.dat", [2.0, -3.0, 0.5, 5.0], drop="gate2")
    assert run_post(tmp_path, "conversion").returncode != 0


# ---------------------------------------------------------------------------
# Trim sweep
# ---------------------------------------------------------------------------

def write_sweep(path, trips, codes=None, period=140e-9):
    """One search per code; the code lines move to the next code with the
    edge that raises valid, as the sweep harness drives them."""
    codes = list(range(len(trips))) if codes is None else codes
    time = np.arange(0, (len(trips) + 1) * period, 0.5e-9)
    clk = np.where(((time - 5e-9) % 10e-9 < 5e-9) & (time >= 5e-9), VDD, 0.0)
    vdiff = np.full_like(time, 0.05)
    valid = np.zeros_like(time)
    shown = np.full(time.shape, codes[0])
    for index, trip in enumerate(trips):
        at = (index + 1) * period
        window = (time >= at) & (time < at + 10e-9)
        valid[window] = VDD
        vdiff[window] = trip - HALF_STEP
        if index + 1 < len(codes):
            shown[time >= at] = codes[index + 1]
    columns = {"time": time, "vdiff": vdiff, "valid": valid, "clk": clk}
    for bit, name in enumerate(post.TRIM_BITS):
        columns[name] = VDD * ((shown >> (4 - bit)) & 1)
    names = ["time", "vdiff", "valid", "clk"] + list(post.TRIM_BITS)
    header = ["time"] + [f"v({name})" for name in names[1:]]
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(header), comments="")


def sweep_trips(step=0.0028, carry=0.0):
    """Trip points falling by step a code, the step into code 16 larger by
    carry."""
    trips = 0.0448 - step * np.arange(32)
    trips[16:] -= carry
    return trips


def test_sweep_steps_and_carry(tmp_path):
    write_sweep(tmp_path / "sweep.dat", sweep_trips(carry=0.0028))
    result = run_post(tmp_path, "sweep")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["step_15_16_mv"] == pytest.approx(5.6, abs=1e-3)
    assert values["step_16_17_mv"] == pytest.approx(2.8, abs=1e-3)
    assert values["step_7_8_mv"] == pytest.approx(2.8, abs=1e-3)
    assert values["step_mean_mv"] == pytest.approx(2.8 * 32 / 31, abs=1e-3)
    assert values["step_max_ratio"] == pytest.approx(5.6 / (2.8 * 32 / 31), abs=1e-3)
    assert values["worst_step_code"] == 16
    assert values["range_mv"] == pytest.approx(1.4 * 32, abs=1e-3)
    table = (tmp_path / "sweep.csv").read_text().splitlines()
    assert table[0] == "code,trip_mv" and len(table) == 33


def test_sweep_reversed_trim_reads_negative(tmp_path):
    write_sweep(tmp_path / "sweep.dat", -sweep_trips())
    values = figures(run_post(tmp_path, "sweep").stdout)
    assert values["step_mean_mv"] == pytest.approx(-2.8, abs=1e-3)
    assert values["step_15_16_mv"] == pytest.approx(-2.8, abs=1e-3)


def test_sweep_codes_out_of_order_or_missing_fail(tmp_path):
    codes = list(range(32))
    codes[8], codes[7] = codes[7], codes[8]
    write_sweep(tmp_path / "sweep.dat", sweep_trips(), codes=codes)
    result = run_post(tmp_path, "sweep")
    assert result.returncode != 0
    assert "out of order" in result.stderr
    write_sweep(tmp_path / "sweep.dat", sweep_trips()[:31])
    assert run_post(tmp_path, "sweep").returncode != 0
    (tmp_path / "sweep.dat").write_text("time v(vdiff)\n0 x\n")
    assert run_post(tmp_path, "sweep").returncode != 0
