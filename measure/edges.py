"""Threshold crossings of sampled waveforms."""

import numpy as np


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation between samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal arrays of two samples or more")
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def time_above(time, value, level, start, stop):
    """Seconds within [start, stop] that value spends above level, with crossings interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if stop <= start:
        raise ValueError("the window is empty")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    grid = np.union1d(grid, crossings(time, value, level, True))
    grid = np.union1d(grid, crossings(time, value, level, False))
    grid = grid[(grid >= start) & (grid <= stop)]
    middle = 0.5 * (grid[:-1] + grid[1:])
    high = np.interp(middle, time, value) > level
    return float(np.sum(np.diff(grid)[high]))


def mean_over(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal on the samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise ValueError("the window is empty or outside the waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))
