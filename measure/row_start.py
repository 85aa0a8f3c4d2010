# ============================================================================
# measure/row_start.py  ways of starting a row, on the loop model
# ============================================================================

import argparse
import json
import math
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from measure import level, model, row, waveform

CORNERS = {
    "tt":   {"vdd": 3.3, "vddl": 1.2,  "temp": 27.0},
    "slow": {"vdd": 3.0, "vddl": 1.08, "temp": 70.0},
    "fast": {"vdd": 3.6, "vddl": 1.32, "temp": 0.0},
    "cold": {"vdd": 3.0, "vddl": 1.08, "temp": 0.0},
}
CONDITIONS = [{"oled_pole": pole, "oled_eta": eta} for pole in (60e3, 200e3) for eta in model.ETAS]
ETA_MAX = max(model.ETAS)
ETA_MIN = min(model.ETAS)

SETTLE_LIMIT_US = 40.0
PEAK_LIMIT_PCT = 102.0
HELD_LIMIT_PCT = 2.0
STILL_LEVELS = (0.05, 0.2, 0.5)
STILL_START = 0.01
FRAMES = 3
SEVENTY = 0.7
BEFORE_SEVENTY = (1.0, 0.1)
MULTI_NAMES = row.NAMES + ["row", "light_test", "gate_test", "g2"]

# ----------------------------------------------------------------------------
# Devices of the three ways
# ----------------------------------------------------------------------------

# hv PMOS mismatch of the kit, 1 sigma, over sqrt(W L in um2)
PMOS_MISMATCH_V = 4.5e-3
DRIVE_AREA_UM2 = 4.0 * 2.0
SIGMAS = 3.0

# dark reference and replica: 16 M_drive units in parallel
REPLICA_UNITS = 16
# gate and drain of one unit, from the 19 us gate time constant at 67 pA
REPLICA_CAP_F = 31e-15

# pixel read: one added PMOS follower of M_drive's size, read against a
# 32 um2 device in the column
READ_AREA_UM2 = 4.0 * 2.0
READ_REFERENCE_AREA_UM2 = 32.0

# precharge sources on the drive line (about 1.9 pF): a switch to the dark
# reference, a 400 nA buffer of the replica's gate, and the read follower
# biased at 200 nA, which slews only upwards
SOURCES = {
    "dark":    {"tau_s": 100e-9, "slew_up_v_per_s": 1e9,   "slew_down_v_per_s": 1e9},
    "replica": {"tau_s": 300e-9, "slew_up_v_per_s": 0.2e6, "slew_down_v_per_s": 0.2e6},
    "read":    {"tau_s": 470e-9, "slew_up_v_per_s": 0.1e6, "slew_down_v_per_s": 1e9},
}

# every way and its mismatch case, in sigmas of its own pair
WAYS = {
    "none":           ("none", 0.0),
    "dark":           ("dark", 0.0),
    "replica":        ("replica", 0.0),
    "replica_bright": ("replica", -SIGMAS),
    "replica_dim":    ("replica", SIGMAS),
    "read":           ("read", 0.0),
    "read_bright":    ("read", -SIGMAS),
    "read_dim":       ("read", SIGMAS),
}
MAIN_WAYS = ("none", "dark", "replica", "read")


# ----------------------------------------------------------------------------
# Pure functions
# ----------------------------------------------------------------------------

def closing_cycle(latency_s, rst_cycle=model.RST_OFF_CYCLE, cycle_s=model.CYCLE_S):
    """First whole cycle at which the chain has read the pixel's light since rst opened."""
    if not (math.isfinite(latency_s) and latency_s > 0):
        raise ValueError("the chain's latency is missing or not positive")
    return rst_cycle + math.ceil(latency_s / cycle_s - 1e-9)


def model_chain_latency_s(fitted, band_v=0.01, record_s=20e-6, step_s=model.STEP_S):
    """Time after rst opens until the model's chain reads a constant light within band_v for good.

    The same updates as the model's sense lag, chain poles and delay, on a
    ramp that the chain reads as 1 V.
    """
    slope = 1.0 / fitted["chain_gain_s"]
    a_lag = 1.0 - math.exp(-step_s / fitted["sense_lag_s"])
    a_first = 1.0 - math.exp(-step_s / fitted["chain_tau1_s"])
    a_second = 1.0 - math.exp(-step_s / fitted["chain_tau2_s"])
    delay = [0.0] * max(1, int(fitted["chain_delay_s"] / step_s + 0.5))
    ideal = sense = state = out = 0.0
    outside = None
    for n in range(int(record_s / step_s)):
        ideal -= slope * step_s
        sense += a_lag * (ideal - sense)
        old = state
        state += a_first * (-sense - state)
        out += a_second * (fitted["chain_gain_s"] * (state - old) / step_s - out)
        y = delay[n % len(delay)]
        delay[n % len(delay)] = out
        if abs(y - 1.0) > band_v:
            outside = n
    if outside is None or outside > int(record_s / step_s) - 100:
        raise ValueError("the model's chain does not settle within the record")
    return (outside + 1) * step_s


