"""Start-up time, swing and start-up margin from the startup bench."""

import sys

from measure import MeasureError
from measure.envelope import final_swing, t90
from measure.figures import resonance
from measure.frequency import fit_frequency
from measure.waveform import log_value, read_transient, read_wrdata, report, run_folder

ENABLE_S = 20.05e-9
END_S = 320e-9


def main():
    time, (vdiff,) = read_transient("startup.txt", 1, END_S)
    freq, (zdiff,) = read_wrdata(run_folder() / "tank_ac.txt", 1)
    f0, z_peak, q = resonance(freq, zdiff)
    rp_side = z_peak / 2
    gm = log_value("gm_ms") * 1e-3

    report("t90_ns", t90(time, vdiff, ENABLE_S) * 1e9)
    report("swing_mvpp", final_swing(time, vdiff) * 1e3)
    report("f_ghz", fit_frequency(time, vdiff, END_S - 60e-9, END_S) / 1e9)
    report("rp_side_ohm", rp_side)
    report("q_loaded", q)
    report("gm_rp", gm * rp_side)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
