# ---------------------------------------------------------------------------
# test_frontend_sine.py    fold decoder and crossings on planned front ends
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fold_measure as fm  # noqa: E402
import frontend_sine_post as post  # noqa: E402

DECK = os.path.join(ROOT, "benches", "frontend_sine.sp")
PARAMS, SIGNAL_BIN = post.stimulus(DECK)
AMPLITUDE = 32 * 10 ** (-0.5 / 20)
DELAY = 400e-12


# ---------------------------------------------------------------------------
# Planned front end
# ---------------------------------------------------------------------------

def input_lsb(time):
    return AMPLITUDE * np.sin(2 * np.pi * PARAMS["fin"] * time)


def front_end(planted=None, step=20e-12):
    """Waveforms of a front end that follows the signal plan exactly, every
    node DELAY behind the input, with planted = (fine signal, extra delay)."""
    stop = PARAMS["startup"] + PARAMS["periods"] / PARAMS["fin"] + 1e-9
    time = np.arange(0, stop, step)
    x = input_lsb(time)
    columns = {"time": time, "vinp": 1 + x / 128, "vinn": 1 - x / 128,
               "vrefp": np.full_like(time, 1.25), "vrefn": np.full_like(time, 0.75)}

    def put(names, values):
        columns[names[0]] = 1.5 + values / 2
        columns[names[1]] = 1.5 - values / 2

    late = input_lsb(time - DELAY)
    for k, names in post.GROUPS["preamp"].items():
        put(names, 0.05 * np.tanh((late - post.preamp_level(k)) / 3))
    for group in ("folder", "fine", "gate"):
        for i, names in post.GROUPS[group].items():
            shift = planted[1] if planted and planted[0] == i and group != "folder" else 0.0
            put(names, 0.3 * np.sin(np.pi * (input_lsb(time - DELAY - shift) - (i - 30)) / 16))
    return columns


def figures(columns):
    x_lsb = fm.input_lsb(*(columns[name] for name in post.PINS))
    window = (PARAMS["startup"], PARAMS["startup"] + PARAMS["periods"] / PARAMS["fin"])
    found, fits = post.crossings(columns, x_lsb, window)
    level, lags, _, fine_delay = fits["fine"]
    found["sinad"] = post.decoded_sinad(columns, x_lsb, PARAMS, SIGNAL_BIN, fine_delay)
    found["spread"] = fm.delay_spread(level.astype(int), lags, post.LIMIT)
    found["fine_delay"] = fine_delay
    return found


def threshold_sinad(delays):
    """SINAD of a quantiser whose transition t reads the input delays[t]
    late, at the same instants as the decoder."""
    period = 1 / PARAMS["fin"]
    instants = fm.phase_instants(period, 1 / PARAMS["fclk"], PARAMS["startup"],
                                 PARAMS["periods"] * period, post.SAMPLES, post.PHASES)
    codes = np.zeros(instants.shape, dtype=int)
    for transition in fm.TRANSITIONS:
        codes += input_lsb(instants - delays[transition]) >= transition
    return fm.sinad_over_phases(codes, SIGNAL_BIN, post.WORST_SETS)


@pytest.fixture(scope="module")
def ideal():
    return figures(front_end())


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_stimulus_is_read_from_the_deck():
    assert SIGNAL_BIN == 61
    assert PARAMS["fin"] == pytest.approx(47.65625e6)


def test_ideal_front_end_gives_the_six_bit_quantiser(ideal):
    mean, worst = ideal["sinad"]
    assert mean == pytest.approx(6.02 * 6 + 1.76 - 0.5, abs=0.15)
    assert mean == pytest.approx(threshold_sinad({t: DELAY for t in fm.TRANSITIONS})[0], abs=1e-9)
    assert worst <= mean


def test_ideal_front_end_has_no_crossing_error_or_spread(ideal):
    for group in post.GROUPS:
        assert ideal[f"{group}_crossing_error_lsb"] < 0.01
    assert ideal["spread"] < 1e-12
    assert ideal["fine_delay"] == pytest.approx(DELAY, abs=1e-12)


