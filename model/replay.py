"""Calibration replay: the calibration logic around the model, over drift, bank corners and bank mismatch."""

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
VDDD = 1.8
BANK_CORNERS = ("tt", "slow", "fast")

# CALIBRATION AND DRIFT
# Each sample calibrates at room temperature and mid supply and at the four corners of the range, and is
# then judged over the whole range, so a code chosen cold at 0.57 V is judged hot at 0.66 V.
CALIBRATION_POINTS = ((27.0, 0.60), (0.0, 0.57), (0.0, 0.66), (70.0, 0.57), (70.0, 0.66))
DRIFT_C = np.arange(0.0, 70.1, 5.0)
DRIFT_VDDC = (0.57, 0.60, 0.63, 0.66)


# BANK SAMPLES
def bank_figures(log):
    return {name: printed_value(log, name) * 1e-15
            for name in ("c_code0_ff", "c_bit0_ff", "c_bit1_ff", "c_bit2_ff", "c_bit3_ff")}


def bank_samples(folder, corner, count):
    """The bank bench's figures of the first `count` mismatch samples at one corner."""
    logs = sorted((folder / "spec" / "bank").glob(f"{corner}_sample_*/run.log"),
                  key=lambda log: int(log.parent.name.rsplit("_", 1)[1]))
    if len(logs) < count:
        raise MeasureError(f"{folder}: {len(logs)} bank samples at {corner}, {count} wanted; "
                           "run the bank bench with --samples")
    return [bank_figures(log) for log in logs[:count]]


def sample_parameters(parameters, nominal, bank):
    """The model's parameters with one drawn bank in place of the typical one.

    Each bit's weight is scaled by the drawn bank's weight over the typical bank's, and the code-0
    capacitance moves by the drawn bank's change, so the rest of the tank stays as fitted.
    """
    sample = dict(parameters)
    for bit in range(4):
        name = f"c_bit{bit}"
        sample[name] = parameters[name] * bank[f"{name}_ff"] / nominal[f"{name}_ff"]
    sample["c_code0"] = parameters["c_code0"] + bank["c_code0_ff"] - nominal["c_code0_ff"]
    return sample


def deck(osdi, parameters, celsius, supply):
    return "\n".join([
        "dill-tank calibration replay on the model",
        ".options num_threads=1",
        f".temp {celsius}",
        fit.model_card("vco", parameters),
        f"vcore vddc 0 {supply}",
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


def calibrate(folder, osdi, parameters, celsius, supply):
    """Code, DONE time and CAL_ERR of one calibration of the model."""
    log = run_deck(folder, deck(osdi, parameters, celsius, supply))
    values = {name: printed_value(log, name) for name in ["done_at", "cal_err_v"] + [f"code{bit}_v" for bit in range(4)]}
    code = sum(int(values[f"code{bit}_v"] > VDDD / 2) << bit for bit in range(4))
    return code, values["done_at"] - 20e-9, values["cal_err_v"] > VDDD / 2


def edge_margin(parameters, code, celsius, supply):
    """Least distance from 2.40 GHz to an edge of the code's varactor range, negative outside it."""
    top = fit.frequency(fit.model_capacitance(parameters, code, CONTROL_ENDS[0], supply, celsius))
    bottom = fit.frequency(fit.model_capacitance(parameters, code, CONTROL_ENDS[1], supply, celsius))
    return min(top - TARGET_HZ, TARGET_HZ - bottom)


def drifted_margin(parameters, code):
    return min(edge_margin(parameters, code, celsius, supply) for celsius in DRIFT_C for supply in DRIFT_VDDC)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--bank", type=Path, required=True,
                        help="output folder of the bank bench run with mismatch samples at tt, slow and fast")
    parser.add_argument("--samples", type=int, default=50, help="bank samples at each corner")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "replay")
    arguments = parser.parse_args()
    arguments.out = arguments.out.resolve()

    if not FSM_LIBRARY.is_file():
        raise MeasureError(f"{FSM_LIBRARY} is missing; run make fsm")
    parameters = json.loads(arguments.parameters.read_text())
    nominal = bank_figures(arguments.bank / "spec" / "bank" / "tt" / "run.log")
    samples = [(corner, sample_parameters(parameters, nominal, bank))
               for corner in BANK_CORNERS for bank in bank_samples(arguments.bank, corner, arguments.samples)]
    arguments.out.mkdir(parents=True, exist_ok=True)
    osdi = arguments.out / "dill_tank_vco.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "dill_tank_vco.va"), "-o", str(osdi)], check=True,
                   capture_output=True)

    runs = [(index, point) for index in range(len(samples)) for point in CALIBRATION_POINTS]

    def one(run):
        index, (celsius, supply) = run
        folder = arguments.out / f"sample{index}_{celsius:g}c_{round(supply * 1000)}mv"
        return calibrate(folder, osdi, samples[index][1], celsius, supply)

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(one, runs))

    spread = {bit: np.std([sample[f"c_bit{bit}"] for corner, sample in samples if corner == "tt"]) /
              parameters[f"c_bit{bit}"] for bit in range(4)}
    print(f"bank: {arguments.samples} extracted mismatch samples at each of {', '.join(BANK_CORNERS)} "
          f"(MIM and switch mismatch of the kit); bit weight spread at tt "
          + ", ".join(f"bit {bit} {spread[bit]:.3%}" for bit in range(4)))
    print("drift: 0 to 70 C and VDDC 0.57 to 0.66 V after calibration")
    print("bank | calibrated at | codes | landed at calibration | landed after drift | CAL_ERR | "
          "worst margin after drift | DONE")
    landed = 0
    for corner in BANK_CORNERS:
        for point in CALIBRATION_POINTS:
            chosen = [(samples[index][1], result) for (index, at), result in zip(runs, results)
                      if at == point and samples[index][0] == corner]
            before = sum(edge_margin(sample, code, *point) >= EDGE_HZ for sample, (code, _, _) in chosen)
            drifted = [drifted_margin(sample, code) for sample, (code, _, _) in chosen]
            after = sum(margin >= EDGE_HZ for margin in drifted)
            errors = sum(error for _, (_, _, error) in chosen)
            codes = sorted({f"{code:04b}" for _, (code, _, _) in chosen})
            slowest = max(done_s for _, (_, done_s, _) in chosen)
            landed += after
            print(f"{corner} | {point[0]:.0f} C, {point[1]:.2f} V | {' '.join(codes)} | {before}/{len(chosen)} | "
                  f"{after}/{len(chosen)} | {errors} | {min(drifted) / 1e6:.1f} MHz | {slowest * 1e9:.1f} ns")
    print(f"replay: {landed} of {len(runs)} calibrations keep 2.40 GHz at least 10 MHz inside the varactor "
          "range over 0 to 70 C and VDDC 0.57 to 0.66 V")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError, OSError, KeyError, ValueError) as error:
        sys.exit(f"replay: {error}")
