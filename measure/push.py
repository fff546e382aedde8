"""Pushing by the core rail from the push bench, settled and 20 ns after the step."""

import sys

from measure import MeasureError
from measure.figures import pushing
from measure.frequency import fit_frequency, window_drift
from measure.waveform import log_value, read_transient, report

END_S = 830e-9
STEP_S = 480e-9
LOW_WINDOW = (350e-9, 480e-9)
HIGH_WINDOW = (700e-9, 830e-9)
EARLY_WINDOW = (STEP_S + 15e-9, STEP_S + 25e-9)

# A window whose halves differ by more than this share of the measured shift is still settling.
DRIFT_SHARE = 0.1


def settled_frequencies(time, value, windows):
    """Frequency in each window, refused where a window still drifts against the shift between them."""
    (low, high) = [fit_frequency(time, value, *window) for window in windows]
    shift = abs(high - low)
    for name, window in zip(("low", "high"), windows):
        drift = window_drift(time, value, *window)
        if abs(drift) > DRIFT_SHARE * shift:
            raise MeasureError(f"the {name} supply window {window[0] * 1e9:.0f} to {window[1] * 1e9:.0f} ns drifts by "
                               f"{drift / 1e3:.0f} kHz between its halves, more than {DRIFT_SHARE:.0%} of the "
                               f"{shift / 1e3:.0f} kHz shift, so it is not settled")
    return low, high


def main():
    time, (vdiff,) = read_transient("push.txt", 1, END_S)
    f_low, f_high = settled_frequencies(time, vdiff, (LOW_WINDOW, HIGH_WINDOW))
    f_early = fit_frequency(time, vdiff, *EARLY_WINDOW)
    v_low, v_high = log_value("vddc_low_v"), log_value("vddc_high_v")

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
