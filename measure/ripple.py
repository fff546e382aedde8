"""Frequency deviation under core-rail ripple, and the rail-to-frequency transfer fitted to a step."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from measure import MeasureError
from measure.frequency import MIN_CROSSINGS, crossings, fit_frequency
from measure.waveform import log_value, printed_value, read_transient, read_wrdata, report

END_S = 1070e-9
WINDOW_START_S = 400e-9

# the LO deviation that the datasheet's ripple limit allows
DEVIATION_LIMIT_HZ = 100e3

# a step response is read in bins this long, each holding about a dozen cycles
STEP_BIN_S = 5e-9


# RIPPLE
def cycle_frequencies(time, value, start, stop):
    """Frequency of every cycle between start and stop, from rising crossings, at each cycle's middle."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    edges = crossings(time[inside], value[inside])
    if len(edges) < MIN_CROSSINGS:
        raise MeasureError(f"{len(edges)} rising crossings between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, "
                           f"too few (no oscillation?)")
    periods = np.diff(edges)
    median = np.median(periods)
    if np.any(np.abs(periods - median) > 0.25 * median):
        raise MeasureError(f"irregular crossings between {start * 1e9:.1f} and {stop * 1e9:.1f} ns "
                           f"(periods {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps)")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / periods


def sine_fit(time, value, frequency):
    """(mean, amplitude, phase in rad) of mean + slope t + A cos(wt + phase) fitted at a known frequency.

    The slope takes up what is left of start-up's settling, which would otherwise leak into A.
    """
    time = np.asarray(time, float)
    angle = 2 * np.pi * frequency * time
    design = np.column_stack([np.ones_like(angle), time - time.mean(), np.cos(angle), np.sin(angle)])
    (mean, _, cosine, sine), *_ = np.linalg.lstsq(design, np.asarray(value, float), rcond=None)
    return mean, math.hypot(cosine, sine), math.atan2(-sine, cosine)


def whole_periods(start, stop, frequency, least=2):
    """The window from start cut to a whole number of ripple periods, at least `least` of them."""
    count = math.floor((stop - start) * frequency + 1e-9)
    if count < least:
        raise MeasureError(f"{(stop - start) * 1e9:.0f} ns holds {count} ripple periods at "
                           f"{frequency / 1e6:.3g} MHz, fewer than {least}")
    return start, start + count / frequency


def ripple_pushing(time, vdiff, supply, frequency, start, stop):
    """(LO deviation in Hz peak, supply ripple in V peak, lag of the deviation in degrees) over whole periods."""
    start, stop = whole_periods(start, stop, frequency)
    middles, frequencies = cycle_frequencies(time, vdiff, start, stop)
    _, deviation, deviation_phase = sine_fit(middles, frequencies, frequency)

    # the supply is resampled evenly, since the solver's steps crowd around the LO's edges
    grid = np.linspace(start, stop, 2000, endpoint=False)
    _, ripple, ripple_phase = sine_fit(grid, np.interp(grid, time, supply), frequency)
    if not ripple > 0:
        raise MeasureError("the supply carries no ripple at the ripple frequency")
    lag = math.degrees(ripple_phase - deviation_phase)
    return deviation, ripple, (lag + 180) % 360 - 180


# STEP TRANSFER
def step_bins(time, value, step, stop, settle=5e-9, width=STEP_BIN_S):
    """(bin middles, frequencies) in consecutive bins from `settle` after the step up to stop."""
    stop = min(stop, time[-1])
    starts = np.arange(step + settle, stop - width + 1e-15, width)
    if len(starts) < 4:
        raise MeasureError("too little of the run after the step to read its response")
    return starts + width / 2, np.array([fit_frequency(time, value, first, first + width) for first in starts])


def fit_settling(middles, frequencies, step):
    """(settled frequency, its distance at the step, time constant) of f = f_settled + a exp(-(t - step) / tau)."""
    def curve(t, settled, distance, tau):
        return settled + distance * np.exp(-(t - step) / tau)

    guess = (frequencies[-1], frequencies[0] - frequencies[-1], 40e-9)
    try:
        (settled, distance, tau), _ = optimize.curve_fit(curve, middles, frequencies, p0=guess,
                                                          bounds=([0, -np.inf, 1e-9], [np.inf, np.inf, 1e-6]),
                                                          x_scale=(1e6, 1e6, 1e-8))
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"no exponential fits the step response: {error}") from None
    span = middles[-1] - step
    if not tau < span / 2:
        raise MeasureError(f"the fitted time constant {tau * 1e9:.0f} ns is not short against the "
                           f"{span * 1e9:.0f} ns after the step, so the run does not show it settle")
    return settled, distance, tau


def transfer_gain(settled_gain, step_gain, tau, frequency):
    """|df/dV| at a ripple frequency: the settled gain, with the step's excess passed through a high-pass at tau."""
    s = 2j * np.pi * frequency * tau
    return abs(settled_gain + (step_gain - settled_gain) * s / (1 + s))


def step_transfer(time, vdiff, before, step, stop, v_low, v_high):
    """(settled gain, gain at the step, time constant) from a supply step; gains in Hz/V with their signs."""
    middles, frequencies = step_bins(time, vdiff, step, stop)
    settled, distance, tau = fit_settling(middles, frequencies, step)
    delta = v_high - v_low
    if delta == 0:
        raise MeasureError("the two supply points are equal")
    return (settled - before) / delta, (settled + distance - before) / delta, tau


# RUNS
def ripple_main():
    time, (vdiff, supply) = read_transient("ripple.txt", 2, END_S)
    frequency = log_value("ripple_hz")
    deviation, ripple, lag = ripple_pushing(time, vdiff, supply, frequency, WINDOW_START_S, END_S)
    pushing = deviation / ripple

    report("ripple_mhz", frequency / 1e6)
    report("ripple_mv", ripple * 1e3)
    report("deviation_khz", deviation / 1e3)
    report("deviation_lag_deg", lag)
    report("pushing_mhz_per_v", pushing / 1e6)
    report("ripple_limit_mv", DEVIATION_LIMIT_HZ / pushing * 1e3)


def transfer_main(folders, frequencies):
    from measure import push

    for folder in folders:
        folder = Path(folder)
        time, (vdiff,) = read_wrdata(folder / "push.txt", 1)
        log = folder / "run.log"
        v_low, v_high = printed_value(log, "vddc_low_v"), printed_value(log, "vddc_high_v")
        before = fit_frequency(time, vdiff, *push.LOW_WINDOW)
        settled_gain, step_gain, tau = step_transfer(time, vdiff, before, push.STEP_S, push.END_S, v_low, v_high)
        print(f"{folder}: settled {settled_gain / 1e6:.1f} MHz/V, at the step {step_gain / 1e6:.1f} MHz/V, "
              f"time constant {tau * 1e9:.1f} ns")
        for frequency in frequencies:
            gain = transfer_gain(settled_gain, step_gain, tau, frequency * 1e6)
            print(f"  {frequency:g} MHz: {gain / 1e6:.1f} MHz/V, ripple limit "
                  f"{DEVIATION_LIMIT_HZ / gain * 1e3:.3f} mV peak")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.ripple")
    parser.add_argument("--transfer", nargs="+", metavar="RUN", help="push bench run folders to fit instead")
    parser.add_argument("--at-mhz", type=float, nargs="+", default=[1, 3, 10, 30, 100])
    options = parser.parse_args()
    if options.transfer:
        transfer_main(options.transfer, options.at_mhz)
    else:
        ripple_main()


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ripple: {error}")
