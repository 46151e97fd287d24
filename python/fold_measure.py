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


INNER_LIMIT = 28            # the +-29 to +-31 crossings leave saturation early
INNER_TRANSITIONS = tuple(x for x in TRANSITIONS if abs(x) <= INNER_LIMIT)


def level_events(time, x_lsb, levels):
    """Every pass of the input through each level: (level, time, rate in
    LSB per unit time), in time order."""
    events = []
    for level in levels:
        at, rate = zero_crossings(time, np.asarray(x_lsb) - level)
        events += [(level, t, r) for t, r in zip(at, rate)]
    return sorted(events, key=lambda event: event[1])


def answer_crossings(time, signal, events, window, directions=None):
    """Lag and slope of the crossing of signal that answers each input event
    (level, time, rate): the one crossing from window[0] to window[1] after
    the event, and, where a direction is given, whose slope has the sign of
    the direction times the input's rate."""
    times, slopes = zero_crossings(time, signal)
    lags, answers, used = [], [], set()
    for number, (level, at, rate) in enumerate(events):
        lag = times - at
        near = (lag >= window[0]) & (lag < window[1])
        if directions is not None:
            near &= np.sign(slopes) == directions[number] * np.sign(rate)
        near = np.nonzero(near)[0]
        if near.size != 1:
            raise MeasureError(f"{near.size} crossings answer the input's pass through {level:+g} LSB "
                               f"at {1e9 * at:.3f} ns")
        if near[0] in used:
            raise MeasureError(f"one crossing answers two passes, the second through {level:+g} LSB")
        used.add(near[0])
        lags.append(lag[near[0]])
        answers.append(slopes[near[0]])
    return np.array(lags), np.array(answers)


def fine_lags(time, signals, events, window):
    """Lag of the fine-signal crossing that answers each event of a code
    transition, each in the direction of the signal plan."""
    lags = np.zeros(len(events))
    slopes = np.zeros(len(events))
    for index in range(FINE_SIGNALS):
        if index not in signals:
            raise MeasureError(f"no fine signal {index}")
        mine = [number for number, event in enumerate(events) if fine_signal(event[0]) == index]
        if not mine:
            continue
        directions = [rising_direction(events[number][0]) for number in mine]
        lag, slope = answer_crossings(time, signals[index], [events[number] for number in mine],
                                      window, directions)
        lags[mine], slopes[mine] = lag, slope
    return lags, slopes


def fine_delays(transitions, lags, limit=INNER_LIMIT):
    """Mean lag of each fine signal over its crossings at the transitions
    within +-limit LSB. Each must have at least one."""
    transitions, lags = np.asarray(transitions), np.asarray(lags, dtype=float)
    if transitions.shape != lags.shape:
        raise MeasureError("transitions and lags differ in length")
    inner = np.abs(transitions) <= limit
    signal = np.array([fine_signal(x) for x in transitions], dtype=int)
    delays = []
    for index in range(FINE_SIGNALS):
        mine = inner & (signal == index)
        if not np.any(mine):
            raise MeasureError(f"fine signal {index} has no crossing within +-{limit} LSB")
        delays.append(float(np.mean(lags[mine])))
    return np.array(delays)


def delay_spread(transitions, lags, limit=INNER_LIMIT):
    delays = fine_delays(transitions, lags, limit)
    return float(delays.max() - delays.min())


def crossing_error(time, x_lsb, levels, crossings, iterations=6):
    """Rms input error in LSB of crossings of planned levels, after the
    gain and delay that fit them best: the residual of x(t - delay) =
    gain * level. Returns the rms, the gain and the delay."""
    levels = np.asarray(levels, dtype=float)
    crossings = np.asarray(crossings, dtype=float)
    if levels.shape != crossings.shape or levels.size < 3:
        raise MeasureError("too few crossings to fit a gain and a delay")
    rate = np.gradient(x_lsb, time)
    gain, delay = 1.0, 0.0
    for _ in range(iterations):
        at = crossings - delay
        x_at = sample(time, x_lsb, at)
        residual = x_at - gain * levels

        # linearised in the gain and the delay; a step of the delay moves x by -rate
        jacobian = np.column_stack((levels, np.interp(at, time, rate)))
        step, *_ = np.linalg.lstsq(jacobian, residual, rcond=None)
        gain += step[0]
        delay += step[1]
    residual = sample(time, x_lsb, crossings - delay) - gain * levels
    return float(np.sqrt(np.mean(residual ** 2))), float(gain), float(delay)


