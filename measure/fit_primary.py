# ============================================================================
# measure/fit_primary.py  loop-model parameters of the primary
# ============================================================================

import numpy as np
from scipy.optimize import least_squares

from measure import bench, waveform

BLOCKS = bench.BENCHES / "blocks"

# Step decks (az opens at 0.5 us, hold at 1 us, e steps at STEP_S)
STEP_S        = 2e-6
RATE_ERRORS_V = [-1, -0.5, -0.2, -0.1, -0.05, -0.02, -0.01, -0.005,
                 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1]
FU_ERROR_V    = 0.005

# Rate window
# The clamp draws current well before out reaches its level, so a falling
# window stops a quarter of the way from the full-scale level to the clamp
# (halfway, the clamp had already turned g2 round at the fast corner).
SETTLE_S      = 2e-6
LONGEST_S     = 10e-6
TRAVEL_V      = 0.05
CLAMP_SHARE   = 0.25

# AC fit band
# Above 200 kHz the input mirrors' poles and a notch near 1.5 MHz leave the
# two-pole form.
FIT_TOP_HZ    = 200e3
FIT_RMS_LIMIT = 0.1

# Held runs
# The held line takes some 10 us to recover from the coupling of the e
# step, so the drift is read from 15 us after it.
DRIFT_WINDOW_S = (STEP_S + 15e-6, STEP_S + 40e-6)
LEAD_SETTLED_S = STEP_S + 5e-6
CLAMP_TAIL_S   = 10e-6
CLAMP_STILL_V  = 1e-3

# Error present while held (e steps at 0.6 us, hold opens at 1.6 us)
HELD_LEVEL     = 0.01
HELD_OPEN_S    = 1.6e-6
HELD_JUMP_S    = 0.3e-6
HELD_LONGEST_S = 4e-6
HELD_TRAVEL_V  = 0.1
BRIGHT_LEVEL   = 0.9

# held start from the column decks' initial conditions, hold kept past the run
START_HOLD_S   = 1.0


# ----------------------------------------------------------------------------
# AC fit
# ----------------------------------------------------------------------------

def two_pole(freq_hz, a0, fp1_hz, fz_hz, fp2_hz):
    """A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) at the given frequencies."""
    s = 1j * np.asarray(freq_hz, dtype=float)
    return a0 * (1 + s / fz_hz) / ((1 + s / fp1_hz) * (1 + s / fp2_hz))


