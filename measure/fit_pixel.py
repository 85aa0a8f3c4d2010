# ============================================================================
# measure/fit_pixel.py  pixel and drive-line parameters of the loop model
# ============================================================================

import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure import bench, waveform

BLOCKS = bench.BENCHES / "blocks"
MODELS = bench.BENCHES / "models"

# Full scale and fit range
PHOTOCURRENT_FS_A = 2e-9
PHOTOCURRENT_LOW_A = 0.2e-9
FIT_LOW = 0.003
FIT_HIGH = 3.0
BOLTZMANN_V_PER_K = 8.617333262e-5

# Timing of the decks
CLOCK_S = 200e-9
SENSE_SETTLE_S = 2e-6
SHARE_WINDOW_S = 50e-9
BEFORE_EDGE_S = 10e-9
RELEASE_AFTER_S = 200e-9
GATE_OFFSET_V = 0.15


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def header_values(header):
    """vdd, oled_eta and the temperature (C) of a corner header."""
    values = {}
    for line in Path(header).read_text().splitlines():
        words = line.strip()
        if words.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s]+)", words[6:]):
                values[name.lower()] = value
        elif words.lower().startswith(".temp"):
            values["temp"] = words.split()[1]
    try:
        return {name: float(values[name]) for name in ("vdd", "oled_eta", "temp")}
    except (KeyError, IndexError, ValueError) as error:
        raise ValueError(f"{header}: no usable vdd, oled_eta or .temp ({error})") from None


def thermal_voltage(temp_c):
    return BOLTZMANN_V_PER_K * (temp_c + 273.15)


# ----------------------------------------------------------------------------
# EKV fit of M_drive
# ----------------------------------------------------------------------------

def _log_softplus(x):
    # ln(ln(1 + e^x)), exact down to where ln(1 + e^x) = e^x in doubles
    return np.where(x < -30, x, np.log(np.logaddexp(0.0, np.maximum(x, -30))))


def ekv_log_current(vsg, ispec, vt, n, ut):
    return np.log(ispec) + 2 * _log_softplus((np.asarray(vsg, float) - vt) / (2 * n * ut))


def ekv_current(vsg, ispec, vt, n, ut):
    return np.exp(ekv_log_current(vsg, ispec, vt, n, ut))


def _sweep(vsg, current, i_fs):
    vsg, current = np.asarray(vsg, float), np.asarray(current, float)
    if vsg.shape != current.shape or vsg.ndim != 1:
        raise ValueError("the sweep needs one current for every vsg")
    if vsg.size < 10 or not np.all(np.isfinite(vsg)) or not np.all(np.isfinite(current)):
        raise ValueError("the sweep has fewer than ten points or a value that is not finite")
    if not (np.isfinite(i_fs) and i_fs > 0):
        raise ValueError(f"full-scale current {i_fs} is not positive")
    order = np.argsort(vsg)
    vsg, current = vsg[order], current[order]
    if current.min() > FIT_LOW * i_fs or current.max() < FIT_HIGH * i_fs:
        raise ValueError(f"the sweep's current ({current.min():.3g} A to {current.max():.3g} A) "
                         f"does not span {FIT_LOW * i_fs:.3g} A to {FIT_HIGH * i_fs:.3g} A")
    inside = (current >= FIT_LOW * i_fs) & (current <= FIT_HIGH * i_fs)
    if np.count_nonzero(inside) < 10:
        raise ValueError("fewer than ten points of the sweep are inside the fit range")
    if np.any(np.diff(current[inside]) <= 0):
        raise ValueError("the current does not rise steadily with vsg inside the fit range")
    return vsg, current, inside


