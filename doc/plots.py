"""Datasheet plots from a sign-off run and the model fits.

Writes doc/frequency_control.png, doc/startup.png, doc/calibration.png, doc/phase_noise.png and
doc/pushing.png. From the project root:

    python3 doc/plots.py build/signoff/dill_tank --run "signoff run, 2026-12-25"
"""

import argparse
import io
import json
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, cal, push, startup  # noqa: E402
from measure.envelope import cycle_swings  # noqa: E402
from measure.frequency import fit_frequency  # noqa: E402
from measure.waveform import printed_value, read_wrdata  # noqa: E402
from model import fit  # noqa: E402

LIMITS = ROOT / "signoff" / "dill_tank.limits.toml"
CORNERS = ("tt", "slow", "fast")
COLORS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
STYLES = {"tt": "-", "slow": "--", "fast": ":"}
TARGET_GHZ = 2.40
STRETCH_DBC = -105.0
SIZE = (6, 3.5)
DPI = 100
MAX_BYTES = 150_000
LOGIC_THRESHOLD_V = 0.9

# Windows for frequency against time. A window that holds a cycle under half the settled swing is still
# starting, and its crossings follow the seeded noise, so it is left out instead of fitted.
CAL_WINDOW_S = 20e-9
PUSH_WINDOW_S = 10e-9
STEP_S = 5e-9
STARTED_SHARE = 0.5


# INPUTS
def corner_conditions():
    """Core rail and temperature of each sign-off corner, from the specification."""
    with open(LIMITS, "rb") as stream:
        table = tomllib.load(stream)
    conditions = {entry["name"]: (float(entry["vdd"]), float(entry["temp"])) for entry in table.get("corner", [])}
    missing = [corner for corner in CORNERS if corner not in conditions]
    if missing:
        raise MeasureError(f"{LIMITS}: no corner {', '.join(missing)}")
    return conditions


def bench_folder(folder, bench, corner):
    path = folder / "spec" / bench / corner
    if not path.is_dir():
        raise MeasureError(f"{path}: no such bench folder")
    return path


def figure(folder, name, log="post.log"):
    """The last value that a log prints as 'name = number'."""
    found = printed_value(folder / log, name)
    if not math.isfinite(found):
        raise MeasureError(f"{folder / log}: no finite value of {name}")
    return found


def transient(path, traces, end):
    time, values = read_wrdata(path, traces)
    if time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {time[-1] * 1e9:.1f} ns, before {end * 1e9:.1f} ns (truncated run)")
    return time, values


