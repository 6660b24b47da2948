# ==============================================================================
# test_pam4.py : PRBS13Q, PWL source and level figures
# ==============================================================================

import numpy as np
import pytest

from ketld import pam4

BAUD = 28e9
EDGE = 12e-12
DELAY = 37.3e-12
LOW, HIGH = -0.75, 0.75


def parse(text):
    assert all(line.startswith("+ ") for line in text.splitlines())
    pairs = np.array(text.replace("+", " ").split(), dtype=float).reshape(-1, 2)
    return pairs[:, 0], pairs[:, 1]


def waveform(symbols, low=LOW, high=HIGH, step=0.25e-12):
    # the PWL source as a simulator would sample it, on a uniform grid
    corners, values = parse(pam4.pwl(symbols, BAUD, EDGE, low, high, delay=DELAY))
    time = np.arange(0.0, corners[-1], step)
    return time, np.interp(time, corners, values)


# ------------------------------------------------------------------------------
# PRBS13Q
# ------------------------------------------------------------------------------

def test_prbs13q_period():
    symbols = pam4.prbs13q(3 * 8191)
    assert set(np.unique(symbols)) == {0, 1, 2, 3}
    assert np.array_equal(symbols[:8191], symbols[8191:16382])
    assert np.array_equal(symbols[:8191], symbols[16382:])
    # 8191 is prime, so a pattern that is not constant has no shorter period
    assert np.ptp(symbols[:8191]) > 0
    # every bit pair of the m-sequence once: 00 one short of the others
    assert np.bincount(symbols[:8191]).tolist() == [2047, 2048, 2048, 2048]


def test_prbs13q_fixed_seed():
    assert np.array_equal(pam4.prbs13q(100), pam4.prbs13q(100, seed=0x1FFF))
    assert np.array_equal(pam4.prbs13q(100), pam4.prbs13q(200)[:100])


def test_prbs13q_standard_example():
    # Seed S0..S12 = 0000010101011 and the 46 symbols it gives, from the
    # PRBS13Q example in IEEE Std 802.3-2022 Clause 120.5.11.2.1, as quoted in
    # the test suite of a public PAM4 pattern library. The standard itself was
    # not read here.
    expected = "1031320220111130103121231210012102121023131112"
    seed = int("0000010101011"[::-1], 2)
    symbols = pam4.prbs13q(len(expected), seed=seed)
    assert "".join(str(symbol) for symbol in symbols) == expected


# ------------------------------------------------------------------------------
# PWL source
# ------------------------------------------------------------------------------

def test_pwl_edges_and_levels():
    symbols = [0, 3, 3, 1, 2]
    time, value = parse(pam4.pwl(symbols, BAUD, EDGE, LOW, HIGH, delay=DELAY))
    assert set(np.round(value, 12)) == {-0.75, -0.25, 0.25, 0.75}
    assert time[0] == 0.0 and value[0] == LOW
    assert time[-1] == pytest.approx(DELAY + 5 / BAUD, rel=1e-11)

    # first edge, 0 to 3, crosses 50 % at the boundary with a 10-90 % of EDGE
    fine = np.linspace(0, 2.5 / BAUD + DELAY, 200001)
    wave = np.interp(fine, time, value)
    crossing = lambda fraction: fine[np.argmax(wave >= LOW + fraction * (HIGH - LOW))]
    assert crossing(0.9) - crossing(0.1) == pytest.approx(EDGE, abs=0.05e-12)
    assert crossing(0.5) == pytest.approx(DELAY + 1 / BAUD, abs=0.05e-12)


def test_pwl_rest_at_mid_level():
    symbols = [3, 3, 0, 2]
    time, value = parse(pam4.pwl(symbols, BAUD, EDGE, LOW, HIGH, rest=2))
    # two symbols at zero, then the first edge goes down to level 0
    assert value[0] == 0.0 and value[1] == 0.0
    assert time[1] == pytest.approx(2 / BAUD - EDGE / 1.6, rel=1e-9)
    assert value[2] == LOW and value[-1] == pytest.approx(0.25)
    # a rest that leaves no pattern is refused
    with pytest.raises(ValueError):
        pam4.pwl(symbols, BAUD, EDGE, LOW, HIGH, rest=4)


def test_pwl_continuation_lines():
    text = pam4.pwl(pam4.prbs13q(100), BAUD, EDGE, LOW, HIGH)
    lines = text.splitlines()
    assert len(lines) > 10
    assert all(line.startswith("+ ") and len(line) < 160 for line in lines)