def ac_fit(freq_hz, response, top_hz=FIT_TOP_HZ):
    """a0, fu (= a0 fp1), fz and fp2 of the two-pole form fitted up to top_hz.

    The residual is the complex logarithm of model over data, so gain and
    phase carry equal weight at every frequency.
    """
    freq = np.asarray(freq_hz, dtype=float)
    data = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != data.shape:
        raise ValueError("frequency and response need equal lengths")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(data))):
        raise ValueError("frequency or response holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0) or np.any(data == 0):
        raise ValueError("frequencies must be positive and rising, the response nonzero")
    band = freq <= top_hz
    if np.count_nonzero(band) < 12:
        raise ValueError(f"{np.count_nonzero(band)} points below {top_hz:.3g} Hz, too few for four parameters")
    freq, data = freq[band], data[band]

    def residual(logs):
        ratio = np.log(two_pole(freq, *np.exp(logs)) / data)
        return np.concatenate([ratio.real, ratio.imag])

    # starting points: a0 from the lowest point, fu from the unity crossing
    a0 = abs(data[0])
    fu = freq[np.argmin(np.abs(np.log(np.abs(data))))]
    if abs(data[-1]) > 1:
        fu = freq[-1] * abs(data[-1])
    best = None
    for zero in (0.03, 0.3, 3):
        for pole in (0.1, 1, 10):
            start = np.log([a0, fu / a0, zero * freq[-1], pole * freq[-1]])
            found = least_squares(residual, start, x_scale=1.0)
            if best is None or found.cost < best.cost:
                best = found
    rms = np.sqrt(2 * best.cost / (2 * freq.size))
    if not np.isfinite(rms) or rms > FIT_RMS_LIMIT:
        raise ValueError(f"the two-pole form leaves {rms:.3g} rms of log error below {top_hz:.3g} Hz")
    a0, fp1, fz, fp2 = np.exp(best.x)
    return {"a0": a0, "fu_hz": a0 * fp1, "fp1_hz": fp1, "fz_hz": fz, "fp2_hz": fp2, "rms": rms}


# ----------------------------------------------------------------------------
# Rate window
# ----------------------------------------------------------------------------

def window_rate(time, level, out, step, settle=SETTLE_S, longest=LONGEST_S, travel=TRAVEL_V, floor=None):
    """Slope of level after a step at time step, before out moves far.

    The window ends at step + longest, when out has moved by travel, or when
    out falls through floor, whichever comes first. It starts settle after
    the step, or halfway to its end when out moves sooner. The slope is a
    least-squares line through level resampled evenly over the window.
    """
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    out = np.asarray(out, dtype=float)
    if time.ndim != 1 or time.shape != level.shape or time.shape != out.shape:
        raise ValueError("time, level and out need equal lengths")
    if time.size < 3:
        raise ValueError("fewer than three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(level)) and np.all(np.isfinite(out))):
        raise ValueError("a value is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    if not time[0] <= step < time[-1]:
        raise ValueError(f"the step at {step:.4g} s is outside the record")

    end = min(step + longest, time[-1])
    at_step = np.interp(step, time, out)
    after = time >= step
    limits = [(at_step + travel, True), (at_step - travel, False)]
    if floor is not None:
        limits.append((floor, False))
    for threshold, rising in limits:
        crossings = waveform.edges(time[after], out[after], threshold, rising)
        if crossings.size:
            end = min(end, crossings[0])
    if end <= step:
        raise ValueError("out moved before the step")
    start = step + min(settle, 0.5 * (end - step))
    grid = np.linspace(start, end, 64)
    return np.polyfit(grid, np.interp(grid, time, level), 1)[0]


def held_response(time, level, out, opened, floor, jump=HELD_JUMP_S, longest=HELD_LONGEST_S,
                  travel=HELD_TRAVEL_V, early_floor=False):
    """Step of out in the first jump after hold opens at opened, and the slope of level after it.

    The slope window starts jump after the opening and ends longest later,
    when out has moved by travel from the window's start, or when out falls
    through floor. With early_floor, a run whose out falls through floor
    within the jump gives its step up to the crossing and the slope of level
    from the opening to the crossing, where it would otherwise fail.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    start = opened + jump
    if time.size < 3 or time.shape != out.shape:
        raise ValueError("time and out need equal lengths of three points or more")
    if not time[0] <= opened or time[-1] < start + longest:
        raise ValueError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s does not hold "
                         f"{opened:.4g} s to {start + longest:.4g} s")
    before, after = np.interp([opened, start], time, out)
    if after > floor:
        rate = window_rate(time, level, out, start, settle=0, longest=longest, travel=travel, floor=floor)
        return after - before, rate
    if not early_floor:
        raise ValueError(f"out fell to {after:.4g} V within {jump * 1e6:g} us of hold opening, "
                         f"past the clamp floor {floor:.4g} V")

    # Started near the clamp, out can reach the floor inside the jump. The
    # step is then taken up to the crossing and the slope from the opening to
    # it, instead of failing, because past the floor the clamp sets the rate.
    if before <= floor:
        raise ValueError(f"out was at {before:.4g} V when hold opened, already past the clamp floor {floor:.4g} V")
    crossings = waveform.edges(time[time >= opened], out[time >= opened], floor, False)
    if not crossings.size:
        raise ValueError(f"out passed the clamp floor {floor:.4g} V between samples at hold opening")
    rate = window_rate(time, level, out, opened, settle=0, longest=crossings[0] - opened, travel=np.inf)
    return floor - before, rate


def _mean(time, value, start):
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"nothing recorded after {start:.4g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def _deck(env, deck, name, values):
    lines = [f".include {env['header']}", f".include {env['netlist']}", f".include {BLOCKS / deck}",
             *bench._header_params(env["header"]),
             ".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items())]
    return bench._run(env["dir"], name, lines)


def _clear(folder, names):
    for name in names:
        (folder / name).unlink(missing_ok=True)


def _rate_file(error):
    return f"model_primary_rate_{error:g}.txt"


def _held_file(error, bright=False):
    return f"model_primary_held{'_bright' if bright else ''}_{error:g}.txt"


def fit(env):
    """Loop-model parameters of the primary at the corner of env, each with its run."""
    folder = env["dir"]
    out_level = bench.preset(env, 1.0)
    found = {}

    # AC response and operating point
    run = "model_primary"
    _clear(folder, ["model_primary_ac.txt"])
    text = _deck(env, "model_primary.sp", run, {"out_level": out_level})
    point = {key: bench._value(text, key, run)
             for key in ("out_op", "g2_op", "x_op", "follow_vgs", "follow_gm", "pullup")}
    if abs(point["out_op"] - out_level) > 0.01:
        raise bench.SimulationFailed(f"{run}: out settled at {point['out_op']:.4g} V, not {out_level:.4g} V")
    table = np.loadtxt(folder / "model_primary_ac.txt", skiprows=1, ndmin=2)
    if table.shape[1] != 7:
        raise ValueError(f"model_primary_ac.txt: {table.shape[1]} columns, for 7")
    pins = (table[:, 1] + 1j * table[:, 2]) - (table[:, 3] + 1j * table[:, 4])
    shape = ac_fit(table[:, 0], (table[:, 5] + 1j * table[:, 6]) / pins)
    found["primary_a0"] = (shape["a0"], run)
    found["primary_fu_pin_hz"] = (shape["fu_hz"], run)
    found["primary_fz_hz"] = (shape["fz_hz"], run)
    found["primary_fp2_hz"] = (shape["fp2_hz"], run)
    found["primary_follower_vgs_v"] = (point["follow_vgs"], run)
    found["primary_follower_gm_s"] = (point["follow_gm"], run)
    found["primary_pullup_a"] = (point["pullup"], run)

    start = {"out_level": out_level, "g2_start": point["g2_op"], "x_start": point["x_op"]}

    # held drift, lead and clamp
    run = "model_primary_hold"
    files = ["model_primary_drift.txt", "model_primary_lead.txt", "model_primary_clamp.txt"]
    _clear(folder, files)
    _deck(env, "model_primary_hold.sp", run, start)
    drift = waveform.read_wrdata(folder / files[0], ["out"])
    found["primary_hold_drift_v_per_s"] = (waveform.slope(drift["time"], drift["out"], *DRIFT_WINDOW_S), run)

    lead = waveform.read_wrdata(folder / files[1], ["g2", "fb"])
    instants = [STEP_S - 0.1e-6, LEAD_SETTLED_S]
    g2_move = np.diff(np.interp(instants, lead["time"], lead["g2"]))[0]
    fb_move = np.diff(np.interp(instants, lead["time"], lead["fb"]))[0]
    if abs(fb_move) < 0.05:
        raise ValueError(f"fb moved {fb_move:.3g} V in the lead run")
    found["primary_lead"] = (-g2_move / fb_move, run)

    clamp = waveform.read_wrdata(folder / files[2], ["out", "drive"])
    tail = clamp["time"] >= clamp["time"][-1] - CLAMP_TAIL_S
    if np.ptp(clamp["out"][tail]) > CLAMP_STILL_V:
        raise ValueError(f"out still moves {np.ptp(clamp['out'][tail]) * 1e3:.3g} mV in the clamp run's last "
                         f"{CLAMP_TAIL_S * 1e6:g} us")
    clamp_v = clamp["out"][-1]
    found["primary_clamp_v"] = (clamp_v, run)
    found["primary_clamp_a"] = (clamp["drive"][-1], run)

    # rates against e
    run = "model_primary_rate"
    _clear(folder, [_rate_file(error) for error in RATE_ERRORS_V])
    _deck(env, "model_primary_rate.sp", run, start)
    floor_gap = CLAMP_SHARE * (out_level - clamp_v)
    if floor_gap <= 0:
        raise ValueError(f"the clamp at {clamp_v:.4g} V is not below the full-scale level {out_level:.4g} V")
    rates, supply = [], []
    for error in RATE_ERRORS_V:
        data = waveform.read_wrdata(folder / _rate_file(error), ["out", "g2", "idd"])
        at_step = np.interp(STEP_S, data["time"], data["out"])
        rates.append(window_rate(data["time"], data["g2"], data["out"], STEP_S, floor=at_step - floor_gap))
        if abs(error) == FU_ERROR_V:
            supply.append(-_mean(data["time"], data["idd"], STEP_S + SETTLE_S))
    rise, fall = rates[RATE_ERRORS_V.index(FU_ERROR_V)], rates[RATE_ERRORS_V.index(-FU_ERROR_V)]
    found["primary_fu_hz"] = ((rise - fall) / (2 * 2 * np.pi * FU_ERROR_V), run)
    found["primary_rate_error_v"] = ([float(error) for error in RATE_ERRORS_V], run)
    found["primary_rate_v_per_s"] = ([float(rate) for rate in rates], run)
    found["primary_idd_a"] = (float(np.mean(supply)), run)

    # rates against e present while held, from the 1% and the 90% level
    low_level = bench.preset(env, HELD_LEVEL)
    bright_level = bench.preset(env, BRIGHT_LEVEL)
    for level, bright in ((low_level, False), (bright_level, True)):
        suffix = "_bright" if bright else ""
        run = "model_primary_held" + suffix
        _clear(folder, [_held_file(error, bright) for error in RATE_ERRORS_V])
        _deck(env, run + ".sp", run, {"out_level": level, "g2_start": level - point["follow_vgs"],
                                      "x_start": point["x_op"]})
        held_rates, jumps = [], []
        for error in RATE_ERRORS_V:
            data = waveform.read_wrdata(folder / _held_file(error, bright), ["out", "g2"])
            jump, rate = held_response(data["time"], data["g2"], data["out"], HELD_OPEN_S, out_level - floor_gap,
                                       early_floor=bright)
            held_rates.append(rate)
            jumps.append(jump)
        found[f"primary_held{suffix}_level_v"] = (level, run)
        found[f"primary_held{suffix}_rate_v_per_s"] = ([float(rate) for rate in held_rates], run)
        found[f"primary_held{suffix}_jump_v"] = ([float(jump) for jump in jumps], run)

    # held g2 from the column decks' initial conditions
    run = "model_primary_start"
    _clear(folder, ["model_primary_start.txt"])
    _deck(env, run + ".sp", run, {"out_level": low_level, "g2_start": low_level - bench.HELD_G2_OFFSET_V,
                                  "x_start": bench.HELD_MILLER_V, "t_hold": START_HOLD_S, "t_step": START_HOLD_S})
    data = waveform.read_wrdata(folder / "model_primary_start.txt", ["out", "g2"])
    shift, settle = start_response(data["time"], data["g2"])
    found["primary_start_shift_v"] = (shift, run)
    found["primary_start_tau_s"] = (settle, run)

    return {name: (value if isinstance(value, list) else float(value), source)
            for name, (value, source) in found.items()}


def start_response(time, g2):
    """(shift, time constant) of g2's settling from the start of the record.

    The time constant is the time to 63% of the shift; a shift under 1 mV
    is given with the record's first sample step, since it moves nothing.
    """
    time, g2 = np.asarray(time, dtype=float), np.asarray(g2, dtype=float)
    if time.size < 10 or time.shape != g2.shape or not np.all(np.isfinite(g2)) or np.any(np.diff(time) <= 0):
        raise ValueError("the start record is garbled or too short")
    shift = g2[-1] - g2[0]
    if abs(shift) < 1e-3:
        return float(shift), float(time[1] - time[0])
    reached = np.nonzero(np.abs(g2 - g2[0]) >= 0.632 * abs(shift))[0]
    return float(shift), float(time[reached[0]] - time[0])
