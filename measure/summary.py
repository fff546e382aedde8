"""One plain line for each run of the cal bench under signoff sim: python3 -m measure.summary OUT"""

import sys
from pathlib import Path

from measure import MeasureError
from measure.waveform import printed_value

FIGURES = ("code", "cal_err", "f_mid_ghz", "margin_mhz", "done_ns", "wrong_decisions", "power_mw", "logic_power_mw")


def printed_figures(*logs):
    """The summary's figures, each as the last of the logs printed it."""
    values = {}
    for log in logs:
        for name in FIGURES:
            value = printed_value(log, name, required=False)
            if value is not None:
                values[name] = value
    return values


def run_label(folder_name):
    """'slow_temp_0.0_vdd_0.57' as 'slow, 0.0 C, VDDC 0.57 V'."""
    corner, *pairs = folder_name.split("_")
    words = [corner]
    for name, value in zip(pairs[::2], pairs[1::2]):
        words.append({"temp": f"{value} C", "vdd": f"VDDC {value} V"}.get(name, f"{name} {value}"))
    return ", ".join(words)


def summary(values, corner):
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise MeasureError(f"the cal run printed no {', '.join(missing)}")
    wrong = int(values["wrong_decisions"])
    return (f"cal at {corner}: code {int(values['code']):04b}, {values['f_mid_ghz']:.4f} GHz at mid control, "
            f"margin {values['margin_mhz']:.1f} MHz, DONE {values['done_ns']:.1f} ns after EN, "
            f"{wrong} wrong decision{'' if wrong == 1 else 's'}, CAL_ERR {'high' if values['cal_err'] else 'low'}, "
            f"power {values['power_mw']:.2f} mW (logic {values['logic_power_mw']:.2f} mW of it estimated)")


def main():
    if len(sys.argv) != 2:
        raise MeasureError("usage: python3 -m measure.summary OUT")
    folders = sorted(path for path in (Path(sys.argv[1]) / "spec" / "cal").glob("*") if path.is_dir())
    if not folders:
        raise MeasureError(f"{sys.argv[1]} holds no run of the cal bench")
    for folder in folders:
        print(summary(printed_figures(folder / "run.log", folder / "post.log"), run_label(folder.name)))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"summary: {error}")