def test_pwl_edge_too_slow_raises():
    with pytest.raises(ValueError):
        pam4.pwl([0, 3], BAUD, 0.8 / BAUD, LOW, HIGH)


# ------------------------------------------------------------------------------
# Levels and latency
# ------------------------------------------------------------------------------

def test_levels_recovered():
    symbols = pam4.prbs13q(300)
    time, signal = waveform(symbols)
    found = pam4.levels(time, signal, symbols, BAUD, DELAY, first=10)
    np.testing.assert_allclose(found, [-0.75, -0.25, 0.25, 0.75], atol=1e-9)


def test_levels_off_by_half_symbol_differ():
    symbols = pam4.prbs13q(300)
    time, signal = waveform(symbols)
    found = pam4.levels(time, signal, symbols, BAUD, DELAY + 0.5 / BAUD, first=10)
    assert abs(found[3] - 0.75) > 0.05


def test_align_finds_delay():
    symbols = pam4.prbs13q(300)
    time, signal = waveform(symbols)
    assert pam4.align(time, signal, symbols, BAUD, 0.0, 80e-12) == pytest.approx(DELAY, abs=1e-12)


def test_align_swapped_polarity():
    symbols = pam4.prbs13q(300)
    time, signal = waveform(symbols, low=HIGH, high=LOW)
    delay = pam4.align(time, signal, symbols, BAUD, 0.0, 80e-12)
    assert delay == pytest.approx(DELAY, abs=1e-12)
    found = pam4.levels(time, signal, symbols, BAUD, delay)
    assert pam4.swing(found) == pytest.approx(-1.5, abs=1e-9)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def cubic_levels(amplitude=0.75, compression=0.0533):
    x = amplitude * np.array([-1, -1 / 3, 1 / 3, 1])
    return x - compression / amplitude**2 * x**3


@pytest.mark.parametrize("order", [1, -1])
def test_rlm_cubic(order):
    assert pam4.rlm(cubic_levels()[::order]) == pytest.approx(0.950, abs=0.001)


def test_rlm_linear():
    assert pam4.rlm([-0.75, -0.25, 0.25, 0.75]) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_rlm_picks_worst_side(order):
    # top compressed only: Vmid = -0.15, ES2 = 1.15/2.85, RLM = 2 - 3 ES2
    levels = [-3.0, -1.0, 1.0, 2.7][::order]
    assert pam4.rlm(levels) == pytest.approx(2 - 3 * 1.15 / 2.85, abs=1e-12)
    assert pam4.rlm(levels) == pytest.approx(0.78947, abs=1e-5)


@pytest.mark.parametrize("levels", [[0.0, 0.1, 0.2], [0.5, 0.1, 0.2, 0.5]])
def test_rlm_rejects(levels):
    with pytest.raises(ValueError):
        pam4.rlm(levels)


def test_swing_sign():
    assert pam4.swing([-0.75, -0.25, 0.25, 0.75]) == pytest.approx(1.5)
    assert pam4.swing([0.75, 0.25, -0.25, -0.75]) == pytest.approx(-1.5)


@pytest.mark.parametrize("top, bottom", [(10.0, 5.0), (5.0, 10.0)])
@pytest.mark.parametrize("order", [1, -1])
def test_overshoot_worse_side(top, bottom, order):
    levels = [-0.75, -0.25, 0.25, 0.75][::order]
    time = np.linspace(0, 1e-9, 1001)
    signal = np.zeros_like(time)
    signal[100] = 3.0                               # before start, ignored
    signal[500] = 0.75 + top / 100 * 1.5
    signal[700] = -0.75 - bottom / 100 * 1.5
    assert pam4.overshoot_pct(time, signal, levels, start=0.2e-9) == pytest.approx(10.0, abs=1e-9)


def test_overshoot_inside_levels_is_zero():
    time = np.linspace(0, 1e-9, 101)
    signal = 0.5 * np.sin(2e10 * time)
    assert pam4.overshoot_pct(time, signal, [-0.75, -0.25, 0.25, 0.75], start=0.0) == 0.0


# ------------------------------------------------------------------------------
# Fitted levels and eye centre
# ------------------------------------------------------------------------------

def lane(symbols, levels, taps, delay=DELAY, step=0.5e-12):
    # a lane with a given static level map and linear ISI, as centre samples
    # held for the whole symbol
    value = (2.0 * np.asarray(symbols) - 3.0) / 3.0
    held = np.array([levels[symbol] for symbol in symbols], dtype=float)
    for shift, tap in taps.items():
        held[shift:] += tap * value[:-shift]
    time = np.arange(0.0, delay + symbols.size / BAUD, step)
    index = np.clip(np.floor((time - delay) * BAUD).astype(int), 0, symbols.size - 1)
    return time, held[index]


