# ============================================================================
# measure/rows.py       held error of the rows bench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from measure import level, waveform

COMMANDS_PCT = (100.0, 70.0)


def held_errors(data, vddl, commands=COMMANDS_PCT):
    """Command minus held level, in % FS, for each row."""
    errors = []
    for row, command in enumerate(commands):
        opens = waveform.edges(data["time"], data[f"drv{row}"], vddl / 2, rising=False)
        if opens.size == 0:
            raise ValueError(f"the drive switch of row {row} never opens")
        held = level.held_level_pct(data["time"], data["sense"], data[f"light{row}"], opens[0])
        errors.append((command - held, held))
    return errors


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    data = waveform.read_wrdata(folder / "rows.txt", ["sense", "light0", "light1", "drv0", "drv1"])
    for row, (error, held) in enumerate(held_errors(data, vddl)):
        print(f"held{row}_pct = {held:.4f}")
        print(f"error_pct = {abs(error):.4f}")


if __name__ == "__main__":
    sys.exit(main())
