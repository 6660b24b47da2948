# ==============================================================================
# test_lanefit.py : fits of the lane model's parameters
# ==============================================================================

import numpy as np
import pytest

from ketld import lanefit, pam4

FREQUENCY = np.logspace(8, 11, 61)


def test_response_of_known_sections():
    value = lanefit.response([0.0, 1e9], zeros=[1e-12], poles=[2e-12], pairs=[(3e-12, 0.7)])
    assert value[0] == pytest.approx(1.0)
    s = 2j * np.pi * 1e9
    expected = (1 + s * 1e-12) / (1 + s * 2e-12) / (1 + s * 3e-12 / 0.7 + (s * 3e-12) ** 2)
    assert value[1] == pytest.approx(expected)


def test_fit_recovers_zero_and_pairs():
    measured = 3.0 * lanefit.response(FREQUENCY, zeros=[8e-12], pairs=[(4e-12, 0.6), (2e-12, 0.65)])
    zeros, poles, pairs, error = lanefit.fit_response(FREQUENCY, measured, zeros=[5e-12],
                                                      pairs=[(3e-12, 0.5), (1.5e-12, 0.8)])
    assert error < 1e-6
    assert poles == ()
    assert zeros[0] == pytest.approx(8e-12, rel=1e-4)
    assert sorted(pairs) == [pytest.approx((2e-12, 0.65), rel=1e-4), pytest.approx((4e-12, 0.6), rel=1e-4)]


def test_fit_recovers_real_pole():
    measured = lanefit.response(FREQUENCY, poles=[7e-12])
    _, poles, _, error = lanefit.fit_response(FREQUENCY, measured, poles=[2e-12])
    assert error < 1e-6
    assert poles[0] == pytest.approx(7e-12, rel=1e-5)


def test_fit_refuses_bad_input():
    with pytest.raises(lanefit.FitError):
        lanefit.fit_response(FREQUENCY, np.zeros(FREQUENCY.size), poles=[1e-12])
    with pytest.raises(lanefit.FitError):
        lanefit.fit_response(FREQUENCY, np.ones(FREQUENCY.size), poles=[-1e-12])


def test_output_node_without_coil():
    s = 2j * np.pi * FREQUENCY
    impedance = 50 / (1 + s * 50 * (80e-15 + 100e-15))
    resistance, inductance, capacitance, _ = lanefit.fit_output(FREQUENCY, impedance, 100e-15, coil=False)
    assert resistance == pytest.approx(50)
    assert inductance == 0
    assert capacitance == pytest.approx(80e-15, rel=1e-6)


def test_output_node_without_own_capacitance_fails():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(lanefit.FitError):
        lanefit.fit_output(FREQUENCY, 50 / (1 + s * 50 * 90e-15), 100e-15, coil=False)


def test_output_impedance_of_known_node():
    s = 2j * np.pi * 20e9
    expected = (51 + s * 160e-12) / (1 + s * 51 * 185e-15 + s ** 2 * 160e-12 * 185e-15)
    value = lanefit.output_impedance([0.0, 20e9], 51, 160e-12, 185e-15)
    assert value[0] == pytest.approx(51)
    assert value[1] == pytest.approx(expected)


@pytest.mark.parametrize("resistance, inductance, capacitance", [(51, 160e-12, 85e-15), (38, 90e-12, 30e-15)])
def test_output_node_with_coil(resistance, inductance, capacitance):
    impedance = lanefit.output_impedance(FREQUENCY, resistance, inductance, capacitance + 100e-15)
    found = lanefit.fit_output(FREQUENCY, impedance, 100e-15, limit=60e9)
    assert found[:3] == pytest.approx((resistance, inductance, capacitance), rel=1e-6)
    assert found[3] < 1e-6


def test_output_node_with_coil_refuses_garbled_impedance():
    impedance = lanefit.output_impedance(FREQUENCY, 51, 160e-12, 185e-15)
    noise = np.random.default_rng(7).normal(size=(2, FREQUENCY.size))
    garbled = [impedance[::-1], np.conj(impedance), -impedance, impedance * (1 + 0.3 * (noise[0] + 1j * noise[1])),
               51 / (1 + 2j * np.pi * FREQUENCY * 51 * 185e-15)]
    for value in garbled:
        with pytest.raises(lanefit.FitError):
            lanefit.fit_output(FREQUENCY, value, 100e-15, limit=60e9)


@pytest.mark.parametrize("bad", [np.nan, np.inf, 0.0])
def test_output_node_with_coil_refuses_non_finite_impedance(bad):
    impedance = lanefit.output_impedance(FREQUENCY, 51, 160e-12, 185e-15)
    impedance[20] = bad
    with pytest.raises(lanefit.FitError):
        lanefit.fit_output(FREQUENCY, impedance, 100e-15, limit=60e9)


