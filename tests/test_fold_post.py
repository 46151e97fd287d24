# ---------------------------------------------------------------------------
# test_fold_post.py        fine delays on a planned triangle
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fold_measure as fm  # noqa: E402
import fold_post  # noqa: E402

PEAK = 42.0                 # LSB, 0.65625 V against the 0.5 V span
DELAY = 500e-12
EARLY = 300e-12


def triangle(time):
    phase = np.clip(time - fold_post.HOLD, 0, None) / fold_post.LEG
    return PEAK * (1 - 2 * np.abs(np.mod(phase, 2) - 1))


def fold_columns(planted=None, early=EARLY):
    """A front end on the signal plan, DELAY behind the triangle, flat
    beyond +-31.5 LSB, and up to early ahead on the first 3 LSB out of
    saturation. planted = (fine signal, extra delay)."""
    time = np.arange(0, 43.15e-9, 5e-12)
    x = triangle(time)
    columns = {"time": time, "vinp": 1 + x / 128, "vinn": 1 - x / 128,
               "vrefp": np.full_like(time, 1.25), "vrefn": np.full_like(time, 0.75)}
    advance = early * np.clip((np.abs(triangle(time - DELAY)) - 28.5) / 3, 0, 1)
    for i in range(fm.FINE_SIGNALS):
        extra = planted[1] if planted and planted[0] == i else 0.0
        seen = np.clip(triangle(time - DELAY - extra + advance), -31.5, 31.5)
        signal = 0.3 * np.sin(np.pi * (seen - (i - 30)) / 16)
        columns[f"f{i}p"] = 1.5 + signal / 2
        columns[f"f{i}n"] = 1.5 - signal / 2
    return columns


def rows_of(columns):
    x_lsb = fm.input_lsb(*(columns[name] for name in fold_post.PINS))
    return fold_post.match_events(columns, fold_post.input_events(columns["time"], x_lsb))


def spread(rows, limit=fm.INNER_LIMIT):
    return fm.delay_spread([row[2] for row in rows], [row[5] for row in rows], limit)


def test_balanced_core_reads_no_spread():
    rows = rows_of(fold_columns())
    assert len(rows) == 2 * len(fm.TRANSITIONS)
    assert spread(rows) < 0.5e-12
    assert np.mean([row[5] for row in rows if abs(row[2]) <= 28]) == pytest.approx(DELAY, abs=0.5e-12)


@pytest.mark.parametrize("signal", [6, 13])
def test_planted_delay_on_one_fine_signal(signal):
    rows = rows_of(fold_columns(planted=(signal, 40e-12)))
    assert spread(rows) == pytest.approx(40e-12, abs=0.5e-12)
    delays = fm.fine_delays([row[2] for row in rows], [row[5] for row in rows])
    assert int(np.argmax(delays)) == signal


def test_early_crossings_out_of_saturation_are_left_out():
    rows = rows_of(fold_columns(planted=(6, 40e-12)))
    assert any(row[5] < DELAY - 100e-12 for row in rows if abs(row[2]) > 28)
    assert spread(rows, limit=31) > 60e-12
    assert spread(rows) == pytest.approx(40e-12, abs=0.5e-12)


def test_missing_fine_signal_fails():
    columns = fold_columns()
    columns["f9p"] = columns["f9n"] + 0.1
    with pytest.raises(fm.MeasureError):
        rows_of(columns)


def test_delay_of_a_signal_without_inner_crossings_fails():
    with pytest.raises(fm.MeasureError):
        fm.fine_delays([29, 30, 31], [1e-10, 1e-10, 1e-10])