def model_parameters(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such model fit")
    try:
        parameters = json.loads(path.read_text())
        values = {key: float(value) for key, value in parameters.items()}
    except (json.JSONDecodeError, AttributeError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: not a model fit ({error})") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError(f"{path}: holds a value that is not finite")
    try:
        fit.model_capacitance(values, 0)
    except KeyError as error:
        raise MeasureError(f"{path}: the fit has no parameter {error}") from None
    return values


def sliding_frequency(time, value, start, stop, width, reference):
    """(window centres, frequencies) over start to stop, leaving out windows that have not started.

    The settled swing is the median cycle swing inside the reference window.
    """
    ends, swings = cycle_swings(time, value)
    settled = np.median(swings[(ends >= reference[0]) & (ends <= reference[1])])
    centres, frequencies = [], []
    count = int(round((stop - start - width) / STEP_S)) + 1
    for opening in start + STEP_S * np.arange(count):
        # rounding must not push the last window past the end of the run
        closing = min(opening + width, stop, time[-1])
        inside = (ends >= opening) & (ends <= closing)
        if not np.any(inside) or swings[inside].min() < STARTED_SHARE * settled:
            continue
        centres.append((opening + closing) / 2)
        frequencies.append(fit_frequency(time, value, opening, closing))
    if not centres:
        raise MeasureError(f"no window between {start * 1e9:.0f} and {stop * 1e9:.0f} ns holds an oscillation")
    return np.array(centres), np.array(frequencies)


# OUTPUT
def save(picture, caption, path):
    """Write the PNG only once it is complete and small enough."""
    picture.text(0.01, 0.01, caption, fontsize=7, color="0.35", ha="left", va="bottom")
    buffer = io.BytesIO()
    picture.savefig(buffer, format="png", dpi=DPI)
    plt.close(picture)
    if buffer.tell() > MAX_BYTES:
        raise MeasureError(f"{path.name} would be {buffer.tell()} bytes, over {MAX_BYTES}")
    path.write_bytes(buffer.getvalue())


def new_figure(rows=1, columns=1, **options):
    picture, axes = plt.subplots(rows, columns, figsize=SIZE, layout="constrained", **options)
    # room for the caption line
    picture.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    return picture, axes


# PLOTS
def frequency_control(args):
    conditions = corner_conditions()
    full = args.folder / "spec" / "model" / "tt" / "parameters.json"
    control = np.linspace(0.2, 1.0, 81)
    colors = plt.get_cmap("viridis")
    picture, axes = new_figure(1, 3, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        supply, celsius = conditions[corner]
        large_signal = corner == "tt" and full.is_file()
        path = full if large_signal else args.model / "spec" / "model_fit" / corner / "parameters.json"
        parameters = model_parameters(path)
        for code in range(16):
            ghz = [fit.frequency(fit.model_capacitance(parameters, code, level, supply, celsius)) / 1e9
                   for level in control]
            axis.plot(control, ghz, color=colors(code / 15), linewidth=0.9)
        axis.axhline(TARGET_GHZ, color="black", linestyle="--", linewidth=0.8)
        title = f"{corner}, {supply:.2f} V, {celsius:g} C"
        if large_signal:
            title += "\nwith large-signal terms"
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("VCTRL (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)", fontsize=8)
    scale = plt.cm.ScalarMappable(cmap=colors, norm=plt.Normalize(0, 15))
    bar = picture.colorbar(scale, ax=axes, ticks=[0, 5, 10, 15], shrink=0.8, pad=0.02)
    bar.set_label("code", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    source = "model fitted in AC to the extracted tank (small signal)"
    if full.is_file():
        source += "; tt with the large-signal terms"
    picture.suptitle(f"Frequency against VCTRL, all codes (dashed at 2.40 GHz)\n{source}", fontsize=9)
    save(picture, args.run, args.out / "frequency_control.png")


def startup_plot(args):
    picture, axis = new_figure()
    for corner in CORNERS:
        folder = bench_folder(args.folder, "startup", corner)
        time, (vdiff,) = transient(folder / "startup.txt", 1, startup.END_S)
        ends, swings = cycle_swings(time, vdiff)
        t90 = figure(folder, "t90_ns")
        final = figure(folder, "swing_mvpp")
        axis.plot((ends - startup.ENABLE_S) * 1e9, swings * 1e3, color=COLORS[corner], linewidth=1.0,
                  label=f"{corner}: t90 {t90:.1f} ns, {final:.0f} mVpp")
        axis.plot([t90], [0.9 * final], marker="o", color=COLORS[corner])
        axis.axvline(t90, color=COLORS[corner], linestyle=":", linewidth=0.8)
    axis.axvline(0, color="black", linewidth=0.8)
    axis.text(2, 50, "EN rises", fontsize=7)
    axis.set_xlabel("time from EN rising (ns)", fontsize=8)
    axis.set_ylabel("differential swing (mVpp)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title("Start-up from enable, swing of each cycle across the tank, extracted macro\n"
                   "dots at t90, 90% of the final swing", fontsize=9)
    save(picture, args.run, args.out / "startup.png")


def calibration(args):
    folder = args.cal or bench_folder(args.folder, "cal", "tt")
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such bench folder")
    enable = figure(folder, "enable_ns", "run.log") * 1e-9
    done = figure(folder, "done_ns", "run.log")
    code = int(figure(folder, "code"))
    margin = figure(folder, "margin_mhz")
    end = enable + cal.HIGH_CONTROL_WINDOW[1]
    time, (vdiff,) = transient(folder / "cal.txt", 1, end)
    code_time, levels = transient(folder / "cal_code.txt", 5, end)

    # bits from code3 down to code0, then DONE
    bits = [level > LOGIC_THRESHOLD_V for level in levels[:4]]
    trace = sum(bit.astype(int) << (3 - index) for index, bit in enumerate(bits))
    # the deck reads the code 1430 ns after enable
    read_at = np.searchsorted(code_time, enable + 1430e-9)
    if trace[read_at] != code:
        raise MeasureError(f"{folder}: cal_code.txt holds code {trace[read_at]} 1430 ns after enable where "
                           f"post.log reports {code}, so the files are from different runs")

    reference = [enable + edge for edge in cal.MID_WINDOW]
    centres, frequencies = sliding_frequency(time, vdiff, enable, end, CAL_WINDOW_S, reference)

    picture, (top, bottom) = new_figure(2, 1, sharex=True, height_ratios=[1, 2])
    top.step((code_time - enable) * 1e9, trace, where="post", color="tab:purple", linewidth=1.0)
    top.set_ylabel("code", fontsize=8)
    top.set_ylim(-1, 16)
    top.set_yticks([0, 4, 8, 12, 15])
    bottom.plot((centres - enable) * 1e9, frequencies / 1e9, color="tab:blue", linewidth=1.0, marker=".",
                markersize=2)
    bottom.axhline(TARGET_GHZ, color="black", linestyle="--", linewidth=0.8)
    for opening, closing, label in ((*cal.MID_WINDOW, "0.6 V"), (*cal.LOW_CONTROL_WINDOW, "0.2 V"),
                                    (*cal.HIGH_CONTROL_WINDOW, "1.0 V")):
        bottom.axvspan(opening * 1e9, closing * 1e9, color="0.85")
        bottom.text(opening * 1e9 + 3, 0.92, label, fontsize=7, transform=bottom.get_xaxis_transform())
    for axis in (top, bottom):
        axis.axvline(done, color="tab:red", linewidth=0.8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    top.text(done - 10, 1, f"DONE at {done:.0f} ns", fontsize=7, color="tab:red", ha="right")
    bottom.text((centres[0] - enable) * 1e9 - 10, frequencies[0] / 1e9, "starting", fontsize=7, color="0.4",
                ha="right", va="center")
    bottom.set_ylim(min(frequencies.min() / 1e9, TARGET_GHZ) - 0.02, max(frequencies.max() / 1e9, TARGET_GHZ) + 0.04)
    bottom.set_xlabel("time from EN rising (ns)", fontsize=8)
    bottom.set_ylabel("frequency (GHz)", fontsize=8)
    top.set_title(f"Calibration at tt, extracted macro: code {code}, margin {margin:.1f} MHz\n"
                  f"frequency in {CAL_WINDOW_S * 1e9:.0f} ns windows, margin read in grey at the VCTRL marked",
                  fontsize=9)
    save(picture, args.run, args.out / "calibration.png")


def phase_noise(args):
    offsets = np.logspace(4, 7, 61)
    picture, axis = new_figure()
    for corner in CORNERS:
        folder = bench_folder(args.folder, "pn", corner)
        at_1mhz = figure(folder, "pn_1mhz_dbc")
        f0 = figure(folder, "f0_ghz")
        axis.semilogx(offsets, at_1mhz - 20 * np.log10(offsets / 1e6), color=COLORS[corner],
                      linestyle=STYLES[corner], linewidth=1.2,
                      label=f"{corner}, {f0:.3f} GHz: {at_1mhz:.1f} dBc/Hz at 1 MHz")
        axis.plot([1e6], [at_1mhz], marker="o", color=COLORS[corner])
    axis.plot([1e6], [STRETCH_DBC], marker="v", color="black", linestyle="none",
              label=f"stretch limit, {STRETCH_DBC:.0f} dBc/Hz at 1 MHz")
    axis.hlines(STRETCH_DBC, 0.4e6, 2.5e6, color="black", linestyle="--", linewidth=0.8)
    axis.set_xlabel("offset frequency (Hz)", fontsize=8)
    axis.set_ylabel("phase noise (dBc/Hz)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title("Phase noise, Leeson estimate from .noise and the tank Q, extracted macro\n"
                   "no flicker corner, so 20 dB per decade through the 1 MHz figure", fontsize=9)
    save(picture, args.run, args.out / "phase_noise.png")


def pushing_plot(args):
    folder = bench_folder(args.folder, "push", "tt")
    time, (vdiff,) = transient(folder / "push.txt", 1, push.END_S)
    low_v, high_v = figure(folder, "vddc_low_v", "run.log"), figure(folder, "vddc_high_v", "run.log")
    settled, early = figure(folder, "pushing_mhz_per_v"), figure(folder, "pushing_early_mhz_per_v")
    f_low, f_high, f_early = (figure(folder, name) * 1e3 for name in ("f_low_ghz", "f_high_ghz", "f_early_ghz"))
    start = push.LOW_WINDOW[0] - 50e-9
    centres, frequencies = sliding_frequency(time, vdiff, start, push.END_S, PUSH_WINDOW_S, push.LOW_WINDOW)

    picture, axis = new_figure()
    axis.plot(centres * 1e9, frequencies / 1e6, color="0.5", linewidth=0.8, marker=".", markersize=2,
              label=f"{PUSH_WINDOW_S * 1e9:.0f} ns windows")
    axis.hlines([f_low, f_high], [push.LOW_WINDOW[0] * 1e9, push.HIGH_WINDOW[0] * 1e9],
                [push.LOW_WINDOW[1] * 1e9, push.HIGH_WINDOW[1] * 1e9], color="tab:blue", linewidth=2.5,
                label=f"settled windows: {settled:.0f} MHz/V")
    after = [(edge - push.STEP_S) * 1e9 for edge in push.EARLY_WINDOW]
    axis.hlines(f_early, push.EARLY_WINDOW[0] * 1e9, push.EARLY_WINDOW[1] * 1e9, color="tab:red", linewidth=2.5,
                label=f"{after[0]:.0f} to {after[1]:.0f} ns after the step: {early:.0f} MHz/V")
    axis.axvline(push.STEP_S * 1e9, color="black", linewidth=0.8)
    axis.text(push.STEP_S * 1e9 + 5, f_low, f"VDDC {low_v:.3f} to {high_v:.3f} V", fontsize=7)
    axis.set_xlabel("time (ns)", fontsize=8)
    axis.set_ylabel("frequency (MHz)", fontsize=8)
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    step_mv = (high_v - low_v) * 1e3
    axis.set_title(f"Frequency pushing by a {step_mv:.0f} mV step of the core rail at tt, extracted macro", fontsize=9)
    save(picture, args.run, args.out / "pushing.png")


PLOTS = {
    "frequency_control": frequency_control,
    "startup": startup_plot,
    "calibration": calibration,
    "phase_noise": phase_noise,
    "pushing": pushing_plot,
}


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run and the model fits.")
    parser.add_argument("folder", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "dill_tank",
                        help="signoff's output folder of the macro (default: build/signoff/dill_tank)")
    parser.add_argument("--model", type=Path, help="folder that holds spec/model_fit/CORNER (default: FOLDER)")
    parser.add_argument("--cal", type=Path, help="the cal bench's folder at tt (default: FOLDER/spec/cal/tt)")
    parser.add_argument("--run", required=True, help='caption naming the run, e.g. "signoff run, 2026-12-25"')
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs (default: doc)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS), help="make only these plots")
    args = parser.parse_args()
    args.model = args.model or args.folder
    for folder in (args.folder, args.out):
        if not folder.is_dir():
            sys.exit(f"plots: {folder}: no such folder")

    failed = 0
    for name in args.only:
        try:
            PLOTS[name](args)
        except (MeasureError, OSError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
        else:
            print(f"plots: wrote {args.out / name}.png")
    if failed:
        sys.exit(f"plots: {failed} of {len(args.only)} plots not made")


if __name__ == "__main__":
    main()
