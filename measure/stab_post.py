# ============================================================================
# measure/stab_post.py  phase margins of the stab bench's loop gains
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.loop import phase_margin  # noqa: E402

LOOPS = ("loop_diff_ph1.txt", "loop_diff_ph2.txt", "loop_gain_ph1.txt", "loop_gain_ph2.txt")


def read_loop(path):
    """Frequency and complex loop gain from wrdata columns f, Re, f, Im."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or not np.allclose(data[:, 0], data[:, 2]):
        raise ValueError(f"{path} does not hold frequency, real and imaginary columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    for name in LOOPS:
        freq, loop = read_loop(run / name)
        print(f"pm_deg = {phase_margin(freq, loop):.2f}")


if __name__ == "__main__":
    main()
