# ---------------------------------------------------------------------------
# test_sine_code_errors.py  common delay and code errors of a sine record
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import fold_measure as fm  # noqa: E402
import sine_code_errors  # noqa: E402

TIME = np.linspace(0, 1.3e-6, 130001)
X = 29.0 * np.sin(2 * np.pi * 47.65625e6 * TIME)
EDGES = np.arange(100e-9, 1.28e-6, 10e-9)


def test_known_delay_and_no_error():
    codes = fm.ideal_codes(np.interp(EDGES - 0.9e-9, TIME, X))
    delay, errors = sine_code_errors.fitted_errors(TIME, X, EDGES, codes)
    assert delay == pytest.approx(0.9e-9, abs=0.05e-9)
    assert np.count_nonzero(errors) <= 3


def test_planted_two_lsb_error_is_counted():
    codes = fm.ideal_codes(np.interp(EDGES - 0.9e-9, TIME, X))
    codes[5] -= 2
    codes[40] += 2
    _, errors = sine_code_errors.fitted_errors(TIME, X, EDGES, codes)
    assert errors[5] == -2 and errors[40] == 2


def test_mismatched_lengths_fail():
    with pytest.raises(fm.MeasureError):
        sine_code_errors.fitted_errors(TIME, X, EDGES, np.zeros(3, dtype=int))
