"""Highest input frequency that vco_div8 divides by exactly 8, from the div8_sweep bench."""

import sys

import numpy as np

from measure import MeasureError
from measure.div8_edges import CYCLES_PER_EDGE, slips
from measure.frequency import crossings
from measure.waveform import log_value, read_transient, report

FREQUENCY_TOLERANCE = 1e-3


def divides(time, drive, div8, vddd, frequency, settle, window):
    """True where every DIV8 period in the window spans exactly eight drive cycles.

    The window opens `settle` drive cycles into the run and holds `window` of them. A DIV8 that stops or
    never starts in the window fails, as a wrong count does.
    """
    if time[-1] < (settle + window) / frequency:
        raise MeasureError(f"the step at {frequency / 1e9:.3f} GHz ends at {time[-1] * 1e9:.2f} ns, "
                           f"before its window closes")
    cycles = crossings(time, drive, vddd / 2)
    if len(cycles) < settle + window:
        raise MeasureError(f"{len(cycles)} drive cycles at {frequency / 1e9:.3f} GHz, fewer than "
                           f"{settle + window}")
    measured = (len(cycles) - 1) / (cycles[-1] - cycles[0])
    if abs(measured / frequency - 1) > FREQUENCY_TOLERANCE:
        raise MeasureError(f"the drive runs at {measured / 1e9:.4f} GHz where the step is "
                           f"{frequency / 1e9:.4f} GHz")
    opens, closes = cycles[settle - 1], cycles[settle + window - 1]
    edges = crossings(time, div8, vddd / 2)
    edges = edges[(edges >= opens) & (edges <= closes)]
    if len(edges) < window // CYCLES_PER_EDGE:
        return False
    return bool(np.all(slips(cycles, edges, CYCLES_PER_EDGE) == 0))


def highest(frequencies, passed):
    """The last frequency of the passing steps from the bottom of the sweep, and the first that fails.

    Raises where the first step already fails, and returns None as the failure where no step fails,
    so the top of the sweep is only a bound.
    """
    if len(frequencies) == 0 or len(frequencies) != len(passed):
        raise MeasureError(f"{len(frequencies)} frequencies for {len(passed)} results")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the sweep's frequencies do not rise")
    if not passed[0]:
        raise MeasureError(f"DIV8 already fails at the bottom of the sweep, {frequencies[0] / 1e9:.3f} GHz, "
                           f"so it never divides correctly")
    failing = [index for index, good in enumerate(passed) if not good]
    if not failing:
        return frequencies[-1], None
    return frequencies[failing[0] - 1], frequencies[failing[0]]


def main():
    vddd = log_value("vddd_v")
    start = log_value("start_ghz") * 1e9
    step = log_value("step_mhz") * 1e6
    steps = int(log_value("steps"))
    settle = int(log_value("settle_cycles"))
    window = int(log_value("window_cycles"))
    if not vddd > 0:
        raise MeasureError(f"logic rail of {vddd} V")
    if steps < 2 or settle < 1 or window < 2 * CYCLES_PER_EDGE:
        raise MeasureError(f"a sweep of {steps} steps, {settle} settling and {window} counted cycles")
    frequencies = start + step * np.arange(steps)
    passed = []
    for index, frequency in enumerate(frequencies):
        time, (drive, div8) = read_transient(f"div8_step_{index}.txt", 2)
        passed.append(divides(time, drive, div8, vddd, frequency, settle, window))
        print(f"step {index}: {frequency / 1e9:.3f} GHz, {'divides by 8' if passed[-1] else 'fails'}")
    good, failed = highest(frequencies, passed)
    if failed is None:
        raise MeasureError(f"DIV8 divides correctly at every step up to the top of the sweep, "
                           f"{good / 1e9:.3f} GHz, which is only a bound on its highest frequency")
    report("divide_max_ghz", good / 1e9)
    report("first_failure_ghz", failed / 1e9)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"div8_sweep: {error}")
