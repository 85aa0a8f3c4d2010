# ============================================================================
# measure/fit_chain.py  chain filter fitted from slope and level steps
# ============================================================================

import json
import sys
from collections import namedtuple

import numpy as np
from scipy import optimize, signal

from measure import bench, level, waveform

DECK = bench.BENCHES / "blocks" / "model_chain.sp"
DATA = "model_chain.txt"
NAMES = ["fb", "vcm", "line"]

PERIOD_S = level.CLOCK_S
START_S = 5e-6
FULL_SLOPE = level.SPAN_V / level.TRANSFER_S
BAND_V = 0.01 * level.SPAN_V

# Runs: falling slope of the line (V/s), falling level step (V), stop time
RUNS = {
    "model_chain_full": (FULL_SLOPE,       0.0,  12e-6),
    "model_chain_low":  (0.1 * FULL_SLOPE, 0.0,  12e-6),
    "model_chain_step": (0.0,              0.05, 10e-6),
}

DARK_PERIODS    = 2
SETTLED_PERIODS = 5
LEAD_S          = 1e-6
GRID_S          = 1e-9

TAU_BOUNDS_S = (1e-9, 20e-6)
DELAY_MAX_S  = 2e-6

Record = namedtuple("Record", "grid u bounds y fb_dark vcm_dark line_dark")
Filter = namedtuple("Filter", "gain tau1 tau2 delay rms")


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def record(time, fb, line, vcm=None, start=START_S, stop=None, lead=LEAD_S, period=PERIOD_S):
    """y = fb_dark - fb as period means, and u = -(line - line_dark) on a uniform grid.

    Periods are counted from start, which must lie on a clock period, and the
    dark levels are the means of the DARK_PERIODS periods just before it.
    """
    time = np.asarray(time, float)
    fb, line = np.asarray(fb, float), np.asarray(line, float)
    vcm = fb if vcm is None else np.asarray(vcm, float)
    if time.ndim != 1 or not (time.shape == fb.shape == line.shape == vcm.shape) or time.size < 10:
        raise ValueError("time, fb, line and vcm need equal lengths of ten points or more")
    if not all(np.all(np.isfinite(x)) for x in (time, fb, line, vcm)):
        raise ValueError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    stop = time[-1] if stop is None else stop
    dark_from = start - DARK_PERIODS * period
    if dark_from < time[0] or start - lead < time[0] or stop > time[-1] + 1e-15 or stop - start < 2 * period:
        raise ValueError(f"the record ({time[0]:.4g} s to {time[-1]:.4g} s) does not hold the dark "
                         f"periods and the window {start:.4g} s to {stop:.4g} s")

    darks = [waveform.period_means(time, x, dark_from, start, period)[1].mean() for x in (fb, vcm, line)]
    fb_dark, vcm_dark, line_dark = darks

    first = start - period * np.floor(lead / period + 1e-9)
    count = int(np.floor((stop - first) / period + 1e-9))
    bounds = first + period * np.arange(count + 1)
    _, means = waveform.period_means(time, fb, first, bounds[-1], period)

    grid = np.arange(bounds[0] - DELAY_MAX_S, bounds[-1] + GRID_S / 2, GRID_S)
    u = -(np.interp(grid, time, line) - line_dark)
    return Record(grid, u, bounds, fb_dark - means, fb_dark, vcm_dark, line_dark)


def _lowpass(values, tau, step, initial):
    # exact for an input that is linear between samples
    a = np.exp(-step / tau)
    b0 = 1.0 - tau * (1.0 - a) / step
    taps, poles = [b0, 1.0 - a - b0], [1.0, -a]
    return signal.lfilter(taps, poles, values, zi=signal.lfilter_zi(taps, poles) * initial)[0]


def shape(rec, tau1, tau2, delay):
    """Period means of the model's response with a gain of 1."""
    # The line carries the clock's kicks, so the filters start from its mean
    # over the first period rather than from its first sample.
    first = rec.u[:int(round((rec.bounds[1] - rec.bounds[0]) / GRID_S))].mean()
    filtered = _lowpass(_lowpass(rec.u, tau1, GRID_S, first), tau2, GRID_S, first)
    at = np.interp(rec.bounds - delay, rec.grid, filtered)
    return np.diff(at) / np.diff(rec.bounds)


def response(rec, chain):
    return chain.gain * shape(rec, chain.tau1, chain.tau2, chain.delay)


# ----------------------------------------------------------------------------
# Settled gain, latency and the filter
# ----------------------------------------------------------------------------

def settled(rec, periods=SETTLED_PERIODS):
    """(settled y, slope of u) over the last periods of the record."""
    if rec.y.size < periods + 2:
        raise ValueError("the record is shorter than the settled window")
    start, stop = rec.bounds[-periods - 1], rec.bounds[-1]
    rate = waveform.period_slope(rec.grid, rec.u, start, stop, (stop - start) / periods)
    return float(rec.y[-periods:].mean()), float(rate)


def gain(rec):
    final, rate = settled(rec)
    if abs(rate) * (rec.bounds[-1] - rec.bounds[0]) < 1e-4:
        raise ValueError("the sense line does not slope in the settled window")
    return final / rate