# ---------------------------------------------------------------------------
# Comparator offset on a ramp
# ---------------------------------------------------------------------------

def ramp_transitions(x_lsb, codes, transitions, window=2.0):
    """Input in LSB at which the codes of a rising ramp pass each transition,
    from the number of samples below it within window LSB of it, so a bubble
    does not move it. Codes that are not all below the transition at the
    window's low end and all above at its high end are an error."""
    x_lsb, codes = np.asarray(x_lsb, dtype=float), np.asarray(codes)
    if x_lsb.ndim != 1 or x_lsb.shape != codes.shape:
        raise MeasureError("ramp inputs and codes differ in length")
    if x_lsb.size < 2 or x_lsb[-1] <= x_lsb[0]:
        raise MeasureError("ramp does not rise")
    positions = []
    for transition in transitions:
        near = np.nonzero(np.abs(x_lsb - transition) <= window)[0]
        if near.size < 4:
            raise MeasureError(f"ramp has {near.size} samples within {window} LSB of {transition:+d} LSB")
        below = codes[near] < transition + CODES // 2
        if not below[0] or below[-1]:
            raise MeasureError(f"codes do not pass {transition:+d} LSB within {window} LSB of it")
        count = np.count_nonzero(below)
        positions.append(np.interp(near[0] + count - 0.5, np.arange(x_lsb.size), x_lsb))
    return np.array(positions)


def transition_fits(x_lsb, signals, transitions, span=1.5):
    """Signed slope in mV/LSB of each transition's fine signal and its zero
    crossing in LSB from the transition, from a straight line fitted over
    span LSB each side of it so that kickback at the clock averages out. A
    slope against the plan or a line that misses the transition is an error."""
    x_lsb = np.asarray(x_lsb, dtype=float)
    slopes, crossings = [], []
    for transition in transitions:
        index = fine_signal(transition)
        if index not in signals:
            raise MeasureError(f"no fine signal {index}")
        near = np.abs(x_lsb - transition) <= span
        if np.count_nonzero(near) < 8:
            raise MeasureError(f"too few points of fine signal {index} near {transition:+d} LSB")
        slope, offset = np.polyfit(x_lsb[near] - transition, np.asarray(signals[index])[near], 1)
        if np.sign(slope) != rising_direction(transition):
            raise MeasureError(f"fine signal {index} crosses {transition:+d} LSB against its plan")
        if abs(offset / slope) > span:
            raise MeasureError(f"fine signal {index} misses {transition:+d} LSB by {-offset / slope:+.2f} LSB")
        slopes.append(1e3 * slope)
        crossings.append(-offset / slope)
    return np.array(slopes), np.array(crossings)


def transition_slopes(x_lsb, signals, transitions, span=1.5):
    return transition_fits(x_lsb, signals, transitions, span)[0]


def common_offset_mv(errors_lsb, slopes_mv):
    """Comparator offset common to the transitions, in mV at the comparator
    input, positive when a one is decided while the input is slightly
    negative. Such an offset v moves a transition by -v / slope."""
    errors_lsb, slopes_mv = np.asarray(errors_lsb, dtype=float), np.asarray(slopes_mv, dtype=float)
    if errors_lsb.shape != slopes_mv.shape or errors_lsb.size == 0:
        raise MeasureError("transition errors and slopes differ in length or are empty")
    return float(-np.mean(errors_lsb * slopes_mv))


# ---------------------------------------------------------------------------
# Dynamic figures
# ---------------------------------------------------------------------------

