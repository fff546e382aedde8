"""DIV8 edges lost or added against the tank's cycles over 8, from the div8_edges bench."""

import sys

import numpy as np

from measure import MeasureError
from measure.frequency import crossings
from measure.waveform import log_value, read_transient, report

CYCLES_PER_EDGE = 8
WINDOW_S = (380e-9, 480e-9)       # from the start of the run
MIN_PERIODS = 25


def slips(reference, edges, ratio):
    """Reference cycles short of or beyond `ratio` in each interval between consecutive `edges`.

    The reference's cycle number is interpolated between its rising crossings, so a steady delay between
    the two leaves every interval at exactly `ratio`. A positive slip is a lost edge, a negative one an added
    edge, each in reference cycles.
    """
    reference = np.asarray(reference, float)
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} divided edges, too few for one interval")
    if len(reference) < 2 or reference[0] > edges[0] or reference[-1] < edges[-1]:
        raise MeasureError("the reference's rising crossings do not span the divided edges")
    cycle = np.interp(edges, reference, np.arange(len(reference)))
    return np.rint(np.diff(cycle) - ratio).astype(int)


def window_edges(time, value, threshold, window):
    found = crossings(time, value, threshold)
    return found[(found >= window[0]) & (found <= window[1])]


def count(time, tank, div8, vddd, window=WINDOW_S):
    """Lost and added tank cycles at DIV8 over the window, and the tank frequency in it."""
    if not vddd > 0:
        raise MeasureError(f"logic rail of {vddd} V")
    if time[-1] < window[1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the window closes at "
                           f"{window[1] * 1e9:.1f} ns")
    reference = crossings(time, tank)
    edges = window_edges(time, div8, vddd / 2, window)
    # DIV8 lags the tank by the buffer and divider, so an edge at the end of the run can follow the last
    # tank crossing. Only edges with tank crossings on both sides are counted.
    if len(reference):
        edges = edges[(edges >= reference[0]) & (edges <= reference[-1])]
    if len(edges) < MIN_PERIODS + 1:
        raise MeasureError(f"{len(edges)} DIV8 edges in the window, fewer than {MIN_PERIODS + 1} "
                           f"(no oscillation, or the divider stopped)")
    found = slips(reference, edges, CYCLES_PER_EDGE)
    inside = reference[(reference >= edges[0]) & (reference <= edges[-1])]
    frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    return {"lost": int(found[found > 0].sum()), "added": int(-found[found < 0].sum()),
            "periods": len(found), "tank_ghz": frequency / 1e9}


def main():
    vddd = log_value("vddd_v")
    end = log_value("end_ns") * 1e-9
    time, (tank, div8) = read_transient("div8_edges.txt", 2, end)
    found = count(time, tank, div8, vddd)
    report("missed_edges", found["lost"] + found["added"])
    report("lost_cycles", found["lost"])
    report("added_cycles", found["added"])
    report("div8_periods", found["periods"])
    report("tank_ghz", found["tank_ghz"])


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"div8_edges: {error}")
