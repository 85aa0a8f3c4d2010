# ============================================================================
# measure/model.py      loop model: block fits, runs and figures
# ============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from measure import bench, loop, row, waveform

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "loop.sv"

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

POLES_HZ = (60e3, 100e3, 150e3, 200e3)
ETAS = (0.2, 0.4)
REFERENCE = {"oled_pole": 60e3, "oled_eta": 0.2}
RING = {"oled_pole": 200e3, "oled_eta": 0.4}
RING_WINDOW_S = 20e-6

STEP_S = 5e-9
SAMPLE_S = 20e-9
DELAY_MAX = 400

# open-loop runs: tones n * f0, n = 1 .. count, over one period of f0 after
# a lead-in that lets the tones' onset die away
TONE_F0_HZ = 10e3
TONE_COUNT = 60
TONE_AMP_V = 20e-6
LEAD_IN_S = 30e-6

# bench model of the OLED (benches/models/oled.spice)
OLED_N = 4.0
OLED_IS_A = 5.7e-18
OLED_EG_EV = 1.11
OLED_XTI = 3.0
VT27_V = 0.025852
FULL_SCALE_PHOTO_A = 2e-9

# row timing of the sequencer and the column decks
CYCLE_S = row.CLOCK_S
CYCLE0_S = bench.CYCLE0_S
AZ_OFF_CYCLE = row.AZ_OFF_CYCLE
RST_OFF_CYCLE = row.RAMP_CYCLE
DRV_ON_CYCLE = row.LOOP_CYCLE
DRV_OFF_CYCLE = 236
ROW_CYCLES = 256
ROW_S = ROW_CYCLES * CYCLE_S
COMMAND_V = 1.0
VCM_V = 1.8
VB_V = 1.6
SENSE_RESET_V = 2.0
FB_HEADROOM_V = 0.15        # fb_gain's output swing from either rail

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19

FITTED = [
    "primary_a0", "primary_fu_pin_hz", "primary_fz_hz", "primary_fp2_hz", "primary_fu_hz",
    "primary_follower_vgs_v", "primary_follower_gm_s", "primary_pullup_a", "primary_lead", "primary_lead_tau_z_s",
    "primary_lead_tau_p_s", "primary_clamp_v", "primary_start_shift_v", "primary_start_tau_s",
    "drive_ispec_a", "drive_vt_v", "drive_n",
    "sense_gain_v_per_c", "sense_release_v", "sense_lag_s", "drv_release_v", "store_cap_f", "line_cap_f",
    "chain_gain_s", "chain_tau1_s", "chain_tau2_s", "chain_delay_s", "chain_dark_v",
]
TABLES = ["primary_rate_error_v", "primary_rate_v_per_s", "primary_held_rate_v_per_s", "primary_held_jump_v"]
INTEGERS = ("run_mode", "tone_count", "row_count", "precharge_way")

# precharge of the drive line before drv closes
PRECHARGE_WAYS = {"none": 0, "level": 1, "replica": 2, "read": 3}
PRECHARGE = {"way": "none", "level_v": None, "offset_v": 0.0, "tau_s": 100e-9, "slew_up_v_per_s": 1e9,
             "slew_down_v_per_s": 1e9, "on_cycle": 0, "off_cycle": 0, "replica_a": None, "replica_start_v": None,
             "replica_offset_v": 0.0, "replica_cap_f": 31e-15}
ROWS = {"row_pixel": int, "row_command_v": float, "row_level_v": float, "row_replica_a": float,
        "pixel_start_v": float}