def fit_ekv(vsg, current, i_fs, ut):
    """ispec, vt, n and the largest error (% of the current) over FIT_LOW to FIT_HIGH of i_fs."""
    vsg, current, inside = _sweep(vsg, current, i_fs)
    x, log_i = vsg[inside], np.log(current[inside])

    # weak-inversion slope of the lowest fifth for n, then a grid in vt
    low = slice(0, max(3, x.size // 5))
    n_start = float(np.clip(1 / (ut * np.polyfit(x[low], log_i[low], 1)[0]), 1.0, 3.0))
    best = None
    for vt in np.arange(x[0] - 0.3, x[-1] + 0.5, 0.005):
        shape = 2 * _log_softplus((x - vt) / (2 * n_start * ut))
        log_ispec = np.mean(log_i - shape)
        cost = np.sum((log_ispec + shape - log_i) ** 2)
        if best is None or cost < best[0]:
            best = (cost, log_ispec, vt)

    def residual(p):
        return ekv_log_current(x, np.exp(p[0]), p[1], np.exp(p[2]), ut) - log_i

    solution = least_squares(residual, [best[1], best[2], np.log(n_start)],
                             x_scale=[1.0, 0.05, 0.1], xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=20000)
    if not solution.success:
        raise ValueError(f"the EKV fit did not converge ({solution.message})")
    ispec, vt, n = float(np.exp(solution.x[0])), float(solution.x[1]), float(np.exp(solution.x[2]))
    error_pct = 100 * float(np.max(np.abs(np.expm1(residual(solution.x)))))
    return {"ispec": ispec, "vt": vt, "n": n, "error_pct": error_pct}


def full_scale_point(vsg, gate, current, i_fs):
    """Gate voltage and gm/I (1/V) at i_fs, read from the sweep itself."""
    gate = np.asarray(gate, float)
    if gate.shape != np.shape(vsg) or not np.all(np.isfinite(gate)):
        raise ValueError("the sweep needs one finite gate voltage for every vsg")
    order = np.argsort(np.asarray(vsg, float))
    vsg, current, inside = _sweep(vsg, current, i_fs)
    gate = gate[order]
    log_i = np.log(current[inside])
    gm_per_i = np.gradient(log_i, vsg[inside])
    target = np.log(i_fs)
    return float(np.interp(target, log_i, gate[inside])), float(np.interp(target, log_i, gm_per_i))


# ----------------------------------------------------------------------------
# Sense line release and ramp
# ----------------------------------------------------------------------------

def _mean(time, value, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    sampled = np.interp(grid, time, value)
    return np.sum(0.5 * (sampled[1:] + sampled[:-1]) * np.diff(grid)) / (stop - start)


def settled_ramp(time, level, edge, period=CLOCK_S, settle=SENSE_SETTLE_S):
    """Step at the edge, slope and intercept of the ramp fitted to the period means
    from settle after the edge to the end.

    The step is that ramp at the edge less the mean over the period before it.
    """
    time, level = np.asarray(time, float), np.asarray(level, float)
    if time.shape != level.shape or time.ndim != 1 or time.size < 10:
        raise ValueError("the record needs ten or more points of time and level")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(level)) and np.isfinite(edge)):
        raise ValueError("the record or the edge is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    if edge - period < time[0] or edge + settle + 4 * period > time[-1]:
        raise ValueError(f"the record ({time[0]:.4g} s to {time[-1]:.4g} s) needs a period before "
                         f"the edge at {edge:.4g} s and four settled periods after {settle:.4g} s")

    before = _mean(time, level, edge - period, edge)
    centres, means = waveform.period_means(time, level, edge + settle, time[-1], period)
    slope, intercept = np.polyfit(centres, means, 1)
    return float(intercept + slope * edge - before), float(slope), float(intercept)


def release_fit(time, level, edge, period=CLOCK_S, settle=SENSE_SETTLE_S):
    """Step, slope and lag of a line that ramps after an edge.

    The lag is the time constant of a first-order approach to the settled
    ramp that starts from the level before the edge, fitted to the period
    means of the settling part. Means over whole periods remove the clock's
    ripple, which is larger during the approach than once settled.
    """
    step, slope, intercept = settled_ramp(time, level, edge, period, settle)
    if step == 0:
        raise ValueError("the line has no step at the edge, so its lag is undefined")
    time, level = np.asarray(time, float), np.asarray(level, float)

    centres, means = waveform.period_means(time, level, edge, edge + settle, period)
    approach = means - (intercept + slope * centres)
    start = centres - period / 2 - edge

    # in units of the step, so that the solver's tolerances do not scale with it
    def residual(p):
        lag = p[0]
        return -lag / period * -np.expm1(-period / lag) * np.exp(-start / lag) - approach / step

    solution = least_squares(residual, [period], x_scale=[period], bounds=([period / 100], [settle]))
    lag = float(solution.x[0])
    if not solution.success or not period / 100 < lag < settle:
        raise ValueError(f"the lag fit gave {lag:.4g} s ({solution.message})")
    return float(step), float(slope), lag


# ----------------------------------------------------------------------------
# Drive switch
# ----------------------------------------------------------------------------

def _one_edge(time, value, threshold, rising, name):
    found = waveform.edges(time, value, threshold, rising)
    if found.size != 1:
        raise ValueError(f"{name} has {found.size} {'rising' if rising else 'falling'} edges, not one")
    return float(found[0])


def switch_figures(time, gate, line, drvb, vdd):
    """Share of (line - gate) the gate takes within SHARE_WINDOW_S of the switch closing,
    and the gate's step when it opens again."""
    time, gate, line, drvb = (np.asarray(a, float) for a in (time, gate, line, drvb))
    if not (time.shape == gate.shape == line.shape == drvb.shape) or time.size < 10:
        raise ValueError("the record needs ten or more points of time, gate, line and drvb")
    if not all(np.all(np.isfinite(a)) for a in (time, gate, line, drvb)):
        raise ValueError("the record holds a value that is not finite")
    close = _one_edge(time, drvb, vdd / 2, False, "drvb")
    release = _one_edge(time, drvb, vdd / 2, True, "drvb")
    if not time[0] < close - BEFORE_EDGE_S and close + SHARE_WINDOW_S < release - BEFORE_EDGE_S \
            and release + RELEASE_AFTER_S <= time[-1]:
        raise ValueError("the drive switch's edges leave too little record around them")

    gate_before, gate_after = np.interp([close - BEFORE_EDGE_S, close + SHARE_WINDOW_S], time, gate)
    line_before = np.interp(close - BEFORE_EDGE_S, time, line)
    difference = line_before - gate_before
    if not 0.1 <= abs(difference) <= 0.2:
        raise ValueError(f"line and gate differ by {difference * 1e3:.1f} mV before the switch closes, "
                         "not by 100 mV to 200 mV")
    share = (gate_after - gate_before) / difference
    if not 0 < share < 1:
        raise ValueError(f"line share {share:.4g} is outside 0 to 1")
    step = np.interp(release + RELEASE_AFTER_S, time, gate) - np.interp(release - BEFORE_EDGE_S, time, gate)
    return float(share), float(step)


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def _deck(env, name, deck, models, params):
    lines = [f".include {env['header']}", f".include {env['netlist']}",
             *[f".include {MODELS / model}" for model in models], f".include {BLOCKS / deck}",
             *bench._header_params(env["header"])]
    if params:
        lines.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()))
    return bench._run(Path(env["dir"]), name, lines)


