"""Start-up time, swing and start-up margin from the startup bench."""

import sys

import numpy as np

from measure import MeasureError
from measure.envelope import final_swing, t90
from measure.figures import negative_conductance, resonance
from measure.frequency import fit_frequency
from measure.waveform import read_transient, read_wrdata, report, run_folder

ENABLE_S = 20.05e-9
END_S = 280e-9


def tank_impedance(name):
    freq, (real, imag) = read_wrdata(run_folder() / name, 2)
    return freq, real + 1j * imag


def main():
    time, (vdiff,) = read_transient("startup.txt", 1, END_S)
    freq, z_off = tank_impedance("tank_off.txt")
    on_freq, z_on = tank_impedance("tank_on.txt")
    if not np.array_equal(on_freq, freq):
        raise MeasureError("the two tank sweeps have different frequencies")
    f0, z_peak, q = resonance(freq, abs(z_off))
    rp_side = z_peak / 2
    # the cross-coupled pair shows -gm/2 across the tank, gm being one side's effective transconductance
    gm = 2 * negative_conductance(freq, z_on, z_off, f0)

    report("t90_ns", t90(time, vdiff, ENABLE_S) * 1e9)
    report("swing_mvpp", final_swing(time, vdiff) * 1e3)
    report("f_ghz", fit_frequency(time, vdiff, END_S - 60e-9, END_S) / 1e9)
    report("rp_side_ohm", rp_side)
    report("q_loaded", q)
    report("gm_ms", gm * 1e3)
    report("gm_rp", gm * rp_side)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
