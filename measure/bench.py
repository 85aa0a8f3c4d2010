# ============================================================================
# measure/bench.py      preset, column run and figures of one bench
# ============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import row, rows, sensor_out, waveform

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# Starting level (fraction of full scale) of each bench's pixels
PRESETS = {"step": 0.01, "overshoot": 0.9, "offset": 1.0, "rows": 0.01}

# Run lengths: a single row ends just after its drive switch opens at cycle
# 236, the rows run at the end of row 1. Cycle 0 starts 91 ns into the run.
CYCLE0_S = 91e-9
ROW_STOP_S = CYCLE0_S + 237 * row.CLOCK_S
ROWS_STOP_S = CYCLE0_S + 2 * 256 * row.CLOCK_S
SENSOR_LEVELS = sensor_out.LEVELS
SENSE_CAP_F = 0.8e-12
NGSPICE_MINUTES = 80

# A hand-picked .options line after the corner's, for the convergence run
OPTIONS_OVERRIDE = "COLUMN_SPICE_OPTIONS"

FALLBACK = "Transient op started"

# The held primary's start in the column decks: g2 below the drive line, and
# the Miller nodes x, xz and n1
HELD_G2_OFFSET_V = 0.59
HELD_MILLER_V = 0.526


class SimulationFailed(RuntimeError):
    pass


def _environment():
    try:
        return {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
        }
    except KeyError as missing:
        raise SimulationFailed(f"{missing} is not set: run this under signoff (signoff sim or signoff run)") from None


def _header_params(header):
    """The header's .param lines, which the deck's own defaults would otherwise override."""
    return [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]


def check_log(text, deck):
    """Fail on an ngspice error, a stalled step or an operating point that fell back to a transient."""
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal)\b|.*[Tt]imestep too small|.*simulation\(s\) aborted", line)]
    if bad:
        raise SimulationFailed(f"ngspice on {deck} failed ({bad[0].strip()})")
    if FALLBACK in text:
        raise SimulationFailed(f"the operating point of {deck} did not converge as DC ('{FALLBACK}' in its log)")


def _run(folder, name, lines):
    """Write a deck from lines, run ngspice on it, return its log."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {name}", *lines, ".end", ""]))
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"ngspice on {deck.name} ran out of time") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    check_log(text, deck.name)
    if done.returncode != 0:
        raise SimulationFailed(f"ngspice on {deck.name} failed (exit code {done.returncode}); see {log}")
    return text


def _value(text, name, deck):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise SimulationFailed(f"{deck} printed no {name}") from None


def preset(env, level):
    """Gate voltage of a pixel at the given level, from the preset deck."""
    lines = [f".include {env['header']}", f".include {env['netlist']}", f".include {BENCHES / 'preset.sp'}",
             *_header_params(env["header"]), f".param preset_level={level}"]
    text = _run(env["dir"], f"preset_{level}", lines)
    return _value(text, "gate_preset", "the preset deck")


def initial_conditions(gate, vdd, sensor=False):
    """Pixel gates and the held primary at the preset.

    hold floats the primary's second-stage input at the operating point, so
    its Miller nodes are set with the drive line. In sensor-out the second
    pixel and the drive line are off, and the Miller nodes are left free
    because held they stopped the operating point at the cold corner. The
    anodes are left to the operating point: held there as well, the OLED
    diode stopped it from converging.
    """
    drive = vdd if sensor else gate
    nodes = {
        "xcolumn.xpixel0.gate": gate, "xcolumn.xpixel1.gate": drive,
        "xcolumn.drive": drive, "xcolumn.xprimary.g2": drive - HELD_G2_OFFSET_V,
    }
    if not sensor:
        nodes.update({f"xcolumn.xprimary.{node}": HELD_MILLER_V for node in ("x", "xz", "n1")})
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in nodes.items())


def column(env, deck, name, values, ic):
    """Run a column deck with the preset and the corner's parameters."""
    link = env["dir"] / "$root"
    if not link.exists():
        # d_cosim lower-cases its sim_args and does not expand $ROOT, so the
        # path "$root/build/rtl/sequencer_cosim.vvp" is made to resolve from here.
        link.symlink_to(ROOT)
    lines = [f".include {env['header']}", f".include {env['netlist']}", f".include {BENCHES / (deck + '.sp')}",
             *_header_params(env["header"]), ".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items()),
             ic]
    override = os.environ.get(OPTIONS_OVERRIDE)
    if override:
        lines.append(f".options {override}")
    return _run(env["dir"], name, lines)


