# ==============================================================================
# lanefit.py : fits of the lane model's parameters
# ==============================================================================

import numpy as np


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Linear responses
# ------------------------------------------------------------------------------

def response(frequency, zeros=(), poles=(), pairs=()):
    """Unit-gain response at the given frequencies.

    prod(1 + s tz) / prod(1 + s tp) / prod(1 + s t / q + (s t)^2), with pairs
    given as (t, q).
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    value = np.ones_like(s)
    for tau in zeros:
        value = value * (1 + s * tau)
    for tau in poles:
        value = value / (1 + s * tau)
    for tau, quality in pairs:
        value = value / (1 + s * tau / quality + (s * tau) ** 2)
    return value


def least_squares(residual, logs, iterations=200):
    """Levenberg-Marquardt on the logarithms of the parameters, so every value stays positive.

    residual maps the logarithms to a real vector. Returns (logs, sum of squares).
    """
    logs, damping = np.array(logs, dtype=float), 1e-3
    cost = float(np.sum(residual(logs) ** 2))
    for _ in range(iterations):
        base = residual(logs)
        jacobian = np.empty((base.size, logs.size))
        for index in range(logs.size):
            shifted = logs.copy()
            shifted[index] += 1e-6
            jacobian[:, index] = (residual(shifted) - base) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ base
        improved = False
        while damping < 1e9:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = logs + np.clip(step, -2, 2)
            trial_cost = float(np.sum(residual(trial) ** 2))
            if trial_cost < cost:
                improved = cost - trial_cost > 1e-12 * cost
                logs, cost, damping = trial, trial_cost, max(damping / 3, 1e-9)
                break
            damping *= 4
        if not improved:
            break
    return logs, cost


def fit_response(frequency, measured, zeros=(), poles=(), pairs=(), limit=None, iterations=200):
    """Time constants of a unit-gain response fitted to a measured one.

    measured and the fitted form are compared normalised to their values at
    the lowest frequency. zeros,
    poles and pairs ((t, q) of second-order sections) are the starting
    values, and their counts set the form. The fit minimises the relative
    complex error up to limit (Hz). Returns (zeros, poles, pairs, rms relative
    error).
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != measured.shape or frequency.size < 4:
        raise FitError("frequency and response must be 1-D arrays of the same length")
    if not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise FitError("response holds a zero, NaN or infinite value")
    used = frequency <= (limit if limit is not None else frequency.max())
    frequency, target = frequency[used], measured[used] / measured[0]
    counts = (len(zeros), len(poles), len(pairs))
    start = np.array([*zeros, *poles, *[value for pair in pairs for value in pair]], dtype=float)
    if start.size == 0 or np.any(start <= 0):
        raise FitError("starting values must be positive")

    def unpack(logs):
        values = np.exp(logs)
        first, second = counts[0], counts[0] + counts[1]
        return (values[:first], values[first:second],
                [(values[index], values[index + 1]) for index in range(second, values.size, 2)])

    # both sides are normalised at the lowest frequency
    def residual(logs):
        value = response(frequency, *unpack(logs))
        error = (value / value[0] - target) / np.abs(target)
        return np.concatenate([error.real, error.imag])

    logs, cost = least_squares(residual, np.log(start), iterations)
    found = unpack(logs)
    return (tuple(float(value) for value in found[0]), tuple(float(value) for value in found[1]),
            tuple((float(tau), float(quality)) for tau, quality in found[2]), float(np.sqrt(cost / frequency.size)))


def fit_setting(frequency, measured, reference, zero, pairs, limit=None, tolerance=0.2):
    """Gain and zero of a setting against the reference setting's fitted pole pairs.

    measured and reference are the same path's responses at the setting and
    at the reference setting. The gain is their ratio at the lowest
    frequency, and must be real and positive. The zero (starting value zero,
    s) is fitted to measured with the pairs ((t, q)) held, up to limit (Hz).
    Returns (gain, zero, rms relative error).
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    reference = np.asarray(reference, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != measured.shape or frequency.shape != reference.shape \
            or frequency.size < 4:
        raise FitError("frequency and both responses must be 1-D arrays of the same length")
    for value in (measured, reference):
        if not np.all(np.isfinite(value)) or np.any(value == 0):
            raise FitError("a response holds a zero, NaN or infinite value")
    if not zero > 0 or not pairs:
        raise FitError("need a positive starting zero and the reference's pole pairs")

    # gain step at the lowest frequency, where both responses are flat
    ratio = measured[0] / reference[0]
    if not ratio.real > 0 or abs(ratio.imag) > 0.05 * abs(ratio):
        raise FitError(f"setting's response is not in phase with the reference's ({ratio:.3g})")

    used = frequency <= (limit if limit is not None else frequency.max())
    if np.count_nonzero(used) < 4:
        raise FitError("too few points below the fit's limit")
    frequency, target = frequency[used], measured[used] / measured[0]

    def residual(logs):
        value = response(frequency, np.exp(logs), (), pairs)
        error = (value / value[0] - target) / np.abs(target)
        return np.concatenate([error.real, error.imag])

    logs, cost = least_squares(residual, np.log([zero]))
    error = float(np.sqrt(cost / frequency.size))
    if not error <= tolerance:
        raise FitError(f"setting's response fits to {error:.3g} rms, above {tolerance:g}")
    return float(ratio.real), float(np.exp(logs[0])), error


def gain_step_db(measured, reference):
    """Gain of a response over a reference response at their lowest frequency (dB)."""
    measured = np.asarray(measured, dtype=complex)
    reference = np.asarray(reference, dtype=complex)
    if measured.ndim != 1 or measured.shape != reference.shape or measured.size == 0:
        raise FitError("both responses must be 1-D arrays of the same length")
    if not (np.isfinite(measured[0]) and np.isfinite(reference[0])) or measured[0] == 0 or reference[0] == 0:
        raise FitError("a response's first point is zero, NaN or infinite")
    return float(20 * np.log10(abs(measured[0]) / abs(reference[0])))


def output_impedance(frequency, resistance, inductance, capacitance):
    """(R + s L) / (1 + s R C + s^2 L C), a load and its coil across the node's capacitance."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (resistance + s * inductance) / (1 + s * resistance * capacitance + s ** 2 * inductance * capacitance)


