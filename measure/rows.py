# ============================================================================
# measure/rows.py       held error of the rows bench
# ============================================================================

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
