# ============================================================================
# tests/test_row_start.py   row start ways: timing, mismatch and steps
# ============================================================================

import math

import numpy as np
import pytest

from measure import model, row_start, waveform

CORNER = {"vdd": 3.3, "vddl": 1.2, "temp": 27.0}
DRIVE = {"drive_ispec_a": 1e-7, "drive_vt_v": 0.65, "drive_n": 1.6, "chain_gain_s": 277.928e-6,
         "sense_gain_v_per_c": 1.0 / (2e-9 * 277.928e-6)}
CHAIN = {"chain_gain_s": 277.928e-6, "sense_lag_s": 1e-15, "chain_tau1_s": 0.4e-6, "chain_tau2_s": 0.4e-6,
         "chain_delay_s": 1e-12}


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_closing_cycle_rounds_the_latency_up():
    assert row_start.closing_cycle(3.1e-6) == 24 + 16
    assert row_start.closing_cycle(2.9e-6) == 24 + 15
    assert row_start.closing_cycle(3.0e-6) == 24 + 15


@pytest.mark.parametrize("latency", [0.0, -1e-6, float("nan")])
def test_closing_cycle_needs_a_latency(latency):
    with pytest.raises(ValueError):
        row_start.closing_cycle(latency)


def test_model_chain_latency_of_two_equal_poles():
    # y = 1 - (1 + x) exp(-x) on a ramp, within 1% at x = 6.638
    latency = row_start.model_chain_latency_s(CHAIN)
    assert latency == pytest.approx(6.638 * 0.4e-6, abs=4 * model.STEP_S)


def test_model_chain_latency_grows_with_the_delay():
    delayed = row_start.model_chain_latency_s({**CHAIN, "chain_delay_s": 0.5e-6})
    assert delayed - row_start.model_chain_latency_s(CHAIN) == pytest.approx(0.5e-6, abs=2 * model.STEP_S)


# ----------------------------------------------------------------------------
# Devices and limits
# ----------------------------------------------------------------------------

def test_mismatch_of_a_pair():
    assert row_start.mismatch_sigma_v(8.0) == pytest.approx(4.5e-3 / math.sqrt(8.0))
    assert row_start.mismatch_sigma_v(8.0, 8.0) == pytest.approx(4.5e-3 / 2.0)
    with pytest.raises(ValueError):
        row_start.mismatch_sigma_v(8.0, 0.0)


def test_gm_per_i_in_weak_inversion():
    ut = model.thermal_voltage(27.0)
    gate = model.drive_gate(DRIVE, 3.3, 1e-11, ut)
    assert row_start.gm_per_i(DRIVE, 3.3, gate, ut) == pytest.approx(1.0 / (1.6 * ut), rel=0.01)


def test_gate_step_of_one_percent():
    assert row_start.gate_step_limit_v(24.4) == pytest.approx(0.408e-3, rel=1e-2)
    with pytest.raises(ValueError):
        row_start.gate_step_limit_v(0.0)


def test_held_scale_undoes_the_sensing_gain():
    assert row_start.held_scale(DRIVE) == pytest.approx(1.0)
    low = {**DRIVE, "sense_gain_v_per_c": 0.883 * DRIVE["sense_gain_v_per_c"]}
    assert row_start.held_scale(low) == pytest.approx(1.0 / 0.883)
    with pytest.raises(ValueError):
        row_start.held_scale({**DRIVE, "chain_gain_s": 0.0})


def test_sensed_level_of_full_scale():
    assert row_start.sensed_pct(10e-9, 0.2, DRIVE) == pytest.approx(100.0, rel=1e-9)


def test_linear_primary_has_no_boost():
    fitted = {"primary_fu_hz": 1000.0, "primary_rate_error_v": [-1.0, 0.5], "primary_rate_v_per_s": [-9e6, 1e3],
              "primary_held_rate_v_per_s": [-5e4, 2e3], "primary_held_jump_v": [-0.07, 0.005]}
    linear = row_start.linear_primary(fitted)
    assert linear["primary_rate_v_per_s"] == pytest.approx([-2000 * math.pi, 1000 * math.pi])
    assert linear["primary_held_rate_v_per_s"] == linear["primary_rate_v_per_s"]
    assert linear["primary_held_jump_v"] == [0.0, 0.0]


# ----------------------------------------------------------------------------
# Precharge of each way
# ----------------------------------------------------------------------------

def test_dark_level_is_above_every_locked_gate():
    settings = row_start.precharge("dark", DRIVE, CORNER, [1.0], 0.0, 40)
    ut = model.thermal_voltage(27.0)
    darkest = model.drive_gate(DRIVE, 3.3, 0.01 * model.FULL_SCALE_PHOTO_A / row_start.ETA_MAX, ut)
    assert settings["way"] == "level" and settings["level_v"] > darkest
    assert settings["off_cycle"] == 39


def test_replica_offset_follows_its_mismatch_case():
    sigma = row_start.mismatch_sigma_v(row_start.DRIVE_AREA_UM2, row_start.REPLICA_UNITS * row_start.DRIVE_AREA_UM2)
    nominal = row_start.precharge("replica", DRIVE, CORNER, [1.0, 0.5], 0.2, 40)
    bright = row_start.precharge("replica_bright", DRIVE, CORNER, [1.0, 0.5], 0.2, 40)
    assert nominal["replica_offset_v"] == pytest.approx(3 * sigma)
    assert bright["replica_offset_v"] == pytest.approx(0.0)
    assert nominal["replica_a"][0] == pytest.approx(2 * nominal["replica_a"][1])


