# ==============================================================================
# pam4.py : PAM4 pattern, source and level measurements
# ==============================================================================

import numpy as np

PRBS13_PERIOD = 8191

# Symbols at zero differential before a pattern starts. The lane's offset
# loop holds what the operating point sees, so no pattern may begin on a level.
REST = 2


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def prbs13q(count, seed=0x1FFF):
    """PRBS13Q symbols 0..3, repeating every 8191 symbols.

    Bit i of seed presets register S(i), and S0 holds the most recent bit.
    """
    # IEEE Std 802.3-2022, IEEE Standard for Ethernet, 120.5.11.2.1 (PRBS13Q
    # test pattern). Two periods of PRBS13 (generator 1 + x + x^2 + x^12 + x^13)
    # are taken in bit pairs, first bit as MSB, and Gray coded as in 120.5.7.1
    # (00, 01, 11, 10 to symbols 0, 1, 2, 3).
    if count < 0:
        raise ValueError("count must not be negative")
    register = [(seed >> index) & 1 for index in range(13)]
    if not any(register) or seed >> 13:
        raise ValueError("seed must be a nonzero 13-bit value")

    # one PRBS13 period
    bits = np.zeros(PRBS13_PERIOD, dtype=np.int8)
    for index in range(PRBS13_PERIOD):
        bit = register[0] ^ register[1] ^ register[11] ^ register[12]
        bits[index] = bit
        register = [bit] + register[:12]

    pairs = np.resize(bits, 2 * count).reshape(count, 2)
    gray = np.array([0, 1, 3, 2], dtype=np.int8)
    return gray[2 * pairs[:, 0] + pairs[:, 1]]


def de_bruijn(alphabet, length):
    """De Bruijn sequence B(alphabet, length): every word of that length once, cyclically."""
    sequence, word = [], [0] * (alphabet * length)

    def extend(t, p):
        if t > length:
            if length % p == 0:
                sequence.extend(word[1:p + 1])
        else:
            word[t] = word[t - p]
            extend(t + 1, p)
            for symbol in range(word[t - p] + 1, alphabet):
                word[t] = symbol
                extend(t + 1, t)

    extend(1, 1)
    return np.array(sequence, dtype=int)


# ------------------------------------------------------------------------------
# Source
# ------------------------------------------------------------------------------

def pwl(symbols, baud, edge, low, high, delay=0.0, rest=0):
    """Value list of an ngspice PWL source for the given symbols.

    Symbol k is centred on delay + (k + 0.5)/baud. Each change of level is a
    linear ramp of edge/0.8 (edge is the 10-90 % time) centred on the symbol
    boundary. The first rest symbols are sent at the mid level.
    """
    symbols = _symbols(symbols)
    ramp = edge / 0.8
    interval = 1.0 / baud
    if symbols.size == 0:
        raise ValueError("no symbols")
    if not 0 < ramp < interval:
        raise ValueError(f"edge {edge:g} s gives a ramp of {ramp:g} s, which must fit in one symbol")
    if delay < 0:
        raise ValueError("delay must not be negative")
    if not 0 <= rest < symbols.size:
        raise ValueError(f"rest of {rest} symbols must be shorter than the pattern")

    voltages = low + (high - low) * symbols / 3.0
    voltages[:rest] = (low + high) / 2
    pairs = [(0.0, voltages[0])]
    for index in range(1, symbols.size):
        if voltages[index] != voltages[index - 1]:
            boundary = delay + index * interval
            pairs.append((boundary - ramp / 2, voltages[index - 1]))
            pairs.append((boundary + ramp / 2, voltages[index]))
    pairs.append((delay + symbols.size * interval, voltages[-1]))

    lines = []
    for first in range(0, len(pairs), 4):
        chunk = pairs[first:first + 4]
        lines.append("+ " + "  ".join(f"{time:.12g} {value:.12g}" for time, value in chunk))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Levels and latency
# ------------------------------------------------------------------------------

def levels(time, signal, symbols, baud, delay, first=0):
    """Mean signal at the symbol centres, per transmitted symbol 0..3.

    Only the symbols whose centre lies inside the record are used.
    """
    time, signal = _record(time, signal)
    symbols = _symbols(symbols)
    index = np.arange(first, symbols.size)
    centres = delay + (index + 0.5) / baud
    inside = (centres >= time[0]) & (centres <= time[-1])
    index, centres = index[inside], centres[inside]

    samples = np.interp(centres, time, signal)
    result = []
    for symbol in range(4):
        chosen = samples[symbols[index] == symbol]
        if chosen.size == 0:
            raise ValueError(f"no sample of symbol {symbol} inside the record")
        result.append(float(np.mean(chosen)))
    return np.array(result)


def align(time, signal, symbols, baud, lo, hi):
    """Delay in [lo, hi] at which the sampled signal best follows the symbols.

    The magnitude of the correlation is used, so a lane with swapped polarity
    still aligns and then reads a negative swing. Where the correlation is flat
    (an ideal waveform sampled anywhere between its edges), the middle of the
    flat stretch is returned. The range must hold the whole stretch, so the
    expected delay should sit at least half a symbol inside lo and hi.
    """
    time, signal = _record(time, signal)
    symbols = _symbols(symbols)
    if hi < lo:
        raise ValueError("hi must not be below lo")
    offsets = (np.arange(symbols.size) + 0.5) / baud
    usable = (lo + offsets >= time[0]) & (hi + offsets <= time[-1])
    if np.count_nonzero(usable) < 8:
        raise ValueError("fewer than 8 symbols inside the record for every delay")
    offsets, values = offsets[usable], symbols[usable].astype(float)
    if np.ptp(values) == 0:
        raise ValueError("symbols do not change")

    step = 1.0 / (256 * baud)
    delays = np.linspace(lo, hi, max(2, int(np.ceil((hi - lo) / step)) + 1))
    scores = np.array([abs(_correlation(np.interp(delay + offsets, time, signal), values))
                       for delay in delays])

    best = int(np.argmax(scores))
    near = scores >= scores[best] - 1e-9
    left = best
    while left > 0 and near[left - 1]:
        left -= 1
    right = best
    while right < delays.size - 1 and near[right + 1]:
        right += 1
    return float(0.5 * (delays[left] + delays[right]))


