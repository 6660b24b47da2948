# ==============================================================================
# response.py : figures of a small-signal frequency response
# ==============================================================================

import numpy as np


def bandwidth(frequency, gain_db, reference=None, drop_db=3.0):
    """Frequency of the last fall through drop_db below the gain at reference.

    The reference defaults to the first frequency. The crossing is
    interpolated linearly in frequency, as an ngspice measure does it.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain_db.shape or frequency.size < 2:
        raise ValueError("frequency and gain must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db))):
        raise ValueError("response holds a NaN or infinite value")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not increasing")
    if reference is None:
        reference = frequency[0]
    if not frequency[0] <= reference <= frequency[-1]:
        raise ValueError(f"reference {reference:g} Hz is outside the sweep")

    edge = np.interp(reference, frequency, gain_db) - drop_db
    above = gain_db >= edge
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise ValueError(f"the gain never falls {drop_db:g} dB below its reference")
    index = falls[-1]
    slope = (gain_db[index + 1] - gain_db[index]) / (frequency[index + 1] - frequency[index])
    return float(frequency[index] + (edge - gain_db[index]) / slope)
