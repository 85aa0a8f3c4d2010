# ============================================================================
# tests/test_loop.py    phase margin on known responses
# ============================================================================

import numpy as np
import pytest

from measure.loop import crossover, phase_margin


def two_pole(a0, p1, p2, freq):
    s = 2j * np.pi * freq
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def exact_margin(a0, p1, p2):
    from scipy.optimize import brentq
    f = brentq(lambda x: abs(two_pole(a0, p1, p2, x)) - 1, p1, 1e12)
    return 180 + np.degrees(np.angle(two_pole(a0, p1, p2, f))), f


FREQ = np.logspace(0, 10, 2001)


def test_two_pole_margin():
    margin, f_unity = exact_margin(1e4, 1e3, 1e7)
    assert phase_margin(FREQ, two_pole(1e4, 1e3, 1e7, FREQ)) == pytest.approx(margin, abs=0.2)
    assert crossover(FREQ, two_pole(1e4, 1e3, 1e7, FREQ))[0] == pytest.approx(f_unity, rel=0.01)
    # about 52 degrees: a factor of 2 on the second pole moves it by more than 10
    assert 45 < margin < 60


def test_second_pole_halved_moves_margin():
    wide = phase_margin(FREQ, two_pole(1e4, 1e3, 1e7, FREQ))
    narrow = phase_margin(FREQ, two_pole(1e4, 1e3, 5e6, FREQ))
    assert wide - narrow > 8


def test_inverted_loop_is_not_stable():
    # a sign error in the bench gives a margin near zero or below, never the true one
    good = phase_margin(FREQ, two_pole(1e4, 1e3, 1e7, FREQ))
    flipped = phase_margin(FREQ, -two_pole(1e4, 1e3, 1e7, FREQ))
    assert abs(flipped - good) > 90


def test_no_crossover_fails():
    with pytest.raises(ValueError):
        phase_margin(FREQ, 0.5 * np.ones_like(FREQ))


@pytest.mark.parametrize("freq, gain", [
    (FREQ[:-1], two_pole(1e4, 1e3, 1e7, FREQ)),
    (FREQ[::-1], two_pole(1e4, 1e3, 1e7, FREQ)),
    (FREQ, np.where(FREQ > 1e5, np.nan, two_pole(1e4, 1e3, 1e7, FREQ))),
    ([], []),
])
def test_garbled_input_fails(freq, gain):
    with pytest.raises(ValueError):
        phase_margin(freq, gain)


# ----------------------------------------------------------------------------
# Multitone injection
# ----------------------------------------------------------------------------

from scipy import signal
from scipy.optimize import brentq

from measure.loop import tone_response

BASE_HZ = 1e3
TONES = BASE_HZ * np.array([1, 2, 5, 10, 20, 30, 40, 45, 50, 55, 60, 65, 70, 80, 100, 150, 200])
STEP_S = 0.2e-6
SETTLE_S = 3e-3
RECORD_S = 2e-3


def loop_gain(freq, a0, p1, p2, delay=0.0):
    s = 2j * np.pi * np.asarray(freq)
    return a0 * np.exp(-s * delay) / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def analytic_margin(a0, p1, p2, delay=0.0):
    f = brentq(lambda x: abs(loop_gain(x, a0, p1, p2, delay)) - 1, p1, 1e9)
    phase = np.degrees(np.unwrap(np.angle(loop_gain(np.linspace(1.0, f, 4001), a0, p1, p2, delay))))[-1]
    return 180 + phase, f


def injection(a0, p1, p2, delay=0.0, amplitudes=None, seed=3):
    """Time, injected and returned records of the loop broken at one point.

    The returned signal is -T applied to the injection, plus a linear drift
    and a little noise; the simulation runs SETTLE_S before the record so the
    poles' start-up has died away.
    """
    rng = np.random.default_rng(seed)
    amplitudes = 1e-3 * np.ones(TONES.size) if amplitudes is None else np.asarray(amplitudes)
    phases = rng.uniform(0, 2 * np.pi, TONES.size)
    time = np.arange(-SETTLE_S, RECORD_S, STEP_S)

    def tones(t):
        return np.sum(amplitudes[:, None] * np.sin(2 * np.pi * TONES[:, None] * t[None, :] + phases[:, None]), axis=0)

    w1, w2 = 2 * np.pi * p1, 2 * np.pi * p2
    system = signal.lti([-a0 * w1 * w2], [1, w1 + w2, w1 * w2])
    _, output, _ = signal.lsim(system, tones(time - delay), time - time[0])
    keep = time >= 0
    time, injected, returned = time[keep], tones(time[keep]), output[keep]
    returned = returned + 0.05 * time / RECORD_S + 2e-6 * rng.standard_normal(time.size)
    return time, injected, returned


@pytest.mark.parametrize("delay", [0.0, 1e-6])
def test_tones_give_the_analytic_margin(delay):
    a0, p1, p2 = 100.0, 1e3, 50e3
    margin, f_unity = analytic_margin(a0, p1, p2, delay)
    time, injected, returned = injection(a0, p1, p2, delay)
    ratio = tone_response(time, injected, returned, TONES)
    assert np.allclose(-ratio, loop_gain(TONES, a0, p1, p2, delay), rtol=1e-2)
    assert phase_margin(TONES, -ratio) == pytest.approx(margin, abs=1.0)
    assert crossover(TONES, -ratio)[0] == pytest.approx(f_unity, rel=0.02)


def test_tones_catch_a_gain_twice_too_large_and_a_swapped_sign():
    a0, p1, p2 = 100.0, 1e3, 50e3
    margin, _ = analytic_margin(a0, p1, p2)
    doubled = tone_response(*injection(2 * a0, p1, p2), TONES)
    assert abs(phase_margin(TONES, -doubled) - margin) > 5
    ratio = tone_response(*injection(a0, p1, p2), TONES)
    assert abs(phase_margin(TONES, ratio) - margin) > 90


def garbled(kind):
    time, injected, returned = injection(100.0, 1e3, 50e3)
    tones = TONES
    if kind == "nan":
        returned = returned.copy()
        returned[100] = np.nan
    elif kind == "backwards":
        time = time[::-1]
    elif kind == "lengths":
        injected = injected[:-1]
    elif kind == "short":
        keep = time < 0.5 / BASE_HZ
        time, injected, returned = time[keep], injected[keep], returned[keep]
    elif kind == "nyquist":
        tones = np.append(TONES, 3e6)
    return time, injected, returned, tones


@pytest.mark.parametrize("kind", ["nan", "backwards", "lengths", "short", "nyquist"])
def test_garbled_records_fail(kind):
    with pytest.raises(ValueError):
        tone_response(*garbled(kind))


def test_tone_missing_from_the_injection_fails():
    amplitudes = 1e-3 * np.ones(TONES.size)
    amplitudes[4] = 0.0
    time, injected, returned = injection(100.0, 1e3, 50e3, amplitudes=amplitudes)
    with pytest.raises(ValueError, match="too small"):
        tone_response(time, injected, returned, TONES)