def latency(rec, start=START_S, band=BAND_V):
    """Time from start until the period means of y stay within band of the settled value."""
    final, _ = settled(rec)
    centres = 0.5 * (rec.bounds[1:] + rec.bounds[:-1])
    after = centres > start
    time = np.concatenate([[start], centres[after]])
    values = np.concatenate([[0.0], rec.y[after]])
    found = waveform.settle_time(time, values, final, band, start)
    if not np.isfinite(found) or found == 0.0:
        raise ValueError("y does not settle within the record")
    return float(found)


def fit_filter(rec, gain=None):
    """Least-squares K, tau1 >= tau2 and delay on the period means of y.

    With gain given only the shape is fitted; otherwise K is solved for at
    every trial shape.
    """
    if not np.any(np.abs(rec.y) > 1e-6) or not np.any(np.abs(rec.u) > 1e-9):
        raise ValueError("the record shows no response to fit")
    low, high = np.log(TAU_BOUNDS_S)

    def scaled(shape_means):
        if gain is not None:
            return gain
        return float(shape_means @ rec.y / max(shape_means @ shape_means, 1e-300))

    def residual(p):
        means = shape(rec, np.exp(p[0]), np.exp(p[1]), p[2] * 1e-6)
        return scaled(means) * means - rec.y

    # several starts, because the two poles and the delay trade against each other
    limits = ([low, low, 0.0], [high, high, DELAY_MAX_S * 1e6])
    best = None
    for tau1 in (0.1e-6, 0.4e-6, 1.5e-6):
        for tau2 in (0.02e-6, 0.2e-6):
            for delay in (0.0, 0.3e-6):
                guess = [np.log(tau1), np.log(tau2), delay * 1e6]
                result = optimize.least_squares(residual, guess, bounds=limits, x_scale=[1.0, 1.0, 0.1])
                if best is None or result.cost < best.cost:
                    best = result
    tau1, tau2 = sorted(np.exp(best.x[:2]), reverse=True)
    delay = best.x[2] * 1e-6
    fitted = scaled(shape(rec, tau1, tau2, delay))
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    return Filter(fitted, float(tau1), float(tau2), float(delay), rms)


def step_error_pct(rec, chain):
    """Largest difference of the run's period means from the model's, in % of the run's peak."""
    peak = np.max(np.abs(rec.y))
    if peak <= 0:
        raise ValueError("the level-step run shows no response")
    return float(np.max(np.abs(response(rec, chain) - rec.y)) / peak * 100.0)


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def run(env, name):
    """Run one chain deck and return its record; the data file is kept under the run's name."""
    slope, step, stop = RUNS[name]
    lines = [f".include {env['header']}", f".include {env['netlist']}", f".include {DECK}",
             *bench._header_params(env["header"]),
             f".param line_slope={slope:.9g} line_step={step:.9g} t_stop={stop:.9g}"]
    folder = env["dir"]
    written = folder / DATA
    written.unlink(missing_ok=True)
    bench._run(folder, name, lines)
    if not written.exists():
        raise bench.SimulationFailed(f"{name} wrote no {DATA}")
    kept = folder / f"{name}.txt"
    written.replace(kept)
    data = waveform.read_wrdata(kept, NAMES)
    return record(data["time"], data["fb"], data["line"], data["vcm"], stop=stop)


def fit(env):
    full, low, step = (run(env, name) for name in RUNS)
    full_gain = gain(full)
    chain = fit_filter(full, gain=full_gain)
    free = fit_filter(full)

    found = {
        "chain_gain_s":               (full_gain, "model_chain_full"),
        "chain_gain_low_s":           (gain(low), "model_chain_low"),
        "chain_transfer_error_pct":   ((full_gain / level.TRANSFER_S - 1.0) * 100.0, "model_chain_full"),
        "chain_tau1_s":               (chain.tau1, "model_chain_full"),
        "chain_tau2_s":               (chain.tau2, "model_chain_full"),
        "chain_delay_s":              (chain.delay, "model_chain_full"),
        "chain_latency_s":            (latency(full), "model_chain_full"),
        "chain_level_step_error_pct": (step_error_pct(step, chain), "model_chain_step"),
        "chain_dark_v":               (full.vcm_dark - full.fb_dark, "model_chain_full"),
    }

    # fit quality, kept beside the runs
    quality = {
        "rms_residual_v": chain.rms,
        "peak_residual_v": float(np.max(np.abs(response(full, chain) - full.y))),
        "free_gain_fit": free._asdict(),
        "low_fit": fit_filter(low, gain=gain(low))._asdict(),
    }
    (env["dir"] / "model_chain.json").write_text(json.dumps(quality, indent=1) + "\n")
    return {name: (float(value), source) for name, (value, source) in found.items()}


def main():
    for name, (value, source) in fit(bench._environment()).items():
        print(f"{name} = {value:.6g}    ({source})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.SimulationFailed, ValueError) as error:
        print(f"fit failed: {error}", file=sys.stderr)
        sys.exit(1)
