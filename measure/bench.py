# ============================================================================
# measure/bench.py      preset, column run and figures of one bench
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import row, rows, sensor_out, waveform

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# Starting level (fraction of full scale) of each pixel, and the run's end
PRESETS = {"step": 0.01, "overshoot": 0.9, "offset": 1.0, "rows": 0.01}
STOPS = {"step": 50e-6, "overshoot": 50e-6, "offset": 50e-6, "rows": 105e-6}
SENSOR_LEVELS = sensor_out.LEVELS
SENSE_CAP_F = 0.8e-12
NGSPICE_MINUTES = 80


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
    bad = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b|.*[Tt]imestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad:
        raise SimulationFailed(f"ngspice on {deck.name} failed ({bad[0].strip() if bad else f'exit code {done.returncode}'}); see {log}")
    return text


def _value(text, name, deck):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise SimulationFailed(f"{deck} printed no {name}") from None


def preset(env, level):
    """Gate and anode voltages of a pixel at the given level, from the preset deck."""
    lines = [f".include {env['header']}", f".include {env['netlist']}", f".include {BENCHES / 'preset.sp'}",
             *_header_params(env["header"]), f".param preset_level={level}"]
    text = _run(env["dir"], f"preset_{level}", lines)
    return _value(text, "gate_preset", "the preset deck"), _value(text, "anode_preset", "the preset deck")


def column(env, bench, name, values):
    """Run a column deck with the preset and the corner's parameters."""
    link = env["dir"] / "$root"
    if not link.exists():
        # d_cosim lower-cases its sim_args and does not expand $ROOT, so the
        # path "$root/build/rtl/sequencer.vvp" is made to resolve from here.
        link.symlink_to(ROOT)
    lines = [f".include {env['header']}", f".include {env['netlist']}", f".include {BENCHES / (bench + '.sp')}",
             *_header_params(env["header"]), ".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items())]
    return _run(env["dir"], name, lines)


def whole(data, bench):
    """The deck stops early where the chain saturates after az; such a run has no level."""
    end = data["time"][-1]
    if end < 0.99 * STOPS[bench]:
        raise SimulationFailed(f"the run stopped at {end * 1e6:.2f} us because fb left 0.3 V to 2.9 V after az "
                               "(the chain saturated), so the row has no level to measure")
    return data


def main(argv):
    if len(argv) != 2 or argv[1] not in (*PRESETS, "sensor_out"):
        raise SystemExit(f"usage: python3 -m measure.bench {'|'.join([*PRESETS, 'sensor_out'])}")
    bench = argv[1]
    env = _environment()
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    eta = float(os.environ.get("SIGNOFF_OLED_ETA", "0.2"))

    if bench == "sensor_out":
        currents, slopes = [], []
        for level in SENSOR_LEVELS:
            gate, anode = preset(env, float(level))
            photocurrent = float(level) * 2e-9
            stop = 250e-6 + 0.2 * SENSE_CAP_F / photocurrent
            column(env, bench, f"sensor_out_{level}", {"gate_preset": gate, "anode_preset": anode, "sensor_stop": stop})
            data = waveform.read_wrdata(env["dir"] / "sensor_out.txt", ["pad", "light", "rst"])
            slope, light = sensor_out.ramp_slope(data, vddl)
            currents.append(eta * light * 1e-9)
            slopes.append(slope)
            print(f"slope_{level.replace('.', 'p')}_v_per_s = {slope:.6g}")
        print(f"linearity_pct = {sensor_out.line_residual_pct(currents, slopes):.4f}")
        return 0

    gate, anode = preset(env, PRESETS[bench])
    print(f"gate_preset_v = {gate:.6g}")
    column(env, bench, bench, {"gate_preset": gate, "anode_preset": anode})
    if bench == "rows":
        data = whole(waveform.read_wrdata(env["dir"] / "rows.txt", ["sense", "light0", "light1", "drv0", "drv1"]), bench)
        for index, (error, held) in enumerate(rows.held_errors(data, vddl)):
            print(f"held{index}_pct = {held:.4f}")
            print(f"error_pct = {abs(error):.4f}")
        return 0
    command, preset_pct, printed = row.BENCHES[bench]
    data = whole(waveform.read_wrdata(env["dir"] / f"{bench}.txt", row.NAMES), bench)
    found = row.figures(data, vddl, command, preset_pct)
    for key in printed:
        print(f"{key} = {found[key]:.6g}")
    if bench == "step":
        print("idd_ua not printed: the sequencer's power report of the flow is not built", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimulationFailed, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
