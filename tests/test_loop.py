# ==============================================================================
# test_loop.py : offset loop's unity gain and phase margin
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402

FREQUENCY = np.logspace(2, 9, 281)


def integrator(unity, pole, sign=1.0):
    """An integrating loop with one pole above its unity gain, and its exact answers."""
    gain = sign * unity / (1j * FREQUENCY) / (1 + 1j * FREQUENCY / pole)
    crossing = pole * math.sqrt((math.sqrt(1 + 4 * (unity / pole) ** 2) - 1) / 2)
    return gain, crossing, 90.0 - math.degrees(math.atan(crossing / pole))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("unity, pole", [(0.25e6, 5e6), (0.5e6, 0.5e6)])
def test_margin_of_an_integrating_loop(unity, pole):
    gain, crossing, expected = integrator(unity, pole)
    found, margin = loop.margin(FREQUENCY, gain)
    assert found == pytest.approx(crossing, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def test_positive_feedback_reads_a_negative_margin():
    # the same loop with its sign turned, as crossed outputs turn it
    gain, crossing, expected = integrator(0.25e6, 5e6, sign=-1.0)
    found, margin = loop.margin(FREQUENCY, gain)
    assert found == pytest.approx(crossing, rel=0.01)
    assert margin == pytest.approx(expected - 180.0, abs=0.5)
    assert margin < 0


def test_loop_starting_at_a_finite_gain():
    # a low pole in place of the integrator starts the phase near 0 degrees
    gain = 2000.0 / (1 + 1j * FREQUENCY / 100.0) / (1 + 1j * FREQUENCY / 20e6)
    _, margin = loop.margin(FREQUENCY, gain)
    assert 45 < margin < 90


# ------------------------------------------------------------------------------
# Refused records
# ------------------------------------------------------------------------------

def test_gain_that_never_falls_through_one_raises():
    gain, _, _ = integrator(5e9, 50e9)
    with pytest.raises(ValueError, match="fall through 1"):
        loop.margin(FREQUENCY, gain)


def test_gain_below_one_from_the_start_raises():
    with pytest.raises(ValueError, match="fall through 1"):
        loop.margin(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e3))


def test_nan_in_the_record_raises():
    gain, _, _ = integrator(0.25e6, 5e6)
    gain[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        loop.margin(FREQUENCY, gain)


def test_short_record_raises():
    gain, _, _ = integrator(0.25e6, 5e6)
    with pytest.raises(ValueError, match="same length"):
        loop.margin(FREQUENCY, gain[:-1])
