# ---------------------------------------------------------------------------
# fold_measure.py          converter figures from bench waveforms
# ---------------------------------------------------------------------------

import numpy as np

CODES = 64
CODE_BITS = ("code5", "code4", "code3", "code2", "code1", "code0")


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

def vector_name(name):
    """One spelling for a vector: v(node) is node, i(source) is source#branch."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1] + "#branch"
    return name


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, by vector name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if rows.size == 0 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[1] if rows.size else 0} columns under {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-numeric samples")
    lowered = [vector_name(name) for name in header]
    columns = {}
    for name in ("time",) + tuple(names):
        if vector_name(name) not in lowered:
            raise MeasureError(f"{path}: no vector {name}")
        columns[name] = rows[:, lowered.index(vector_name(name))]
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold, linearly interpolated."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, at):
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("sample time outside the record")
    return np.interp(at, time, signal)


def decode(columns, at, threshold):
    """Output code read from the six code pins at the given times."""
    value = np.zeros(len(np.atleast_1d(at)), dtype=int)
    for name in CODE_BITS:
        level = sample(columns["time"], columns[name], at)
        value = 2 * value + (level > threshold)
    return value


# ---------------------------------------------------------------------------
# Static figures
# ---------------------------------------------------------------------------

def input_lsb(vinp, vinn, vrefp, vrefn):
    """Differential input in LSB of the pin references (full scale +-32)."""
    span = np.asarray(vrefp) - np.asarray(vrefn)
    if np.any(span <= 0):
        raise MeasureError("reference span not positive")
    return 32.0 * (np.asarray(vinp) - np.asarray(vinn)) / span


def ideal_codes(x_lsb):
    """Ideal quantiser: code n for n - 32 <= x < n - 31, clamped to 0 and 63."""
    return np.clip(np.floor(np.asarray(x_lsb)) + 32, 0, CODES - 1).astype(int)


def missing_codes(codes):
    return int(CODES - np.unique(np.clip(codes, 0, CODES - 1)).size)


def worst_error(codes, ideal):
    codes, ideal = np.asarray(codes), np.asarray(ideal)
    if codes.shape != ideal.shape or codes.size == 0:
        raise MeasureError("codes and ideal codes differ in length or are empty")
    return int(np.max(np.abs(codes - ideal)))


def code_width(codes, x_lsb, code):
    """Width of one code in LSB on a monotonic ramp: its hit count times the
    mean input step between samples."""
    x_lsb = np.asarray(x_lsb)
    if x_lsb.size < 2:
        raise MeasureError("ramp too short")
    step = (x_lsb[-1] - x_lsb[0]) / (x_lsb.size - 1)
    if step <= 0:
        raise MeasureError("ramp does not rise")
    return float(np.count_nonzero(np.asarray(codes) == code) * step)


# ---------------------------------------------------------------------------
# Front-end crossings
# ---------------------------------------------------------------------------

FINE_SIGNALS = 16
TRANSITIONS = tuple(range(-31, 32))
COARSE_CROSSINGS = (-14.0, 2.0, 18.0)   # coarse comparators 0 to 2, preamps 4, 8, 12


def fine_signal(transition):
    """Fine signal whose zero crossing makes the code transition at x LSB:
    signal i crosses at i - 30 + 16 n."""
    return (int(transition) + 30) % FINE_SIGNALS


def rising_direction(transition):
    """Sign of the slope with which the fine signal of a transition crosses
    zero on a rising input: signal i rises through zero at i - 30 + 32 m LSB
    and falls at i - 14 + 32 m."""
    folds = (int(transition) - fine_signal(transition) + 30) // FINE_SIGNALS
    return 1 if folds % 2 == 0 else -1


def zero_crossings(time, signal):
    """Times at which signal changes sign, linearly interpolated, with the
    signal's slope there (per unit of time)."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    index = np.nonzero(np.signbit(signal[:-1]) != np.signbit(signal[1:]))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    slope = (v1 - v0) / (t1 - t0)
    return t0 - v0 / slope, slope


def match_crossings(found, expected, window):
    """The one crossing in found within window of each expected position.
    A position with none or with several is an error."""
    found = np.asarray(found, dtype=float)
    matched = []
    for position in expected:
        near = np.nonzero(np.abs(found - position) < window)[0]
        if near.size != 1:
            raise MeasureError(f"{near.size} crossings within {window} LSB of {position:+g} LSB")
        matched.append(int(near[0]))
    return matched


def fine_transitions(x_at_crossings, signal_index):
    """Transitions that one fine signal makes, and the index of the crossing
    that makes each. Crossings of the over-range folds, beyond +-31 LSB, are
    left out, and any other crossing is an error."""
    x_at_crossings = np.asarray(x_at_crossings, dtype=float)
    expected = [x for x in TRANSITIONS if fine_signal(x) == signal_index]
    matched = match_crossings(x_at_crossings, expected, window=8.0)
    spurious = [x for index, x in enumerate(x_at_crossings) if index not in matched and abs(x) < 31.0]
    if spurious:
        raise MeasureError(f"fine signal {signal_index} crosses at {spurious[0]:+.2f} LSB, off its plan")
    return expected, matched


# ---------------------------------------------------------------------------
# Dynamic figures
# ---------------------------------------------------------------------------

def sndr_db(codes, signal_bin):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 8 or not 0 < signal_bin < codes.size // 2:
        raise MeasureError("record too short or signal bin out of range")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[signal_bin]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise MeasureError("no signal in the record")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def dnl_lsb(codes, per_lsb):
    """Largest DNL of codes 1 to 62 from a code-density record of a uniform
    ramp that passes both end codes. Each width is taken against the mean
    width of the inner codes, and a missing code reads -1."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < CODES * per_lsb // 2 or per_lsb <= 0:
        raise MeasureError("code-density record too short")
    if np.any((codes < 0) | (codes >= CODES)):
        raise MeasureError("code outside 0 to 63 in the record")
    if np.count_nonzero(codes == 0) == 0 or np.count_nonzero(codes == CODES - 1) == 0:
        raise MeasureError("the ramp does not reach both end codes")
    counts = np.bincount(codes, minlength=CODES)[1:CODES - 1].astype(float)
    return float(np.max(np.abs(counts / counts.mean() - 1)))


def average_power_mw(time, pairs, start, stop):
    """Mean power delivered by sources, each a (volts, amps into the circuit)
    pair of arrays, over [start, stop]."""
    if stop <= start:
        raise MeasureError("empty power window")
    grid = np.linspace(start, stop, 4001)
    total = 0.0
    for volts, amps in pairs:
        total += np.mean(sample(time, volts, grid) * sample(time, amps, grid))
    return 1e3 * total


def read_figure(path, name):
    """One 'name = value' line from a report file."""
    try:
        with open(path) as handle:
            for line in handle:
                key, _, value = line.partition("=")
                if key.strip() == name:
                    return float(value)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    raise MeasureError(f"{path}: no {name}")

