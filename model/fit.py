"""Parameters of the Verilog-A oscillator model from tank measurements."""

import math

import numpy as np
import scipy.optimize

from measure import MeasureError

INDUCTANCE = 5e-9  # per side, as spice/tank_inductor.spice
SERIES_R = 7.54  # per side
MID_CONTROL = 0.6
MID_SUPPLY = 0.6
ROOM_C = 27.0


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def frequency(capacitance):
    """Resonance of the lossy tank with `capacitance` per side."""
    w0sq = 1 / (INDUCTANCE * capacitance) - (SERIES_R / INDUCTANCE) ** 2
    if w0sq <= 0:
        raise MeasureError(f"{capacitance * 1e15:.1f} fF per side leaves the tank with no resonance")
    return math.sqrt(w0sq) / (2 * math.pi)


def capacitance(frequency_hz):
    """Per-side capacitance that puts the lossy tank's resonance at `frequency_hz`."""
    if not frequency_hz > 0:
        raise MeasureError(f"{frequency_hz} Hz is no oscillator frequency")
    w0 = 2 * math.pi * frequency_hz
    return 1 / (INDUCTANCE * (w0 ** 2 + (SERIES_R / INDUCTANCE) ** 2))


def fit_bank(code_capacitance):
    """c_code0 and the four bit weights, least squares over the sixteen codes."""
    if sorted(code_capacitance) != list(range(16)):
        raise MeasureError(f"the bank fit needs all sixteen codes, got {sorted(code_capacitance)}")
    rows = np.array([[1] + bits(code) for code in range(16)], dtype=float)
    values = np.array([code_capacitance[code] for code in range(16)])
    solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
    residual = values - rows @ solution
    return {
        "c_code0": solution[0],
        "c_bit0": solution[1],
        "c_bit1": solution[2],
        "c_bit2": solution[3],
        "c_bit3": solution[4],
    }, float(np.max(np.abs(residual)))


def control_curve(level, parameters):
    """The varactor's C-V: a steep step and a slower shoulder, each a tanh of the control voltage."""
    p = parameters
    return (p["c_control"] * np.tanh((level - p["control_center"]) / p["control_width"])
            + p.get("c_control2", 0.0) * np.tanh((level - p.get("control_center2", 0.0)) / p.get("control_width2", 1.0)))


def fit_control(control_capacitance):
    """The two tanh terms of the C-V from points that reach beyond the control range on both sides.

    The oscillating tank swings the varactor over several tenths of a volt, so the curve must hold past
    0.2 and 1.0 V, where the kit's step has a sharp foot and a long shoulder that one tanh misses.
    """
    if len(control_capacitance) < 8:
        raise MeasureError(f"the control fit needs at least eight points, got {len(control_capacitance)}")
    if MID_CONTROL not in control_capacitance:
        raise MeasureError("the control fit needs the point at mid control")
    levels = np.array(sorted(control_capacitance))
    values = np.array([control_capacitance[level] for level in levels])
    span = values.max() - values.min()
    if not span > 0:
        raise MeasureError("the tank capacitance does not change with the control voltage")

    def curve(x):
        return control_curve(levels, {"c_control": x[0], "control_center": x[1], "control_width": x[2],
                                      "c_control2": x[3], "control_center2": x[4], "control_width2": x[5]}) + x[6]

    start = [0.4, MID_CONTROL, 0.2, 0.1, MID_CONTROL + 0.2, 0.35, (values.mean() - values.min()) / span]
    bounds = ([0, -0.5, 0.03, 0, -0.5, 0.03, -2], [2, 1.5, 1.0, 2, 1.5, 1.0, 3])
    normalised = (values - values.min()) / span
    result = scipy.optimize.least_squares(lambda x: curve(x) - normalised, start, bounds=bounds)
    if not result.success:
        raise MeasureError(f"the C-V fit did not converge: {result.message}")
    x = result.x
    found = {"c_control": x[0] * span, "control_center": x[1], "control_width": x[2],
             "c_control2": x[3] * span, "control_center2": x[4], "control_width2": x[5]}
    return found, float(np.max(np.abs(result.fun))) * span


# SWING AVERAGE
# The tank's swing moves the varactor along its C-V, so the oscillating tank sees the C-V averaged over a
# cycle with the weight sin^2 of the phase (the describing function of a non-linear capacitor). Sixteen
# phases are used, as in the Verilog-A source.
PHASES = 2 * np.pi * np.arange(16) / 16
PHASE_WEIGHTS = np.sin(PHASES) ** 2 / np.sum(np.sin(PHASES) ** 2)
SWING_REFERENCE_HZ = 2.4e9


def averaged_curve(level, swing, parameters):
    return float(np.sum(PHASE_WEIGHTS * control_curve(level + swing * np.cos(PHASES), parameters)))


def varactor_swing(parameters, small_capacitance):
    """Swing at the varactor, taken to grow as the square of frequency like the tank's Rp."""
    return parameters.get("control_swing", 0.0) * (frequency(small_capacitance) / SWING_REFERENCE_HZ) ** 2


