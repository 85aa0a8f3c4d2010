# ============================================================================
# tests/test_fit_pixel.py  pixel fits on synthetic sweeps and ramps
# ============================================================================

import numpy as np
import pytest

from measure import fit_pixel

UT = fit_pixel.thermal_voltage(27.0)
I_FS = 10e-9
PERIOD = 200e-9


def sweep(ispec=4.8e-6, vt=0.79, n=1.54):
    vsg = np.arange(0.1, 1.2, 1e-3)
    return vsg, fit_pixel.ekv_current(vsg, ispec, vt, n, UT)


def ramp(step=0.5e-3, slope=-3600.0, lag=0.3e-6, edge=1.105e-6, ripple=0.4e-3):
    time = np.arange(0, 7.1e-6, 1e-9)
    since = time - edge
    settled = 2.198 + step + slope * since
    level = np.where(since < 0, 2.198, settled - step * np.exp(-np.maximum(since, 0) / lag))
    phase = 2 * np.pi * time / PERIOD
    return time, level + ripple * (np.sin(phase) + 0.5 * np.sign(np.sin(2 * phase)))


# ----------------------------------------------------------------------------
# EKV fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ispec, vt, n", [(4.8e-6, 0.79, 1.54), (1.0e-6, 0.6, 1.3), (2.0e-7, 0.55, 1.8)])
def test_ekv_fit_recovers_known_device(ispec, vt, n):
    vsg, current = sweep(ispec, vt, n)
    found = fit_pixel.fit_ekv(vsg, current, I_FS, UT)
    assert found["ispec"] == pytest.approx(ispec, rel=0.01)
    assert found["vt"] == pytest.approx(vt, rel=0.01)
    assert found["n"] == pytest.approx(n, rel=0.01)
    assert found["error_pct"] < 0.01


def test_full_scale_point_of_weak_inversion():
    vsg = np.arange(0.1, 1.0, 1e-3)
    current = 1e-9 * np.exp((vsg - 0.4) / (1.5 * UT))
    gate, gm_per_i = fit_pixel.full_scale_point(vsg, 3.3 - vsg, current, I_FS)
    assert gate == pytest.approx(3.3 - 0.4 - 1.5 * UT * np.log(10), abs=1e-6)
    assert gm_per_i == pytest.approx(1 / (1.5 * UT), rel=1e-6)


def test_garbled_sweep_fails():
    vsg, current = sweep()
    broken = current.copy()
    broken[300] = np.nan
    with pytest.raises(ValueError, match="finite"):
        fit_pixel.fit_ekv(vsg, broken, I_FS, UT)
    with pytest.raises(ValueError, match="fewer than ten"):
        fit_pixel.fit_ekv(vsg[::200], current[::200], I_FS, UT)
    with pytest.raises(ValueError, match="does not span"):
        fit_pixel.fit_ekv(vsg, np.minimum(current, 2 * I_FS), I_FS, UT)
    with pytest.raises(ValueError, match="does not span"):
        fit_pixel.fit_ekv(vsg, current + 1e-10, I_FS, UT)
    with pytest.raises(ValueError, match="does not span"):
        fit_pixel.full_scale_point(vsg, 3.3 - vsg, np.minimum(current, 2 * I_FS), I_FS)


# ----------------------------------------------------------------------------
# Sense line release
# ----------------------------------------------------------------------------

def test_release_step_slope_and_lag_through_ripple():
    time, level = ramp()
    step, slope, lag = fit_pixel.release_fit(time, level, 1.105e-6)
    assert step == pytest.approx(0.5e-3, rel=0.01)
    assert slope == pytest.approx(-3600.0, rel=1e-3)
    assert lag == pytest.approx(0.3e-6, rel=0.02)


def test_falling_release_and_short_lag():
    time, level = ramp(step=-0.2e-3, slope=-360.0, lag=0.15e-6, ripple=0.05e-3)
    step, slope, lag = fit_pixel.release_fit(time, level, 1.105e-6)
    assert step == pytest.approx(-0.2e-3, rel=0.01)
    assert slope == pytest.approx(-360.0, rel=2e-3)
    assert lag == pytest.approx(0.15e-6, rel=0.02)


def test_garbled_ramp_fails():
    time, level = ramp()
    broken = level.copy()
    broken[4000] = np.nan
    with pytest.raises(ValueError, match="finite"):
        fit_pixel.release_fit(time, broken, 1.105e-6)
    with pytest.raises(ValueError, match="ten or more"):
        fit_pixel.release_fit(time[:5], level[:5], 1.105e-6)
    with pytest.raises(ValueError, match="settled periods"):
        fit_pixel.release_fit(time[:3000], level[:3000], 1.105e-6)
    with pytest.raises(ValueError, match="period before"):
        fit_pixel.release_fit(time, level, 0.1e-6)


# ----------------------------------------------------------------------------
# Drive switch
# ----------------------------------------------------------------------------

def switching(share=0.78, release=-1.3e-3):
    time = np.arange(0, 1.7e-6, 0.5e-9)
    closed = (time > 0.4e-6) & (time < 1.4e-6)
    drvb = np.where(closed, 0.0, 3.3)
    line = np.full_like(time, 2.75)
    moved = share * np.clip((time - 0.4e-6) / 40e-9, 0, 1) + (1 - share) * np.clip((time - 0.46e-6) / 0.5e-6, 0, 1)
    gate = 2.9 - 0.15 * moved + np.where(time >= 1.4e-6, release, 0.0)
    return time, gate, line, drvb


def test_switch_share_and_release():
    time, gate, line, drvb = switching()
    share, step = fit_pixel.switch_figures(time, gate, line, drvb, 3.3)
    assert share == pytest.approx(0.78, abs=2e-3)
    assert step == pytest.approx(-1.3e-3, abs=1e-5)


def test_switch_without_an_edge_or_a_difference_fails():
    time, gate, line, drvb = switching()
    with pytest.raises(ValueError, match="edges"):
        fit_pixel.switch_figures(time, gate, line, np.full_like(drvb, 3.3), 3.3)
    with pytest.raises(ValueError, match="differ"):
        fit_pixel.switch_figures(time, line + 0.01, line, drvb, 3.3)


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def test_header_values_and_missing_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp 70\n.param vdd=3.0\n.param vddl=1.08\n.param oled_eta=0.4\n")
    assert fit_pixel.header_values(header) == {"vdd": 3.0, "oled_eta": 0.4, "temp": 70.0}
    header.write_text(".param vdd=3.0\n.param oled_eta=0.4\n")
    with pytest.raises(ValueError, match="temp"):
        fit_pixel.header_values(header)
