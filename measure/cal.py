"""Selected code, its frequency across the control range, and the calibration margin from the cal bench."""

import sys
from pathlib import Path

from measure import MeasureError
from measure.figures import calibration_margin
from measure.frequency import fit_frequency
from measure.steps import search_steps
from measure.waveform import log_value, printed_value, read_transient, report

# Windows count from the last EN rise. The varactor's bias node settles with about 43 ns after a control
# step (36 kohm against its coupling MIM), so each window opens 70 ns after its step and the reach reads a
# little short, never long.
MID_WINDOW = (1435e-9, 1485e-9)
LOW_CONTROL_WINDOW = (1565e-9, 1605e-9)
HIGH_CONTROL_WINDOW = (1685e-9, 1725e-9)

LOGIC_POWER_RECORD = Path("flow/logic_power.txt")


def recorded_logic_power(path=LOGIC_POWER_RECORD):
    """The flow's after-DONE power estimate of the logic, in mW, as flow/run.py recorded it."""
    found = printed_value(path, "logic_power_mw")
    if not found > 0:
        raise MeasureError(f"{path}: holds no positive logic_power_mw")
    return found


def recorded_steps(enable, tank, t_end):
    """The search steps of the run in the run folder, from cal_code.txt and cal_steps.txt."""
    codes = read_transient("cal_code.txt", 5, t_end)
    logic = read_transient("cal_steps.txt", 8, t_end)
    return search_steps(enable, tank, codes, logic)


def main():
    enable = log_value("enable_ns") * 1e-9
    done = log_value("done_ns") * 1e-9
    if done > MID_WINDOW[0]:
        raise MeasureError(f"DONE rose {done * 1e9:.0f} ns after enable, after the mid-control window opened")
    code = 0
    for bit in range(3, -1, -1):
        volts = log_value(f"code{bit}_v")
        code |= (volts > 0.9) << bit

    end = enable + HIGH_CONTROL_WINDOW[1]
    time, (vdiff,) = read_transient("cal.txt", 1, end)
    f_mid, f_low_control, f_high_control = (fit_frequency(time, vdiff, enable + start, enable + stop)
                                            for start, stop in (MID_WINDOW, LOW_CONTROL_WINDOW, HIGH_CONTROL_WINDOW))
    steps = recorded_steps(enable, (time, vdiff), end)

    report("code", code)
    report("cal_err", int(log_value("cal_err_v") > 0.9))
    report("f_mid_ghz", f_mid / 1e9)
    report("f_control_0v2_ghz", f_low_control / 1e9)
    report("f_control_1v0_ghz", f_high_control / 1e9)
    report("margin_mhz", calibration_margin(f_mid, f_low_control, f_high_control) / 1e6)

    # SEARCH STEPS
    for number, step in enumerate(steps, 1):
        report(f"step{number}_code", step.code)
        report(f"step{number}_count", step.count)
        report(f"step{number}_tank_count", step.tank_count)
    report("wrong_decisions", sum(step.wrong for step in steps))

    # POWER
    # An estimate: the transistors' transient average plus the logic from the flow at the typical corner
    logic = recorded_logic_power()
    report("logic_power_mw", logic)
    report("power_mw", log_value("analog_power_mw") + logic)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"cal: {error}")
