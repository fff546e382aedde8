"""Drive frequency of the first edge that the buffer or the divider loses, from the buffer_sweep bench."""

import sys

import numpy as np

from measure import MeasureError
from measure.div8_edges import CYCLES_PER_EDGE, slips
from measure.frequency import crossings
from measure.waveform import log_value, read_transient, report

SETTLE_S = 50e-9                  # the buffer's bias loop settles within 25 ns of EN
MIN_EDGES = 100


def frequency_at(drive, at):
    """The drive's frequency over the cycle around `at`."""
    after = int(np.searchsorted(drive, at))
    if after < 1 or after >= len(drive):
        raise MeasureError(f"no drive cycle around {at * 1e9:.2f} ns")
    return 1.0 / (drive[after] - drive[after - 1])


def first_slip(drive, edges, ratio, last):
    """Time of the first divided edge that closes an interval of other than `ratio` drive cycles, or None.

    An output that stops before `last` loses its next edge, due `ratio` drive cycles after its last one.
    """
    found = np.nonzero(slips(drive, edges, ratio))[0]
    if len(found):
        return float(edges[found[0] + 1])
    cycle = np.interp([edges[-1], last], drive, np.arange(len(drive)))
    if cycle[1] - cycle[0] >= ratio + 0.5:
        return float(np.interp(cycle[0] + ratio, np.arange(len(drive)), drive))
    return None


def sweep(time, vdiff, buffer, div8, vddd):
    """First lost edge of the buffer and of DIV8 as drive frequencies in Hz (None where none is lost)."""
    if not vddd > 0:
        raise MeasureError(f"logic rail of {vddd} V")
    drive = crossings(time, vdiff)
    settled = drive[drive >= SETTLE_S]
    if len(settled) < MIN_EDGES:
        raise MeasureError(f"{len(settled)} drive cycles after {SETTLE_S * 1e9:.0f} ns, fewer than {MIN_EDGES}")
    # the last drive cycle may end after the last edge, so the edges stop one cycle short of it
    last = settled[-2]
    found = {}
    for name, trace, ratio in (("buffer", buffer, 1), ("div8", div8, CYCLES_PER_EDGE)):
        edges = crossings(time, trace, vddd / 2)
        edges = edges[(edges >= settled[0]) & (edges <= last)]
        if len(edges) < MIN_EDGES // ratio:
            raise MeasureError(f"{len(edges)} {name} edges after {SETTLE_S * 1e9:.0f} ns (stopped?)")
        at = first_slip(drive, edges, ratio, last)
        found[name] = None if at is None else frequency_at(drive, at)
    found["top"] = frequency_at(drive, last)
    return found


def main():
    vddd = log_value("vddd_v")
    end = log_value("end_ns") * 1e-9
    time, (vdiff, buffer, div8) = read_transient("buffer_sweep.txt", 3, end)
    found = sweep(time, vdiff, buffer, div8, vddd)
    report("sweep_top_ghz", found["top"] / 1e9)
    lost = [found[name] for name in ("buffer", "div8") if found[name] is not None]
    for name in ("buffer", "div8"):
        if found[name] is not None:
            report(f"{name}_first_lost_ghz", found[name] / 1e9)
    if lost:
        report("first_lost_ghz", min(lost) / 1e9)
    else:
        print(f"no edge lost up to {found['top'] / 1e9:.3f} GHz")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"buffer_sweep: {error}")
