"""Writes the synthetic waveforms in this folder. Run from the project root: python3 tests/cases/make_cases.py"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent


def write(name, x, y):
    np.savetxt(HERE / name, np.column_stack([x, y]), fmt="%.9e")


# SINE AT 2.4 GHZ, 20 NS
time = np.arange(0, 20e-9, 5e-12)
write("sine_2g4.txt", time, 0.3 * np.sin(2 * np.pi * 2.4e9 * time))

# TRUNCATED AT 10 NS
keep = time < 10e-9
write("sine_truncated.txt", time[keep], 0.3 * np.sin(2 * np.pi * 2.4e9 * time[keep]))

# GROWING SINE, 0.5 GHZ, ENVELOPE 1 - EXP(-(T - 20 NS) / 10 NS)
time = np.arange(0, 160e-9, 20e-12)
envelope = np.where(time > 20e-9, 1 - np.exp(-(time - 20e-9) / 10e-9), 0.0)
write("growth_0g5.txt", time, envelope * np.sin(2 * np.pi * 0.5e9 * time))

# GARBLED: A SHORT SINE WITH ONE BROKEN ROW
time = np.arange(0, 2e-9, 5e-12)
lines = [f"{t:.9e} {0.3 * np.sin(2 * np.pi * 2.4e9 * t):.9e}" for t in time]
lines[200] = "1.000000000e-09 -nan(0x8000)"
(HERE / "sine_garbled.txt").write_text("\n".join(lines) + "\n")
