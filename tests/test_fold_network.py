# ---------------------------------------------------------------------------
# test_fold_network.py     fold network impedances and delays, known answers
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fold_network as fn  # noqa: E402

OPEN = 1e12     # a resistance that no longer matters


def test_direct_position_adds_its_delay_resistor_on_each_side():
    rows = fn.source_impedances(1000.0, 1000.0, 2000.0, OPEN)
    plain = fn.source_impedances(1000.0, 1000.0, 1e-3, OPEN)
    assert rows[0][1] - plain[0][1] == pytest.approx(4000.0, rel=1e-6)
    assert rows[0][2] == pytest.approx(rows[0][1] / 2)


def test_lower_load_lowers_every_impedance():
    high = fn.source_impedances(2000.0, 1000.0, 2000.0, OPEN)
    low = fn.source_impedances(1000.0, 1000.0, 2000.0, OPEN)
    assert all(l[1] < h[1] for l, h in zip(low, high))


def test_midpoint_sees_more_than_the_tap_beside_a_folder():
    rows = fn.source_impedances(1000.0, 1000.0, 2000.0, OPEN)
    assert rows[2][1] > rows[1][1]
    assert rows[1][1] == pytest.approx(rows[3][1])


def test_tap_moments_are_one_and_a_half_and_two_segment_rcs():
    # ideal folder outputs: no load resistance to speak of
    delays, folder = fn.tap_delays(1e-3, 1000.0, 1500.0, OPEN, 10e-15, 0.0)
    assert delays[1] == pytest.approx(15e-12, rel=1e-3)
    assert delays[2] == pytest.approx(20e-12, rel=1e-3)
    assert delays[0] == pytest.approx(15e-12, rel=1e-3)
    assert folder == pytest.approx(0.0, abs=1e-15)


def test_wrap_around_signals_match_the_others():
    delays, _ = fn.tap_delays(1000.0, 1000.0, 2000.0, OPEN, 40e-15, 100e-15)
    assert delays[14] == pytest.approx(delays[2], rel=1e-9)
    assert delays[13] == pytest.approx(delays[1], rel=1e-9)
    assert delays[12] == pytest.approx(delays[0], rel=1e-9)


def test_folder_capacitance_slows_the_folder_output():
    _, light = fn.tap_delays(1000.0, 1000.0, 2000.0, OPEN, 40e-15, 50e-15)
    _, heavy = fn.tap_delays(1000.0, 1000.0, 2000.0, OPEN, 40e-15, 100e-15)
    assert heavy > light


def test_non_positive_resistance_fails():
    with pytest.raises(fn.NetworkError):
        fn.source_impedances(0.0, 1000.0, 2000.0, OPEN)
    with pytest.raises(fn.NetworkError):
        fn.tap_delays(1000.0, -1.0, 2000.0, OPEN, 40e-15, 100e-15)
