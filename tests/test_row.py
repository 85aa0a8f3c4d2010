# ============================================================================
# tests/test_row.py     row figures on a synthetic sense ramp
# ============================================================================

import numpy as np
import pytest

from measure import level, row, rows, sensor_out

VDDL = 1.2
CYCLE0 = 2e-6
CLOSE = CYCLE0 + row.LOOP_CYCLE * row.CLOCK_S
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
    az = np.where(time < CYCLE0 + row.AZ_OFF_CYCLE * row.CLOCK_S, VDDL, 0.0)
    drv = np.where((time >= CLOSE) & (time < OPENS), VDDL, 0.0)
    idd = np.full_like(time, -7e-6)
    iddl = np.full_like(time, -1e-6)
    quiet = np.full_like(time, 1.8)
    return {"time": time, "sense": sense, "light": light_pct / 50, "az": az, "drv": drv, "idd": idd, "iddl": iddl,
            "vcm": quiet, "vb": quiet - 0.2, "fb": quiet}


def test_settling_and_static_error():
    found = row.figures(synthetic(3e-6), VDDL, 100.0, 1.0)
    expected = (CLOSE - CYCLE0) + 3e-6 * np.log(99 / 1.0)
    assert found["settle_us"] == pytest.approx(expected * 1e6, abs=0.4)
    assert found["static_error_pct"] < 0.01
    assert found["idd_analog_ua"] == pytest.approx(8.0, rel=1e-6)


def test_settling_catches_a_factor_of_two():
    # the slower record still settles to 0.1% before the static-error window
    fast = row.figures(synthetic(2.5e-6), VDDL, 100.0, 1.0)["settle_us"]
    slow = row.figures(synthetic(5e-6), VDDL, 100.0, 1.0)["settle_us"]
    assert slow - fast == pytest.approx(2.5 * np.log(99), abs=0.6)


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


def with_chain(data, reading_pct, gate_step_v=0.0):
    """fb at its dark level until rst opens, then at the given reading; a gate step at the closing."""
    ramp = data["time"] >= CYCLE0 + row.RAMP_CYCLE * row.CLOCK_S
    data["fb"] = np.where(ramp, 1.8 - reading_pct / 100 * level.SPAN_V, 1.8)
    data["gate"] = np.where(data["time"] < CLOSE, 2.9, 2.9 - gate_step_v)
    return data


def test_chain_reading_at_the_closing():
    held = with_chain(synthetic(3e-6, start_pct=90.0), 90.0)
    assert row.chain_at_closing_pct(held, VDDL) == pytest.approx(0.0, abs=0.05)
    stale = with_chain(synthetic(3e-6, start_pct=90.0), 45.0)
    assert row.chain_at_closing_pct(stale, VDDL) == pytest.approx(-45.0, abs=0.1)


def test_chain_reading_with_the_edge_just_before_its_cycle():
    # a drv edge read a few ns early must still leave two whole periods
    data = with_chain(synthetic(3e-6, start_pct=90.0), 90.0)
    data["drv"] = np.where((data["time"] >= CLOSE - 3e-9) & (data["time"] < OPENS), VDDL, 0.0)
    assert np.isfinite(row.chain_at_closing_pct(data, VDDL))


def test_gate_step_towards_bright_has_its_sign():
    brighter = with_chain(synthetic(3e-6), 1.0, gate_step_v=2e-3)
    assert row.gate_step_bright_mv(brighter, VDDL) == pytest.approx(2.0, abs=1e-6)
    dimmer = with_chain(synthetic(3e-6), 1.0, gate_step_v=-2e-3)
    assert row.gate_step_bright_mv(dimmer, VDDL) == pytest.approx(-2.0, abs=1e-6)


def test_row_without_az_fails():
    data = synthetic(3e-6)
    data["az"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        row.figures(data, VDDL, 100.0, 1.0)


def test_cycle_zero_counts_back_from_az():
    assert row.cycle_zero(synthetic(3e-6), VDDL)[0] == pytest.approx(CYCLE0, abs=1e-9)


def test_vcm_slope_after_the_loop_closes():
    data = synthetic(3e-6)
    # 20 uV/us drift from cycle 15 on, a larger step before it that must not count
    data["vcm"] = 1.8 + np.where(data["time"] < CLOSE - 0.5e-6, 0.05, 20.0 * (data["time"] - CLOSE))
    assert row.figures(data, VDDL, 100.0, 1.0)["vcm_slope_uv_per_us"] == pytest.approx(20.0, rel=0.01)
    data["vcm"] = 1.8 - 20.0 * data["time"]
    assert row.figures(data, VDDL, 100.0, 1.0)["vcm_slope_uv_per_us"] == pytest.approx(20.0, rel=0.01)


def test_quiet_nodes_at_cycle_zero_and_end():
    data = synthetic(3e-6)
    data["vb"] = 1.6 + 1e3 * data["time"]
    found = row.quiet_nodes(data, CYCLE0, data["time"][-1])
    assert found["vb_cycle0_v"] == pytest.approx(1.6 + 1e3 * CYCLE0)
    assert found["vb_end_v"] == pytest.approx(1.6 + 1e3 * data["time"][-1])
    assert found["vcm_end_v"] == pytest.approx(1.8)


def two_rows(step_v=0.03, fb_offsets=(0.1, -0.25)):
    """Rows bench record: sel passes to row 1 at 256 cycles with a line step, fb offset at each az."""
    time = np.linspace(0, 105e-6, 52501)
    second = CYCLE0 + 256 * row.CLOCK_S
    sel1 = np.where(time >= second, VDDL, 0.0)
    sense = 2.2 + np.where((time >= second) & (time < second + 0.3e-6), step_v, 0.0)
    az_ends = [CYCLE0 + row.AZ_OFF_CYCLE * row.CLOCK_S, second + row.AZ_OFF_CYCLE * row.CLOCK_S]
    az = np.where((time < az_ends[0]) | ((time >= second) & (time < az_ends[1])), VDDL, 0.0)
    fb = 1.8 + np.where(time < second, fb_offsets[0], fb_offsets[1])
    return {"time": time, "sense": sense, "sel1": sel1, "az": az, "fb": fb, "vcm": np.full_like(time, 1.8)}


def test_line_step_at_sel():
    assert rows.line_step_mv(two_rows(step_v=0.03), VDDL) == pytest.approx(30.0, rel=1e-6)
    assert rows.line_step_mv(two_rows(step_v=-0.06), VDDL) == pytest.approx(60.0, rel=1e-6)
    data = two_rows()
    data["sel1"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        rows.line_step_mv(data, VDDL)


def test_fb_at_az_takes_the_worse_row():
    assert rows.fb_at_az_v(two_rows(fb_offsets=(0.1, -0.25)), VDDL) == pytest.approx(0.25)
    assert rows.fb_at_az_v(two_rows(fb_offsets=(-0.25, 0.1)), VDDL) == pytest.approx(0.25)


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