def test_fit_levels_remove_isi():
    symbols = pam4.prbs13q(196)
    levels = [-0.81, -0.29, 0.27, 0.83]
    time, signal = lane(symbols, levels, {1: 0.06, 2: -0.02})
    plain = pam4.levels(time, signal, symbols, BAUD, DELAY, first=8)
    fitted, residual = pam4.fit_levels(time, signal, symbols, BAUD, DELAY, first=8)
    assert np.allclose(fitted, levels, atol=1e-9)
    assert residual < 1e-9
    # plain means of this short record carry ISI that the fit removes
    assert np.max(np.abs(plain - levels)) > 1e-3


def test_fit_levels_cubic_rlm():
    symbols = pam4.prbs13q(196)
    amplitude = 0.85
    cubic = 0.0533 / amplitude ** 2
    levels = [x - cubic * x ** 3 for x in amplitude * np.array([-1, -1 / 3, 1 / 3, 1])]
    time, signal = lane(symbols, levels, {1: 0.05})
    fitted, _ = pam4.fit_levels(time, signal, symbols, BAUD, DELAY, first=8)
    assert abs(pam4.rlm(fitted) - 0.950) < 0.001


def test_fit_levels_swapped_polarity():
    symbols = pam4.prbs13q(196)
    time, signal = lane(symbols, [-0.8, -0.27, 0.27, 0.8], {1: 0.05})
    fitted, _ = pam4.fit_levels(time, -signal, symbols, BAUD, DELAY, first=8)
    assert pam4.swing(fitted) == pytest.approx(-1.6)


def test_fit_levels_too_short():
    symbols = pam4.prbs13q(12)
    time, signal = lane(symbols, [-0.8, -0.27, 0.27, 0.8], {})
    with pytest.raises(ValueError):
        pam4.fit_levels(time, signal, symbols, BAUD, DELAY)


@pytest.mark.parametrize("order", [1, -1])
def test_centre_finds_largest_swing(order):
    # a smooth eye whose opening peaks 9 ps after the symbol's middle
    symbols = pam4.prbs13q(196)
    time = np.arange(0.0, symbols.size / BAUD, 0.25e-12)
    index = np.clip(np.floor(time * BAUD).astype(int), 0, symbols.size - 1)
    phase = time * BAUD - index
    value = (2.0 * symbols - 3.0) / 3.0
    signal = order * value[index] * (1.0 - 0.5 * ((phase - 0.5 - 9e-12 * BAUD) / 0.5) ** 2)
    found = pam4.centre(time, signal, symbols, BAUD, 0.0, 1.0 / BAUD, first=8)
    assert abs(found - 9e-12) < 0.6e-12


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def test_fold_centres_hold_the_symbols():
    symbols = pam4.prbs13q(300)
    time, signal = waveform(symbols)
    phase, traces = pam4.fold(time, signal, BAUD, DELAY, first=28, points=32)
    assert phase.size == 65
    assert phase[-1] == pytest.approx(2 / BAUD, rel=1e-12)

    # the record ends just short of symbol 299's end, so 135 whole traces
    assert traces.shape == (135, 65)
    level = LOW + (HIGH - LOW) * symbols / 3.0
    np.testing.assert_allclose(traces[:, 16], level[28:298:2], atol=1e-9)
    np.testing.assert_allclose(traces[:, 48], level[29:299:2], atol=1e-9)


def test_fold_traces_join():
    symbols = pam4.prbs13q(100)
    time, signal = waveform(symbols)
    _, traces = pam4.fold(time, signal, BAUD, DELAY, first=3, span=3, points=20)
    np.testing.assert_allclose(traces[1:, 0], traces[:-1, -1], atol=1e-12)


def test_fold_periodic_signal_repeats():
    # a sine of two symbols' period folds onto one trace
    time = np.linspace(0.0, 40 / BAUD, 40001)
    signal = np.sin(np.pi * BAUD * time)
    phase, traces = pam4.fold(time, signal, BAUD, 0.0, first=4)
    assert traces.shape == (18, 65)
    np.testing.assert_allclose(traces, np.tile(np.sin(np.pi * BAUD * phase), (18, 1)), atol=1e-5)


@pytest.mark.parametrize("delay, first", [(-1e-12, 0), (0.0, 39)])
def test_fold_outside_record_raises(delay, first):
    time = np.linspace(0.0, 40 / BAUD, 4001)
    with pytest.raises(ValueError):
        pam4.fold(time, np.zeros_like(time), BAUD, delay, first=first)
