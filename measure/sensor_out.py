# ============================================================================
# measure/sensor_out.py  reset-ramp slope against photocurrent
# ============================================================================

import numpy as np

from measure import waveform

LEVELS = ("0.01", "0.03", "0.1", "0.3", "1.0")
SWING_V = 0.2


def ramp_slope(data, vddl):
    """Slope in V/s of the first SWING_V of the pad's fall after reset ends, and the mean light meanwhile."""
    releases = waveform.edges(data["time"], data["rst"], vddl / 2, rising=False)
    if releases.size == 0:
        raise ValueError("reset is never released")
    start = releases[0]
    top = np.interp(start, data["time"], data["pad"])
    after = data["time"] > start
    below = np.nonzero(after & (data["pad"] < top - SWING_V))[0]
    if below.size == 0:
        raise ValueError("the pad never falls by the full swing after reset")
    k = below[0]
    stop = np.interp(top - SWING_V, [data["pad"][k], data["pad"][k - 1]], [data["time"][k], data["time"][k - 1]])
    inside = (data["time"] >= start) & (data["time"] <= stop)
    light = np.trapezoid(data["light"][inside], data["time"][inside]) / (data["time"][inside][-1] - data["time"][inside][0])
    return SWING_V / (stop - start), light


def line_residual_pct(current, slope):
    """Largest residual of a least-squares line of slope against current, in % of reading."""
    current, slope = np.asarray(current, float), np.asarray(slope, float)
    if current.size != slope.size or current.size < 3 or not (np.all(np.isfinite(current)) and np.all(np.isfinite(slope))):
        raise ValueError("the fit needs three or more finite points of each")
    if np.any(slope <= 0):
        raise ValueError("a reading is not positive")
    fit = np.polyval(np.polyfit(current, slope, 1), current)
    return float(np.max(np.abs(slope - fit) / slope)) * 100.0
