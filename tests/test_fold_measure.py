# ---------------------------------------------------------------------------
# test_fold_measure.py     converter figures on signals with known answers
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import fold_measure as fm  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ---------------------------------------------------------------------------
# Static figures
# ---------------------------------------------------------------------------

def ramp_lsb(samples=288):
    return np.linspace(-33.6, 33.6, samples)


def test_ideal_ramp_has_every_code_and_no_error():
    x = ramp_lsb()
    codes = fm.ideal_codes(x)
    assert fm.missing_codes(codes) == 0
    assert fm.worst_error(codes, fm.ideal_codes(x)) == 0
    assert codes[0] == 0 and codes[-1] == 63


def test_code_boundaries_follow_the_signal_plan():
    assert list(fm.ideal_codes([-31.0, -30.999, 0.0, 0.999, 1.0, 30.999, 31.0])) == [1, 1, 32, 32, 33, 62, 63]
    assert list(fm.ideal_codes([-40.0, -31.001, 40.0])) == [0, 0, 63]


def test_code_widths_of_an_ideal_ramp_are_one_lsb():
    x = ramp_lsb()
    codes = fm.ideal_codes(x)
    step = x[1] - x[0]
    for code in (1, 62):
        assert abs(fm.code_width(codes, x, code) - 1.0) <= step + 1e-9


def test_known_gain_error_gives_two_lsb():
    x = np.linspace(-30, 29.99, 2000)
    codes = fm.ideal_codes(1.05 * x)
    assert fm.worst_error(codes, fm.ideal_codes(x)) == 2


def test_known_missing_code_is_counted():
    codes = fm.ideal_codes(ramp_lsb())
    codes[codes == 17] = 18
    assert fm.missing_codes(codes) == 1
    codes[codes == 40] = 41
    assert fm.missing_codes(codes) == 2


def test_worst_error_is_the_largest_in_either_order_and_sign():
    ideal = np.array([10, 10, 10])
    assert fm.worst_error(np.array([10, 13, 8]), ideal) == 3
    assert fm.worst_error(np.array([8, 13, 10]), ideal) == 3
    assert fm.worst_error(np.array([7, 11, 10]), ideal) == 3
    assert fm.worst_error(np.array([11, 7, 10]), ideal) == 3


def test_input_follows_the_sign_and_span_of_the_pins():
    assert fm.input_lsb(1.125, 0.875, 1.25, 0.75) == pytest.approx(16.0)
    assert fm.input_lsb(0.875, 1.125, 1.25, 0.75) == pytest.approx(-16.0)
    assert fm.input_lsb(1.125, 0.875, 1.125, 0.875) == pytest.approx(32.0)
    with pytest.raises(fm.MeasureError):
        fm.input_lsb(1.0, 1.0, 0.75, 1.25)

def plan_signals(x_lsb):
    """Ideal fine signals: sines of 32 LSB period through the signal plan,
    flat beyond +-31.5 LSB where the end folds saturate."""
    x_lsb = np.clip(x_lsb, -31.5, 31.5)
    return {i: np.sin(np.pi * (x_lsb - (i - 30)) / 16) for i in range(fm.FINE_SIGNALS)}


def test_every_transition_belongs_to_one_signal():
    assert [fm.fine_signal(x) for x in (-31, -30, -15, 0, 1, 31)] == [15, 0, 15, 14, 15, 13]
    assert sorted(fm.fine_signal(x) for x in fm.TRANSITIONS).count(15) == 4


def test_plan_signals_cross_in_the_planned_direction():
    x = np.linspace(-33.6, 33.6, 5001)
    for index, signal in plan_signals(x).items():
        at, slope = fm.zero_crossings(x, signal)
        expected, matched = fm.fine_transitions(at, index)
        for transition, crossing in zip(expected, matched):
            assert abs(at[crossing] - transition) < 1e-3
            assert np.sign(slope[crossing]) == fm.rising_direction(transition)


def test_a_crossing_off_the_plan_fails():
    with pytest.raises(fm.MeasureError):
        fm.fine_transitions([-30.0, -14.0, -5.0, 2.0, 18.0], 0)


def test_a_missing_crossing_fails():
    with pytest.raises(fm.MeasureError):
        fm.fine_transitions([-30.0, 2.0, 18.0], 0)


