# ---------------------------------------------------------------------------
# test_comparators.py      comparator searches read from known records
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import comparators as cmp  # noqa: E402


# ---------------------------------------------------------------------------
# Records of a comparator with a known trip point, step and cal offset
# ---------------------------------------------------------------------------

def record(index, trip, step, cal_offset):
    """What the deck's integrators would hold: the input search at code 16
    and code 0, and the floor search of the trim code with shorted inputs."""
    time = np.linspace(0.0, cmp.edge(cmp.LAST_EDGE) + 1e-9, 20001)
    search = np.full(time.size, trip)
    after_jump = time > cmp.edge(cmp.JUMP_EDGE)
    search[after_jump] = trip + cmp.MID_CODE * step
    codes = np.arange(32)
    code = codes[cal_offset + step * (codes - cmp.MID_CODE) <= 0].max()
    trim = np.full(time.size, float(cmp.MID_CODE))
    trim[time > cmp.edge(cmp.TRIM_EDGES[-1]) + cmp.WINDOW[1]] = code
    return {"time": time, f"s{index}": search, f"k{index}": trim}


def nominal_runs(trip, step, cal_offset):
    return {i: record(i, trip, step, cal_offset) for i in cmp.NOMINAL}


# ---------------------------------------------------------------------------
# Raw offset, step, code and path offset
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("trip", [-0.012, 0.007])
def test_raw_offset_is_the_trip_point_negated(trip):
    raw = cmp.raw_offsets(record(3, trip, 2.8e-3, 0.0), (3,))
    assert raw[3] == pytest.approx(-trip)


def test_step_code_and_residual_of_a_nominal_comparator():
    # conversion trip at +1 mV (raw -1 mV), cal offset -4 mV: the search
    # ends on code 17, where the cal offset is -1.2 mV
    found = cmp.nominal(nominal_runs(1e-3, 2.8e-3, -4e-3))["interpolated"]
    assert found["step"] == pytest.approx(2.8e-3)
    assert found["code"] == 17
    assert found["residual"] == pytest.approx(-1e-3 + 2.8e-3)
    assert found["path"] == pytest.approx(-1e-3 + 1.5 * 2.8e-3)


def test_path_offset_makes_the_model_search_land_on_the_same_code():
    found = cmp.nominal(nominal_runs(-2e-3, 3.0e-3, 5e-3))["folder_direct"]
    cal = found["raw"] - found["path"]
    codes = np.arange(32)
    assert codes[cal + found["step"] * (codes - cmp.MID_CODE) <= 0].max() == found["code"]
    assert cal + found["step"] * (found["code"] - cmp.MID_CODE) == pytest.approx(-found["step"] / 2)


@pytest.mark.parametrize("cal_offset", [-2e-3, 2e-3])
def test_the_sign_of_the_cal_offset_moves_the_code_both_ways(cal_offset):
    found = cmp.nominal(nominal_runs(0.0, 2.5e-3, cal_offset))["interpolated"]
    assert found["code"] == (15 if cal_offset > 0 else 16)


# ---------------------------------------------------------------------------
# Broken records
# ---------------------------------------------------------------------------

def test_a_search_stuck_at_the_end_of_its_range_fails():
    with pytest.raises(cmp.SearchError):
        cmp.raw_offsets(record(0, 0.99 * cmp.RAW_SPAN, 2.8e-3, 0.0), (0,))


def test_a_trim_code_between_integers_fails():
    runs = nominal_runs(0.0, 2.8e-3, 0.0)
    runs[0]["k0"] = runs[0]["k0"] + 0.4
    with pytest.raises(cmp.SearchError):
        cmp.nominal(runs)


def test_a_record_that_ends_early_fails():
    short = record(5, 0.0, 2.8e-3, 0.0)
    keep = short["time"] < cmp.edge(cmp.RAW_EDGES[-1])
    with pytest.raises(cmp.SearchError):
        cmp.raw_offsets({name: values[keep] for name, values in short.items()}, (5,))


def test_a_record_without_its_comparator_fails():
    with pytest.raises(KeyError):
        cmp.raw_offsets(record(2, 0.0, 2.8e-3, 0.0), (6,))
