# ---------------------------------------------------------------------------
# test_model_measure.py    model figures and fits on known answers
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fold_measure as fm  # noqa: E402
import model_bench as mb  # noqa: E402


# ---------------------------------------------------------------------------
# SNDR of a sine with known noise
# ---------------------------------------------------------------------------

def coherent_sine(noise_rms, samples=4096, cycles=1951, amplitude=20.0, seed=3):
    n = np.arange(samples)
    noise = np.random.default_rng(seed).normal(0.0, noise_rms, samples)
    return amplitude * np.sin(2 * np.pi * cycles * n / samples + 0.3) + noise


@pytest.mark.parametrize("noise_rms", [0.5, 1.0])
def test_sndr_of_a_sine_with_known_noise(noise_rms):
    expected = 10 * np.log10((20.0 ** 2 / 2) / noise_rms ** 2)
    assert fm.sndr_db(coherent_sine(noise_rms), 1951) == pytest.approx(expected, abs=0.3)


def test_sndr_drops_6_db_when_the_noise_doubles():
    gap = fm.sndr_db(coherent_sine(0.5), 1951) - fm.sndr_db(coherent_sine(1.0), 1951)
    assert gap == pytest.approx(6.02, abs=0.3)


def test_sndr_reads_the_signal_bin_it_is_given():
    assert fm.sndr_db(coherent_sine(0.5), 1951) > 25
    assert fm.sndr_db(coherent_sine(0.5), 1950) < 0


# ---------------------------------------------------------------------------
# DNL from a code-density record
# ---------------------------------------------------------------------------

def density(counts_by_code):
    return np.repeat(np.arange(64), counts_by_code)


def test_dnl_of_an_ideal_ramp_is_zero():
    assert fm.dnl_lsb(density(np.full(64, 16)), 16) == pytest.approx(0.0)


def test_dnl_of_a_wide_and_a_narrow_code():
    counts = np.full(64, 16)
    counts[10], counts[11] = 24, 8
    assert fm.dnl_lsb(density(counts), 16) == pytest.approx(0.5, abs=0.02)
    counts[10], counts[11] = 8, 24
    assert fm.dnl_lsb(density(counts), 16) == pytest.approx(0.5, abs=0.02)


def test_dnl_of_a_missing_code_is_one():
    counts = np.full(64, 16)
    counts[20], counts[21] = 0, 32
    assert fm.dnl_lsb(density(counts), 16) == pytest.approx(1.0, abs=0.05)


def test_dnl_ignores_the_end_codes():
    counts = np.full(64, 16)
    counts[0], counts[63] = 50, 3
    assert fm.dnl_lsb(density(counts), 16) == pytest.approx(0.0)


@pytest.mark.parametrize("codes", [np.array([], dtype=int), np.full(2000, 5), np.r_[np.arange(64), 70].repeat(16)])
def test_dnl_fails_on_a_short_one_sided_or_garbled_record(codes):
    with pytest.raises(fm.MeasureError):
        fm.dnl_lsb(codes, 16)


# ---------------------------------------------------------------------------
# Block fits
# ---------------------------------------------------------------------------

def test_pole_filter_of_a_ramp_lags_by_its_time_constant():
    time = np.linspace(0, 10e-9, 2001)
    out = mb.first_order(time, time * 1e8, 0.5e-9)
    assert (time[-1] * 1e8 - out[-1]) / 1e8 == pytest.approx(0.5e-9, rel=1e-3)


def test_lags_take_the_crossing_of_the_same_direction():
    found = mb.lags(np.array([1.0, 2.0]), np.array([1.0, -1.0]),
                    np.array([1.3, 1.9, 2.4]), np.array([-1.0, 1.0, -1.0]), 1.0)
    assert list(np.round(found, 6)) == [0.9, 0.4]


def test_folder_fit_finds_known_crossings_and_swings():
    gains = np.full(4, 3.0)
    truth = np.r_[-0.45, -0.2, 0.05, 0.3, 0.15, 0.12, 0.14, 0.16, 0.9, -0.13]
    x = np.linspace(-0.52, 0.52, 800)
    measured = mb.folder_model(gains)(truth, x)
    start = truth + np.r_[0.01, -0.01, 0.01, -0.01, 0.02, -0.02, 0.02, -0.02, 0.1, 0.02]
    fitted, error = mb.levenberg(mb.folder_model(gains), start, x, measured)
    assert error < 1e-5
    assert fitted[:4] == pytest.approx(truth[:4], abs=1e-4)
