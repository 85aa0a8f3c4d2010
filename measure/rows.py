# ============================================================================
# measure/rows.py       held error of the rows bench
# ============================================================================

import numpy as np

from measure import level, row, waveform

COMMANDS_PCT = (100.0, 70.0)
NAMES = ["sense", "light0", "light1", "az", "drv0", "drv1", "sel1", "vcm", "vb", "fb"]
STEP_WINDOW_S = 1e-6
BEFORE_S = 50e-9


def held_errors(data, vddl, commands=COMMANDS_PCT):
    """Command minus held level, in % FS, for each row."""
    errors = []
    for index, command in enumerate(commands):
        opens = waveform.edges(data["time"], data[f"drv{index}"], vddl / 2, rising=False)
        if opens.size == 0:
            raise ValueError(f"the drive switch of row {index} never opens")
        held = level.held_level_pct(data["time"], data["sense"], data[f"light{index}"], opens[0])
        errors.append((command - held, held))
    return errors


def line_step_mv(data, vddl):
    """Largest move of the sense line within a microsecond of sel passing to row 1."""
    passes = waveform.edges(data["time"], data["sel1"], vddl / 2, rising=True)
    if passes.size == 0:
        raise ValueError("sel never passes to row 1")
    steps = []
    for moment in passes:
        before = np.interp(moment - BEFORE_S, data["time"], data["sense"])
        after = (data["time"] >= moment) & (data["time"] <= moment + STEP_WINDOW_S)
        if np.count_nonzero(after) < 3:
            raise ValueError("the record ends within a microsecond of sel")
        steps.append(np.max(np.abs(data["sense"][after] - before)))
    return 1e3 * max(steps)


def fb_at_az_v(data, vddl):
    """Largest distance of fb from vcm when az opens, over the rows."""
    moments = row.cycle_zero(data, vddl) + row.AZ_OFF_CYCLE * row.CLOCK_S
    fb, vcm = np.interp(moments, data["time"], data["fb"]), np.interp(moments, data["time"], data["vcm"])
    return float(np.max(np.abs(fb - vcm)))
