# ============================================================================
# measure/waveform.py   transient figures from ngspice wrdata files
# ============================================================================

import numpy as np


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair per vector, by name."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: cannot read a wrdata table ({error})") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise ValueError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, for {len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    data = {"time": time}
    for k, name in enumerate(names):
        data[name] = table[:, 2 * k + 1]
    return data


def _window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 3:
        raise ValueError(f"the window {start:.4g} s to {stop:.4g} s holds fewer than three points")
    return inside


def slope(time, value, start, stop):
    """Least-squares slope in units per second over the window."""
    inside = _window(time, start, stop)
    return np.polyfit(time[inside], value[inside], 1)[0]


def period_means(time, value, start, stop, period):
    """Mean of value over each whole period from start to stop, and the periods' centres.

    A mean over exactly one clock period removes the clock's ripple, which a
    least-squares fit over a few periods would read as slope.
    """
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 2 or start < time[0] or start + count * period > time[-1] + 1e-15:
        raise ValueError(f"{start:.4g} s to {stop:.4g} s holds fewer than two whole periods of the record")
    bounds = start + period * np.arange(count + 1)
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    return bounds[:-1] + period / 2, np.diff(np.interp(bounds, time, cumulative)) / period


def period_slope(time, value, start, stop, period):
    """Least-squares slope of the period means over the window, in units per second."""
    centres, means = period_means(time, value, start, stop, period)
    return np.polyfit(centres, means, 1)[0]


def sliding_period_slope(time, value, start, stop, period, count):
    """Slope over each run of count period means, stepped by one period."""
    centres, means = period_means(time, value, start, stop, period)
    if centres.size < count:
        raise ValueError("the span is shorter than one window")
    runs = np.lib.stride_tricks.sliding_window_view(np.arange(centres.size), count)
    slopes = np.array([np.polyfit(centres[run], means[run], 1)[0] for run in runs])
    return centres[runs].mean(axis=1), slopes


def edges(time, value, threshold, rising):
    """Times where value crosses the threshold in the given direction, interpolated."""
    above = value > threshold
    change = np.nonzero(above[1:] != above[:-1])[0]
    change = change[above[change + 1] == rising]
    share = (threshold - value[change]) / (value[change + 1] - value[change])
    return time[change] + share * (time[change + 1] - time[change])


def settle_time(time, level, final, band, start):
    """Time from start until level stays within band of final; nan if it never does."""
    time, level = np.asarray(time, float), np.asarray(level, float)
    if time.size != level.size or time.size < 2 or not np.all(np.isfinite(level)):
        raise ValueError("time and level need equal, finite lengths")
    after = time >= start
    outside = np.nonzero(after & (np.abs(level - final) > band))[0]
    if outside.size == 0:
        return 0.0 if time[after].size else np.nan
    last = outside[-1]
    if last == time.size - 1:
        return np.nan
    return time[last + 1] - start


def overshoot_pct(level, initial, final):
    """Largest excursion beyond final, in percent of the step, in the step's direction."""
    level = np.asarray(level, float)
    step = final - initial
    if step == 0 or level.size == 0 or not np.all(np.isfinite(level)):
        raise ValueError("overshoot needs a step and finite levels")
    beyond = (level - final) / step
    return max(0.0, float(np.max(beyond))) * 100.0
