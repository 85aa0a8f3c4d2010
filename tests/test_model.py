# ============================================================================
# tests/test_model.py   loop model: parameters, runs and figures
# ============================================================================

import math

import numpy as np
import pytest

from measure import loop, model

CORNER = {"vdd": 3.3, "vddl": 1.2, "temp": 27.0}
ERRORS = [-1, -0.5, -0.2, -0.1, -0.05, -0.02, -0.01, -0.005, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1]


def fitted(lead=0.0):
    """A made-up column: linear primary, exact chain, no release steps."""
    rate = 2 * math.pi * 1500.0
    return {
        "primary_a0": 1e6, "primary_fu_pin_hz": 20e3, "primary_fz_hz": 1e9, "primary_fp2_hz": 5e6,
        "primary_fu_hz": 1500.0, "primary_follower_vgs_v": 0.6, "primary_follower_gm_s": 12e-6,
        "primary_pullup_a": 420e-9, "primary_lead": lead, "primary_lead_tau_z_s": 0.1e-6, "primary_lead_tau_p_s": 0.1e-6, "primary_clamp_v": 2.7, "primary_start_shift_v": 0.0, "primary_start_tau_s": 10e-9,
        "drive_ispec_a": 1e-7, "drive_vt_v": 0.65, "drive_n": 1.6,
        "sense_gain_v_per_c": 1.0 / (2e-9 * 277.928e-6), "sense_release_v": 0.0, "sense_lag_s": 0.1e-6,
        "drv_release_v": 0.0, "store_cap_f": 0.55e-12, "line_cap_f": 2e-12,
        "chain_gain_s": 277.928e-6, "chain_tau1_s": 0.4e-6, "chain_tau2_s": 0.5e-6, "chain_delay_s": 0.1e-6,
        "chain_dark_v": 0.0,
        "primary_rate_error_v": ERRORS, "primary_rate_v_per_s": [rate * e for e in ERRORS],
        "primary_held_rate_v_per_s": [rate * e for e in ERRORS], "primary_held_jump_v": [0.0] * len(ERRORS),
    }


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_drive_gate_inverts_the_drive_law():
    values = fitted()
    ut = model.thermal_voltage(27.0)
    for current in (1e-11, 1e-9, 1e-8, 3e-8):
        gate = model.drive_gate(values, 3.3, current, ut)
        assert model.drive_current(values, 3.3, gate, ut) == pytest.approx(current, rel=1e-9)


def test_oled_saturation_scales_with_temperature():
    assert model.oled_saturation(27.0) == pytest.approx(model.OLED_IS_A, rel=1e-3)
    assert model.oled_saturation(0.0) < model.OLED_IS_A < model.oled_saturation(70.0)


def test_missing_fit_fails():
    values = fitted()
    del values["chain_tau2_s"]
    with pytest.raises(model.ModelFailed, match="chain_tau2_s"):
        model.parameters(values, CORNER, model.REFERENCE, "row")


def test_header_sorts_the_rate_table_and_adds_zero():
    values = fitted()
    for name in model.TABLES:
        values[name] = values[name][::-1]
    text = model.header(model.parameters(values, CORNER, model.REFERENCE, "row"), values)
    assert f"localparam int RATE_POINTS = {len(ERRORS) + 1};" in text
    assert "rate_error[0] = -1.0" in text and "rate_error[8] = 0.0" in text


def test_header_rejects_a_garbled_table():
    values = fitted()
    values["primary_rate_v_per_s"] = [float("nan")] * len(ERRORS)
    with pytest.raises(model.ModelFailed):
        model.header(model.parameters(values, CORNER, model.REFERENCE, "row"), values)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_settle_error():
    assert model.settle_error_pct(33.0, 30.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        model.settle_error_pct(float("nan"), 30.0)


def test_ring_finds_a_known_tone():
    time = np.arange(0, 40e-6, model.SAMPLE_S)
    light = 10.0 + 2.0 * np.sin(2 * np.pi * 300e3 * time)
    khz, pp = model.ring({"time": time, "light": light}, 0.0, 40e-6)
    assert khz == pytest.approx(300.0, abs=25.0)
    assert pp == pytest.approx(40.0, rel=0.02)


# ----------------------------------------------------------------------------
# Model runs (Icarus)
# ----------------------------------------------------------------------------

def test_model_regulates_to_the_command(tmp_path):
    _, figures = model.row_figures(tmp_path, "step", fitted(), CORNER, model.REFERENCE, 0.5)
    assert figures["static_error_pct"] < 0.5
    assert 5.0 < figures["settle_us"] < 45.0


def test_open_loop_gain_matches_its_linear_form(tmp_path):
    """At low frequency the loop is the integrator times the plant's gain."""
    values = fitted()
    freqs, gain = model.loop_gain(tmp_path, "open", values, CORNER, model.REFERENCE)
    ut = model.thermal_voltage(27.0)
    photo = 1.0 / (values["chain_gain_s"] * values["sense_gain_v_per_c"])
    gate = model.drive_gate(values, 3.3, photo / 0.2, ut)
    step = 1e-6
    gm_per_i = (math.log(model.drive_current(values, 3.3, gate - step, ut))
                - math.log(model.drive_current(values, 3.3, gate + step, ut))) / (2 * step)
    # y = 1 V at the command, so dy/dgate = -gm/I; one pole of the OLED
    pole = model.REFERENCE["oled_pole"]
    s = 2j * np.pi * freqs[:3]
    expected = gm_per_i * 2 * np.pi * values["primary_fu_hz"] / s / (1 + s / (2 * np.pi * pole))
    assert np.abs(gain[:3]) == pytest.approx(np.abs(expected), rel=0.1)
    assert loop.phase_margin(freqs, gain) > 0