def fit_output(frequency, impedance, load, coil=True, limit=None, tolerance=0.05):
    """Load resistance, coil and own capacitance of an output node from its impedance.

    With coil, impedance is (R + s L) / (1 + s R (C + load) + s^2 L (C + load)),
    fitted up to limit (Hz). R holds the coil's loss with the load's. Without
    coil, impedance is R / (1 + s R (C + load)) and L is 0. The bench's load
    is taken off. Returns (R, L, C, rms relative error of the impedance).
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 4:
        raise FitError("frequency and impedance must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(impedance)) and np.all(np.isfinite(frequency))) or np.any(impedance == 0):
        raise FitError("impedance holds a zero, NaN or infinite value")
    resistance = float(1 / (1 / impedance[0]).real)
    if not resistance > 0:
        raise FitError("output resistance is not positive")
    s = 2j * np.pi * frequency

    if not coil:
        # 1/Z = 1/R + s C_total, fitted over the points below five times the pole
        admittance = 1 / impedance - 1 / resistance
        near = np.abs(admittance.imag) < 5 / resistance
        if np.count_nonzero(near) < 4:
            raise FitError("too few points below the output pole")
        total = float(np.sum(admittance.imag[near] * (s.imag[near])) / np.sum(s.imag[near] ** 2))
        inductance = 0.0
    else:
        used = frequency <= (limit if limit is not None else frequency.max())
        if np.count_nonzero(used) < 4:
            raise FitError("too few points below the fit's limit")
        s, measured = s[used], impedance[used]

        # start: Z (1 + s a + s^2 b) = R + s L solved for R, L, a, b, rows weighted by 1/|Z|
        weight = 1 / np.abs(measured)
        columns = np.array([np.ones_like(s), s, -measured * s, -measured * s ** 2]).T * weight[:, None]
        rows = np.concatenate([columns.real, columns.imag])
        values = np.concatenate([(measured * weight).real, (measured * weight).imag])
        # Scale the columns to unit norm first, because lstsq otherwise drops
        # the s^2 column, some 1e22 times the first, as rank-deficient.
        scale = np.linalg.norm(rows, axis=0)
        start_r, start_l, start_a, _ = np.linalg.lstsq(rows / scale, values, rcond=None)[0] / scale
        if not (start_r > 0 and start_l > 0 and start_a > 0):
            raise FitError("the impedance shows no inductive load across a capacitance")

        def residual(logs):
            error = (output_impedance(frequency[used], *np.exp(logs)) - measured) / np.abs(measured)
            return np.concatenate([error.real, error.imag])

        logs, _ = least_squares(residual, np.log([start_r, start_l, start_a / start_r]))
        resistance, inductance, total = (float(value) for value in np.exp(logs))

    node = output_impedance(frequency, resistance, inductance, total)
    used = frequency <= (limit if limit is not None else frequency.max())
    error = float(np.sqrt(np.mean(np.abs((node[used] - impedance[used]) / impedance[used]) ** 2)))
    if not error <= tolerance:
        raise FitError(f"output node fits its impedance to {error:.3g} rms, above {tolerance:g}")
    capacitance = total - load
    if not capacitance > 0:
        raise FitError(f"own output capacitance {capacitance:.3g} F is not positive")
    return resistance, inductance, capacitance, error


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def odd_polynomial(inputs, outputs, order=5):
    """Coefficients c1, c3, ... of sum c_k x^k fitted to a transfer."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if order < 1 or order % 2 == 0:
        raise FitError("order must be odd and positive")
    powers = list(range(1, order + 1, 2))
    if inputs.size < 2 * len(powers) or inputs.shape != outputs.shape:
        raise FitError("too few points for the polynomial")
    # the even part of a real transfer (offset, mismatch) is left out
    matrix = np.array([inputs ** power for power in powers]).T
    return tuple(float(value) for value in np.linalg.lstsq(matrix, outputs, rcond=None)[0])


def split_paths(weights, coefficients):
    """Split each odd coefficient over the codes into a fixed and a base-drive part.

    coefficients[i][k] is the k-th odd coefficient at the code whose base
    drive is weights[i], modelled as a_k + b_k w. Returns (a, b).
    """
    weights = np.asarray(weights, dtype=float)
    coefficients = np.asarray(coefficients, dtype=float)
    if weights.ndim != 1 or coefficients.ndim != 2 or coefficients.shape[0] != weights.size or weights.size < 2:
        raise FitError("need the coefficients at two codes or more")
    matrix = np.array([np.ones_like(weights), weights]).T
    solution = np.linalg.lstsq(matrix, coefficients, rcond=None)[0]
    return tuple(float(value) for value in solution[0]), tuple(float(value) for value in solution[1])