def fit_temperature(temperature_capacitance, room_capacitance):
    """Linear temperature terms at each control point, against the room-temperature points.

    temperature_capacitance maps (temperature in C, control in V) to capacitance, and room_capacitance maps
    control to the capacitance at 27 C.
    """
    rows, changes = [], []
    for (celsius, level), value in temperature_capacitance.items():
        if level not in room_capacitance:
            raise MeasureError(f"no 27 C point at VCTRL {level} V to set the {celsius} C point against")
        warm = celsius - ROOM_C
        offset = level - MID_CONTROL
        rows.append([warm, warm * offset])
        changes.append(value - room_capacitance[level])
    rows = np.array(rows)
    if len(rows) < 2 or np.linalg.matrix_rank(rows) < 2:
        raise MeasureError("the temperature fit needs two temperatures and two control points")
    solution, *_ = np.linalg.lstsq(rows, np.array(changes), rcond=None)
    return {"c_temp0": solution[0], "c_temp1": solution[1]}


def units_on(code):
    """Bank units switched on: the code's value, since bit b has 2**b units."""
    return sum(level << bit for bit, level in enumerate(bits(code)))


def fit_large_signal(parameters, oscillating, celsius=ROOM_C, passes=8):
    """Capacitance that the oscillating tank lacks against the small-signal one, and the varactor's swing.

    oscillating maps (code, core rail, control) points to the oscillating frequency there. At mid control
    the lack is fitted as a constant, a share for each unit switched on, and a slope with the core rail;
    the points away from mid control then set the swing of the C-V average. The two fits alternate until
    both settle.
    """
    middle = {(code, supply): f for (code, supply, level), f in oscillating.items() if level == MID_CONTROL}
    ends = {point: f for point, f in oscillating.items() if point[2] != MID_CONTROL}
    codes = {code for code, _ in middle}
    supplies = {supply for _, supply in middle}
    if len(middle) < 3 or len({units_on(code) for code in codes}) < 2 or len(supplies) < 2:
        raise MeasureError("the large-signal fit needs oscillating runs at two codes and two core rails at mid "
                           f"control, got {sorted(middle)}")
    if len({level for _, _, level in ends}) < 2:
        raise MeasureError(f"the swing fit needs oscillating runs at both control ends, got {sorted(ends)}")
    found = {**parameters, "c_large0": 0.0, "c_large_unit": 0.0, "c_large1": 0.0, "control_swing": 0.0}

    def lack(code, supply, level, frequency_hz):
        small = model_capacitance({**found, "c_large0": 0.0, "c_large_unit": 0.0, "c_large1": 0.0},
                                  code, level, supply, celsius)
        return small - capacitance(frequency_hz)

    for _ in range(passes):
        rows = np.array([[1.0, units_on(code), supply - MID_SUPPLY] for code, supply in middle])
        lacks = np.array([lack(code, supply, MID_CONTROL, f) for (code, supply), f in middle.items()])
        solution, *_ = np.linalg.lstsq(rows, lacks, rcond=None)
        found.update(c_large0=solution[0], c_large_unit=solution[1], c_large1=solution[2])

        def end_error(swing):
            found["control_swing"] = swing
            return sum((model_capacitance(found, code, level, supply, celsius) - capacitance(f)) ** 2
                       for (code, supply, level), f in ends.items())

        best = scipy.optimize.minimize_scalar(end_error, bounds=(0.0, 1.0), method="bounded")
        found["control_swing"] = float(best.x)
    residual = max(abs(model_capacitance(found, code, level, supply, celsius) - capacitance(f))
                   for (code, supply, level), f in oscillating.items())
    return {key: found[key] for key in ("c_large0", "c_large_unit", "c_large1", "control_swing")}, float(residual)


def model_capacitance(parameters, code, control=MID_CONTROL, supply=MID_SUPPLY, celsius=ROOM_C):
    """The model's per-side capacitance, as its Verilog-A source computes it."""
    p = parameters
    offset = control - MID_CONTROL
    warm = celsius - ROOM_C
    b0, b1, b2, b3 = bits(code)
    bank = p["c_code0"] + p["c_bit3"] * b3 + p["c_bit2"] * b2 + p["c_bit1"] * b1 + p["c_bit0"] * b0
    middle = control_curve(MID_CONTROL, p)
    small = bank + control_curve(control, p) - middle
    swing = varactor_swing(p, small)
    return (bank + averaged_curve(control, swing, p) - middle
            + warm * (p["c_temp0"] + p["c_temp1"] * offset)
            - p["c_large0"] - p["c_large_unit"] * units_on(code) - p["c_large1"] * (supply - MID_SUPPLY))


def model_card(name, parameters):
    """An ngspice .model line for the compiled model."""
    values = " ".join(f"{key}={value:.6e}" for key, value in sorted(parameters.items()))
    return f".model {name} dill_tank_vco {values}"