def row_start(env, data, vddl):
    """The chain's reading and the gate's step when the loop closes.

    The gate's step is judged against the gate step of 1% FS at full scale,
    read from two preset runs at the corner.
    """
    step_1pct = (preset(env, 1.0) - preset(env, 1.01)) * 1e3
    if step_1pct <= 0:
        raise ValueError("the preset gate does not fall from 100% to 101% FS")
    bright = row.gate_step_bright_mv(data, vddl)
    return {
        "chain_at_closing_pct": abs(row.chain_at_closing_pct(data, vddl)),
        "gate_step_bright_mv": bright,
        "gate_step_1pct_mv": step_1pct,
        "gate_step_ratio": max(bright, 0.0) / step_1pct,
    }


def _print(figures, keys, folder=None):
    """Print the figures as signoff reads them, and keep them in the run folder."""
    for key in keys:
        print(f"{key} = {figures[key]:.6g}")
    if folder is not None:
        (Path(folder) / "figures.json").write_text(json.dumps({key: figures[key] for key in keys}, indent=1) + "\n")


def main(argv):
    if len(argv) != 2 or argv[1] not in (*PRESETS, "sensor_out"):
        raise SystemExit(f"usage: python3 -m measure.bench {'|'.join([*PRESETS, 'sensor_out'])}")
    bench = argv[1]
    env = _environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    eta = float(os.environ.get("SIGNOFF_OLED_ETA", "0.2"))

    if bench == "sensor_out":
        currents, slopes = [], []
        for level in SENSOR_LEVELS:
            gate = preset(env, float(level))
            photocurrent = float(level) * 2e-9
            stop = 250e-6 + 0.2 * SENSE_CAP_F / photocurrent
            column(env, "sensor_out", f"sensor_out_{level}", {"sensor_stop": stop},
                   initial_conditions(gate, vdd, sensor=True))
            data = waveform.read_wrdata(env["dir"] / "sensor_out.txt", ["pad", "light", "rst"])
            slope, light = sensor_out.ramp_slope(data, vddl)
            currents.append(eta * light * 1e-9)
            slopes.append(slope)
            print(f"slope_{level.replace('.', 'p')}_v_per_s = {slope:.6g}")
        print(f"linearity_pct = {sensor_out.line_residual_pct(currents, slopes):.4f}")
        return 0

    gate = preset(env, PRESETS[bench])
    print(f"gate_preset_v = {gate:.6g}")
    ic = initial_conditions(gate, vdd)
    if bench == "rows":
        column(env, "rows", "rows", {"run_stop": ROWS_STOP_S}, ic)
        data = waveform.read_wrdata(env["dir"] / "rows.txt", rows.NAMES)
        for index, (error, held) in enumerate(rows.held_errors(data, vddl)):
            print(f"held{index}_pct = {held:.4f}")
            print(f"error_pct = {abs(error):.4f}")
        print(f"line_step_mv = {rows.line_step_mv(data, vddl):.4f}")
        print(f"fb_at_az_v = {rows.fb_at_az_v(data, vddl):.4f}")
        start, _ = row.timing(data, vddl, drive="drv0")
        _print(row.quiet_nodes(data, start, data["time"][-1]), row.QUIET)
        return 0

    command, preset_pct, printed = row.BENCHES[bench]
    column(env, "row", bench, {"run_stop": ROW_STOP_S}, ic)
    data = waveform.read_wrdata(env["dir"] / "row.txt", row.NAMES)
    figures = row.figures(data, vddl, command, preset_pct)
    if bench == "overshoot":
        figures.update(row_start(env, data, vddl))
    _print(figures, printed, env["dir"])
    if bench == "step":
        print("idd_ua not printed: the sequencer's power report of the flow is not built", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimulationFailed, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
