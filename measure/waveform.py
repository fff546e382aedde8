"""Reading ngspice wrdata files."""

import os
from pathlib import Path

import numpy as np

from measure import MeasureError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def read_wrdata(path, traces):
    """Return (x, [y...]) from a wrdata file holding `traces` pairs of columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
            if len(values) != 2 * traces:
                raise MeasureError(f"{path}:{number}: {len(values)} columns where {2 * traces} were expected")
            rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too few for a waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    x = data[:, 0]
    # each trace repeats its own x column
    for trace in range(1, traces):
        if not np.array_equal(x, data[:, 2 * trace]):
            raise MeasureError(f"{path}: trace {trace + 1} has a different x axis")
    if np.any(np.diff(x) < 0):
        raise MeasureError(f"{path}: x axis goes backwards")
    return x, [data[:, 2 * trace + 1] for trace in range(traces)]


def read_transient(name, traces, t_end=None):
    """Read a transient from the run folder and check that it reached t_end."""
    time, values = read_wrdata(run_folder() / name, traces)
    if t_end is not None and time[-1] < t_end * (1 - 1e-6):
        raise MeasureError(f"{name}: ends at {time[-1] * 1e9:.1f} ns, before {t_end * 1e9:.1f} ns (truncated run)")
    return time, values


def printed_value(path, name, required=True):
    """The last value that a log printed as 'name = number', or None where it printed none and that is allowed."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = None
    for line in path.read_text(errors="replace").split("\n"):
        words = line.split()
        if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
            try:
                found = float(words[2].rstrip(","))
            except ValueError:
                raise MeasureError(f"{path}: '{line.strip()}' is not a number") from None
    if found is None and required:
        raise MeasureError(f"{path}: the deck printed no value of {name}")
    return found


def log_value(name, log="run.log"):
    """The last value that the deck printed as 'name = number' in the run folder's log."""
    return printed_value(run_folder() / log, name)


def report(name, value):
    print(f"{name} = {value:.6g}")
