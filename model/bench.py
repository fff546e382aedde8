"""Model bench: the Verilog-A model fitted to the transistors at one corner (fit), and compared with them (compare)."""

import concurrent.futures
import json
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.frequency import fit_frequency, window_drift
from measure.waveform import printed_value, read_wrdata, report
from model import fit

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "dill_tank_vco.va"
# Every run of a pool is queued at once unless MODEL_JOBS caps the pool, and each starts when a core is free
# (run_deck). In CI the bench starts while other benches hold the cores. In waves of eight its last four
# oscillating runs ran alone for 3.5 minutes with half the machine idle; all started at once, they slowed
# every other run and took up to 5.0 CPU minutes each, against 3.5 alone (design notes, CI time and
# sign-off runs).
MODEL_JOBS = os.environ.get("MODEL_JOBS", "")
CORES = os.cpu_count() or 1
START_CHECK_S = 2.0
START_SETTLE_S = 0.2
_start = threading.Lock()
_count = threading.Lock()
_running = 0

REFERENCE_CODE = 8
LARGE_SIGNAL_CODES = (0, 15)
END_CODES = (0, 8, 15)
CONTROL_ENDS = (0.2, 1.0)
# The C-V is fitted 0.4 V beyond each end of the control range, which the tank's swing reaches.
CONTROL_POINTS = [round(-0.2 + 0.1 * step, 1) for step in range(17)]
TEMPERATURE_POINTS = [0.0, 70.0]
TEMPERATURE_CONTROLS = [0.2, 0.6, 1.0]

# WINDOWS
# After start-up the frequency settles with the bias nodes, slowest at code 0: a time constant of 70 ns at tt,
# 91 ns at slow and 54 ns at fast on the macro extracted whole, fitted to 20 ns windows of runs of code 0 to
# 760 and 800 ns at each corner (scratch copies of the span bench's runs, 2026-12-26). Code 15 at tt moves by
# only 1.2 MHz, with a fitted 112 ns, and is within 0.1 MHz at its window. The oscillation is up by about
# 160 ns, so the first window opens five time constants later, and each step of code, control or supply waits
# five more. A window whose halves differ by more than a tenth of the agreement limit is still settling and
# is refused.
SETTLING_S = {"tt": 70e-9, "slow": 91e-9, "fast": 54e-9}
STARTUP_S = 160e-9
WINDOW_S = 50e-9
DRIFT_LIMIT_HZ = 1e6
MODEL_WINDOW = (10e-9, 40e-9)
SUPPLY_STEP_V = 0.03


# DECKS
def deck_head(title):
    return "\n".join([
        f"dill-tank model bench: {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        ".options num_threads=1 klu",
    ])


def macro(supply, enable, levels, control):
    """The analog macro with its sources and loads, as the whole-circuit benches drive it.

    levels gives the four code bits, bit 0 first, as numbers or parameter names.
    """
    lines = [
        f"vcore core_source 0 {supply}",
        "vlogic logic_source 0 {vddd}",
        f".include {ROOT}/benches/grid.inc",
        f"venable enable_source 0 {enable}",
        "renable enable_source en 50",
        "ibias 0 ibias 50u",
        "rbias ibias 0 1meg",
        f"vcontrol control_source 0 {control}",
        "rcontrol control_source vctrl 1k",
    ]
    for bit, level in enumerate(levels):
        source = level if str(level).startswith("pwl(") else f"{{{level}*vddd}}"
        lines.append(f"vcode{bit} code{bit}_source 0 {source}")
        lines.append(f"rcode{bit} code{bit}_source code{bit} 1k")
    lines += [
        "xdut vddc vddd vss ibias vctrl en code3 code2 code1 code0 lo_p lo_n div8 vco_analog",
        "xmixer_p lo_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        "xmixer_n lo_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        "xdiv8_load div8 vss vss vddd vddd div8_load sky130_fd_sc_hd__inv_1",
    ]
    return "\n".join(lines)