def test_read_offset_and_no_precharge():
    sigma = row_start.mismatch_sigma_v(row_start.READ_AREA_UM2, row_start.READ_REFERENCE_AREA_UM2)
    assert row_start.precharge("read_dim", DRIVE, CORNER, [1.0], 0.0, 40)["offset_v"] == pytest.approx(6 * sigma)
    assert row_start.precharge("none", DRIVE, CORNER, [1.0], 0.0, 40) is None


def test_line_after_a_dark_row_is_the_supply():
    assert row_start.line_after(DRIVE, CORNER, 0.0) == 3.3
    assert row_start.line_after(DRIVE, CORNER, 1.0) < row_start.line_after(DRIVE, CORNER, 0.1) < 3.3


# ----------------------------------------------------------------------------
# Events and steps
# ----------------------------------------------------------------------------

def test_read_events(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("0 1 8.0e-06 2.75 2.76\n1 0 5.9e-05 2.94 2.85\n")
    events = row_start.read_events(path)
    assert events[1] == (1, 0, 5.9e-05, 2.94, 2.85)


@pytest.mark.parametrize("text", ["", "0 1 8.0e-06 2.75\n", "0 1 8.0e-06 2.75 nonsense\n"])
def test_read_events_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "events.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        row_start.read_events(path)


def test_read_events_fails_without_a_file(tmp_path):
    with pytest.raises(ValueError):
        row_start.read_events(tmp_path / "events.txt")


def test_bright_steps_have_the_sign_of_brightening():
    time = np.arange(0, 2e-6, 20e-9)
    gate = np.where(time < 1e-6, 2.80, 2.79)
    close, hold = row_start.bright_steps_mv({"time": time, "gate": gate}, 0.9e-6, 2.805, 2.80)
    assert close == pytest.approx(5.0)
    assert hold == pytest.approx(10.0)


def test_worst_in_both_orders():
    low, high, unknown = {"x": 1.0}, {"x": 3.0}, {"x": float("nan")}
    assert row_start.worst([low, high, unknown], "x") is high
    assert row_start.worst([unknown, high, low], "x") is high
    assert row_start.worst([high, low], "x", pick=min) is low
    assert row_start.worst([unknown], "x") is None


def test_a_run_that_never_settles_is_worst():
    found = [{"settle_us": 30.0}, {"settle_us": float("nan")}, {"settle_us": 35.0}]
    assert row_start._settle_worst(found)["settle_us"] == math.inf
    assert row_start._settle_worst(found[::2])["settle_us"] == 35.0


# ----------------------------------------------------------------------------
# Model runs (Icarus)
# ----------------------------------------------------------------------------

def made_up():
    rate = 2 * math.pi * 1500.0
    errors = [-1, -0.1, -0.01, 0.01, 0.1, 1]
    return {
        "primary_a0": 1e6, "primary_fu_pin_hz": 20e3, "primary_fz_hz": 1e9, "primary_fp2_hz": 5e6,
        "primary_fu_hz": 1500.0, "primary_follower_vgs_v": 0.6, "primary_follower_gm_s": 12e-6,
        "primary_pullup_a": 420e-9, "primary_lead": 0.0, "primary_lead_tau_z_s": 0.1e-6,
        "primary_lead_tau_p_s": 0.1e-6, "primary_clamp_v": 2.7, "primary_start_shift_v": 0.0,
        "primary_start_tau_s": 10e-9, **DRIVE,
        "sense_release_v": 0.0, "sense_lag_s": 0.1e-6, "drv_release_v": -1e-3, "store_cap_f": 0.55e-12,
        "line_cap_f": 2e-12, "chain_gain_s": 277.928e-6, "chain_tau1_s": 0.4e-6, "chain_tau2_s": 0.5e-6,
        "chain_delay_s": 0.1e-6, "chain_dark_v": 0.0, "primary_rate_error_v": errors,
        "primary_rate_v_per_s": [rate * e for e in errors], "primary_held_rate_v_per_s": [rate * e for e in errors],
        "primary_held_jump_v": [0.0] * len(errors),
    }


def test_precharge_must_end_before_drv_closes():
    with pytest.raises(model.ModelFailed):
        model.parameters(made_up(), CORNER, model.REFERENCE, "row", drv_on_cycle=40,
                         precharge={"way": "read", "on_cycle": 0, "off_cycle": 41})


def test_pixel_keeps_its_gate_between_its_rows_and_the_read_sets_the_line(tmp_path):
    fitted = made_up()
    sequence = [(0, 0.5), (1, 1.0), (0, 0.5)]
    settings = {"way": "read", "offset_v": 2e-3, "on_cycle": 0, "off_cycle": 39, "tau_s": 50e-9}
    values = model.parameters(fitted, CORNER, model.REFERENCE, "row", drv_on_cycle=40, line_start_v=3.3,
                              precharge=settings, rows={"pixels": [0.5, 0.1], "rows": sequence})
    table = model.run(tmp_path, "rows", values, fitted)
    events = row_start.read_events(table.parent / "events.txt")
    assert [(index, pixel) for index, pixel, *_ in events] == [(0, 0), (1, 1), (2, 0)]
    data = waveform.read_wrdata(table, row_start.MULTI_NAMES)
    held = np.interp(2 * model.ROW_S - 1e-6, data["time"], data["gate_test"])
    share = fitted["line_cap_f"] / (fitted["line_cap_f"] + fitted["store_cap_f"])
    for index, pixel, moment, before, after in events:
        # the line sat at the pixel's gate plus the read's offset
        assert after - before == pytest.approx(share * 2e-3, rel=0.02)
    assert events[2][3] == pytest.approx(held, abs=1e-6)
