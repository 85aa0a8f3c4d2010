# ============================================================================
# tests/test_row.py     row figures on a synthetic sense ramp
# ============================================================================

import numpy as np
import pytest

from measure import level, row, rows, sensor_out

VDDL = 1.2
CYCLE0 = 2e-6
CLOSE = CYCLE0 + 15 * row.CLOCK_S
OPENS = CYCLE0 + 236 * row.CLOCK_S


def synthetic(tau, start_pct=1.0, final_pct=100.0, stop=50e-6, points=25001, ringing=0.0):
    """Sense line whose slope follows a first-order (or ringing) settle of the level."""
    time = np.linspace(0, stop, points)
    after = np.clip(time - CLOSE, 0, None)
    envelope = np.exp(-after / tau) * np.cos(2 * np.pi * ringing * after)
    light_pct = np.where(time < CLOSE, start_pct, final_pct + (start_pct - final_pct) * envelope)
    ramp = time >= CYCLE0 + row.RAMP_CYCLE * row.CLOCK_S
    slope = np.where(ramp, -light_pct / 100 * level.SPAN_V / level.TRANSFER_S, 0.0)
    sense = 2.5 + np.concatenate([[0], np.cumsum(0.5 * (slope[1:] + slope[:-1]) * np.diff(time))])
    sel = np.where(time >= CYCLE0, VDDL, 0.0)
    drv = np.where((time >= CLOSE) & (time < OPENS), VDDL, 0.0)
    idd = np.full_like(time, -7e-6)
    iddl = np.full_like(time, -1e-6)
    return {"time": time, "sense": sense, "light": light_pct / 50, "sel": sel, "drv": drv, "idd": idd, "iddl": iddl}


def test_settling_and_static_error():
    found = row.figures(synthetic(3e-6), VDDL, 100.0, 1.0)
    expected = (CLOSE - CYCLE0) + 3e-6 * np.log(99 / 1.0)
    assert found["settle_us"] == pytest.approx(expected * 1e6, abs=0.4)
    assert found["static_error_pct"] < 0.01
    assert found["idd_analog_ua"] == pytest.approx(8.0, rel=1e-6)


def test_settling_catches_a_factor_of_two():
    fast = row.figures(synthetic(3e-6), VDDL, 100.0, 1.0)["settle_us"]
    slow = row.figures(synthetic(6e-6), VDDL, 100.0, 1.0)["settle_us"]
    assert slow - fast == pytest.approx(3 * np.log(99), abs=0.6)


def test_static_error_sign_and_offset():
    short = row.figures(synthetic(3e-6, final_pct=99.0), VDDL, 100.0, 1.0)
    assert short["static_error_pct"] == pytest.approx(1.0, abs=0.02)
    assert short["error_mv"] == pytest.approx(10.0, abs=0.2)
    over = row.figures(synthetic(3e-6, final_pct=101.0), VDDL, 100.0, 1.0)
    assert over["error_mv"] == pytest.approx(-10.0, abs=0.2)


def test_overshoot_of_ringing_step():
    found = row.figures(synthetic(4e-6, start_pct=90.0, ringing=50e3), VDDL, 100.0, 90.0)
    # first peak of exp(-t/tau) cos(wt) at w t = pi - atan(1/(w tau)): 10.9% of the step
    assert found["overshoot_pct"] == pytest.approx(10.9, abs=1.0)
    calm = row.figures(synthetic(4e-6, start_pct=90.0), VDDL, 100.0, 90.0)
    assert calm["overshoot_pct"] < 1.0


def test_row_never_selected_fails():
    data = synthetic(3e-6)
    data["sel"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        row.figures(data, VDDL, 100.0, 1.0)


def test_held_error_scales_with_light_after_opening():
    base = synthetic(2e-6, stop=105e-6, points=52501)
    data = {"time": base["time"], "sense": base["sense"], "drv0": base["drv"], "drv1": base["drv"]}
    # light falls by 3% between the opening and the end of the record
    fall = np.where(base["time"] > OPENS, 1 - 0.03 * (base["time"] - OPENS) / (base["time"][-1] - OPENS), 1.0)
    data["light0"] = 2.0 * fall
    data["light1"] = np.full_like(base["time"], 2.0)
    (error0, held0), (error1, held1) = rows.held_errors(data, VDDL, commands=(100.0, 100.0))
    assert held0 == pytest.approx(97.0, abs=0.05)
    assert error0 == pytest.approx(3.0, abs=0.05)
    assert held1 == pytest.approx(100.0, abs=0.05)


def test_line_fit_residual():
    current = np.array([20e-12, 60e-12, 200e-12, 600e-12, 2e-9])
    assert sensor_out.line_residual_pct(current, 3.6e3 * current / 1e-9 + 1e-3) < 1e-9
    bent = 3.6e3 * current / 1e-9 + 1e-3
    bent[0] *= 1.05
    # the fit takes up part of the bend, so the residual lies below the 5% put in
    assert 2.5 < sensor_out.line_residual_pct(current, bent) < 5.0
    with pytest.raises(ValueError):
        sensor_out.line_residual_pct(current[:2], bent[:2])
    with pytest.raises(ValueError):
        sensor_out.line_residual_pct(current, -bent)
