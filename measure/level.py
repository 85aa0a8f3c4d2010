# ============================================================================
# measure/level.py      sensed level from the sense line's slope
# ============================================================================

import numpy as np

from measure import waveform

# Drawn transfer of the chain, from the capacitor ratios of fb_diff and
# fb_gain at 5 MHz: the mean of fb moves by TRANSFER_S times the sense
# line's slope. tau_d = C_d/(f C_sc), G = C1/C2, and k_avg is the chain's
# time-average factor with q = C_sc/C_f = 0.5 and ph1 high 45% of the period
# (its formula is in fb_diff.sch).
TAU_D_S = 10e-6
GAIN = 28.0
K_AVG = 0.9926
TRANSFER_S = TAU_D_S * GAIN * K_AVG
SPAN_V = 1.0
WINDOW_S = 5e-6
CLOCK_S = 200e-9


def level_pct(sense_slope, transfer_s=TRANSFER_S):
    """Light level in % FS read from the sense line's slope (V/s, falling with light)."""
    return -sense_slope * transfer_s / SPAN_V * 100.0


def held_level_pct(time, sense, light, drive_open, end=None):
    """Sensed level over the window before the drive switch opens, scaled by the
    light's change from then to the end of the record."""
    sensed = level_pct(waveform.period_slope(time, sense, drive_open - WINDOW_S, drive_open, CLOCK_S))
    end = time[-1] if end is None else end
    at_open, at_end = np.interp([drive_open, end], time, light)
    if at_open <= 0:
        raise ValueError("no light when the drive switch opens")
    return sensed * at_end / at_open
