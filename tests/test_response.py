# ==============================================================================
# test_response.py : bandwidth of synthetic responses
# ==============================================================================

import numpy as np
import pytest

from ketld.response import bandwidth

FREQUENCY = np.logspace(8, np.log10(60e9), 400)


def first_order(pole):
    return -10 * np.log10(1 + (FREQUENCY / pole) ** 2)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_single_pole():
    # 3 dB exactly, a hair below the pole's 3.01 dB
    pole = 17e9
    expected = pole * np.sqrt(10 ** 0.3 - 1)
    assert bandwidth(FREQUENCY, first_order(pole) + 12.6) == pytest.approx(expected, rel=1e-4)


def test_linear_between_points():
    assert bandwidth([1e9, 2e9, 3e9], [10.0, 8.0, 6.0]) == pytest.approx(2.5e9, rel=1e-12)


def test_reference_between_points():
    assert bandwidth([1e9, 2e9, 3e9, 4e9], [10.0, 10.0, 8.0, 5.0], reference=1.5e9) == pytest.approx(
        3e9 + 1e9 / 3, rel=1e-12)


def test_last_fall_after_a_peak():
    # dips below the edge, recovers on a peak, then falls for good
    frequency = np.array([1, 2, 3, 4, 5, 6]) * 1e9
    gain = np.array([0.0, -4.0, -1.0, 1.0, -2.0, -5.0])
    assert bandwidth(frequency, gain) == pytest.approx(5e9 + 1e9 / 3, rel=1e-12)


# ------------------------------------------------------------------------------
# Rejections
# ------------------------------------------------------------------------------

def test_no_fall_raises():
    with pytest.raises(ValueError):
        bandwidth(FREQUENCY, first_order(1e12))


@pytest.mark.parametrize("frequency, gain", [
    ([1e9, 1e9, 2e9], [0.0, -1.0, -4.0]),
    ([1e9, 2e9, 3e9], [0.0, np.nan, -4.0]),
    ([1e9, 2e9], [0.0, -4.0, -5.0]),
])
def test_bad_response_raises(frequency, gain):
    with pytest.raises(ValueError):
        bandwidth(frequency, gain)


def test_reference_outside_raises():
    with pytest.raises(ValueError):
        bandwidth([1e9, 2e9, 3e9], [0.0, -2.0, -4.0], reference=5e8)
