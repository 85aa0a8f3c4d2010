# ============================================================================
# measure/row.py        figures of one programmed row
# ============================================================================

import numpy as np

from measure import level, waveform

CLOCK_S = 200e-9
RAMP_CYCLE = 12
TRACK_WIDTH_S = 1e-6
TRACK_STEP_S = 0.2e-6
BAND_PCT = 1.0
NAMES = ["sense", "light", "sel", "drv", "idd", "iddl"]


def timing(data, vddl):
    """(cycle 0, drive-switch opening) of the first row."""
    starts = waveform.edges(data["time"], data["sel"], vddl / 2, rising=True)
    if starts.size == 0:
        raise ValueError("the row is never selected")
    opens = waveform.edges(data["time"], data["drv"], vddl / 2, rising=False)
    opens = opens[opens > starts[0]]
    if opens.size == 0:
        raise ValueError("the drive switch never opens after cycle 0")
    return starts[0], opens[0]


def track(data, start, stop):
    """Sensed level in % FS over sliding windows from the sense ramp's start."""
    return waveform.sliding_slope(data["time"], data["sense"], start, stop, TRACK_WIDTH_S, TRACK_STEP_S)


def figures(data, vddl, command_pct, preset_pct):
    cycle0, opens = timing(data, vddl)
    final = level.level_pct(waveform.slope(data["time"], data["sense"], opens - level.WINDOW_S, opens))
    centres, slopes = track(data, cycle0 + (RAMP_CYCLE + 1) * CLOCK_S, opens)
    levels = level.level_pct(slopes)

    # the level is unknown before the ramp starts, so it counts as unsettled
    times = np.concatenate([[cycle0], centres])
    track_levels = np.concatenate([[final + 2 * BAND_PCT], levels])
    settle = waveform.settle_time(times, track_levels, final, BAND_PCT, cycle0)

    inside = (data["time"] >= cycle0) & (data["time"] <= opens)
    supply = -(data["idd"] + data["iddl"])
    idd = np.trapezoid(supply[inside], data["time"][inside]) / (data["time"][inside][-1] - data["time"][inside][0])
    return {
        "static_error_pct": abs(command_pct - final),
        "level_pct": final,
        "settle_us": settle * 1e6,
        "overshoot_pct": waveform.overshoot_pct(levels, preset_pct, final),
        "error_mv": (command_pct - final) * level.SPAN_V * 10.0,
        "idd_analog_ua": idd * 1e6,
    }


BENCHES = {
    "step":      (100.0, 1.0,  ["static_error_pct", "settle_us", "idd_analog_ua", "level_pct"]),
    "overshoot": (100.0, 90.0, ["overshoot_pct", "level_pct"]),
    "offset":    (100.0, 100.0, ["error_mv", "level_pct"]),
}
