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


def control_change(offset_v, swing, center, width):
    """The varactor's C-V step about mid control, zero at mid control."""
    return swing * (np.tanh((MID_CONTROL + offset_v - center) / width) - np.tanh((MID_CONTROL - center) / width))


def fit_control(control_capacitance):
    """Half swing, centre and width of the varactor's tanh C-V step, through the mid-control point."""
    if len(control_capacitance) < 4:
        raise MeasureError(f"the control fit needs at least four points, got {len(control_capacitance)}")
    if MID_CONTROL not in control_capacitance:
        raise MeasureError("the control fit needs the point at mid control")
    middle = control_capacitance[MID_CONTROL]
    offsets = np.array([level - MID_CONTROL for level in control_capacitance])
    changes = np.array([value - middle for value in control_capacitance.values()])
    span = changes.max() - changes.min()
    if not span > 0:
        raise MeasureError("the tank capacitance does not change with the control voltage")
    try:
        (swing, center, width), _ = scipy.optimize.curve_fit(
            control_change, offsets, changes / span, p0=[0.5, MID_CONTROL, 0.2], maxfev=2000)
    except RuntimeError as error:
        raise MeasureError(f"the C-V fit did not converge: {error}") from None
    residual = changes - span * control_change(offsets, swing, center, width)
    return {"c_control": swing * span, "control_center": center, "control_width": width}, float(np.max(np.abs(residual)))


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


def fit_large_signal(small_signal, oscillating):
    """Capacitance that the oscillating tank lacks against the small-signal one.

    small_signal maps each code to its small-signal capacitance per side, and oscillating maps (code, core
    rail) points to the oscillating frequency there. The lack is fitted as a constant, a share for each
    unit switched on, and a slope with the core rail.
    """
    codes = {code for code, _ in oscillating}
    supplies = {supply for _, supply in oscillating}
    if len(oscillating) < 3 or len({units_on(code) for code in codes}) < 2 or len(supplies) < 2:
        raise MeasureError("the large-signal fit needs oscillating runs at two codes and two core rails, "
                           f"got {sorted(oscillating)}")
    rows, lacks = [], []
    for (code, supply), frequency_hz in oscillating.items():
        if code not in small_signal:
            raise MeasureError(f"no small-signal capacitance for code {code}")
        rows.append([1.0, units_on(code), supply - MID_SUPPLY])
        lacks.append(small_signal[code] - capacitance(frequency_hz))
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(lacks), rcond=None)
    residual = np.array(lacks) - np.array(rows) @ solution
    return {"c_large0": solution[0], "c_large_unit": solution[1], "c_large1": solution[2]}, \
        float(np.max(np.abs(residual)))


def model_capacitance(parameters, code, control=MID_CONTROL, supply=MID_SUPPLY, celsius=ROOM_C):
    """The model's per-side capacitance, as its Verilog-A source computes it."""
    p = parameters
    offset = control - MID_CONTROL
    warm = celsius - ROOM_C
    b0, b1, b2, b3 = bits(code)
    return (p["c_code0"] + p["c_bit3"] * b3 + p["c_bit2"] * b2 + p["c_bit1"] * b1 + p["c_bit0"] * b0
            + control_change(offset, p["c_control"], p["control_center"], p["control_width"])
            + warm * (p["c_temp0"] + p["c_temp1"] * offset)
            - p["c_large0"] - p["c_large_unit"] * units_on(code) - p["c_large1"] * (supply - MID_SUPPLY))


def model_card(name, parameters):
    """An ngspice .model line for the compiled model."""
    values = " ".join(f"{key}={value:.6e}" for key, value in sorted(parameters.items()))
    return f".model {name} dill_tank_vco {values}"
