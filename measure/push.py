"""Pushing by the core rail from the push bench."""

import sys

from measure import MeasureError
from measure.figures import pushing
from measure.frequency import fit_frequency
from measure.waveform import log_value, read_transient, report

END_S = 400e-9


def main():
    time, (vdiff,) = read_transient("push.txt", 1, END_S)
    f_low = fit_frequency(time, vdiff, 150e-9, 230e-9)
    f_high = fit_frequency(time, vdiff, 300e-9, 400e-9)
    v_low, v_high = log_value("vddc_low_v"), log_value("vddc_high_v")

    report("f_low_ghz", f_low / 1e9)
    report("f_high_ghz", f_high / 1e9)
    report("pushing_mhz_per_v", pushing(f_low, f_high, v_low, v_high) / 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"push: {error}")