def linear_primary(fitted):
    """The fits with the primary's large-signal tables replaced by its small-signal rate and no step."""
    rate = 2.0 * math.pi * fitted["primary_fu_hz"]
    errors = fitted["primary_rate_error_v"]
    return {**fitted, "primary_rate_v_per_s": [rate * error for error in errors],
            "primary_held_rate_v_per_s": [rate * error for error in errors],
            "primary_held_jump_v": [0.0] * len(errors)}


def mismatch_sigma_v(*areas_um2):
    """Threshold mismatch of a pair of hv PMOS, 1 sigma, from each device's area."""
    if not areas_um2 or any(not area > 0 for area in areas_um2):
        raise ValueError("a device area must be positive")
    return math.sqrt(sum(PMOS_MISMATCH_V ** 2 / area for area in areas_um2))


def gm_per_i(fitted, vdd, gate, ut, step_v=1e-5):
    """M_drive's gm/I at a gate voltage, from the fitted law."""
    high = model.drive_current(fitted, vdd, gate - step_v, ut)
    low = model.drive_current(fitted, vdd, gate + step_v, ut)
    return (math.log(high) - math.log(low)) / (2.0 * step_v)


def gate_step_limit_v(gm_i, fraction=0.01):
    """Gate step that changes the light by fraction of itself."""
    if not gm_i > 0:
        raise ValueError("gm/I must be positive")
    return math.log(1.0 + fraction) / gm_i


def read_events(path):
    """Drive-switch closings of a run: (row, pixel, time, gate before, gate after)."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ValueError(f"{path}: no events ({error})") from None
    found = []
    for line in lines:
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 5:
                raise ValueError
            found.append((int(fields[0]), int(fields[1]), *(float(field) for field in fields[2:])))
        except ValueError:
            raise ValueError(f"{path}: garbled event '{line.strip()}'") from None
    if not found:
        raise ValueError(f"{path}: the drive switch never closed")
    return found


def bright_steps_mv(data, closing, before, after, cycle_s=model.CYCLE_S):
    """Gate steps towards bright in mV: at drv's closing, and over the cycle after hold opens."""
    later = np.interp(closing + cycle_s, data["time"], data["gate"])
    return (before - after) * 1e3, (after - later) * 1e3


def worst(cases, key, pick=max):
    """The case whose key is worst, ignoring cases without a finite key."""
    known = [case for case in cases if math.isfinite(case.get(key, math.nan))]
    if not known:
        return None
    return pick(known, key=lambda case: case[key])


def held_scale(fitted):
    """Photocurrent of a level the loop holds, over the level's nominal photocurrent.

    The loop holds the chain's reading, so at a corner whose photodiode gain
    and chain transfer are off nominal a held level of L carries L times
    this of the nominal photocurrent.
    """
    reading = fitted["chain_gain_s"] * fitted["sense_gain_v_per_c"] * model.FULL_SCALE_PHOTO_A
    if not reading > 0:
        raise ValueError("the chain's or the sense line's gain is not positive")
    return 1.0 / reading


def sensed_pct(current_a, eta, fitted):
    """Level in % FS that the sense line's slope shows through the drawn transfer."""
    return current_a * eta * fitted["sense_gain_v_per_c"] * level.TRANSFER_S * 100.0


def slice_rows(data, start, stop):
    inside = (data["time"] >= start - 1e-12) & (data["time"] < stop - 1e-12)
    return {name: values[inside] for name, values in data.items()}


# ----------------------------------------------------------------------------
# Precharge of each way
# ----------------------------------------------------------------------------

