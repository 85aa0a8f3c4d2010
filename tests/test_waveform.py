# ============================================================================
# tests/test_waveform.py  settling, overshoot and slopes on known signals
# ============================================================================

import numpy as np
import pytest

from measure import waveform
from measure.waveform import edges, overshoot_pct, read_wrdata, settle_time, slope


def exponential(tau, start=1e-6, stop=100e-6, points=20001):
    time = np.linspace(0, stop, points)
    level = np.where(time < start, 0.0, 1.0 - np.exp(-(time - start) / tau))
    return time, level


def test_settling_of_known_exponential():
    time, level = exponential(5e-6)
    # within 1% after tau ln(100)
    assert settle_time(time, level, 1.0, 0.01, 1e-6) == pytest.approx(5e-6 * np.log(100), rel=2e-3)


def test_settling_catches_a_factor_of_two():
    time, fast = exponential(5e-6)
    _, slow = exponential(10e-6)
    assert settle_time(time, slow, 1.0, 0.01, 1e-6) / settle_time(time, fast, 1.0, 0.01, 1e-6) == pytest.approx(2, rel=1e-2)


def test_settling_counts_from_the_start_given():
    time, level = exponential(5e-6)
    assert settle_time(time, level, 1.0, 0.01, 0.0) == pytest.approx(1e-6 + 5e-6 * np.log(100), rel=2e-3)


def test_never_settled_is_nan():
    time, level = exponential(50e-6)
    assert np.isnan(settle_time(time, level, 1.0, 0.01, 1e-6))


def test_settling_of_falling_step():
    time, level = exponential(5e-6)
    assert settle_time(time, 1 - level, 0.0, 0.01, 1e-6) == pytest.approx(5e-6 * np.log(100), rel=2e-3)


def test_overshoot_sign_and_size():
    time = np.linspace(0, 1, 1001)
    ringing = 0.9 + 0.1 * (1 - np.exp(-time / 0.1) * np.cos(2 * np.pi * time / 0.2))
    omega, tau = 2 * np.pi / 0.2, 0.1
    peak = (np.pi - np.arctan(1 / (omega * tau))) / omega
    expected = -100 * np.exp(-peak / tau) * np.cos(omega * peak)
    assert overshoot_pct(ringing, 0.9, 1.0) == pytest.approx(expected, rel=0.01)
    # a falling step reads its undershoot the same way
    assert overshoot_pct(1.9 - ringing, 1.0, 0.9) == pytest.approx(expected, rel=0.01)
    assert overshoot_pct(np.linspace(0.9, 1.0, 50), 0.9, 1.0) == 0.0


def test_slope_of_ramp_and_sign():
    time = np.linspace(0, 10e-6, 101)
    assert slope(time, 2.5 - 3.4e3 * time, 1e-6, 9e-6) == pytest.approx(-3.4e3)
    assert slope(time, 2.5 + 1.7e3 * time, 1e-6, 9e-6) == pytest.approx(1.7e3)


def test_edges_direction():
    time = np.linspace(0.5, 4, 351)
    square = (np.sin(2 * np.pi * time / 2) > 0).astype(float)
    assert edges(time, square, 0.5, rising=False)[0] == pytest.approx(1.0, abs=0.01)
    assert edges(time, square, 0.5, rising=True)[0] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n", "0 1 0 2\n1 nan 1 2\n", "1 1 1 1\n0 2 0 2\n", "a b c d\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["sense", "light"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", ["sense"])


def test_window_too_short_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        slope(time, time, 0.5, 0.55)


def ripple_ramp(slope, ripple_v, period=200e-9, stop=20e-6):
    """A ramp with a clock-synchronous sawtooth and a glitch, sampled unevenly."""
    time = np.sort(np.concatenate([np.linspace(0, stop, 40001), np.random.default_rng(1).uniform(0, stop, 3000)]))
    phase = (time % period) / period
    ripple = ripple_v * (phase - 0.5) + 2 * ripple_v * ((phase > 0.46) & (phase < 0.5))
    return time, 2.5 + slope * time + ripple


def test_period_slope_ignores_clock_ripple():
    time, value = ripple_ramp(-3.4e3, 0.012)
    assert waveform.period_slope(time, value, 1e-6, 6e-6, 200e-9) == pytest.approx(-3.4e3, rel=2e-3)
    # a plain fit over the same 5 us reads the ripple as slope
    assert abs(waveform.slope(time, value, 1e-6, 6e-6) / -3.4e3 - 1) > 5e-3
    assert waveform.period_slope(time, value * 2 - 2.5, 1e-6, 6e-6, 200e-9) == pytest.approx(-6.8e3, rel=2e-3)


def test_sliding_period_slope_and_short_span():
    time, value = ripple_ramp(1.7e3, 0.012)
    centres, slopes = waveform.sliding_period_slope(time, value, 2e-6, 4e-6, 200e-9, 5)
    assert centres.size == 6 and centres[0] == pytest.approx(2.5e-6)
    # five means a window: the uneven samples across the glitch leave about 2%
    assert np.allclose(slopes, 1.7e3, rtol=0.03)
    with pytest.raises(ValueError):
        waveform.period_slope(time, value, 2e-6, 2.3e-6, 200e-9)
    with pytest.raises(ValueError):
        waveform.period_slope(time, value, 19.9e-6, 21e-6, 200e-9)
