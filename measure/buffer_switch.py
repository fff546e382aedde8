"""Buffer edges lost or added around bank switches, from the buffer_switch bench."""

import sys

import numpy as np

from measure import MeasureError
from measure.frequency import crossings
from measure.waveform import log_value, read_transient, report

MIN_SWITCHES = 4
REFERENCE_S = 20e-9               # stretch that ends GUARD_S before the first switch
GUARD_S = 5e-9
MIN_REFERENCE_CYCLES = 20


def phase_at(edges, at):
    """Fraction of a cycle that the tank has run at `at` since its last rising crossing.

    The cycle before that crossing sets the period, because the cycle under way changes its frequency at a
    bank switch.
    """
    last = int(np.searchsorted(edges, at, side="right")) - 1
    if last < 1 or last + 1 >= len(edges):
        raise MeasureError(f"no tank cycle around {at * 1e9:.2f} ns")
    return float((at - edges[last]) / (edges[last] - edges[last - 1]))


def audit(time, vdiff, buffer, code, vddd, end):
    """Lost and extra buffer edges against the tank's rising crossings, in total and after each switch."""
    if not vddd > 0:
        raise MeasureError(f"logic rail of {vddd} V")
    threshold = vddd / 2
    switches = np.sort(np.concatenate([crossings(time, code, threshold),
                                       crossings(time, code, threshold, rising=False)]))
    if len(switches) < MIN_SWITCHES:
        raise MeasureError(f"{len(switches)} bank switches, fewer than {MIN_SWITCHES}")
    tank = crossings(time, vdiff)
    edges = crossings(time, buffer, threshold)

    # REFERENCE PERIOD AND LAG
    # The lag is taken to the first buffer edge after each tank crossing, inverting or not, and it is used
    # the same way below, so a buffer delayed by more than a period still pairs every edge with one cycle.
    reference = tank[(tank >= switches[0] - GUARD_S - REFERENCE_S) & (tank <= switches[0] - GUARD_S)]
    if len(reference) < MIN_REFERENCE_CYCLES:
        raise MeasureError(f"{len(reference)} tank crossings in the {REFERENCE_S * 1e9:.0f} ns before the first "
                           f"switch, fewer than {MIN_REFERENCE_CYCLES} (no oscillation?)")
    period = float(np.median(np.diff(reference)))
    following = np.searchsorted(edges, reference, side="right")
    if following[-1] >= len(edges):
        raise MeasureError("the buffer has no rising edge after the reference stretch's tank crossings")
    lag = float(np.median(edges[following] - reference))

    # PAIRING
    # Each tank crossing owns one period of buffer time centred on its expected edge. Only edges between
    # the first slot's start and the last slot's end are counted, so the pairing span's ends add nothing.
    owners = tank[(tank >= switches[0] - REFERENCE_S) & (tank <= end - GUARD_S)]
    if len(owners) == 0:
        raise MeasureError(f"the run ends at {end * 1e9:.1f} ns, before the stretch from the first switch")
    centres = owners + lag
    lower, upper = centres - period / 2, centres + period / 2
    counted = edges[(edges >= lower[0]) & (edges < upper[-1])]
    in_slot = np.searchsorted(counted, upper) - np.searchsorted(counted, lower)
    slot = np.searchsorted(lower, counted, side="right") - 1
    orphans = counted[counted >= upper[slot]]

    lost = centres[in_slot == 0]
    crowded = np.repeat(centres, np.maximum(in_slot - 1, 0))
    extra = np.concatenate([crowded, orphans])

    # EACH SWITCH
    events = np.sort(np.concatenate([lost, extra]))
    bounds = np.append(switches, np.inf)
    per_switch = []
    for number, at in enumerate(switches):
        missed = int(np.count_nonzero((events >= at) & (events < bounds[number + 1])))
        per_switch.append((float(at), phase_at(tank, at), missed))

    return {"lost": len(lost), "extra": len(extra), "lag": lag, "switches": per_switch}


def main():
    vddd = log_value("vddd_v")
    end = log_value("end_ns") * 1e-9
    time, (vdiff, buffer, code) = read_transient("buffer_switch.txt", 3, end)
    found = audit(time, vdiff, buffer, code, vddd, end)

    report("missed_edges", found["lost"] + found["extra"])
    report("lost_cycles", found["lost"])
    report("extra_edges", found["extra"])
    report("lag_ps", found["lag"] * 1e12)
    for number, (at, phase, missed) in enumerate(found["switches"], 1):
        report(f"switch{number}_ns", at * 1e9)
        report(f"switch{number}_phase", phase)
        report(f"switch{number}_missed", missed)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"buffer_switch: {error}")
