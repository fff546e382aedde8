"""Swing and start-up time of a differential oscillation."""

import numpy as np

from measure import MeasureError
from measure.frequency import crossings

SETTLED_CYCLES = 40


def cycle_swings(time, value):
    """(cycle end times, peak-to-peak of each cycle between rising mean crossings)."""
    value = np.asarray(value, float)
    edges = crossings(time, value, level=float(np.mean(value[len(value) // 2:])))
    if len(edges) < SETTLED_CYCLES + 2:
        raise MeasureError(f"{len(edges)} cycles in the waveform, too few to find its swing (no oscillation?)")
    index = np.searchsorted(time, edges)
    swings = np.array([np.ptp(value[first:last + 1]) for first, last in zip(index[:-1], index[1:])])
    return edges[1:], swings


def final_swing(time, value):
    """Peak-to-peak swing over the last settled cycles."""
    _, swings = cycle_swings(time, value)
    return float(np.median(swings[-SETTLED_CYCLES:]))


def t90(time, value, enable_time):
    """Time from enable until the swing first reaches 90% of its final value and stays there."""
    ends, swings = cycle_swings(time, value)
    final = float(np.median(swings[-SETTLED_CYCLES:]))
    below = np.nonzero(swings < 0.9 * final)[0]
    if len(below) == 0:
        first = 0
    else:
        first = below[-1] + 1
        if first >= len(swings) - SETTLED_CYCLES // 2:
            raise MeasureError("swing had not settled at 90% of its final value before the run ended")
    # start of the first cycle that stays above 90%
    start = ends[first - 1] if first > 0 else ends[0]
    if start < enable_time:
        raise MeasureError("swing was already at 90% before enable (an initial condition, not a start-up)")
    return start - enable_time