class ModelFailed(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return K_BOLTZMANN * (temp_c + 273.15) / Q_ELECTRON


def oled_saturation(temp_c):
    """The bench diode's saturation current at the corner, as SPICE scales it."""
    ratio = (temp_c + 273.15) / 300.15
    return OLED_IS_A * ratio ** (OLED_XTI / OLED_N) * math.exp(OLED_EG_EV * (ratio - 1.0) / (OLED_N * thermal_voltage(temp_c)))


def drive_current(fitted, vdd, gate, ut):
    x = (vdd - gate - fitted["drive_vt_v"]) / (2.0 * fitted["drive_n"] * ut)
    soft = x if x > 40 else math.log1p(math.exp(x))
    return fitted["drive_ispec_a"] * soft * soft


def drive_gate(fitted, vdd, current, ut):
    """Gate voltage at which the fitted M_drive carries current."""
    root = math.sqrt(current / fitted["drive_ispec_a"])
    soft = math.log(math.expm1(root)) if root < 40 else root
    return vdd - fitted["drive_vt_v"] - 2.0 * fitted["drive_n"] * ut * soft


def parameters(fitted, corner, conditions, mode, command_v=COMMAND_V, preset=0.01, drv_on_cycle=DRV_ON_CYCLE,
               line_start_v=None, precharge=None, rows=None):
    """Everything params.vh declares, for one run.

    line_start_v puts the drive line at a previous row's level with the
    primary held there in its own steady state; without it the line and g2
    start as the column decks set them. rows holds "rows", a list of (pixel,
    command as a fraction of full scale), and "pixels", each pixel's starting
    fraction; without it one row of pixel 0 runs from preset.
    """
    missing = [name for name in FITTED + TABLES if name not in fitted]
    if missing:
        raise ModelFailed(f"the block fits gave no {', '.join(missing)}")
    vdd, temp = corner["vdd"], corner["temp"]
    ut = thermal_voltage(temp)
    eta, pole = conditions["oled_eta"], conditions["oled_pole"]
    full_scale = FULL_SCALE_PHOTO_A / eta
    values = {name: fitted[name] for name in FITTED}
    values.update({
        "run_mode": 1 if mode == "open" else 0,
        "step_s": STEP_S, "sample_s": SAMPLE_S,
        "vdd": vdd, "vddl": corner["vddl"], "ut_v": ut,
        "oled_eta": eta, "oled_n": OLED_N, "oled_vt_v": ut, "oled_is_a": oled_saturation(temp),
        "oled_c_f": full_scale / (2.0 * math.pi * pole * OLED_N * VT27_V),
        "fb_low_v": FB_HEADROOM_V, "fb_high_v": vdd - FB_HEADROOM_V,
        "vcm_v": VCM_V, "vb_v": VB_V, "sense_reset_v": SENSE_RESET_V,
        "t_az_s": CYCLE0_S + AZ_OFF_CYCLE * CYCLE_S, "t_rst_s": CYCLE0_S + RST_OFF_CYCLE * CYCLE_S,
        "t_drv_on_s": CYCLE0_S + drv_on_cycle * CYCLE_S, "t_drv_off_s": CYCLE0_S + DRV_OFF_CYCLE * CYCLE_S,
        "tone_f0_hz": TONE_F0_HZ, "tone_count": TONE_COUNT, "tone_amp_v": TONE_AMP_V,
        "cycle0_s": CYCLE0_S, "row_s": ROW_S,
    })
    if mode == "open":
        # regulated at the command: the chain reads command_v above its az value of zero
        photo = command_v / (fitted["chain_gain_s"] * fitted["sense_gain_v_per_c"])
        gate = drive_gate(fitted, vdd, photo / eta, ut)
        values.update({"stop_s": LEAD_IN_S + 1.0 / TONE_F0_HZ, "line_start_v": gate,
                       "g2_offset_v": fitted["primary_follower_vgs_v"], "chain_start_v": command_v, "y_az_v": 0.0})
        sequence, starts = [(0, command_v / COMMAND_V)], [gate]
    else:
        if rows is None:
            sequence, starts = [(0, command_v / COMMAND_V)], [preset]
        else:
            sequence, starts = rows["rows"], rows["pixels"]
        starts = [drive_gate(fitted, vdd, level * full_scale, ut) for level in starts]
        stop = bench.ROW_STOP_S if rows is None else len(sequence) * ROW_S
        values.update({"stop_s": stop, "line_start_v": starts[sequence[0][0]], "g2_offset_v": bench.HELD_G2_OFFSET_V,
                       "chain_start_v": 0.0, "y_az_v": 0.0})
        if line_start_v is not None:
            values.update({"line_start_v": line_start_v, "g2_offset_v": fitted["primary_follower_vgs_v"],
                           "primary_start_shift_v": 0.0})
    if any(not 0 <= pixel < len(starts) for pixel, _ in sequence):
        raise ModelFailed("a row selects a pixel that the run does not hold")
    values.update(_precharge(precharge, sequence, drv_on_cycle))
    values.update({"row_count": len(sequence), "row_pixel": [pixel for pixel, _ in sequence],
                   "row_command_v": [COMMAND_V * command for _, command in sequence], "pixel_start_v": starts})
    return values


def _precharge(settings, sequence, drv_on_cycle):
    """The precharge's entries of params.vh; per-row levels and currents repeat a single value."""
    settings = {**PRECHARGE, **(settings or {})}
    unknown = set(settings) - set(PRECHARGE)
    if unknown or settings["way"] not in PRECHARGE_WAYS:
        raise ModelFailed(f"unknown precharge settings {sorted(unknown) or settings['way']}")
    way = settings["way"]
    if way != "none" and not settings["on_cycle"] < settings["off_cycle"] <= drv_on_cycle:
        raise ModelFailed("the precharge must end before drv closes, after it starts")
    if settings["tau_s"] <= 0:
        raise ModelFailed("the precharge's time constant must be positive")

    def per_row(value, name):
        if value is None:
            if (way, name) in (("level", "level_v"), ("replica", "replica_a")):
                raise ModelFailed(f"the precharge way {way} needs {name}")
            value = 0.0
        value = list(value) if isinstance(value, (list, tuple)) else [value] * len(sequence)
        if len(value) != len(sequence):
            raise ModelFailed(f"{name} gives {len(value)} rows for {len(sequence)}")
        return [float(entry) for entry in value]

    levels, currents = per_row(settings["level_v"], "level_v"), per_row(settings["replica_a"], "replica_a")
    start = settings["replica_start_v"]
    if way == "replica" and start is None:
        raise ModelFailed("the replica needs its starting gate")
    return {
        "precharge_way": PRECHARGE_WAYS[way], "precharge_offset_v": settings["offset_v"],
        "precharge_tau_s": settings["tau_s"], "precharge_slew_up_v_per_s": settings["slew_up_v_per_s"],
        "precharge_slew_down_v_per_s": settings["slew_down_v_per_s"],
        "t_precharge_on_s": CYCLE0_S + settings["on_cycle"] * CYCLE_S,
        "t_precharge_off_s": CYCLE0_S + settings["off_cycle"] * CYCLE_S,
        "replica_offset_v": settings["replica_offset_v"], "replica_cap_f": settings["replica_cap_f"],
        "replica_start_v": 0.0 if start is None else start,
        "row_level_v": levels, "row_replica_a": currents,
    }


def header(values, tables):
    """params.vh: one real a parameter, the primary's and the rows' tables loaded by tasks."""
    errors = np.asarray(tables[TABLES[0]], float)
    columns = [np.asarray(tables[name], float) for name in TABLES[1:]]
    if errors.size < 2 or any(column.shape != errors.shape for column in columns):
        raise ModelFailed("the primary's tables differ in length")
    # zero error: no rate, and no step of out
    errors = np.concatenate([errors, [0.0]])
    columns = [np.concatenate([column, [0.0]]) for column in columns]
    order = np.argsort(errors)
    errors, columns = errors[order], [column[order] for column in columns]
    if np.any(np.diff(errors) <= 0) or not all(np.all(np.isfinite(column)) for column in columns):
        raise ModelFailed("the primary's tables are not rising, finite lists")
    points = errors.size
    arrays = {name: values[name] for name in ROWS if name in values}
    if set(arrays) != set(ROWS) or len(arrays["row_pixel"]) != values["row_count"]:
        raise ModelFailed("the rows' tables are missing or differ from row_count")
    lines = ["// generated by measure/model.py for one run", f"localparam int RATE_POINTS = {points};",
             f"localparam int DELAY_MAX = {DELAY_MAX};", f"localparam int PIXELS = {len(arrays['pixel_start_v'])};"]
    for name, value in values.items():
        if name in ROWS:
            continue
        if not math.isfinite(value):
            raise ModelFailed(f"{name} is not finite")
        kind = "integer" if name in INTEGERS else "real"
        text = f"{int(value)}" if kind == "integer" else f"{value:.12e}"
        lines.append(f"{kind} {name} = {text};")
    for name, kind in ROWS.items():
        if not all(math.isfinite(entry) for entry in arrays[name]):
            raise ModelFailed(f"{name} is not finite")
        lines.append(f"{'integer' if kind is int else 'real'} {name} [0:{len(arrays[name]) - 1}];")
    lines += [f"real rate_error [0:{points - 1}];", f"real rate_table [0:{len(columns) - 1}][0:{points - 1}];",
              "task load_tables;", "begin"]
    for k in range(points):
        lines.append(f"    rate_error[{k}] = {errors[k]:.12e};")
        for column, values_k in enumerate(columns):
            lines.append(f"    rate_table[{column}][{k}] = {values_k[k]:.12e};")
    lines += ["end", "endtask", "task load_rows;", "begin"]
    for name, kind in ROWS.items():
        for k, entry in enumerate(arrays[name]):
            lines.append(f"    {name}[{k}] = {int(entry) if kind is int else format(entry, '.12e')};")
    lines += ["end", "endtask", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(folder, name, values, tables):
    """Compile and run the model once; its table as ngspice wrdata pairs."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "params.vh").write_text(header(values, tables))
    build = subprocess.run(["iverilog", "-g2012", "-I", str(place), "-o", str(place / "loop.vvp"), str(SOURCE)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelFailed(f"iverilog failed on {name}: {build.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", "loop.vvp"], cwd=place, capture_output=True, text=True, timeout=600)
    (place / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout or "fatal" in done.stdout.lower():
        raise ModelFailed(f"the model run {name} failed; see {place / 'vvp.log'}")
    return place / "loop.txt"


def row_figures(folder, name, fitted, corner, conditions, preset):
    table = run(folder, name, parameters(fitted, corner, conditions, "row", preset=preset), fitted)
    data = waveform.read_wrdata(table, row.NAMES)
    return data, row.figures(data, corner["vddl"], COMMAND_V * 100.0, preset * 100.0)


def loop_gain(folder, name, fitted, corner, conditions):
    """Loop gain at the tones, broken at the drive line at full scale."""
    table = run(folder, name, parameters(fitted, corner, conditions, "open"), fitted)
    data = waveform.read_wrdata(table, ["injected", "returned", "light"])
    record = data["time"] >= LEAD_IN_S - 1e-12
    freqs = TONE_F0_HZ * np.arange(1, TONE_COUNT + 1)
    ratio = loop.tone_response(data["time"][record], data["injected"][record], data["returned"][record], freqs)
    return freqs, -ratio


def ring(data, start, stop):
    """Largest spectral line of the light between start and stop: (kHz, peak-to-peak % FS)."""
    inside = (data["time"] >= start) & (data["time"] <= stop)
    light = data["light"][inside]
    if light.size < 64:
        raise ValueError("the ring window holds too few points")
    # zero-padded to 16 times the window, so the peak is read to about 3 kHz
    size = 16 * light.size
    spectrum = np.abs(np.fft.rfft((light - light.mean()) * np.hanning(light.size), size))
    freqs = np.fft.rfftfreq(size, SAMPLE_S)
    band = freqs > 20e3
    peak = freqs[band][np.argmax(spectrum[band])]
    return peak / 1e3, (light.max() - light.min()) / light.mean() * 100.0


def phase_margins(folder, fitted, corner):
    margins = {}
    for pole in POLES_HZ:
        for eta in ETAS:
            label = f"{pole / 1e3:.0f}k_{str(eta).replace('.', 'p')}"
            freqs, gain = loop_gain(folder, f"open_{label}", fitted, corner, {"oled_pole": pole, "oled_eta": eta})
            margins[label] = (loop.phase_margin(freqs, gain), loop.crossover(freqs, gain)[0])
    return margins


# ----------------------------------------------------------------------------
# Block fits and the transistor step
# ----------------------------------------------------------------------------

def fit_environment(env):
    """The bench's environment with the reference OLED in its header.

    The model's rows carry no OLED conditions, so the block decks that load
    a pixel with the OLED bench model get the reference ones here.
    """
    text = Path(env["header"]).read_text()
    missing = [f".param {name}={value:g}" for name, value in REFERENCE.items()
               if not re.search(rf"(?im)^\.param\s+{name}\s*=", text)]
    header = Path(env["dir"]) / "model_header.spice"
    header.write_text(text.rstrip("\n") + "\n" + "".join(line + "\n" for line in missing))
    return {**env, "header": str(header)}


def block_fits(env):
    from measure import fit_chain, fit_lead, fit_pixel, fit_primary
    fitted, sources = {}, {}
    env = fit_environment(env)
    # fit_lead reads the lead step that fit_primary's hold deck wrote
    for module in (fit_primary, fit_lead, fit_pixel, fit_chain):
        for name, (value, source) in module.fit(env).items():
            fitted[name] = value
            sources[name] = source
    return fitted, sources


def transistor_step(env, corner, result):
    """The step bench's run at the reference conditions, into result."""
    try:
        gate = bench.preset(env, 0.01)
        bench.column(env, "row", "transistor_step", {"run_stop": bench.ROW_STOP_S, **REFERENCE},
                     bench.initial_conditions(gate, corner["vdd"]))
        data = waveform.read_wrdata(env["dir"] / "row.txt", row.NAMES)
        shutil.copy(env["dir"] / "row.txt", env["dir"] / "transistor_step.txt")
        result["figures"] = row.figures(data, corner["vddl"], COMMAND_V * 100.0, 1.0)
    except (bench.SimulationFailed, ValueError) as error:
        result["error"] = str(error)


def settle_error_pct(model_us, transistor_us):
    if not (math.isfinite(model_us) and math.isfinite(transistor_us)) or transistor_us <= 0:
        raise ValueError("a settling time is missing, so the two cannot be compared")
    # rounded, so equal times do not print as a rounding residue
    return round(abs(model_us - transistor_us) / transistor_us * 100.0, 6)


def _corner():
    return {"vdd": float(os.environ.get("SIGNOFF_VDD", "3.3")), "vddl": float(os.environ.get("SIGNOFF_VDDL", "1.2")),
            "temp": float(os.environ.get("SIGNOFF_TEMP", "27"))}


SHOWN = {}


def _show(name, value, note=""):
    SHOWN[name] = float(value)
    print(f"{name} = {value:.6g}" + (f"  ({note})" if note else ""))


def main(argv):
    env = bench._environment()
    corner = _corner()
    folder = env["dir"] / "model"
    folder.mkdir(exist_ok=True)

    # the transistor step runs beside the block fits and the model
    result = {}
    step = threading.Thread(target=transistor_step, args=(env, corner, result))
    step.start()

    fitted, sources = block_fits(env)
    errors = fitted["primary_rate_error_v"]
    for name, value in fitted.items():
        if name == "primary_rate_error_v":
            continue
        if isinstance(value, list):
            for k, entry in enumerate(value):
                _show(f"{name}_{k}", entry, f"at e = {errors[k]:g} V, {sources[name]}")
        else:
            _show(name, value, sources[name])

    # reproduction cases
    _, step_model = row_figures(folder, "step", fitted, corner, REFERENCE, 0.01)
    _, overshoot_model = row_figures(folder, "overshoot", fitted, corner, REFERENCE, 0.9)
    ring_data, _ = row_figures(folder, "ring", fitted, corner, RING, 0.01)
    end = CYCLE0_S + DRV_OFF_CYCLE * CYCLE_S
    ring_khz, ring_pp = ring(ring_data, end - RING_WINDOW_S, end)
    _show("model_settle_us", step_model["settle_us"], "60 kHz, eta 0.2")
    _show("model_static_error_pct", step_model["static_error_pct"], "60 kHz, eta 0.2")
    _show("model_overshoot_pct", overshoot_model["overshoot_pct"], "90% to 100%, 60 kHz, eta 0.2")
    _show("model_ring_khz", ring_khz, "1% to 100%, 200 kHz, eta 0.4, over the last 20 us before drv opens")
    _show("model_ring_pp_pct", ring_pp, "light's peak-to-peak over its mean")

    # phase margin
    margins = phase_margins(folder, fitted, corner)
    for label, (margin, crossing) in margins.items():
        _show(f"pm_{label}_deg", margin, f"crossover {crossing / 1e3:.1f} kHz")
    _show("pm_deg", min(margin for margin, _ in margins.values()), "least over the OLED poles and eta at full scale")

    step.join()
    if "error" in result:
        raise bench.SimulationFailed(f"the transistor step failed: {result['error']}")
    figures = result["figures"]
    _show("transistor_settle_us", figures["settle_us"], "step bench's run, 60 kHz, eta 0.2")
    _show("transistor_static_error_pct", figures["static_error_pct"], "step bench's run, 60 kHz, eta 0.2")
    try:
        _show("settle_error_pct", settle_error_pct(step_model["settle_us"], figures["settle_us"]))
    except ValueError as error:
        print(f"settle_error_pct not printed: {error}", file=sys.stderr)
    _keep(env)
    return 0


def _keep(env):
    (env["dir"] / "figures.json").write_text(json.dumps(SHOWN, indent=1) + "\n")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (bench.SimulationFailed, ModelFailed, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