def _table(env, name, output, names):
    """Run output, renamed after its run so that a later run cannot leave it stale."""
    folder = Path(env["dir"])
    kept = folder / f"{name}.txt"
    (folder / output).replace(kept)
    return waveform.read_wrdata(kept, names)


def _clear(env, output):
    (Path(env["dir"]) / output).unlink(missing_ok=True)


def fit(env):
    corner = header_values(env["header"])
    i_fs = PHOTOCURRENT_FS_A / corner["oled_eta"]
    ut = thermal_voltage(corner["temp"])
    result = {}

    # M_drive on the OLED
    name = "model_pixel_drive"
    _clear(env, "model_pixel_drive.txt")
    _deck(env, name, "model_pixel_drive.sp", ["oled.spice"], {})
    sweep = _table(env, name, "model_pixel_drive.txt", ["gate", "current"])
    drive = fit_ekv(sweep["time"], sweep["current"], i_fs, ut)
    gate_fs, gm_per_i = full_scale_point(sweep["time"], sweep["gate"], sweep["current"], i_fs)
    result.update({
        "drive_ispec_a": (drive["ispec"], name), "drive_vt_v": (drive["vt"], name),
        "drive_n": (drive["n"], name), "drive_fit_error_pct": (drive["error_pct"], name),
        "drive_gm_per_i": (gm_per_i, name), "drive_gate_fs_v": (gate_fs, name),
    })

    # gate node with the switch open
    name = "model_pixel_store"
    text = _deck(env, name, "model_pixel_store.sp", ["oled.spice"], {"gate_level": gate_fs})
    store_cap = bench._value(text, "store_cap_f", name)
    if not 0 < store_cap < 1e-11:
        raise ValueError(f"{name}: gate capacitance {store_cap:.4g} F is not plausible")
    result["store_cap_f"] = (store_cap, name)

    # drive switch on the held primary's line
    name = "model_pixel_line"
    _clear(env, "model_pixel_line.txt")
    _deck(env, name, "model_pixel_line.sp", ["oled.spice", "photodiode.spice", "iref.spice"],
          {"gate_level": gate_fs, "gate_offset": GATE_OFFSET_V})
    line = _table(env, name, "model_pixel_line.txt", ["line", "gate", "drv", "drvb"])
    share, drv_release = switch_figures(line["time"], line["gate"], line["line"], line["drvb"], corner["vdd"])
    result.update({
        "line_share": (share, name), "drv_release_v": (drv_release, name),
        "line_cap_f": (store_cap * share / (1 - share), name),
    })

    # sense line after reset, full scale and a tenth of it
    for photocurrent, gain_name, name in ((PHOTOCURRENT_FS_A, "sense_gain_v_per_c", "model_pixel_sense_2n"),
                                          (PHOTOCURRENT_LOW_A, "sense_gain_low_v_per_c", "model_pixel_sense_0p2n")):
        _clear(env, "model_pixel_sense.txt")
        _deck(env, name, "model_pixel_sense.sp", ["oled.spice", "photodiode.spice", "iref.spice"],
              {"iph": photocurrent})
        sense = _table(env, name, "model_pixel_sense.txt", ["sense", "rst0", "pd0"])
        edge = _one_edge(sense["time"], sense["rst0"], corner["vdd"] / 2, False, "rst0")
        if photocurrent == PHOTOCURRENT_FS_A:
            step, slope, lag = release_fit(sense["time"], sense["sense"], edge)
            result["sense_release_v"] = (step, name)
            result["sense_lag_s"] = (lag, name)
        else:
            _, slope, _ = settled_ramp(sense["time"], sense["sense"], edge)
        if slope >= 0:
            raise ValueError(f"{name}: the sense line does not fall ({slope:.4g} V/s)")
        result[gain_name] = (-slope / photocurrent, name)
    return result
