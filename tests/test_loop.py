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