def fit_levels(time, signal, symbols, baud, delay, first=0, pre=2, post=8):
    """Four levels at the symbol centres with the linear ISI of the neighbours removed.

    A short record of PRBS13Q is not balanced, so plain means per symbol carry
    some of the neighbours' ISI. Each centre sample is fitted as the level of
    its own symbol plus a linear tap on each of `pre` later and `post` earlier
    symbols. Returns the levels in symbol order and the rms fit residual.
    """
    time, signal = _record(time, signal)
    symbols = _symbols(symbols)
    index = np.arange(first, symbols.size)
    centres = delay + (index + 0.5) / baud
    inside = (centres >= time[0]) & (centres <= time[-1])
    index, centres = index[inside], centres[inside]
    if index.size < 4 + pre + post + 8:
        raise ValueError(f"{index.size} symbols inside the record are too few for the fit")

    value = (2.0 * symbols - 3.0) / 3.0
    columns = [(symbols[index] == symbol).astype(float) for symbol in range(4)]
    if not all(column.any() for column in columns):
        raise ValueError("a symbol is missing from the record")
    for shift in [*range(-pre, 0), *range(1, post + 1)]:
        other = index - shift
        valid = (other >= 0) & (other < symbols.size)
        columns.append(np.where(valid, value[np.clip(other, 0, symbols.size - 1)], 0.0))

    samples = np.interp(centres, time, signal)
    matrix = np.array(columns).T
    solution = np.linalg.lstsq(matrix, samples, rcond=None)[0]
    residual = samples - matrix @ solution
    return solution[:4], float(np.sqrt(np.mean(residual ** 2)))


def centre(time, signal, symbols, baud, lo, hi, first=0):
    """Sampling delay in [lo, hi] with the largest fitted outer swing, the eye's centre."""
    if hi < lo:
        raise ValueError("hi must not be below lo")
    delays = np.linspace(lo, hi, max(2, int(np.ceil((hi - lo) * baud * 64)) + 1))
    swings = [abs(swing(fit_levels(time, signal, symbols, baud, delay, first)[0])) for delay in delays]
    return float(delays[int(np.argmax(swings))])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def swing(levels):
    """Outer swing V3 - V0, negative for a lane with swapped polarity."""
    v0, _, _, v3 = _four(levels)
    return v3 - v0


def rlm(levels):
    """Level separation mismatch ratio of levels V0..V3."""
    # IEEE Std 802.3-2022, IEEE Standard for Ethernet, 120D.3.1.2 (Level
    # separation mismatch ratio)
    v0, v1, v2, v3 = _four(levels)
    if v3 == v0:
        raise ValueError("outer levels are equal")
    middle = (v0 + v3) / 2
    es1 = (v1 - middle) / (v0 - middle)
    es2 = (v2 - middle) / (v3 - middle)
    return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)


def overshoot_pct(time, signal, levels, start):
    """Worst excursion beyond the outer levels after start, in % of the outer swing."""
    time, signal = _record(time, signal)
    v0, _, _, v3 = _four(levels)
    top, bottom = max(v0, v3), min(v0, v3)
    if top == bottom:
        raise ValueError("outer levels are equal")
    after = signal[time >= start]
    if after.size == 0:
        raise ValueError("no samples after start")
    excess = max(after.max() - top, bottom - after.min(), 0.0)
    return 100.0 * excess / (top - bottom)


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def fold(time, signal, baud, delay, first=0, span=2, points=32):
    """Eye traces of span symbols each, resampled at points a symbol.

    Trace j starts on the boundary before symbol first + span * j, so the
    centres of its symbols fall at 0.5, 1.5, ... symbols into it. Only traces
    wholly inside the record are kept. Returns the phase grid (s), which holds
    both ends, and the traces, one a row.
    """
    time, signal = _record(time, signal)
    if baud <= 0 or span < 1 or points < 2 or first < 0:
        raise ValueError("baud, span, points or first out of range")
    interval = 1.0 / baud
    start = delay + first * interval
    if start < time[0]:
        raise ValueError("the first trace starts before the record")

    phase = np.arange(span * points + 1) * (interval / points)
    count = int(np.floor((time[-1] - start) / (span * interval) + 1e-9))
    if count < 1:
        raise ValueError("no whole trace inside the record")
    origins = start + span * interval * np.arange(count)
    return phase, np.interp(origins[:, None] + phase[None, :], time, signal)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def _four(levels):
    values = [float(value) for value in levels]
    if len(values) != 4:
        raise ValueError(f"need four levels, got {len(values)}")
    return values


def _symbols(symbols):
    symbols = np.asarray(symbols).astype(int)
    if symbols.ndim != 1 or np.any((symbols < 0) | (symbols > 3)):
        raise ValueError("symbols must be a 1-D sequence of 0..3")
    return symbols


def _record(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("record holds a NaN or infinite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    return time, signal


def _correlation(samples, values):
    samples = samples - samples.mean()
    values = values - values.mean()
    scale = np.sqrt(np.dot(samples, samples) * np.dot(values, values))
    return float(np.dot(samples, values) / scale) if scale > 0 else 0.0