def precharge(variant, fitted, corner, commands, previous, drv_on_cycle):
    """precharge settings of model.parameters for a way, rows of commands after a previous command."""
    way, sigmas = WAYS[variant]
    if way == "none":
        return None
    vdd, ut = corner["vdd"], model.thermal_voltage(corner["temp"])
    settings = {**SOURCES[way], "way": way, "on_cycle": 0, "off_cycle": drv_on_cycle - 1}
    replica_sigma = mismatch_sigma_v(DRIVE_AREA_UM2, REPLICA_UNITS * DRIVE_AREA_UM2)
    dim_fs = model.FULL_SCALE_PHOTO_A / ETA_MAX
    if way == "dark":
        settings["way"] = "level"
        darkest = STILL_START * min(1.0, held_scale(fitted)) * dim_fs
        settings["level_v"] = model.drive_gate(fitted, vdd, darkest, ut) + SIGMAS * replica_sigma
    elif way == "replica":
        # set for the highest efficiency and 3 sigma darker; the case's own
        # mismatch moves the replica from there
        offset = (SIGMAS + sigmas) * replica_sigma
        settings.update({"way": "replica", "replica_offset_v": offset, "replica_cap_f": REPLICA_CAP_F,
                         "replica_a": [command * dim_fs for command in commands],
                         "replica_start_v": model.drive_gate(fitted, vdd, max(previous, STILL_START) * dim_fs, ut)
                         + offset})
    else:
        read_sigma = mismatch_sigma_v(READ_AREA_UM2, READ_REFERENCE_AREA_UM2)
        settings.update({"way": "read", "offset_v": (SIGMAS + sigmas) * read_sigma})
    return settings


def line_after(fitted, corner, previous):
    """The drive line a previous row leaves: vdd after a dark row, else its gate at the lowest efficiency."""
    if previous <= 0:
        return corner["vdd"]
    ut = model.thermal_voltage(corner["temp"])
    return model.drive_gate(fitted, corner["vdd"], previous * held_scale(fitted) * model.FULL_SCALE_PHOTO_A / ETA_MIN, ut)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def _closings(data, place, fitted, corner, condition, commands):
    """Per closing: steps towards bright, start light against its command and the chain's reading."""
    eta, vdd = condition["oled_eta"], corner["vdd"]
    ut = model.thermal_voltage(corner["temp"])
    found = []
    for index, pixel, moment, before, after in read_events(place / "events.txt"):
        close_mv, hold_mv = bright_steps_mv(data, moment, before, after)
        scale = 100.0 / (held_scale(fitted) * model.FULL_SCALE_PHOTO_A)
        start = model.drive_current(fitted, vdd, after, ut) * eta * scale
        held = model.drive_current(fitted, vdd, before, ut) * eta * scale
        window = row.TRACK_PERIODS * model.CYCLE_S
        slope = waveform.period_slope(data["time"], data["sense"], moment - window, moment, model.CYCLE_S)
        settled = -slope * fitted["chain_gain_s"] * 100.0
        y = model.VCM_V - fitted["chain_dark_v"] - np.interp(moment, data["time"], data["fb"])
        found.append({"row": index, "pixel": pixel, "close_mv": close_mv, "hold_mv": hold_mv,
                      "start_pct": start, "held_pct": held, "command_pct": commands[index] * 100.0,
                      "chain_pct": y * 100.0 - settled})
    return found


def single_row(job):
    """Step or overshoot on one row, the line at a previous row's level."""
    variant, corner_name, fitted, condition, preset, previous, drv_on_cycle, folder = job
    corner = CORNERS[corner_name]
    settings = precharge(variant, fitted, corner, [1.0], previous, drv_on_cycle)
    values = model.parameters(fitted, corner, condition, "row", preset=preset * held_scale(fitted),
                              drv_on_cycle=drv_on_cycle,
                              line_start_v=line_after(fitted, corner, previous), precharge=settings)
    name = f"{'step' if preset < 0.5 else 'overshoot'}_{previous:g}_{condition['oled_pole'] / 1e3:.0f}k_{condition['oled_eta']:g}"
    table = model.run(folder, name, values, fitted)
    data = waveform.read_wrdata(table, row.NAMES)
    figures = row.figures(data, corner["vddl"], model.COMMAND_V * 100.0, preset * 100.0)
    closing = _closings(data, table.parent, fitted, corner, condition, [1.0])[0]
    after = data["time"] >= closing_time(drv_on_cycle)
    peak = float(np.max(sensed_pct(data["light"][after] * 1e-9, condition["oled_eta"], fitted)))
    return {"variant": variant, "corner": corner_name, "case": "step" if preset < 0.5 else "overshoot",
            "previous": previous, **condition, "settle_us": float(figures["settle_us"]),
            "static_error_pct": float(figures["static_error_pct"]), "level_pct": float(figures["level_pct"]),
            "overshoot_pct": float(figures["overshoot_pct"]), "peak_pct": peak, "closings": [closing]}


