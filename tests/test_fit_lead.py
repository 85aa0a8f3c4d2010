# ============================================================================
# tests/test_fit_lead.py  lead of the primary from a step of fb
# ============================================================================

import numpy as np
import pytest

from measure import fit_lead


def step_record(k=0.04, tau_z=0.8e-6, tau_p=0.25e-6):
    time = np.arange(0, 4e-6, fit_lead.GRID_S)
    fb = np.where(time < 2e-6, 0.8, 0.6)
    g2 = 1.7 + fit_lead._response(fb - 0.8, k, tau_z, tau_p)
    return time, g2, fb


def test_known_lead_is_recovered():
    k, tau_z, tau_p = fit_lead.fit_step(*step_record())
    assert k == pytest.approx(0.04, rel=0.01)
    assert tau_z == pytest.approx(0.8e-6, rel=0.05)
    assert tau_p == pytest.approx(0.25e-6, rel=0.05)


def test_flat_lead_has_no_excess():
    k, tau_z, tau_p = fit_lead.fit_step(*step_record(tau_z=0.1e-6, tau_p=0.1e-6))
    assert abs(tau_z - tau_p) < 0.01e-6


def test_garbled_record_fails():
    time, g2, fb = step_record()
    g2[10] = np.nan
    with pytest.raises(ValueError):
        fit_lead.fit_step(time, g2, fb)
    with pytest.raises(ValueError):
        fit_lead.fit_step(time, g2, np.full_like(fb, 0.8))
