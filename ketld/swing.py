# ==============================================================================
# swing.py : production search for the swing setting
# ==============================================================================

import math

import numpy as np

from ketld import pam4

LOW, HIGH = 0, 3


class SwingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Aim
# ------------------------------------------------------------------------------

def aim(floor, ratio, drift):
    """Outer swing that the measurement must reach for the PAM4 swing to clear floor.

    ratio is the PAM4 swing over the measured one, drift the fraction that
    the swing may lose before the next search.
    """
    if not (floor > 0 and ratio > 0 and 0 <= drift < 1):
        raise ValueError("floor and ratio must be positive and drift inside 0..1")
    return floor / (ratio * (1.0 - drift))


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search(measure, target, start=LOW, low=LOW, high=HIGH):
    """Lowest setting whose measured swing reaches target.

    measure(setting) gives the outer swing in V. The walk starts at start,
    steps up while the swing falls short, then down while the setting below
    still clears. No setting outside low..high is requested and none twice.
    Returns (setting, cleared, swings in measurement order); when even high
    falls short it is returned with cleared False.
    """
    if not low <= start <= high:
        raise ValueError(f"start {start} outside {low}..{high}")
    measured = {}

    def swing(setting):
        if setting not in measured:
            try:
                value = float(measure(setting))
            except Exception as error:
                raise SwingError(f"measurement failed at setting {setting}: {error}") from error
            if not math.isfinite(value) or value <= 0:
                raise SwingError(f"measurement at setting {setting} is not a positive swing: {value}")
            measured[setting] = value
        return measured[setting]

    setting = start
    while swing(setting) < target and setting < high:
        setting += 1
    cleared = swing(setting) >= target
    while cleared and setting > low and swing(setting - 1) >= target:
        setting -= 1
    return setting, cleared, measured


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def outer_swing(time, signal, symbols, baud, first=4):
    """Mean output at the centres of symbol 3 less that at symbol 0.

    The pattern holds outer levels only, in runs of one to four symbols. The
    sampling delay is the one at which the samples best follow the symbols,
    searched over the first two symbols.
    """
    symbols = np.asarray(symbols)
    if not set(np.unique(symbols)) <= {0, 3} or not {0, 3} <= set(np.unique(symbols[first:])):
        raise SwingError("the pattern must hold both outer symbols and no other")
    delay = pam4.align(time, signal, symbols, baud, 0.0, 2.0 / baud)
    index = np.arange(first, symbols.size)
    centres = delay + (index + 0.5) / baud
    inside = centres <= time[-1]
    if np.count_nonzero(inside) < 8:
        raise SwingError("fewer than 8 symbol centres inside the record")
    samples = np.interp(centres[inside], time, signal)
    chosen = symbols[index[inside]]
    if not (np.any(chosen == 3) and np.any(chosen == 0)):
        raise SwingError("an outer symbol is missing from the record")
    return float(np.mean(samples[chosen == 3]) - np.mean(samples[chosen == 0]))
