"""Frequency from interpolated zero crossings."""

import numpy as np
from scipy import stats

from measure import MeasureError

MIN_CROSSINGS = 8


def crossings(time, value, level=0.0, rising=True):
    """Times at which value passes level, in the given direction, by linear interpolation."""
    time = np.asarray(time, float)
    shifted = np.asarray(value, float) - level
    before, after = shifted[:-1], shifted[1:]
    if rising:
        found = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        found = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[found] / (before[found] - after[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def fit_frequency(time, value, start, stop, level=0.0):
    """Frequency in Hz as the least-squares slope of rising crossing times against cycle number."""
    time = np.asarray(time, float)
    if start >= stop:
        raise MeasureError(f"empty window {start} to {stop} s")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the waveform "
                           f"({time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns)")
    inside = (time >= start) & (time <= stop)
    edges = crossings(time[inside], np.asarray(value, float)[inside], level)
    if len(edges) < MIN_CROSSINGS:
        raise MeasureError(f"{len(edges)} rising crossings between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, "
                           f"too few to fit (no oscillation?)")
    periods = np.diff(edges)
    # a missed or doubled edge shows as a period far from the median
    median = np.median(periods)
    if np.any(np.abs(periods - median) > 0.25 * median):
        raise MeasureError(f"irregular crossings between {start * 1e9:.1f} and {stop * 1e9:.1f} ns "
                           f"(periods {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps)")
    fit = stats.linregress(np.arange(len(edges)), edges)
    return 1.0 / fit.slope


def window_drift(time, value, start, stop, level=0.0):
    """Frequency of the second half of a window less that of the first, in Hz."""
    middle = 0.5 * (start + stop)
    return fit_frequency(time, value, middle, stop, level) - fit_frequency(time, value, start, middle, level)
