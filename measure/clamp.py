# ============================================================================
# measure/clamp.py      OLED current under the clamp, loop at its extreme
# ============================================================================

import sys

import numpy as np

from measure import bench, waveform

DECK = bench.BENCHES / "clamp.sp"
NAMES = ["out", "drive", "gate", "x", "g2", "c", "cq", "light", "anode"]

# Starting levels (fraction of full scale) of the held primary
CASES = {"low": 0.01, "high": 1.0}
RUN_STOP_S = 46.5e-6

# The OLED model's light output carries 1 V per nA of diode current.
LIGHT_NA_PER_V = 1.0


def peak_na(data, stop=RUN_STOP_S):
    """Largest OLED diode current of a run, in nA; the run must reach its end."""
    if data["time"][-1] < stop * (1 - 1e-6):
        raise ValueError(f"the run ends at {data['time'][-1] * 1e6:.4g} us, before {stop * 1e6:.4g} us")
    return float(np.max(data["light"])) * LIGHT_NA_PER_V


def end_na(data):
    """OLED diode current at the end of the run, in nA."""
    return float(data["light"][-1]) * LIGHT_NA_PER_V


def worst(figures):
    """Largest figure of the cases, and its case."""
    if not figures:
        raise ValueError("no case gave a figure")
    case = max(figures, key=figures.get)
    return figures[case], case


def run_case(env, name, level):
    """One run from the held primary at a preset level."""
    gate = bench.preset(env, level)
    values = {"start_level": gate, "g2_start": gate - bench.HELD_G2_OFFSET_V, "x_start": bench.HELD_MILLER_V,
              "run_stop": RUN_STOP_S}
    record = env["dir"] / "clamp.txt"
    record.unlink(missing_ok=True)
    # the deck sets the held primary's start itself, so no .ic line
    bench.column(env, DECK.stem, f"clamp_{name}", values, "")
    if not record.exists():
        raise bench.SimulationFailed(f"clamp_{name} wrote no {record.name}")
    kept = env["dir"] / f"clamp_{name}.txt"
    record.replace(kept)
    return waveform.read_wrdata(kept, NAMES)


def main():
    env = bench._environment()
    peaks, ends = {}, {}
    for name, level in CASES.items():
        data = run_case(env, name, level)
        peaks[name], ends[name] = peak_na(data), end_na(data)
        print(f"peak_{name}_na = {peaks[name]:.6g}")
        print(f"end_{name}_na = {ends[name]:.6g}")
    print(f"peak_na = {worst(peaks)[0]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.SimulationFailed, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
