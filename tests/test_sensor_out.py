# ============================================================================
# tests/test_sensor_out.py  reset-ramp slope on synthetic pad records
# ============================================================================

import numpy as np
import pytest

from measure import sensor_out

VDDL = 1.2
RELEASE_S = 114.553e-6
RESET_V = 2.198


def record(slope, light=0.1, stop_v=0.205, kick_v=0.0, points=20001):
    """Pad that holds its reset level, then falls at slope after release, ending stop_v below that level."""
    stop = RELEASE_S + stop_v / slope
    time = np.linspace(0, stop, points)
    after = np.clip(time - RELEASE_S, 0, None)
    pad = RESET_V + kick_v * (1 - np.exp(-after / 0.3e-6)) - slope * after
    rst = np.where(time < RELEASE_S, VDDL, 0.0)
    light = light(time) if callable(light) else np.full_like(time, light)
    return {"time": time, "pad": pad, "light": light, "rst": rst}


@pytest.mark.parametrize("slope", [58.0, 3514.0])
def test_slope_of_a_clean_ramp(slope):
    found, light = sensor_out.ramp_slope(record(slope), VDDL)
    assert found == pytest.approx(slope, rel=1e-4)
    assert light == pytest.approx(0.1, rel=1e-9)


def test_record_stopped_just_past_the_swing_is_enough():
    found, _ = sensor_out.ramp_slope(record(58.0, stop_v=0.2005), VDDL)
    assert found == pytest.approx(58.0, rel=1e-4)
    with pytest.raises(ValueError, match="full swing"):
        sensor_out.ramp_slope(record(58.0, stop_v=0.199), VDDL)


def test_reset_kick_counts_into_the_swing():
    # the pad rises 2 mV after release, so the 200 mV fall takes 1% longer
    found, _ = sensor_out.ramp_slope(record(3514.0, kick_v=0.002), VDDL)
    assert found == pytest.approx(3514.0 * 0.2 / 0.202, rel=2e-3)


def test_light_is_averaged_over_the_ramp_alone():
    slope = 58.0
    ramp_s = 0.2 / slope

    def drifting(time):
        # 0.1 at release, 4% higher once the swing is reached, flat 0.05 before release
        return np.where(time < RELEASE_S, 0.05, 0.1 * (1 + 0.04 * (time - RELEASE_S) / ramp_s))

    _, light = sensor_out.ramp_slope(record(slope, light=drifting), VDDL)
    assert light == pytest.approx(0.102, rel=1e-3)


def test_reset_never_released():
    data = record(58.0)
    data["rst"] = np.full_like(data["time"], VDDL)
    with pytest.raises(ValueError, match="never released"):
        sensor_out.ramp_slope(data, VDDL)