def ac_deck(points, celsius=None):
    """AC resonance of the enabled tank at each (code, control) point, printed as capacitance per side."""
    text = "\n".join([
        deck_head("tank capacitance in AC"),
        ".param code_bit0=0 code_bit1=0 code_bit2=0 code_bit3=1 control_level=0.6",
        macro("{vdd}", "{vddd}", [f"code_bit{bit}" for bit in range(4)], "{control_level}"),
        "iinject lo_n lo_p dc 0 ac 1",
        "rinject lo_p lo_n 10meg",
    ])
    if celsius is not None:
        # a later .temp line overrides the header's
        text += f"\n.temp {celsius}"
    control = [".control", "set num_threads=1", "save lo_p lo_n"]
    for code, level in points:
        name = f"c_code{code}_vctrl{round(level * 1000)}mv"
        for bit, value in zip(range(4), fit.bits(code)):
            control.append(f"alterparam code_bit{bit} = {value}")
        control += [
            f"alterparam control_level = {level}",
            "reset",
            "ac lin 1401 1.7g 3.1g",
            "let zim = imag(v(lo_p)-v(lo_n))",
            "let f0 = -1",
            "meas ac f0 when zim=0 fall=1",
            f"echo \"{name}_hz = $&f0\"",
        ]
    control += [".endc", ".end", ""]
    return text + "\n" + "\n".join(control)


def settling():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in SETTLING_S:
        raise MeasureError(f"no measured settling time for corner {corner!r}; the oscillating runs know "
                           f"{', '.join(SETTLING_S)}")
    return 5 * SETTLING_S[corner]


def windows(count):
    """The window of each point of a run: the first after start-up, each next after the step that ends the one before."""
    first = STARTUP_S + settling()
    return [(first + index * (settling() + WINDOW_S), first + WINDOW_S + index * (settling() + WINDOW_S))
            for index in range(count)]


def stepped(values):
    """A source that holds each value through its window and steps to the next at that window's end."""
    if len(set(values)) == 1:
        return f"{values[0]}"
    points = [f"0 {values[0]}"]
    for (_, end), before, after in zip(windows(len(values)), values, values[1:]):
        points.append(f"{end * 1e9:g}n {before} {end * 1e9 + 0.1:g}n {after}")
    return f"pwl({' '.join(points)})"


def oscillating_deck(points):
    """One run through (code, control, supply) points, each held until its window ends."""
    codes, controls, supplies = zip(*points)
    bits = [stepped(["{vddd}" if fit.bits(code)[bit] else "0" for code in codes]) for bit in range(4)]
    bits = [level if level.startswith("pwl(") else ("1" if level == "{vddd}" else "0") for level in bits]
    title = ", then ".join(f"code {code} at VCTRL {control} V and VDDC {supply} V" for code, control, supply in points)
    return "\n".join([
        deck_head(title),
        macro(stepped(supplies), "pulse(0 {vddd} 20n 100p 100p 10u 20u)", bits, stepped(controls)),
        f".include {ROOT}/benches/tank_noise.inc",
        ".control",
        "set num_threads=1",
        "save v(lo_p) v(lo_n)",
        # 1 ns past the last window, so that rounding of the last time point cannot cut the window short
        f"tran 5p {windows(len(points))[-1][1] * 1e9 + 1:g}n 0 5p",
        "let vdiff = v(lo_p) - v(lo_n)",
        "wrdata lo.txt vdiff",
        ".endc",
        ".end",
        "",
    ])