def test_output_node_with_coil_needs_own_capacitance():
    impedance = lanefit.output_impedance(FREQUENCY, 51, 160e-12, 90e-15)
    with pytest.raises(lanefit.FitError):
        lanefit.fit_output(FREQUENCY, impedance, 100e-15, limit=60e9)


def test_odd_polynomial_ignores_even_part():
    inputs = np.linspace(-0.3, 0.3, 25)
    outputs = 4.0 * inputs - 2.0 * inputs ** 3 + 0.5 * inputs ** 5 + 0.01 + 0.3 * inputs ** 2
    coefficients = lanefit.odd_polynomial(inputs, outputs, 5)
    assert coefficients == pytest.approx((4.0, -2.0, 0.5), abs=1e-9)


def test_split_paths():
    weights = np.array([0.2, 0.6, 1.0, 1.4, 1.7])
    coefficients = [(4.0 + 0.1 * w, -1.0 - 0.5 * w) for w in weights]
    fixed, base = lanefit.split_paths(weights, coefficients)
    assert fixed == pytest.approx((4.0, -1.0))
    assert base == pytest.approx((0.1, -0.5))


def test_de_bruijn_holds_every_word_once():
    sequence = pam4.de_bruijn(4, 3)
    assert sequence.size == 64
    cyclic = np.concatenate([sequence, sequence[:2]])
    words = {tuple(cyclic[index:index + 3]) for index in range(64)}
    assert len(words) == 64


# ------------------------------------------------------------------------------
# Swing settings
# ------------------------------------------------------------------------------
SETTING_PAIRS = [(4e-12, 0.7), (2.2e-12, 1.4)]


@pytest.mark.parametrize("gain, zero", [(1.09, 3.1e-12), (1.24, 1.9e-12)])
def test_setting_recovers_gain_and_zero(gain, zero):
    reference = 4.4 * lanefit.response(FREQUENCY, zeros=[2.5e-12], pairs=SETTING_PAIRS)
    measured = 4.4 * gain * lanefit.response(FREQUENCY, zeros=[zero], pairs=SETTING_PAIRS)
    found, fitted, error = lanefit.fit_setting(FREQUENCY, measured, reference, 2.5e-12, SETTING_PAIRS, limit=60e9)
    assert found == pytest.approx(gain, rel=1e-6)
    assert fitted == pytest.approx(zero, rel=1e-4)
    assert error < 1e-6


def test_setting_below_reference_gives_gain_below_one():
    reference = lanefit.response(FREQUENCY, zeros=[2.5e-12], pairs=SETTING_PAIRS)
    found, _, _ = lanefit.fit_setting(FREQUENCY, 0.8 * reference, reference, 2.5e-12, SETTING_PAIRS)
    assert found == pytest.approx(0.8)


def test_setting_refuses_bad_input():
    reference = lanefit.response(FREQUENCY, zeros=[2.5e-12], pairs=SETTING_PAIRS)
    measured = 1.2 * lanefit.response(FREQUENCY, zeros=[3e-12], pairs=SETTING_PAIRS)
    noise = np.random.default_rng(11).normal(size=(2, FREQUENCY.size))
    garbled = [-measured, measured[::-1], np.conj(measured) * 1j, measured * (1 + 0.5 * (noise[0] + 1j * noise[1])),
               measured[:-1], 1.2 * lanefit.response(FREQUENCY, zeros=[3e-12], pairs=[(12e-12, 0.7), (2.2e-12, 1.4)])]
    for value in garbled:
        with pytest.raises(lanefit.FitError):
            lanefit.fit_setting(FREQUENCY, value, reference, 2.5e-12, SETTING_PAIRS, limit=60e9)
    broken = measured.copy()
    broken[10] = np.nan
    with pytest.raises(lanefit.FitError):
        lanefit.fit_setting(FREQUENCY, broken, reference, 2.5e-12, SETTING_PAIRS)
    with pytest.raises(lanefit.FitError):
        lanefit.fit_setting(FREQUENCY, measured, reference, 2.5e-12, [])


def test_gain_step_in_both_orders():
    low = 4.4 * lanefit.response(FREQUENCY, zeros=[2.5e-12], pairs=SETTING_PAIRS)
    high = 2 * low
    assert lanefit.gain_step_db(high, low) == pytest.approx(6.0206, abs=1e-4)
    assert lanefit.gain_step_db(low, high) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(lanefit.FitError):
        lanefit.gain_step_db(np.zeros(FREQUENCY.size), low)
    with pytest.raises(lanefit.FitError):
        lanefit.gain_step_db(high[:-1], low)