def sinad_powers(codes, signal_bin):
    """Signal power and the power of every other bin but DC, in one
    coherent record."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8 or not 0 < signal_bin < codes.size // 2:
        raise MeasureError("record too short or signal bin out of range")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2

    # A one-sided spectrum holds each bin's power at both signs of
    # frequency, except DC and the Nyquist bin of an even record, which
    # appear once; the Nyquist bin is halved to weigh the same.
    if codes.size % 2 == 0:
        spectrum[-1] /= 2
    signal = spectrum[signal_bin]
    if signal <= 0:
        raise MeasureError("no signal in the record")
    return float(signal), float(spectrum[1:].sum() - signal)


def sndr_db(codes, signal_bin):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    signal, rest = sinad_powers(codes, signal_bin)
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def fold_patterns():
    """Ideal signs of the sixteen fine signals at each of the 32 positions
    q of a fold pair, the input lying from q - 30 to q - 29 LSB modulo 32."""
    position = np.arange(2 * FINE_SIGNALS)[:, None] + 0.5
    phase = np.mod(position - np.arange(FINE_SIGNALS)[None, :], 2 * FINE_SIGNALS)
    return (phase > 0) & (phase < FINE_SIGNALS)


def coarse_count(x_lsb):
    return np.searchsorted(COARSE_CROSSINGS, np.asarray(x_lsb, dtype=float), side="right")


def fold_codes(signs, coarse):
    """Codes from the signs of the sixteen fine signals (shape 16 by n, true
    where positive) through the ideal fold map. The circular thermometer
    gives the position in a fold pair, and the fold pair is the one that
    puts the code nearest the middle of the coarse count's 16 LSB segment.
    The position counts the transitions passed among the sixteen around the
    nearest pattern, so each fine decision moves the code by one, as in a
    quantiser whose transitions are decided apart."""
    signs = np.asarray(signs, dtype=bool)
    if signs.ndim != 2 or signs.shape[0] != FINE_SIGNALS:
        raise MeasureError(f"signs of {signs.shape[0] if signs.ndim else 0} fine signals, not {FINE_SIGNALS}")
    patterns = fold_patterns()
    nearest = np.argmin(np.count_nonzero(patterns[:, :, None] != signs[None, :, :], axis=1), axis=0)

    # transition r lies between positions r - 1 and r and belongs to signal r mod 16
    around = np.mod(nearest[None, :] + np.arange(-7, 9)[:, None], 2 * FINE_SIGNALS)
    signal = np.mod(around, FINE_SIGNALS)
    passed = signs[signal, np.arange(signs.shape[1])[None, :]] == patterns[around, signal]
    position = nearest - 8 + np.count_nonzero(passed, axis=0)

    middle = 16 * np.asarray(coarse) - 22
    pair = np.round((middle - (position - 29.5)) / (2 * FINE_SIGNALS)).astype(int)
    return np.clip(position + 2 + 2 * FINE_SIGNALS * pair, 0, CODES - 1)


def phase_instants(period, clock, start, span, samples, phases):
    """Instants of clock-rate records, one for each of phases evenly spaced
    offsets within period / samples, folded into the window of span that
    begins at start. The input repeats every period and span holds a whole
    number of periods, so a record is that of a converter sampling a
    steady input at that phase."""
    cycles = span / period
    if period <= 0 or clock <= 0 or abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError("the window does not hold a whole number of input periods")
    offsets = np.arange(phases)[:, None] * period / (samples * phases)
    return start + np.mod(offsets + clock * np.arange(samples)[None, :], span)


def sinad_over_phases(codes, signal_bin, worst_sets):
    """Mean SINAD of records of codes (one a row), taken on the error power
    summed over the records, and the worst of worst_sets records evenly
    spread among them."""
    codes = np.asarray(codes)
    if codes.ndim != 2 or codes.shape[0] % worst_sets:
        raise MeasureError(f"{codes.shape[0] if codes.ndim else 0} records do not split into {worst_sets} sets")
    powers = np.array([sinad_powers(record, signal_bin) for record in codes])
    if np.any(powers[:, 1] <= 0):
        raise MeasureError("a record without error; the SINAD has no finite value")
    mean = 10 * np.log10(powers[:, 0].sum() / powers[:, 1].sum())
    chosen = powers[:: codes.shape[0] // worst_sets]
    worst = np.min(10 * np.log10(chosen[:, 0] / chosen[:, 1]))
    return float(mean), float(worst)


def deck_params(path, names):
    """Numbers of .param lines of a deck, with SPICE scale suffixes. A name
    missing or a value that is not a plain number is an error."""
    scales = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
              ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split(None, 1)
                if not words or words[0].lower() != ".param" or len(words) < 2:
                    continue
                name, equals, value = words[1].partition("=")
                if equals:
                    found[name.strip().lower()] = value.split("$")[0].strip().lower()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    values = {}
    for name in names:
        if name.lower() not in found:
            raise MeasureError(f"{path}: no .param {name}")
        text = found[name.lower()]
        number = text.rstrip("abcdefghijklmnopqrstuvwxyz")
        unit = text[len(number):]
        scale = next((factor for suffix, factor in scales if unit.startswith(suffix)), 1.0)
        try:
            values[name] = float(number) * scale
        except ValueError as error:
            raise MeasureError(f"{path}: .param {name} = {text} is not a number") from error
    return values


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

