"""Leeson estimate of phase noise from the pn bench.

This is an estimate: ngspice has no periodic noise analysis, so the tank's noise current comes from .noise at the
balanced operating point, the loaded Q and Rp from the passive tank, and the amplitude from the transient.
"""

import os
import sys

import numpy as np

from measure import MeasureError
from measure.envelope import final_swing
from measure.figures import leeson, noise_factor, resonance
from measure.frequency import fit_frequency
from measure.waveform import read_transient, read_wrdata, report, run_folder

END_S = 250e-9
OFFSET_HZ = 1e6


def main():
    time, (vdiff,) = read_transient("pn.txt", 1, END_S)
    f_osc = fit_frequency(time, vdiff, END_S - 50e-9, END_S)
    amplitude = final_swing(time, vdiff) / 2

    freq, (zdiff,) = read_wrdata(run_folder() / "tank_ac.txt", 1)
    _, rp_diff, q = resonance(freq, zdiff)

    freq, (noise,) = read_wrdata(run_folder() / "tank_noise.txt", 1)
    if not freq[0] <= f_osc <= freq[-1]:
        raise MeasureError(f"oscillation at {f_osc / 1e9:.3f} GHz lies outside the noise sweep")
    density = float(np.interp(f_osc, freq, noise)) ** 2

    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasureError("SIGNOFF_TEMP is not set, so the noise factor has no temperature")
    temp = float(os.environ["SIGNOFF_TEMP"])
    report("f0_ghz", f_osc / 1e9)
    report("q_loaded", q)
    report("rp_diff_ohm", rp_diff)
    report("noise_factor", noise_factor(density, rp_diff, temp))
    report("pn_1mhz_dbc", leeson(density, rp_diff, amplitude, f_osc, q, OFFSET_HZ))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pn: {error}")
