# ============================================================================
# tests/test_fit_chain.py  chain filter fit on known responses
# ============================================================================

import numpy as np
import pytest

from measure import fit_chain

GAIN_S = 275e-6
TAU1_S = 0.5e-6
TAU2_S = 0.15e-6
DELAY_S = 0.3e-6
START_S = fit_chain.START_S
PERIOD_S = fit_chain.PERIOD_S
STOP_S = 12e-6
SLOPE = 3600.0


def two_pole_step(t, tau1, tau2):
    t = np.maximum(t, 0.0)
    return 1.0 - (tau1 * np.exp(-t / tau1) - tau2 * np.exp(-t / tau2)) / (tau1 - tau2)


def ripple(time, size):
    # a clock sawtooth, which the period means must remove
    return size * ((time / PERIOD_S) % 1.0 - 0.3)


def slope_record(gain=GAIN_S, tau1=TAU1_S, tau2=TAU2_S, delay=DELAY_S, slope=SLOPE, step=2e-10):
    """fb and the line of a chain that is exactly the model, with clock ripple on both."""
    time = np.arange(0.0, STOP_S + step / 2, step)
    line = 2.5 - slope * np.maximum(time - START_S, 0.0) + ripple(time, 0.4e-3)
    y = gain * slope * two_pole_step(time - START_S - delay, tau1, tau2)
    fb = 1.8 - y + ripple(time, 20e-3)
    return time, fb, line


def test_fit_recovers_the_filter():
    time, fb, line = slope_record()
    rec = fit_chain.record(time, fb, line, stop=STOP_S)
    assert fit_chain.gain(rec) == pytest.approx(GAIN_S, rel=0.01)
    found = fit_chain.fit_filter(rec)
    assert found.gain == pytest.approx(GAIN_S, rel=0.03)
    assert found.tau1 == pytest.approx(TAU1_S, rel=0.03)
    assert found.tau2 == pytest.approx(TAU2_S, rel=0.03)
    assert found.delay == pytest.approx(DELAY_S, rel=0.03)
    assert found.rms < 1e-3


def test_fixed_gain_fit_and_latency():
    time, fb, line = slope_record()
    rec = fit_chain.record(time, fb, line, stop=STOP_S)
    found = fit_chain.fit_filter(rec, gain=GAIN_S)
    assert found.gain == GAIN_S
    assert found.tau1 == pytest.approx(TAU1_S, rel=0.03)
    assert found.delay == pytest.approx(DELAY_S, rel=0.03)
    # y within 10 mV of 0.99 V: the delay plus about 4.2 tau1 for these poles
    assert 1.5e-6 < fit_chain.latency(rec) < 3.5e-6


def test_model_predicts_its_own_level_step():
    time = np.arange(0.0, 10e-6 + 1e-10, 2e-10)
    line = 2.5 - 0.05 * np.clip((time - START_S) / 1e-9, 0.0, 1.0)
    after = np.maximum(time - START_S - 0.5e-9 - DELAY_S, 0.0)
    impulse = (np.exp(-after / TAU1_S) - np.exp(-after / TAU2_S)) / (TAU1_S - TAU2_S)
    fb = 1.8 - GAIN_S * 0.05 * impulse
    chain = fit_chain.Filter(GAIN_S, TAU1_S, TAU2_S, DELAY_S, 0.0)
    rec = fit_chain.record(time, fb, line, stop=10e-6)
    assert fit_chain.step_error_pct(rec, chain) < 1.0
    wrong = chain._replace(gain=0.5 * GAIN_S)
    assert fit_chain.step_error_pct(rec, wrong) > 30.0


def test_wrong_gain_is_seen():
    time, fb, line = slope_record(gain=1.1 * GAIN_S)
    rec = fit_chain.record(time, fb, line, stop=STOP_S)
    assert fit_chain.gain(rec) == pytest.approx(1.1 * GAIN_S, rel=0.01)


def garbled(kind):
    time, fb, line = slope_record()
    if kind == "nan":
        fb = fb.copy()
        fb[len(fb) // 2] = np.nan
    elif kind == "lengths":
        line = line[:-3]
    elif kind == "backwards":
        time = time[::-1]
    elif kind == "short":
        keep = time < 4e-6
        time, fb, line = time[keep], fb[keep], line[keep]
    return time, fb, line


@pytest.mark.parametrize("kind", ["nan", "lengths", "backwards", "short"])
def test_garbled_record_fails(kind):
    time, fb, line = garbled(kind)
    with pytest.raises(ValueError):
        fit_chain.record(time, fb, line, stop=min(STOP_S, time.max()))


def test_flat_line_has_no_gain():
    time, fb, line = slope_record(slope=0.0)
    rec = fit_chain.record(time, fb, line, stop=STOP_S)
    with pytest.raises(ValueError):
        fit_chain.gain(rec)
    with pytest.raises(ValueError):
        fit_chain.fit_filter(rec)
