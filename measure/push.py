"""Pushing by a supply rail from the push benches, settled and 20 ns after the step."""

import argparse
import sys

from measure import MeasureError
from measure.figures import pushing
from measure.frequency import fit_frequency, window_drift
from measure.waveform import log_value, read_transient, report

END_S = 1110e-9
STEP_S = 635e-9
LOW_WINDOW = (535e-9, 635e-9)
HIGH_WINDOW = (1010e-9, 1110e-9)
EARLY_WINDOW = (STEP_S + 15e-9, STEP_S + 25e-9)

# push_settled: two copies of the macro at fixed VDDC, both read in this window
SETTLED_END_S = 635e-9
SETTLED_WINDOW = (535e-9, 635e-9)

# A window whose halves differ by more than this share of the measured shift is still settling.
DRIFT_SHARE = 0.1

# LEAST SHIFT FOR THE DRIFT CHECK, IN HZ PER VOLT OF STEP
# The logic rail moves the frequency by a few MHz/V or less, where the halves of a settled window scatter
# by tens of kHz. Its drift is therefore held to 10% of the shift that the row's 10 MHz/V would give, which
# moves the figure by well under 1 MHz/V. The core rail keeps the measured shift alone.
LEAST_SHIFT_HZ_PER_V = {"vddc": 0.0, "vddd": 10e6}



def check_step(rail, v_low, v_high, step):
    """Refuse supply points that are not the deck's step, such as a failed meas's stale value."""
    if step <= 0:
        raise MeasureError(f"the deck's {rail} step of {step * 1e3:.1f} mV is not a step up")
    if abs((v_high - v_low) - step) > 0.1 * step:
        raise MeasureError(f"{rail} reads {v_low:.4f} V and {v_high:.4f} V in its windows, not the deck's "
                           f"{step * 1e3:.0f} mV step")


def refuse_drift(label, time, value, window, shift):
    """Refuse a window whose halves differ by more than DRIFT_SHARE of the shift, since it is still settling."""
    drift = window_drift(time, value, *window)
    if abs(drift) > DRIFT_SHARE * shift:
        raise MeasureError(f"the {label} drifts by {drift / 1e3:.0f} kHz between its halves, more than "
                           f"{DRIFT_SHARE:.0%} of the {shift / 1e3:.0f} kHz shift, so it is not settled")


def settled_frequencies(time, value, windows, least_shift=0.0):
    """Frequency in each window, refused where a window still drifts against the shift between them."""
    (low, high) = [fit_frequency(time, value, *window) for window in windows]
    shift = max(abs(high - low), least_shift)
    for name, window in zip(("low", "high"), windows):
        refuse_drift(f"{name} supply window {window[0] * 1e9:.0f} to {window[1] * 1e9:.0f} ns", time, value, window, shift)
    return low, high


def fixed_copies(time, value_low, value_high, window=SETTLED_WINDOW):
    """Frequencies of the two fixed copies in one window, refused where either still drifts against the shift."""
    (f_low, f_high) = [fit_frequency(time, value, *window) for value in (value_low, value_high)]
    shift = abs(f_high - f_low)
    for name, value in (("low", value_low), ("high", value_high)):
        refuse_drift(f"{name} copy", time, value, window, shift)
    return f_low, f_high


def settled_main():
    time, (value_low, value_high) = read_transient("push_settled.txt", 2, SETTLED_END_S)
    v_low, v_high = log_value("vddc_low_v"), log_value("vddc_high_v")
    check_step("vddc", v_low, v_high, log_value("step_v"))
    f_low, f_high = fixed_copies(time, value_low, value_high)

    report("f_low_ghz", f_low / 1e9)
    report("f_high_ghz", f_high / 1e9)
    report("pushing_mhz_per_v", pushing(f_low, f_high, v_low, v_high) / 1e6)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.push")
    parser.add_argument("--rail", choices=sorted(LEAST_SHIFT_HZ_PER_V), default="vddc")
    parser.add_argument("--settled", action="store_true", help="the push_settled bench's two fixed copies")
    arguments = parser.parse_args()
    if arguments.settled:
        settled_main()
        return
    rail = arguments.rail

    time, (vdiff,) = read_transient("push.txt", 1, END_S)
    v_low, v_high = log_value(f"{rail}_low_v"), log_value(f"{rail}_high_v")
    check_step(rail, v_low, v_high, log_value("step_v"))
    least_shift = LEAST_SHIFT_HZ_PER_V[rail] * abs(v_high - v_low)
    f_low, f_high = settled_frequencies(time, vdiff, (LOW_WINDOW, HIGH_WINDOW), least_shift)
    f_early = fit_frequency(time, vdiff, *EARLY_WINDOW)

    report("f_low_ghz", f_low / 1e9)
    report("f_high_ghz", f_high / 1e9)
    report("f_early_ghz", f_early / 1e9)
    report("pushing_mhz_per_v", pushing(f_low, f_high, v_low, v_high) / 1e6)
    report("pushing_early_mhz_per_v", pushing(f_low, f_early, v_low, v_high) / 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"push: {error}")
