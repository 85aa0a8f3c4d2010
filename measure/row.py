# ============================================================================
# measure/row.py        figures of one programmed row
# ============================================================================

import numpy as np

from measure import level, waveform

CLOCK_S = level.CLOCK_S
AZ_OFF_CYCLE = 22
RAMP_CYCLE = 24
LOOP_CYCLE = 27
TRACK_PERIODS = 5
BAND_PCT = 1.0
SHARE_S = 100e-9
NAMES = ["sense", "light", "az", "drv", "idd", "iddl", "vcm", "vb", "fb", "drive", "gate"]


def cycle_zero(data, vddl):
    """Start of each row's cycle 0, counted back from its az opening."""
    az_off = waveform.edges(data["time"], data["az"], vddl / 2, rising=False)
    if az_off.size == 0:
        raise ValueError("az never opens")
    return az_off - AZ_OFF_CYCLE * CLOCK_S


def timing(data, vddl, drive="drv"):
    """(cycle 0, drive-switch opening) of the first row."""
    start = cycle_zero(data, vddl)[0]
    opens = waveform.edges(data["time"], data[drive], vddl / 2, rising=False)
    opens = opens[opens > start]
    if opens.size == 0:
        raise ValueError("the drive switch never opens after cycle 0")
    return start, opens[0]


def track(data, start, stop, name="sense"):
    """Slope over sliding 1 us windows of clock-period means, from start."""
    return waveform.sliding_period_slope(data["time"], data[name], start, stop, CLOCK_S, TRACK_PERIODS)


def largest_slope_uv_per_us(data, name, start, stop):
    """Largest slope of a quiet node over the tracking windows, in uV/us."""
    _, slopes = track(data, start, stop, name)
    return float(np.max(np.abs(slopes)))


def loop_closing(data, vddl, start):
    """First closing of the drive switch after cycle 0."""
    closes = waveform.edges(data["time"], data["drv"], vddl / 2, rising=True)
    closes = closes[closes > start]
    if closes.size == 0:
        raise ValueError("the drive switch never closes after cycle 0")
    return closes[0]


def chain_at_closing_pct(data, vddl):
    """The chain's reading when the loop closes against the light the sense line shows then, in % FS.

    fb is read as its period mean before az opens and before drv closes, and
    the light as the sense line's slope over the tracking window before drv
    closes, both through the chain's drawn transfer.
    """
    cycle0 = cycle_zero(data, vddl)[0]
    closing = loop_closing(data, vddl, cycle0)
    az_off = cycle0 + AZ_OFF_CYCLE * CLOCK_S
    _, fb = waveform.period_means(data["time"], data["fb"], az_off - 2 * CLOCK_S, az_off, CLOCK_S)
    _, fb_closing = waveform.period_means(data["time"], data["fb"], closing - 2 * CLOCK_S, closing, CLOCK_S)
    reading = (fb.mean() - fb_closing.mean()) / level.SPAN_V * 100.0
    # a loop closing soon after rst opens still gets two whole periods
    start = min(max(closing - TRACK_PERIODS * CLOCK_S, cycle0 + (RAMP_CYCLE + 1) * CLOCK_S), closing - 2 * CLOCK_S)
    light = level.level_pct(waveform.period_slope(data["time"], data["sense"], start, closing, CLOCK_S))
    return reading - light


def gate_step_bright_mv(data, vddl):
    """The gate's fall across the drive switch's closing, in mV (towards bright is positive)."""
    cycle0 = cycle_zero(data, vddl)[0]
    closing = loop_closing(data, vddl, cycle0)
    before, after = np.interp([closing - SHARE_S / 5, closing + SHARE_S], data["time"], data["gate"])
    return (before - after) * 1e3


def quiet_nodes(data, start, end):
    """vcm, vb and the sense line at the start of cycle 0 and at the end of the row."""
    found = {}
    for name in ("vcm", "vb", "sense"):
        found[f"{name}_cycle0_v"], found[f"{name}_end_v"] = np.interp([start, end], data["time"], data[name])
    return found


def figures(data, vddl, command_pct, preset_pct):
    cycle0, opens = timing(data, vddl)
    final = level.level_pct(waveform.period_slope(data["time"], data["sense"], opens - level.WINDOW_S, opens, CLOCK_S))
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
        "vcm_slope_uv_per_us": largest_slope_uv_per_us(data, "vcm", cycle0 + LOOP_CYCLE * CLOCK_S, opens),
        **quiet_nodes(data, cycle0, data["time"][-1]),
    }


QUIET = ["vcm_cycle0_v", "vcm_end_v", "vb_cycle0_v", "vb_end_v", "sense_cycle0_v", "sense_end_v"]

BENCHES = {
    "step":      (100.0, 1.0,   ["static_error_pct", "settle_us", "idd_analog_ua", "level_pct",
                                 "vcm_slope_uv_per_us", *QUIET]),
    "overshoot": (100.0, 90.0,  ["overshoot_pct", "level_pct", "chain_at_closing_pct", "gate_step_bright_mv",
                                 "gate_step_1pct_mv", "gate_step_ratio", *QUIET]),
    "offset":    (100.0, 100.0, ["error_mv", "level_pct", *QUIET]),
}
