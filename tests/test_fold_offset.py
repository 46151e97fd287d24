# ---------------------------------------------------------------------------
# test_fold_offset.py      fold-signed offset of the fine lines
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import fold_measure as fm  # noqa: E402
import fold_offset  # noqa: E402

X = np.linspace(-33, 33, 6601)
SLOPE = 0.035


def fine_lines(offset):
    """Ideal fine lines, each a triangle through its own transitions with
    the plan's slope signs, shifted by a common differential offset."""
    signals = {}
    for index in range(fm.FINE_SIGNALS):
        mine = [x for x in fm.TRANSITIONS if fm.fine_signal(x) == index]
        nearest = np.array([min(mine, key=lambda t: abs(t - x)) for x in X])
        signs = np.array([fm.rising_direction(t) for t in nearest])
        signals[index] = signs * SLOPE * (X - nearest) + offset
    return signals


@pytest.mark.parametrize("offset", [0.004, -0.0025])
def test_known_offset_in_both_signs(offset):
    signals = fine_lines(offset)
    inner = fm.INNER_TRANSITIONS
    slopes, errors = fm.transition_fits(X, signals, inner)
    assert fm.common_offset_mv(errors, slopes) == pytest.approx(1e3 * offset, rel=1e-3)


def test_line_that_misses_its_transition_fails():
    signals = fine_lines(0.0)
    signals[3] = signals[3] + 0.2
    with pytest.raises(fm.MeasureError):
        fm.transition_fits(X, signals, fm.INNER_TRANSITIONS)


def test_crossing_parts_split_level_from_delay():
    levels = np.repeat([-10.0, 2.0, 14.0], 4)
    rates = np.tile([1.0, -1.0, 1.0, -1.0], 3)
    level_error = np.repeat([0.3, -0.1, 0.2], 4)
    residuals = level_error + 0.05 * np.sign(rates)
    same, opposite = fold_offset.crossing_parts(levels, rates, residuals)
    assert same == pytest.approx(np.sqrt(np.mean(np.square([0.3, -0.1, 0.2]))))
    assert opposite == pytest.approx(0.05)


def test_crossing_in_one_direction_only_fails():
    with pytest.raises(fm.MeasureError):
        fold_offset.crossing_parts([2.0, 2.0], [1.0, 1.0], [0.1, 0.1])
