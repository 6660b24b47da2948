# ==============================================================================
# test_compression.py : 1 dB compression search on a cubic stand-in
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from compression import (MAX_RUNS, Point, compression_db, crossing,  # noqa: E402
                         fundamental_ppd, search)
from ketld.tone import ToneError  # noqa: E402

FREQUENCY = 1e9
PERIOD    = 1 / FREQUENCY
DIVIDER   = 0.5
GAIN      = 4.0
CUBIC     = 1.0

# Stand-in: pins at DIVIDER times the EMF, output GAIN (x - CUBIC x^3). The
# fundamental of x - k x^3 for x = X sin is X - 3/4 k X^3, so the 1 dB point
# is at X^2 = (1 - 10^(-1/20)) / (3/4 k).
PEAK_1DB   = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * CUBIC))
INPUT_1DB  = 2 * PEAK_1DB
OUTPUT_1DB = 2 * GAIN * PEAK_1DB * 10 ** (-1 / 20)


def closed_form(emf):
    peak = DIVIDER * emf
    return 2 * peak, 2 * GAIN * (peak - 0.75 * CUBIC * peak ** 3)


def sampled(emf):
    # uneven steps of 0.5 to 1.5 times T/200 up to the stop time, as a simulator gives
    generator = np.random.default_rng(5)
    steps = generator.uniform(0.5, 1.5, 2000) * PERIOD / 200
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < 6 * PERIOD], 6 * PERIOD)
    pins = DIVIDER * emf * np.sin(2 * math.pi * FREQUENCY * time)
    output = GAIN * (pins - CUBIC * pins ** 3)
    return fundamental_ppd(time, pins, FREQUENCY), fundamental_ppd(time, output, FREQUENCY)


def point(compression, input_ppd):
    return Point(emf=input_ppd, input_ppd=input_ppd, output_ppd=3 * input_ppd, compression_db=compression)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_fundamental_is_peak_to_peak():
    time = np.linspace(0, 6 * PERIOD, 1201)
    signal = 0.75 * np.sin(2 * math.pi * FREQUENCY * time) + 0.01 * np.sin(6 * math.pi * FREQUENCY * time)
    assert fundamental_ppd(time, signal, FREQUENCY) == pytest.approx(1.5, rel=1e-4)


def test_compression_is_negative_below_the_small_signal_gain():
    assert compression_db(1.0, 3.0, 4.0) == pytest.approx(20 * math.log10(0.75), abs=1e-9)
    assert compression_db(1.0, 4.4, 4.0) > 0


@pytest.mark.parametrize("start", [0.2, 1.2])
def test_cubic_from_either_side(start):
    input_ppd, output_ppd, points = search(closed_form, start, GAIN)
    assert input_ppd == pytest.approx(INPUT_1DB, rel=2e-3)
    assert output_ppd == pytest.approx(OUTPUT_1DB, rel=2e-3)
    assert len(points) <= MAX_RUNS


def test_cubic_from_sampled_records():
    input_ppd, output_ppd, _ = search(sampled, 0.4, GAIN)
    assert input_ppd == pytest.approx(INPUT_1DB, rel=3e-3)
    assert output_ppd == pytest.approx(OUTPUT_1DB, rel=3e-3)


def test_nearest_bracket_in_either_order():
    points = [point(-0.2, 0.5), point(-0.9, 0.7), point(-1.1, 0.8), point(-3.0, 1.2)]
    expected = math.exp((math.log(0.7) + math.log(0.8)) / 2)
    for order in (points, points[::-1]):
        input_ppd, output_ppd = crossing(order)
        assert input_ppd == pytest.approx(expected, rel=1e-9)
        assert output_ppd == pytest.approx(3 * expected, rel=1e-9)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_no_bracket_fails():
    with pytest.raises(ValueError):
        crossing([point(-0.2, 0.5), point(-0.9, 0.7)])


def test_linear_lane_fails_after_max_runs():
    calls = []

    def linear(emf):
        calls.append(emf)
        return DIVIDER * emf, GAIN * DIVIDER * emf

    with pytest.raises(RuntimeError):
        search(linear, 0.4, GAIN)
    assert len(calls) == MAX_RUNS


def test_missing_swing_fails():
    with pytest.raises(ValueError):
        search(lambda emf: (float("nan"), 1.0), 0.4, GAIN)
    with pytest.raises(ValueError):
        compression_db(0.0, 1.0, GAIN)


def test_short_or_garbled_record_fails():
    time = np.linspace(0, 3 * PERIOD, 601)
    with pytest.raises(ToneError):
        fundamental_ppd(time, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY)
    time = np.linspace(0, 6 * PERIOD, 1201)
    signal = np.sin(2 * math.pi * FREQUENCY * time)
    signal[700] = np.nan
    with pytest.raises(ToneError):
        fundamental_ppd(time, signal, FREQUENCY)
