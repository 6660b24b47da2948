# ==============================================================================
# test_swing.py : swing-setting search and outer-level measurement
# ==============================================================================

import math

import numpy as np
import pytest

from ketld import swing

# outer swing at settings 0..3, in steps of about 6 %
TABLE = {0: 1.34, 1: 1.42, 2: 1.50, 3: 1.57}


def recorder(table):
    asked = []

    def measure(setting):
        asked.append(setting)
        return table[setting]

    return measure, asked


# ------------------------------------------------------------------------------
# Aim
# ------------------------------------------------------------------------------

def test_aim_known_answer():
    assert swing.aim(1.5, 0.99, 0.02) == pytest.approx(1.5 / (0.99 * 0.98))


def test_aim_refuses_nonsense():
    for floor, ratio, drift in ((0, 1, 0), (1.5, 0, 0), (1.5, 1, 1), (1.5, 1, -0.1)):
        with pytest.raises(ValueError):
            swing.aim(floor, ratio, drift)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def test_lowest_setting_that_clears():
    measure, asked = recorder(TABLE)
    setting, cleared, swings = swing.search(measure, 1.45)
    assert (setting, cleared) == (2, True)
    assert asked == [0, 1, 2]
    assert swings == {0: 1.34, 1: 1.42, 2: 1.50}


def test_both_orders_agree():
    for target, answer in ((1.30, 0), (1.40, 1), (1.45, 2), (1.55, 3)):
        from_below = swing.search(recorder(TABLE)[0], target, start=0)[0]
        measure, asked = recorder(TABLE)
        from_above = swing.search(measure, target, start=3)[0]
        assert from_below == from_above == answer
        assert asked == sorted(asked, reverse=True)


def test_short_at_the_top_returns_the_top():
    measure, asked = recorder(TABLE)
    assert swing.search(measure, 1.60)[:2] == (3, False)
    assert asked == [0, 1, 2, 3]


def test_never_outside_the_range_nor_twice():
    measure, asked = recorder(TABLE)
    swing.search(measure, 1.45, start=1)
    assert set(asked) <= {0, 1, 2, 3}
    assert len(asked) == len(set(asked))
    with pytest.raises(ValueError):
        swing.search(measure, 1.45, start=4)


def test_missing_measurement_fails():
    with pytest.raises(swing.SwingError):
        swing.search(recorder({0: 1.34, 1: 1.42})[0], 1.45)


def test_garbled_measurement_fails():
    for bad in ("1.4x", math.nan, -1.5, 0.0, None):
        table = dict(TABLE)
        table[1] = bad
        with pytest.raises(swing.SwingError):
            swing.search(recorder(table)[0], 1.45)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def waveform(symbols, baud, low, high, delay, points=64):
    """Ideal outer levels with a delay, sampled points times a symbol."""
    time = np.arange(len(symbols) * points) / (points * baud)
    index = np.clip(np.floor((time - delay) * baud).astype(int), 0, len(symbols) - 1)
    return time, np.where(np.asarray(symbols)[index] == 3, high, low)


def test_outer_swing_known_answer():
    symbols = [0, 0] + [0, 3] * 4 + [0, 0, 3, 3] * 3 + [3, 0, 0, 0]
    time, signal = waveform(symbols, 28e9, -0.76, 0.80, 12e-12)
    assert swing.outer_swing(time, signal, symbols, 28e9) == pytest.approx(1.56, abs=1e-9)


def test_outer_swing_keeps_its_sign():
    symbols = [0, 0] + [0, 3] * 4 + [0, 0, 3, 3] * 3
    time, signal = waveform(symbols, 28e9, 0.80, -0.76, 5e-12)
    assert swing.outer_swing(time, signal, symbols, 28e9) == pytest.approx(-1.56, abs=1e-9)


def test_outer_swing_refuses_other_levels():
    symbols = [0, 0] + [0, 1, 3] * 6
    time, signal = waveform(symbols, 28e9, -0.76, 0.80, 5e-12)
    with pytest.raises(swing.SwingError):
        swing.outer_swing(time, signal, symbols, 28e9)
