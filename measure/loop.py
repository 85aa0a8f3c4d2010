# ============================================================================
# measure/loop.py       phase margin of an AC loop gain
# ============================================================================

import numpy as np


def _checked(freq_hz, gain):
    freq = np.asarray(freq_hz, dtype=float)
    loop = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape or freq.size < 3:
        raise ValueError("frequency and gain need equal lengths of three points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise ValueError("frequency or gain holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    return freq, loop


def crossover(freq_hz, gain):
    """First frequency where |T| falls through 1, interpolated in log-log."""
    freq, loop = _checked(freq_hz, gain)
    magnitude = np.log10(np.abs(loop))
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls through unity in the range given")
    k = below[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    return 10 ** (np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k]))), k, share


def phase_margin(freq_hz, gain):
    """Phase margin in degrees of the loop gain T, for a loop closed as 1/(1 + T).

    The phase is unwrapped from the first point, taken in (-180, 180].
    """
    freq, loop = _checked(freq_hz, gain)
    _, k, share = crossover(freq, loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * np.ceil((phase[0] - 180.0) / 360.0)
    at_crossover = phase[k] + share * (phase[k + 1] - phase[k])
    return 180.0 + at_crossover
