"""Selected code, its frequency across the control range, and the calibration margin from the cal bench."""

import sys

from measure import MeasureError
from measure.figures import calibration_margin
from measure.frequency import fit_frequency
from measure.waveform import log_value, read_transient, report

# The varactor's bias node settles with about 47 ns after a control step (36 kohm against its coupling MIM),
# so each window opens 70 ns after its step and the reach reads a little short, never long.
END_S = 1720e-9
MID_WINDOW = (1425e-9, 1480e-9)
LOW_CONTROL_WINDOW = (1555e-9, 1600e-9)
HIGH_CONTROL_WINDOW = (1675e-9, 1720e-9)
ENABLE_S = 20.05e-9


def main():
    done_at = log_value("done_ns") * 1e-9 + ENABLE_S
    if done_at > MID_WINDOW[0]:
        raise MeasureError(f"DONE rose at {done_at * 1e9:.0f} ns, after the mid-control window opened")
    code = 0
    for bit in range(3, -1, -1):
        volts = log_value(f"code{bit}_v")
        code |= (volts > 0.9) << bit

    time, (vdiff,) = read_transient("cal.txt", 1, END_S)
    f_mid = fit_frequency(time, vdiff, *MID_WINDOW)
    f_low_control = fit_frequency(time, vdiff, *LOW_CONTROL_WINDOW)
    f_high_control = fit_frequency(time, vdiff, *HIGH_CONTROL_WINDOW)

    report("code", code)
    report("cal_err", int(log_value("cal_err_v") > 0.9))
    report("f_mid_ghz", f_mid / 1e9)
    report("f_control_0v2_ghz", f_low_control / 1e9)
    report("f_control_1v0_ghz", f_high_control / 1e9)
    report("margin_mhz", calibration_margin(f_mid, f_low_control, f_high_control) / 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"cal: {error}")
