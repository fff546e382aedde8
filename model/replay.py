"""Calibration replay: the calibration logic around the model, over temperature drift and bank mismatch."""

import argparse
import concurrent.futures
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.waveform import printed_value
from model import fit
from model.bench import run_deck

ROOT = Path(__file__).resolve().parent.parent
FSM_LIBRARY = ROOT / "build" / "fsm" / "cal_fsm.so"

TARGET_HZ = 2.40e9
EDGE_HZ = 10e6
CONTROL_ENDS = (0.2, 1.0)
CALIBRATION_C = (0.0, 27.0, 70.0)
DRIFT_C = np.arange(0.0, 70.1, 5.0)
VDDD = 1.8
VDDC = 0.6

# UNIT SPREAD
# The kit's MIM mismatch is sw_mm_cmim / sqrt(W L) with sw_mm_cmim = 0.0047 um (models_global of the
# sky130 combined models), 0.13% for a 3.6 um unit. The unit cell's switch and wiring are left out.
UNIT_SIDE_UM = 3.6
UNIT_SIGMA = 0.0047 / UNIT_SIDE_UM


def sample_parameters(parameters, generator):
    """A copy of the parameters with each bit's units drawn from the unit spread."""
    sample = dict(parameters)
    for bit in range(4):
        units = 1 + UNIT_SIGMA * generator.standard_normal(2 ** bit)
        sample[f"c_bit{bit}"] = parameters[f"c_bit{bit}"] * units.mean()
    return sample


def deck(osdi, parameters, celsius):
    return "\n".join([
        "dill-tank calibration replay on the model",
        ".options num_threads=1",
        f".temp {celsius}",
        fit.model_card("vco", parameters),
        f"vcore vddc 0 {VDDC}",
        f"vlogic vddd 0 {VDDD}",
        f"vcontrol vctrl 0 {fit.MID_CONTROL}",
        f"venable en 0 pwl(0 0 20n 0 20.1n {VDDD})",
        f"vreference ref 0 pulse(0 {VDDD} 7n 200p 200p 15.425n 31.25n)",
        "nvco lo_p lo_n div8 vddc vddd 0 vctrl en code3 code2 code1 code0 vco",
        "ainputs [ref en div8] [ref_digital en_digital div8_digital] input_bridge",
        f".model input_bridge adc_bridge in_low={0.45 * VDDD} in_high={0.55 * VDDD} rise_delay=20p fall_delay=20p",
        "alogic [ref_digital en_digital div8_digital]",
        "+ [code3_digital code2_digital code1_digital code0_digital done_digital cal_err_digital",
        "+ window_digital count6_digital count5_digital count4_digital count3_digital count2_digital",
        "+ count1_digital count0_digital] logic",
        f".model logic d_cosim simulation=\"{FSM_LIBRARY}\" delay=300p",
        "aoutputs [code3_digital code2_digital code1_digital code0_digital done_digital cal_err_digital]",
        "+ [code3 code2 code1 code0 done cal_err] output_bridge",
        f".model output_bridge dac_bridge out_low=0 out_high={VDDD} out_undef={VDDD / 2} t_rise=100p t_fall=100p",
        ".control",
        f"pre_osdi {osdi}",
        "save v(code3) v(code2) v(code1) v(code0) v(done) v(cal_err)",
        "tran 10p 1480n 0 10p",
        f"meas tran done_at when v(done)={VDDD / 2} rise=1",
        *[f"meas tran code{bit}_v find v(code{bit}) at=1470n" for bit in range(4)],
        "meas tran cal_err_v find v(cal_err) at=1470n",
        ".endc",
        ".end",
        "",
    ])


def calibrate(folder, osdi, parameters, celsius):
    """Code, DONE time and CAL_ERR of one calibration of the model."""
    log = run_deck(folder, deck(osdi, parameters, celsius))
    values = {name: printed_value(log, name) for name in ["done_at", "cal_err_v"] + [f"code{bit}_v" for bit in range(4)]}
    code = sum(int(values[f"code{bit}_v"] > VDDD / 2) << bit for bit in range(4))
    return code, values["done_at"] - 20e-9, values["cal_err_v"] > VDDD / 2


def edge_margin(parameters, code, celsius):
    """Least distance from 2.40 GHz to an edge of the code's varactor range, negative outside it."""
    top = fit.frequency(fit.model_capacitance(parameters, code, CONTROL_ENDS[0], VDDC, celsius))
    bottom = fit.frequency(fit.model_capacitance(parameters, code, CONTROL_ENDS[1], VDDC, celsius))
    return min(top - TARGET_HZ, TARGET_HZ - bottom)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "replay")
    arguments = parser.parse_args()
    arguments.out = arguments.out.resolve()

    if not FSM_LIBRARY.is_file():
        raise MeasureError(f"{FSM_LIBRARY} is missing; run make fsm")
    parameters = json.loads(arguments.parameters.read_text())
    arguments.out.mkdir(parents=True, exist_ok=True)
    osdi = arguments.out / "dill_tank_vco.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "dill_tank_vco.va"), "-o", str(osdi)], check=True,
                   capture_output=True)

    generator = np.random.default_rng(arguments.seed)
    samples = [sample_parameters(parameters, generator) for _ in range(arguments.samples)]
    runs = [(index, celsius) for index in range(arguments.samples) for celsius in CALIBRATION_C]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(
            lambda run: calibrate(arguments.out / f"sample{run[0]}_{run[1]:g}c", osdi, samples[run[0]], run[1]),
            runs))

    print(f"unit spread {UNIT_SIGMA:.2%} (kit MIM mismatch), {arguments.samples} samples, seed {arguments.seed}")
    print("calibrated at | landed at calibration | landed over 0 to 70 C | CAL_ERR | worst margin after drift | DONE")
    summary = []
    for celsius in CALIBRATION_C:
        before = after = errors = 0
        worst = math.inf
        slowest = 0.0
        for (index, at), (code, done_s, error) in zip(runs, results):
            if at != celsius:
                continue
            sample = samples[index]
            errors += error
            slowest = max(slowest, done_s)
            before += edge_margin(sample, code, celsius) >= EDGE_HZ
            drifted = min(edge_margin(sample, code, drift) for drift in DRIFT_C)
            after += drifted >= EDGE_HZ
            worst = min(worst, drifted)
        summary.append((celsius, before, after, errors, worst, slowest))
        print(f"{celsius:5.0f} C | {before}/{arguments.samples} | {after}/{arguments.samples} | {errors} | "
              f"{worst / 1e6:.1f} MHz | {slowest * 1e9:.1f} ns")
    landed = sum(row[2] for row in summary)
    print(f"replay: {landed} of {len(runs)} calibrations keep 2.40 GHz at least 10 MHz inside the varactor "
          "range over 0 to 70 C")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError, OSError, KeyError, ValueError) as error:
        sys.exit(f"replay: {error}")