def sine_crossings(levels, gain, delay, errors, amplitude=30.0, frequency=47.65625e6, periods=3):
    """Times at which a sine of the given amplitude passes gain * level +
    error, delay late, rising and falling in each period."""
    omega = 2 * np.pi * frequency
    levels_out, times = [], []
    for level, error in zip(levels, errors):
        angle = np.arcsin((gain * level + error) / amplitude)
        for period in range(periods):
            for phase in (angle, np.pi - angle):
                levels_out.append(level)
                times.append((phase + 2 * np.pi * (period + 1)) / omega + delay)
    return np.array(levels_out), np.array(times)


def test_crossing_error_fits_a_known_gain_and_delay():
    time = np.arange(0, 90e-9, 10e-12)
    x = 30.0 * np.sin(2 * np.pi * 47.65625e6 * time)
    levels = np.arange(-24, 25, 2)
    for errors, expected in ((np.zeros(levels.size), 0.0), (0.1 * (-1.0) ** np.arange(levels.size), 0.1)):
        found_levels, times = sine_crossings(levels, 1.03, 1.2e-9, errors)
        rms, gain, delay = fm.crossing_error(time, x, found_levels, times)
        assert rms == pytest.approx(expected, abs=0.01)
        assert gain == pytest.approx(1.03, abs=0.002)
        assert delay == pytest.approx(1.2e-9, abs=5e-12)


def test_crossing_error_needs_crossings():
    time = np.linspace(0, 1e-8, 101)
    with pytest.raises(fm.MeasureError):
        fm.crossing_error(time, time * 1e9, [1.0, 2.0], [1e-9, 2e-9])


# ---------------------------------------------------------------------------
# Common comparator offset on the ramp
# ---------------------------------------------------------------------------

LINE_AMPLITUDE = 0.3        # V, about 59 mV/LSB at a crossing


def offset_ramp(offset_mv, samples):
    """Ramp codes of comparators that decide a one above -offset on the
    plan's fine lines, and the lines themselves."""
    x = np.linspace(-33.6, 33.6, samples)
    shift = 16 / np.pi * np.arcsin(1e-3 * offset_mv / LINE_AMPLITUDE)
    positions = np.array([t - fm.rising_direction(t) * shift for t in fm.TRANSITIONS])
    codes = np.count_nonzero(x[:, None] >= positions[None, :], axis=1)
    lines = {i: LINE_AMPLITUDE * signal for i, signal in plan_signals(x).items()}
    return x, codes, lines


def ramp_offset(x, codes, lines):
    inner = fm.INNER_TRANSITIONS
    errors = fm.ramp_transitions(x, codes, inner) - np.array(inner)
    return fm.common_offset_mv(errors, fm.transition_slopes(x, lines, inner))


@pytest.mark.parametrize("offset_mv", [2.0, -2.0, 6.0])
def test_known_offset_reads_back_with_its_sign(offset_mv):
    slope_loss = 0.991           # the line fitted over +-1.5 LSB of a sine
    assert ramp_offset(*offset_ramp(offset_mv, 28800)) == pytest.approx(slope_loss * offset_mv, abs=0.03)


@pytest.mark.parametrize("offset_mv", [2.0, -2.0])
def test_known_offset_on_the_benchs_288_samples(offset_mv):
    assert ramp_offset(*offset_ramp(offset_mv, 288)) == pytest.approx(offset_mv, abs=0.4)


def test_no_offset_reads_zero():
    assert abs(ramp_offset(*offset_ramp(0.0, 28800))) < 0.03


def test_shuffled_ramp_codes_fail():
    x, codes, lines = offset_ramp(2.0, 288)
    np.random.default_rng(5).shuffle(codes)
    with pytest.raises(fm.MeasureError):
        ramp_offset(x, codes, lines)


def test_a_fine_line_against_its_plan_fails():
    x, codes, lines = offset_ramp(2.0, 288)
    lines[5] = -lines[5]
    with pytest.raises(fm.MeasureError):
        ramp_offset(x, codes, lines)


def test_a_missing_fine_line_fails():
    x, codes, lines = offset_ramp(2.0, 288)
    del lines[9]
    with pytest.raises(fm.MeasureError):
        ramp_offset(x, codes, lines)


def test_a_falling_ramp_fails():
    x, codes, lines = offset_ramp(2.0, 288)
    with pytest.raises(fm.MeasureError):
        fm.ramp_transitions(x[::-1], codes[::-1], fm.INNER_TRANSITIONS)