def multi_row(job):
    """Rows of a frame played over frames: the pixel under test (0) after another row (1)."""
    variant, corner_name, fitted, condition, case, test_level, other_level, frames, drv_on_cycle, folder = job
    corner = CORNERS[corner_name]
    sequence = [(1, other_level), (0, test_level)] * frames
    start = STILL_START if case == "still" else test_level
    settings = precharge(variant, fitted, corner, [command for _, command in sequence], test_level, drv_on_cycle)
    ut = model.thermal_voltage(corner["temp"])
    scale = held_scale(fitted)
    line = model.drive_gate(fitted, corner["vdd"], other_level * scale * model.FULL_SCALE_PHOTO_A / condition["oled_eta"],
                            ut)
    values = model.parameters(fitted, corner, condition, "row", drv_on_cycle=drv_on_cycle, line_start_v=line,
                              precharge=settings, rows={"pixels": [start * scale, other_level * scale],
                                                        "rows": sequence})
    name = f"{case}_{test_level:g}_{other_level:g}_{condition['oled_pole'] / 1e3:.0f}k_{condition['oled_eta']:g}"
    table = model.run(folder, name, values, fitted)
    data = waveform.read_wrdata(table, MULTI_NAMES)
    closings = _closings(data, table.parent, fitted, corner, condition, [command for _, command in sequence])
    held, sensed = [], []
    for index, (pixel, _) in enumerate(sequence):
        if pixel != 0:
            continue
        part = slice_rows(data, index * model.ROW_S, (index + 1) * model.ROW_S)
        opens = closing_time(model.DRV_OFF_CYCLE) + index * model.ROW_S
        held.append(float(level.held_level_pct(part["time"], part["sense"], part["light_test"], opens)))
        slope = waveform.period_slope(part["time"], part["sense"], opens - level.WINDOW_S, opens, model.CYCLE_S)
        sensed.append(float(level.level_pct(slope)))
    return {"variant": variant, "corner": corner_name, "case": case, "level": test_level, "other": other_level,
            **condition, "held_pct": held, "sensed_pct": sensed, "closings": [entry for entry in closings if entry["pixel"] == 0]}


def closing_time(cycle):
    return model.CYCLE0_S + cycle * model.CYCLE_S


def jobs_for(variant, corner_name, fitted, drv_on_cycle, folder):
    place = Path(folder) / corner_name / variant
    singles, multis = [], []
    for condition in CONDITIONS:
        for preset in (0.01, 0.9):
            for previous in (0.0, 1.0):
                singles.append((variant, corner_name, fitted, condition, preset, previous, drv_on_cycle, place))
        for test_level in STILL_LEVELS:
            multis.append((variant, corner_name, fitted, condition, "still", test_level, 1.0, FRAMES, drv_on_cycle,
                           place))
        for other in BEFORE_SEVENTY:
            multis.append((variant, corner_name, fitted, condition, "seventy", SEVENTY, other, 1, drv_on_cycle, place))
    return singles, multis


def _call(job):
    kind, arguments = job
    try:
        return single_row(arguments) if kind == "single" else multi_row(arguments)
    except (model.ModelFailed, ValueError) as error:
        variant, corner_name = arguments[0], arguments[1]
        return {"variant": variant, "corner": corner_name, "error": str(error), "job": repr(arguments[3:])[:200]}


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def _condition(case):
    return f"{case['oled_pole'] / 1e3:.0f}k/{case['oled_eta']:g}"


def _fmt(case, key, digits=1):
    if case is None:
        return "fails"
    return f"{case[key]:.{digits}f} ({_condition(case)})"


