# ============================================================================
# measure/loop.py       loop gain from tones, crossover and phase margin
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


# ----------------------------------------------------------------------------
# Multitone injection
# ----------------------------------------------------------------------------

SMALLEST_TONE = 1e-3


def tone_response(time, injected, returned, freqs_hz):
    """Complex ratio returned/injected at each tone, from one joint regression.

    Both records are fitted on the same basis of [1, t, t^2] and a cosine and
    sine for every tone, so a slow drift does not leak into the tones. The
    ratio is returned as measured: for a loop broken at the drive line and
    closed as 1/(1 + T), the loop gain is T = -returned/injected.
    """
    time = np.asarray(time, dtype=float)
    injected = np.asarray(injected, dtype=float)
    returned = np.asarray(returned, dtype=float)
    freqs = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    if time.ndim != 1 or injected.shape != time.shape or returned.shape != time.shape:
        raise ValueError("time, injected and returned need equal lengths")
    if freqs.ndim != 1 or freqs.size == 0:
        raise ValueError("no tones given")
    if not all(np.all(np.isfinite(x)) for x in (time, injected, returned, freqs)):
        raise ValueError("a record or tone holds a value that is not finite")
    columns = 3 + 2 * freqs.size
    if time.size < 2 * columns:
        raise ValueError(f"{time.size} samples are too few for {freqs.size} tones")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise ValueError("time must rise")
    if np.any(freqs <= 0):
        raise ValueError("tones must be positive")
    span = time[-1] - time[0]
    step = np.median(steps)
    # each sample stands for one step, so one period sampled end to end passes
    if (span + step) * freqs.min() < 1.0 - 1e-6:
        raise ValueError(f"the record ({span:.4g} s) is shorter than one period of the lowest tone")
    if freqs.max() > 0.5 / step:
        raise ValueError(f"a tone ({freqs.max():.4g} Hz) lies above half the sample rate")

    # drift terms on a centred, scaled time, so the basis stays well conditioned
    scaled = (time - 0.5 * (time[0] + time[-1])) / (0.5 * span)
    phase = 2 * np.pi * np.outer(time, freqs)
    basis = np.column_stack([np.ones_like(time), scaled, scaled ** 2, np.cos(phase), np.sin(phase)])
    solution, _, rank, _ = np.linalg.lstsq(basis, np.column_stack([injected, returned]), rcond=None)
    if rank < columns:
        raise ValueError("the tones cannot be told apart in this record")

    cosine, sine = solution[3:3 + freqs.size], solution[3 + freqs.size:]
    phasor = cosine - 1j * sine
    size = np.abs(phasor[:, 0])
    if np.any(size < SMALLEST_TONE * size.max()):
        weak = freqs[np.argmin(size)]
        raise ValueError(f"the injected tone at {weak:.4g} Hz is too small to resolve")
    return phasor[:, 1] / phasor[:, 0]