def model_deck(osdi, card, code, supply, control=fit.MID_CONTROL):
    lines = [
        f"dill-tank model bench: compiled model at code {code}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        ".options num_threads=1",
        card,
        f"vcore vddc 0 {supply}",
        "vlogic vddd 0 {vddd}",
        f"vcontrol vctrl 0 {control}",
        "venable en 0 pulse(0 {vddd} 1n 100p 100p 1 2)",
    ]
    for bit, level in zip(range(4), fit.bits(code)):
        lines.append(f"vcode{bit} code{bit} 0 {{{level}*vddd}}")
    lines += [
        "nvco lo_p lo_n div8 vddc vddd 0 vctrl en code3 code2 code1 code0 vco",
        ".control",
        f"pre_osdi {osdi}",
        f"tran 2p {MODEL_WINDOW[1] * 1e9:g}n 0 2p",
        "let vdiff = v(lo_p) - v(lo_n)",
        "wrdata lo.txt vdiff",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RUNS
def runnable_processes(loadavg=Path("/proc/loadavg")):
    """Processes that are running or waiting for a core now, from the kernel's /proc/loadavg."""
    fields = loadavg.read_text().split()
    if len(fields) < 4 or "/" not in fields[3] or not fields[3].split("/")[0].isdigit():
        raise MeasureError(f"/proc/loadavg reads {' '.join(fields)!r}, with no count of running processes")
    return int(fields[3].split("/")[0])


def start_on_free_core(command, folder, stream):
    """Start a run once fewer processes want a core than the machine has, counting the one that asks.

    A run of this bench always starts when none of its others is running, so the bench goes on whatever
    else the machine does. The check sees the run just started before it lets the next one go.
    """
    global _running
    with _start:
        while _running and runnable_processes() > CORES:
            time.sleep(START_CHECK_S)
        process = subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        with _count:
            _running += 1
        time.sleep(START_SETTLE_S)
    return process


def run_deck(folder, text):
    """Run a deck in its own folder and return the path of its log."""
    global _running
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    log = folder / "run.log"
    with open(log, "w") as stream:
        process = start_on_free_core(["ngspice", "-b", "run.sp"], folder, stream)
        try:
            process.wait()
        finally:
            with _count:
                _running -= 1
    output = log.read_text(errors="replace")
    if process.returncode != 0 or "\nError" in output or "error:" in output.lower():
        raise MeasureError(f"{log}: ngspice failed (exit {process.returncode})")
    return log


def resonance(log, name):
    value = printed_value(log, name)
    if value <= 0:
        raise MeasureError(f"{name}: the measurement found no resonance")
    return value


def oscillating_frequencies(folder, points):
    """Frequency in the window of each (code, control, supply) point of one run, refusing a window that still drifts."""
    run_deck(folder, oscillating_deck(points))
    time, (vdiff,) = read_wrdata(folder / "lo.txt", 1)
    spans = windows(len(points))
    if time[-1] < spans[-1][1] * (1 - 1e-6):
        raise MeasureError(f"{folder}/lo.txt ends at {time[-1] * 1e9:.1f} ns (truncated run)")
    found = {}
    for point, span in zip(points, spans):
        drift = window_drift(time, vdiff, *span)
        if abs(drift) > DRIFT_LIMIT_HZ:
            raise MeasureError(f"code {point[0]} at VCTRL {point[1]} V and {point[2]} V drifts by {drift / 1e6:.2f} "
                               "MHz across its window, so it is not settled")
        found[point] = fit_frequency(time, vdiff, *span)
    return found


def parallel(jobs):
    """Run (function, args) pairs, all at once or on MODEL_JOBS workers, and return their results in order."""
    if MODEL_JOBS and not (MODEL_JOBS.isdigit() and int(MODEL_JOBS) > 0):
        raise MeasureError(f"MODEL_JOBS={MODEL_JOBS!r} is not a positive whole number of workers")
    with concurrent.futures.ThreadPoolExecutor(max_workers=int(MODEL_JOBS) if MODEL_JOBS else len(jobs)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


# SIMULATIONS
def fit_supply(vdd):
    return vdd + SUPPLY_STEP_V if vdd + SUPPLY_STEP_V <= 0.66 else vdd - SUPPLY_STEP_V


def chains(vdd):
    """The oscillating points of the comparison, three to a run at most so that no run takes 20 minutes.

    Codes 0, 8 and 15 go to both control ends after mid control, and codes 0 and 15 also run at the fit's
    second supply.
    """
    middle = fit.MID_CONTROL
    runs = [[(code, middle, vdd)] + [(code, level, vdd) for level in CONTROL_ENDS] for code in END_CODES]
    others = [(code, middle, vdd) for code in range(16) if code not in END_CODES]
    others += [(code, middle, fit_supply(vdd)) for code in LARGE_SIGNAL_CODES]
    runs += [others[start:start + 3] for start in range(0, len(others), 3)]
    return runs


def simulate(folder, mode):
    """Every transistor run of the mode, on one pool: AC fits, and in compare mode the oscillating runs."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    mid_points = [(code, fit.MID_CONTROL) for code in range(16)]
    control_points = [(REFERENCE_CODE, level) for level in CONTROL_POINTS if level != fit.MID_CONTROL]
    warm_points = [(REFERENCE_CODE, level) for level in TEMPERATURE_CONTROLS]
    jobs = {}
    if mode == "compare":
        # the longest runs first
        for index, chain in enumerate(chains(vdd)):
            jobs["chain", index] = (oscillating_frequencies, (folder / f"run{index}", chain))
    jobs["room"] = (run_deck, (folder / "ac", ac_deck(mid_points + control_points, fit.ROOM_C)))
    for celsius in TEMPERATURE_POINTS:
        jobs[celsius] = (run_deck, (folder / f"ac_{celsius:g}c", ac_deck(warm_points, celsius)))
    results = dict(zip(jobs, parallel(list(jobs.values()))))
    for key in [key for key in results if isinstance(key, tuple) and key[0] == "chain"]:
        results.update(results.pop(key))
    return results


# FIT
def fit_model(folder, results, large_signal):
    def capacitance_at(log, code, level):
        return fit.capacitance(resonance(log, f"c_code{code}_vctrl{round(level * 1000)}mv_hz"))

    room = results["room"]
    code_capacitance = {code: capacitance_at(room, code, fit.MID_CONTROL) for code in range(16)}
    control_capacitance = {level: capacitance_at(room, REFERENCE_CODE, level) for level in CONTROL_POINTS}
    warm_capacitance = {(celsius, level): capacitance_at(results[celsius], REFERENCE_CODE, level)
                        for celsius in TEMPERATURE_POINTS for level in TEMPERATURE_CONTROLS}

    parameters, bank_residual = fit.fit_bank(code_capacitance)
    control_parameters, control_residual = fit.fit_control(control_capacitance)
    parameters.update(control_parameters)
    parameters.update(fit.fit_temperature(warm_capacitance, control_capacitance))
    report("bank_residual_ff", bank_residual * 1e15)
    report("control_residual_ff", control_residual * 1e15)

    # The fit bench leaves the large-signal terms at zero. They shift every code alike, so the bank's
    # steps barely move, and the fit bench stays free of long oscillating runs.
    # The small-signal side of the lack is the model's own, at the corner's temperature.
    small = {**parameters, "c_large0": 0.0, "c_large_unit": 0.0, "c_large1": 0.0, "control_swing": 0.0}
    if large_signal:
        # The lack is fitted to codes 0 and 15 at mid control at two supplies, and the swing to code 8 at both
        # control ends. Those points at the corner's supply are comparison points too; the other thirteen
        # codes at mid control and codes 0 and 15 at the ends are not fitted.
        vdd = float(os.environ["SIGNOFF_VDD"])
        fitted = [(code, fit.MID_CONTROL, supply) for code in LARGE_SIGNAL_CODES for supply in (vdd, fit_supply(vdd))]
        fitted += [(REFERENCE_CODE, level, vdd) for level in CONTROL_ENDS]
        oscillating = {(code, supply, control): results[code, control, supply] for code, control, supply in fitted}
        large, large_residual = fit.fit_large_signal(small, oscillating, float(os.environ["SIGNOFF_TEMP"]))
        parameters.update(large)
        report("c_large_ff", parameters["c_large0"] * 1e15)
        report("c_large_unit_ff", parameters["c_large_unit"] * 1e15)
        report("c_large_ff_per_v", parameters["c_large1"] * 1e15)
        report("control_swing_v", parameters["control_swing"])
        report("large_signal_residual_ff", large_residual * 1e15)
        for code in LARGE_SIGNAL_CODES:
            report(f"fit_code{code}_{round(fit_supply(vdd) * 1000)}mv_ghz",
                   results[code, fit.MID_CONTROL, fit_supply(vdd)] / 1e9)
    else:
        parameters.update(small)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters


def compile_model(folder):
    osdi = folder / "dill_tank_vco.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf failed on {SOURCE.name}: {result.stdout}{result.stderr}")
    return osdi


def model_frequencies(folder, osdi, parameters, supply, points):
    """The compiled model's frequency at each (code, control) point."""
    card = fit.model_card("vco", parameters)

    def one(code, control):
        name = f"model_code{code}" if control == fit.MID_CONTROL else f"model_code{code}_vctrl{round(control * 1000)}mv"
        run_folder = folder / name
        run_deck(run_folder, model_deck(osdi, card, code, supply, control))
        time, (vdiff,) = read_wrdata(run_folder / "lo.txt", 1)
        return fit_frequency(time, vdiff, *MODEL_WINDOW)

    return parallel([(one, point) for point in points])


def print_model_figures(frequencies):
    steps = -np.diff(frequencies)
    report("model_f_code0_ghz", frequencies[0] / 1e9)
    report("model_f_code15_ghz", frequencies[15] / 1e9)
    report("largest_step_mhz", float(np.max(np.abs(steps))) / 1e6)
    report("smallest_step_mhz", float(np.min(steps)) / 1e6)


# COMPARISON
def compare_ends(model, results):
    """The model against the transistors at both control ends, the worst code at each end."""
    for level, side in zip(CONTROL_ENDS, ("low", "high")):
        errors = []
        for code in END_CODES:
            f_circuit = results[code, level, float(os.environ["SIGNOFF_VDD"])]
            error = model[code, level] - f_circuit
            errors.append(abs(error))
            report(f"f_code{code}_vctrl{round(level * 1000)}mv_ghz", f_circuit / 1e9)
            report(f"error_code{code}_vctrl{round(level * 1000)}mv_mhz", error / 1e6)
        report(f"control_{side}_max_error_mhz", max(errors) / 1e6)


def compare(model, results):
    vdd = float(os.environ["SIGNOFF_VDD"])
    circuit = [results[code, fit.MID_CONTROL, vdd] for code in range(16)]
    errors = [m - c for m, c in zip(model, circuit)]
    for code, (f_model, f_circuit) in enumerate(zip(model, circuit)):
        report(f"f_code{code}_ghz", f_circuit / 1e9)
        report(f"error_code{code}_mhz", (f_model - f_circuit) / 1e6)
    worst = int(np.argmax(np.abs(errors)))
    report("max_error_mhz", abs(errors[worst]) / 1e6)
    report("worst_code", worst)


def span(folder):
    """The bank's ends oscillating at mid control, for the corners where the model is not compared."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    points = [(code, fit.MID_CONTROL, vdd) for code in (0, 15)]
    jobs = [(oscillating_frequencies, (folder / f"code{point[0]}", [point])) for point in points]
    top, bottom = [found[point] for found, point in zip(parallel(jobs), points)]
    report("f_code0_ghz", top / 1e9)
    report("f_code15_ghz", bottom / 1e9)


def main(mode):
    if mode not in ("fit", "compare", "span"):
        raise MeasureError(f"unknown mode {mode!r}: use fit, compare or span")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set; the model bench runs under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    if mode == "span":
        span(folder)
        return
    results = simulate(folder, mode)
    parameters = fit_model(folder, results, large_signal=mode == "compare")
    osdi = compile_model(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    mid_points = [(code, fit.MID_CONTROL) for code in range(16)]
    ends = [(code, level) for code in END_CODES for level in CONTROL_ENDS]
    points = mid_points + (ends if mode == "compare" else [])
    frequencies = dict(zip(points, model_frequencies(folder, osdi, parameters, vdd, points)))
    model = [frequencies[point] for point in mid_points]
    print_model_figures(model)
    if mode == "compare":
        compare(model, results)
        compare_ends(frequencies, results)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except (MeasureError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")
