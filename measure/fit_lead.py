# ============================================================================
# measure/fit_lead.py   high-frequency lead from fb into the Miller node
# ============================================================================

import numpy as np
from scipy import optimize, signal

from measure import waveform

RUN = "model_primary_hold"
RECORD = "model_primary_lead.txt"
GRID_S = 1e-9
WINDOW_S = 1.5e-6
TAU_BOUNDS_S = (1e-9, 5e-6)


def _response(fb, k, tau_z, tau_p):
    """g2's move for fb's move through -k (1 + s tau_z) / (1 + s tau_p), on the grid."""
    system = signal.cont2discrete(([-k * tau_z, -k], [tau_p, 1.0]), GRID_S, method="bilinear")
    taps, poles = np.ravel(system[0]), np.ravel(system[1])
    return signal.lfilter(taps, poles, fb)


def fit_step(time, g2, fb):
    """(k, tau_z, tau_p) of the lead from a step of fb with hold asserted."""
    time, g2, fb = (np.asarray(x, float) for x in (time, g2, fb))
    if time.ndim != 1 or not (time.shape == g2.shape == fb.shape) or time.size < 20:
        raise ValueError("time, g2 and fb need equal lengths of twenty points or more")
    if not all(np.all(np.isfinite(x)) for x in (time, g2, fb)) or np.any(np.diff(time) <= 0):
        raise ValueError("the lead record holds a value that is not finite, or time does not rise")
    # the step is where fb has made half of its final move
    total = fb[-1] - fb[0]
    moved = np.nonzero(np.abs(fb - fb[0]) > 0.5 * abs(total))[0]
    if moved.size == 0 or abs(total) < 1e-3:
        raise ValueError("fb does not step in the lead record")
    start = time[moved[0]] - 20e-9
    if start < time[0] or start + WINDOW_S > time[-1]:
        raise ValueError("the lead record does not cover the step's window")

    grid = np.arange(start, start + WINDOW_S, GRID_S)
    fb_move = np.interp(grid, time, fb) - np.interp(start, time, fb)
    g2_move = np.interp(grid, time, g2) - np.interp(start, time, g2)
    # k from the record's last fifth, long after the step
    settled = time >= start + 0.8 * (time[-1] - start)
    k = -(np.mean(g2[settled]) - np.interp(start, time, g2)) / (np.mean(fb[settled]) - np.interp(start, time, fb))

    # The step shows a fast kick of either sign in its first 50 ns before the
    # lead's own overshoot. Below 1 MHz only the excess's area counts, so
    # tau_z - tau_p is set by that area and tau_p alone is fitted.
    excess = np.trapezoid(g2_move + k * fb_move, grid)
    spread = excess / (-k * fb_move[-1])
    if spread <= -TAU_BOUNDS_S[1]:
        raise ValueError("the lead step's excess area is not a lead")
    low, high = np.log(TAU_BOUNDS_S)

    def residual(p):
        tau_p = np.exp(p[0])
        return _response(fb_move, k, max(tau_p + spread, 0.0), tau_p) - g2_move

    best = None
    for tau_p in (0.02e-6, 0.1e-6, 0.3e-6):
        result = optimize.least_squares(residual, [np.log(tau_p)], bounds=([low], [high]))
        if best is None or result.cost < best.cost:
            best = result
    tau_p = float(np.exp(best.x[0]))
    return float(k), max(tau_p + spread, 0.0), tau_p


def fit(env):
    data = waveform.read_wrdata(env["dir"] / RECORD, ["g2", "fb"])
    k, tau_z, tau_p = fit_step(data["time"], data["g2"], data["fb"])
    return {"primary_lead_tau_z_s": (tau_z, RUN), "primary_lead_tau_p_s": (tau_p, RUN)}
