# ============================================================================
# tests/test_fit_primary.py  primary's AC fit and rate window on known data
# ============================================================================

import numpy as np
import pytest

from measure.fit_primary import ac_fit, held_response, start_response, two_pole, window_rate

FREQ = np.logspace(-3, 8, 221)


@pytest.mark.parametrize("a0, fu, fz, fp2", [(2.8e4, 1770.0, 7.4e4, 1.0e5), (3.5e5, 1520.0, 3.0e4, 1.5e5)])
def test_ac_fit_recovers_the_four_parameters(a0, fu, fz, fp2):
    response = two_pole(FREQ, a0, fu / a0, fz, fp2)
    found = ac_fit(FREQ, response)
    assert found["a0"] == pytest.approx(a0, rel=0.02)
    assert found["fu_hz"] == pytest.approx(fu, rel=0.02)
    assert found["fz_hz"] == pytest.approx(fz, rel=0.02)
    assert found["fp2_hz"] == pytest.approx(fp2, rel=0.02)


def test_ac_fit_keeps_gain_and_unity_frequency_with_a_far_pole():
    # fz and fp2 form a near doublet and do move with it
    response = two_pole(FREQ, 2.8e4, 1770.0 / 2.8e4, 7.4e4, 1.0e5) / (1 + 1j * FREQ / 5e6)
    found = ac_fit(FREQ, response)
    assert found["a0"] == pytest.approx(2.8e4, rel=0.02)
    assert found["fu_hz"] == pytest.approx(1770.0, rel=0.02)


def test_ac_fit_rejects_garbled_input():
    response = two_pole(FREQ, 2.8e4, 0.06, 7.4e4, 1.0e5)
    broken = response.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        ac_fit(FREQ, broken)
    with pytest.raises(ValueError):
        ac_fit(FREQ[:8], response[:8])
    with pytest.raises(ValueError):
        ac_fit(FREQ[::-1], response)


def ramp(rate, jump=0.0, settle_tau=0.3e-6, step=2e-6, stop=12e-6, points=4001):
    """g2 ramping at rate after a step, with a settling jump; out follows g2."""
    time = np.linspace(0, stop, points)
    since = np.clip(time - step, 0, None)
    g2 = 2.16 + rate * since + jump * (1 - np.exp(-since / settle_tau))
    return time, g2, g2 + 0.59


def test_window_rate_recovers_a_slow_ramp_past_the_jump():
    time, g2, out = ramp(48.0, jump=40e-6)
    assert window_rate(time, g2, out, 2e-6) == pytest.approx(48.0, rel=0.01)


def test_window_rate_stops_when_out_has_moved():
    # 2 kV/s moves out 50 mV in 25 us, so the window ends there; what
    # follows the end (a far faster ramp) must not enter
    time, g2, out = ramp(2e3, stop=60e-6, points=12001)
    late = time > 27e-6
    g2 = np.where(late, g2 + 1e5 * (time - 27e-6), g2)
    assert window_rate(time, g2, g2 + 0.59, 2e-6, longest=50e-6) == pytest.approx(2e3, rel=1e-3)


def test_window_rate_stops_at_the_floor():
    time, g2, out = ramp(-3e3)
    clamped = np.maximum(g2, 2.16 - 0.02)
    rate = window_rate(time, clamped, clamped + 0.59, 2e-6, floor=2.75 - 0.015)
    assert rate == pytest.approx(-3e3, rel=1e-3)


def test_window_rate_rejects_garbled_input():
    time, g2, out = ramp(48.0)
    broken = g2.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        window_rate(time, broken, out, 2e-6)
    with pytest.raises(ValueError):
        window_rate(time[:2], g2[:2], out[:2], 2e-6)
    with pytest.raises(ValueError):
        window_rate(time, g2, out, 20e-6)
    with pytest.raises(ValueError):
        window_rate(time, g2[:-1], out, 2e-6)


def opening(rate, jump, opened=1.6e-6, stop=6e-6, points=6001):
    """out stepping by jump as hold opens at opened, then ramping at rate; g2 follows."""
    time = np.linspace(0, stop, points)
    since = np.clip(time - opened, 0, None)
    out = 2.94 + jump * (1 - np.exp(-since / 30e-9)) + rate * since
    return time, out - 0.59, out


def test_held_response_separates_the_jump_from_the_slope():
    time, g2, out = opening(-45e3, -0.05)
    jump, rate = held_response(time, g2, out, 1.6e-6, floor=2.74)
    assert jump == pytest.approx(-0.05 - 45e3 * 0.3e-6, rel=1e-3)
    assert rate == pytest.approx(-45e3, rel=1e-3)


def test_held_response_stops_after_the_travel():
    # 45 mV/us moves out 100 mV in 2.2 us; the faster fall after 4.5 us
    # must not enter
    time, g2, out = opening(-45e3, -0.05)
    late = time > 4.5e-6
    out = np.where(late, out - 1e6 * (time - 4.5e-6), out)
    _, rate = held_response(time, out - 0.59, out, 1.6e-6, floor=2.0)
    assert rate == pytest.approx(-45e3, rel=1e-3)


def test_held_response_rejects_a_clamped_or_short_record():
    time, g2, out = opening(-45e3, -0.25)
    with pytest.raises(ValueError):
        held_response(time, g2, out, 1.6e-6, floor=2.74)
    time, g2, out = opening(2.5e3, 0.006, stop=4e-6)
    with pytest.raises(ValueError):
        held_response(time, g2, out, 1.6e-6, floor=2.74)


def test_held_response_reads_an_early_floor_from_the_part_before_it():
    # -100 mV/us from 2.76 V reaches the floor at 2.74 V 0.2 us after hold
    # opens, inside the 0.3 us jump
    time, g2, out = opening(-1e5, 0.0)
    out = out - 0.18
    jump, rate = held_response(time, out - 0.59, out, 1.6e-6, floor=2.74, early_floor=True)
    assert jump == pytest.approx(-0.02, rel=1e-3)
    assert rate == pytest.approx(-1e5, rel=1e-3)
    with pytest.raises(ValueError):
        held_response(time, out - 0.59, out, 1.6e-6, floor=2.74)


def test_held_response_with_early_floor_still_rejects_garbled_records():
    time, g2, out = opening(-1e5, 0.0)
    out = out - 0.18
    broken = out.copy()
    broken[1700] = np.nan
    with pytest.raises(ValueError):
        held_response(time, broken - 0.59, broken, 1.6e-6, floor=2.74, early_floor=True)
    with pytest.raises(ValueError):
        held_response(time, out - 0.59, out, 1.6e-6, floor=2.80, early_floor=True)
    with pytest.raises(ValueError):
        held_response(time[:4000], out[:4000] - 0.59, out[:4000], 1.6e-6, floor=2.74, early_floor=True)


def test_start_response_reads_a_known_settling():
    time = np.arange(0, 5e-6, 10e-9)
    g2 = 1.7 + 0.07 * (1 - np.exp(-time / 0.2e-6))
    shift, settle = start_response(time, g2)
    assert shift == pytest.approx(0.07, rel=1e-3)
    assert settle == pytest.approx(0.2e-6, abs=10e-9)
    with pytest.raises(ValueError):
        start_response(time[:5], g2[:5])