def print_tables(results, timing, limits, out=sys.stdout):
    def line(*cells, widths):
        out.write("  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip() + "\n")

    out.write("\nClosing cycle, rst off at cycle 24 plus the chain's latency (fits' chain, model's chain)\n")
    widths = (6, 12, 8, 14, 10, 12, 16)
    line("corner", "latency_us", "cycle", "model_latency", "cycle", "closing_us", "1%_FS_gate_mV", widths=widths)
    for name, entry in timing.items():
        line(name, f"{entry['latency_s'] * 1e6:.2f}", entry["cycle"], f"{entry['model_latency_s'] * 1e6:.2f}",
             entry["model_cycle"], f"{entry['closing_us']:.2f}", f"{limits[name] * 1e3:.3f}", widths=widths)

    variants = list(dict.fromkeys(case["variant"] for case in results))
    corners = [name for name in CORNERS if any(case["corner"] == name for case in results)]

    def cases(variant, corner, kind, **match):
        return [case for case in results if case["variant"] == variant and case["corner"] == corner
                and case.get("case") == kind and all(case.get(key) == value for key, value in match.items())]

    out.write("\nStep 1% to 100% and overshoot 90% to 100%, worst over the OLED conditions, "
              "line at the previous row's level (dark row, full-scale row)\n")
    widths = (15, 6, 20, 20, 20, 20, 20, 20)
    line("way", "corner", "settle_us_dark", "settle_us_full", "static_pct_full", "overshoot_dark",
         "overshoot_full", "overshoot_peak_pct", widths=widths)
    for variant in variants:
        for corner in corners:
            dark, full = cases(variant, corner, "step", previous=0.0), cases(variant, corner, "step", previous=1.0)
            over = cases(variant, corner, "overshoot")
            line(variant, corner, _fmt(_settle_worst(dark), "settle_us"), _fmt(_settle_worst(full), "settle_us"),
                 _fmt(worst(dark + full, "static_error_pct"), "static_error_pct", 2),
                 _fmt(worst([c for c in over if c["previous"] == 0.0], "overshoot_pct"), "overshoot_pct"),
                 _fmt(worst([c for c in over if c["previous"] == 1.0], "overshoot_pct"), "overshoot_pct"),
                 _fmt(worst(over, "peak_pct"), "peak_pct"), widths=widths)

    out.write("\nStill image from 1% FS, held level of the pixel at the end of its row in frames 1 to 3 "
              "(after a full-scale row), at the condition of the largest frame-3 error\n")
    widths = (15, 6, 8, 24, 10, 10)
    line("way", "corner", "command", "held_frames_pct", "sensed_3", "condition", widths=widths)
    for variant in variants:
        for corner in corners:
            for test_level in STILL_LEVELS:
                found = cases(variant, corner, "still", level=test_level)
                for case in found:
                    case["frame_error"] = abs(case["held_pct"][-1] - 100.0 * test_level)
                pick = worst(found, "frame_error")
                text = "fails" if pick is None else " ".join(f"{value:6.2f}" for value in pick["held_pct"])
                last = "" if pick is None else f"{pick['sensed_pct'][-1]:.2f}"
                line(variant, corner, f"{100 * test_level:g}", text, last, "" if pick is None else _condition(pick),
                     widths=widths)

    out.write("\n70% row after a 100% row and after a 10% row, held level (sensed before drv opens), "
              "worst over the OLED conditions\n")
    widths = (15, 6, 30, 30)
    line("way", "corner", "after_100_pct", "after_10_pct", widths=widths)
    for variant in variants:
        for corner in corners:
            cells = []
            for other in BEFORE_SEVENTY:
                found = cases(variant, corner, "seventy", other=other)
                for case in found:
                    case["seventy_error"] = abs(case["held_pct"][0] - 100.0 * SEVENTY)
                pick = worst(found, "seventy_error")
                cells.append("fails" if pick is None else
                             f"{pick['held_pct'][0]:.2f} ({pick['sensed_pct'][0]:.2f}, {_condition(pick)})")
            line(variant, corner, *cells, widths=widths)

    out.write("\nGate steps towards bright at the pixel's closings (mV), against the 1% FS step; start light "
              "over its command, largest; chain reading at closing against its settled reading (% FS)\n")
    widths = (15, 6, 10, 12, 12, 16, 14, 12)
    line("way", "corner", "limit_mV", "drv_close", "hold_open", "hold_open_flat", "start/command", "chain_pct",
         widths=widths)
    for variant in variants:
        for corner in corners:
            closings = [entry for case in results if case["variant"] == variant and case["corner"] == corner
                        and "closings" in case for entry in case["closings"]]
            if not closings:
                line(variant, corner, "fails", widths=widths)
                continue
            flat = [entry for entry in closings if entry["command_pct"] <= entry["held_pct"] + 1.0]
            line(variant, corner, f"{limits[corner] * 1e3:.3f}", f"{max(e['close_mv'] for e in closings):.2f}",
                 f"{max(e['hold_mv'] for e in closings):.2f}",
                 f"{max(e['hold_mv'] for e in flat):.2f}" if flat else "-",
                 f"{max(e['start_pct'] / e['command_pct'] for e in closings):.3f}",
                 f"{max(abs(e['chain_pct']) for e in closings):.2f}", widths=widths)

    failed = [case for case in results if "error" in case]
    for case in failed:
        out.write(f"FAILED {case['variant']} {case['corner']}: {case['error']} {case['job']}\n")
    return not failed


def _settle_worst(found):
    """Longest settling, and a run that never settles is worst of all."""
    never = [case for case in found if not math.isfinite(case["settle_us"])]
    if never:
        return {**never[0], "settle_us": math.inf}
    return worst(found, "settle_us")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def _reprint(path, fits_folder):
    try:
        saved = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: no earlier run ({error})") from None
    fits = load_fits(fits_folder, list(saved["timing"]))
    limits = {}
    for name, fitted in fits.items():
        corner = CORNERS[name]
        ut = model.thermal_voltage(corner["temp"])
        gates = [model.drive_gate(fitted, corner["vdd"], model.FULL_SCALE_PHOTO_A / eta, ut) for eta in model.ETAS]
        limits[name] = min(gate_step_limit_v(gm_per_i(fitted, corner["vdd"], gate, ut)) for gate in gates)
    print(f"{len(saved['results'])} model runs at closing cycle {saved['design_cycle']}, from {path}")
    return 0 if print_tables(saved["results"], saved["timing"], limits) else 1


def load_fits(folder, corners):
    fits = {}
    for name in corners:
        path = Path(folder) / name / "fitted.json"
        try:
            fits[name] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise ValueError(f"{path}: no block fits ({error})") from None
    return fits


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.row_start")
    parser.add_argument("fits", help="folder holding CORNER/fitted.json")
    parser.add_argument("--out", default="build/row_start")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--ways", default=",".join(MAIN_WAYS))
    parser.add_argument("--cycle", default="fits", help="closing cycle: fits, model or a number")
    parser.add_argument("--primary", default="fitted", choices=("fitted", "linear"))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--tables", action="store_true", help="print the tables of an earlier run in --out")
    args = parser.parse_args(argv)
    if args.tables:
        return _reprint(Path(args.out) / "row_start.json", args.fits)
    corners = args.corners.split(",")
    variants = args.ways.split(",")
    unknown = [name for name in corners if name not in CORNERS] + [name for name in variants if name not in WAYS]
    if unknown:
        raise ValueError(f"unknown corner or way: {', '.join(unknown)}")
    if not 1 <= args.jobs <= 2:
        raise ValueError("run with one or two jobs")
    fits = load_fits(args.fits, corners)
    if args.primary == "linear":
        fits = {name: linear_primary(fitted) for name, fitted in fits.items()}

    # one closing cycle for the sequencer, the latest over the corners
    timing, limits = {}, {}
    for name in corners:
        latency = fits[name]["chain_latency_s"]
        own = model_chain_latency_s(fits[name])
        timing[name] = {"latency_s": latency, "cycle": closing_cycle(latency), "model_latency_s": own,
                        "model_cycle": closing_cycle(own)}
        corner = CORNERS[name]
        ut = model.thermal_voltage(corner["temp"])
        gates = [model.drive_gate(fits[name], corner["vdd"], model.FULL_SCALE_PHOTO_A / eta, ut) for eta in model.ETAS]
        limits[name] = min(gate_step_limit_v(gm_per_i(fits[name], corner["vdd"], gate, ut)) for gate in gates)
    if args.cycle in ("fits", "model"):
        design_cycle = max(entry["cycle" if args.cycle == "fits" else "model_cycle"] for entry in timing.values())
    else:
        design_cycle = int(args.cycle)
    for entry in timing.values():
        entry["closing_us"] = design_cycle * model.CYCLE_S * 1e6

    work = []
    for variant in variants:
        for name in corners:
            singles, multis = jobs_for(variant, name, fits[name], design_cycle, args.out)
            work += [("single", job) for job in singles] + [("multi", job) for job in multis]
    wall = time.time()
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(_call, work))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime

    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "row_start.json").write_text(json.dumps({"timing": timing, "design_cycle": design_cycle,
                                                               "results": results}, indent=1, default=float))
    print(f"{len(work)} model runs at closing cycle {design_cycle}, {args.primary} primary, "
          f"{time.time() - wall:.0f} s of wall time "
          f"({cpu:.0f} s of CPU)")
    return 0 if print_tables(results, timing, limits) else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (model.ModelFailed, ValueError) as error:
        print(f"row_start failed: {error}", file=sys.stderr)
        sys.exit(1)