# ---------------------------------------------------------------------------
# Dynamic figures
# ---------------------------------------------------------------------------

def sine_codes(amplitude_lsb, bin_number=61, samples=128, harmonic=0.0):
    phase = 2 * np.pi * bin_number * np.arange(samples) / samples + 0.3
    x = amplitude_lsb * (np.sin(phase) + harmonic * np.sin(3 * phase))
    return fm.ideal_codes(x)


def test_ideal_six_bit_sine_gives_its_quantisation_limit():
    full = 32 * 10 ** (-0.5 / 20)
    assert 36.0 < fm.sndr_db(sine_codes(full), 61) < 39.0


def test_half_amplitude_loses_six_db():
    full = 32 * 10 ** (-0.5 / 20)
    assert fm.sndr_db(sine_codes(full), 61) - fm.sndr_db(sine_codes(full / 2), 61) > 4.5


def test_distortion_is_counted():
    full = 28.0
    assert fm.sndr_db(sine_codes(full, harmonic=0.1), 61) < 22.0


def test_wrong_signal_bin_fails_or_reads_low():
    codes = sine_codes(30.0)
    assert fm.sndr_db(codes, 59) < -30.0
    with pytest.raises(fm.MeasureError):
        fm.sndr_db(codes, 64)


def test_nyquist_bin_counts_its_power_once():
    n = np.arange(128)
    signal = 10 * np.cos(2 * np.pi * 61 * n / 128 + 0.4)
    for nyquist in (1.0, 3.0):
        record = signal + nyquist * (-1.0) ** n
        expected = 10 * np.log10(50 / nyquist ** 2)
        assert fm.sndr_db(record, 61) == pytest.approx(expected, abs=1e-9)


def test_nyquist_bin_weighs_as_the_other_bins():
    n = np.arange(128)
    signal = 10 * np.cos(2 * np.pi * 61 * n / 128 + 0.4)
    at_nyquist = fm.sndr_db(signal + (-1.0) ** n, 61)
    at_bin_63 = fm.sndr_db(signal + np.sqrt(2) * np.cos(2 * np.pi * 63 * n / 128 + 1.1), 61)
    assert at_nyquist == pytest.approx(at_bin_63, abs=1e-9)


def test_rising_edges_of_a_known_clock():
    time = np.linspace(0, 100e-9, 20001)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * 100e6 * time)
    edges = fm.rising_edges(time, clock, 0.9)
    assert edges == pytest.approx(np.arange(1, 10) * 10e-9, abs=1e-12)


def test_average_power_of_known_sources():
    time = np.linspace(0, 1e-6, 101)
    supply = (np.full_like(time, 1.8), np.full_like(time, 4e-3))
    reference_high = (np.full_like(time, 1.25), np.full_like(time, 2e-3))
    reference_low = (np.full_like(time, 0.75), np.full_like(time, -2e-3))
    power = fm.average_power_mw(time, [supply, reference_high, reference_low], 0, 1e-6)
    assert power == pytest.approx(7.2 + 2.5 - 1.5)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(fm.MeasureError):
        fm.read_wrdata(str(tmp_path / "absent.dat"), ("q",))


def test_good_file_reads_by_vector_name():
    columns = fm.read_wrdata(os.path.join(CASES, "wrdata_good.dat"), ("v(q)", "i(vsup)"))
    assert columns["v(q)"][-1] == pytest.approx(1.8)
    assert columns["i(vsup)"][0] == pytest.approx(-1e-3)


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short_row.dat", "wrdata_time_back.dat"])
def test_garbled_file_fails(name):
    with pytest.raises(fm.MeasureError):
        fm.read_wrdata(os.path.join(CASES, name), ("v(q)",))


def test_missing_vector_fails():
    with pytest.raises(fm.MeasureError):
        fm.read_wrdata(os.path.join(CASES, "wrdata_good.dat"), ("v(absent)",))


def test_report_without_the_figure_fails(tmp_path):
    report = tmp_path / "power.txt"
    report.write_text("leakage_mw = 0.1\n")
    with pytest.raises(fm.MeasureError):
        fm.read_figure(str(report), "logic_power_mw")
    report.write_text("logic_power_mw = 0.42\n")
    assert fm.read_figure(str(report), "logic_power_mw") == pytest.approx(0.42)