def test_planted_delay_on_one_fine_signal():
    extra = 150e-12
    found = figures(front_end(planted=(6, extra)))
    assert found["spread"] == pytest.approx(extra, abs=1e-12)

    delays = {t: DELAY + (extra if fm.fine_signal(t) == 6 else 0.0) for t in fm.TRANSITIONS}
    expected = threshold_sinad(delays)
    assert found["sinad"][0] == pytest.approx(expected[0], abs=0.01)
    assert found["sinad"][1] == pytest.approx(expected[1], abs=0.01)
    assert found["fine_crossing_error_lsb"] > 0.1
    assert found["folder_crossing_error_lsb"] < 0.01


def test_planted_delay_costs_sinad(ideal):
    found = figures(front_end(planted=(6, 300e-12)))
    assert found["sinad"][0] < ideal["sinad"][0] - 0.3


def test_worst_set_is_the_worst_in_either_order():
    rng = np.random.default_rng(3)
    codes = fm.ideal_codes(AMPLITUDE * np.sin(2 * np.pi * 61 * np.arange(128) / 128 + 0.2))
    records = np.tile(codes, (16, 1))
    noisy = codes + rng.integers(-2, 3, 128)
    low = fm.sndr_db(noisy, 61)
    for row in (0, 15):
        trial = records.copy()
        trial[row] = noisy
        assert fm.sinad_over_phases(trial, 61, 16)[1] == pytest.approx(low)


# ---------------------------------------------------------------------------
# Decoder
# ---------------------------------------------------------------------------

def test_fold_map_decodes_every_code():
    x = np.linspace(-32.9, 32.9, 6581) + 0.005
    signs = np.array([plan > 0 for plan in (np.sin(np.pi * (x - (i - 30)) / 16) for i in range(16))])
    assert np.array_equal(fm.fold_codes(signs, fm.coarse_count(x)), fm.ideal_codes(x))


def test_fold_map_takes_a_coarse_count_a_few_lsb_off():
    x = np.linspace(-30.9, 30.9, 6181) + 0.005
    signs = np.array([np.sin(np.pi * (x - (i - 30)) / 16) > 0 for i in range(16)])
    for shift in (-6.0, 6.0):
        assert np.array_equal(fm.fold_codes(signs, fm.coarse_count(x + shift)), fm.ideal_codes(x))


def test_each_wrong_fine_decision_moves_the_code_by_one():
    x = np.array([3.5])
    right = np.array([[np.sin(np.pi * (3.5 - (i - 30)) / 16) > 0] for i in range(16)])
    for index in range(16):
        signs = right.copy()
        signs[index] = ~signs[index]
        code = fm.fold_codes(signs, fm.coarse_count(x))[0]
        nearest = min((t for t in fm.TRANSITIONS if fm.fine_signal(t) == index), key=lambda t: abs(t - 3.5))
        assert code == 35 + (1 if nearest > 3.5 else -1)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_fine_signal_fails():
    with pytest.raises(fm.MeasureError):
        fm.fold_codes(np.ones((15, 4), dtype=bool), np.zeros(4, dtype=int))


def test_missing_vector_in_the_record_fails(tmp_path):
    columns = front_end(step=200e-12)
    names = [name for name in columns if name != "v(f7n)"]
    with open(tmp_path / "frontend_sine.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))
    with pytest.raises(fm.MeasureError, match="f7n"):
        post.measure(str(tmp_path), DECK)


def test_fine_signal_that_never_crosses_fails():
    columns = front_end()
    columns["v(f11p)"] = columns["v(f11n)"] + 0.2
    with pytest.raises(fm.MeasureError):
        figures(columns)


def test_deck_without_a_stimulus_line_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param fclk = 100meg\n.param fin = {fclk*61/128}\n")
    with pytest.raises(fm.MeasureError):
        post.stimulus(str(deck))
    deck.write_text("* title\n.param fclk = 100meg\n.param fin = 47.65625meg\n.param startup = 20n\n")
    with pytest.raises(fm.MeasureError, match="periods"):
        post.stimulus(str(deck))


def test_incoherent_stimulus_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param fclk = 100meg\n.param fin = 47meg\n.param startup = 20n\n.param periods = 6\n")
    with pytest.raises(fm.MeasureError):
        post.stimulus(str(deck))
