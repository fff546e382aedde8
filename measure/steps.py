"""The calibration's search steps, each count set against the tank's own cycles in its window."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.frequency import crossings

LOGIC_THRESHOLD_V = 0.8
SEARCH_STEPS = 4
WINDOW_S = 250e-9                 # eight REF periods
WINDOW_TOLERANCE_S = 2e-9
CYCLES_PER_COUNT = 8              # DIV8

# The probes carry the count that the logic read on the REF falling edge after the close, about 15.6 ns
# later, and hold it to the next read, so it is sampled 23.4 ns after the close.
COUNT_READ_DELAY_S = 23.4e-9


@dataclass
class Step:
    code: int
    count: int
    tank_count: float

    @property
    def wrong(self):
        return abs(self.count - self.tank_count) >= 1


def count_windows(time, window, after, threshold=LOGIC_THRESHOLD_V):
    """(open, close) times of the windows that open after `after`, checked against the search's four."""
    opens = crossings(time, window, threshold)
    closes = crossings(time, window, threshold, rising=False)
    found = []
    for start in opens[opens > after]:
        later = closes[closes > start]
        if len(later) == 0:
            raise MeasureError(f"the count window that opens at {start * 1e9:.1f} ns never closes (truncated record?)")
        found.append((float(start), float(later[0])))

    if len(found) != SEARCH_STEPS:
        raise MeasureError(f"{len(found)} count windows after the last EN rise, where the search takes "
                           f"{SEARCH_STEPS}")
    for number, (start, stop) in enumerate(found, 1):
        if abs(stop - start - WINDOW_S) > WINDOW_TOLERANCE_S:
            raise MeasureError(f"count window {number} lasts {(stop - start) * 1e9:.2f} ns, not "
                               f"{WINDOW_S * 1e9:.0f} ns")
    return found


def logic_word(time, bits, at, threshold=LOGIC_THRESHOLD_V):
    """The value of the logic traces `bits`, most significant first, at time `at`."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"the logic record ({time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns) does not reach "
                           f"{at * 1e9:.1f} ns")
    value = 0
    for bit in bits:
        value = 2 * value + int(np.interp(at, time, bit) > threshold)
    return value


def cycles_between(edges, start, stop):
    """Fractional tank cycles between start and stop, the cycle number interpolated between rising crossings."""
    if len(edges) < 2 or edges[0] > start or edges[-1] < stop:
        raise MeasureError(f"the tank's rising crossings do not span {start * 1e9:.1f} to {stop * 1e9:.1f} ns "
                           f"(no oscillation, or the waveform ends early)")
    number = np.arange(len(edges))
    return float(np.interp(stop, edges, number) - np.interp(start, edges, number))


def search_steps(enable, tank, codes, logic):
    """The four steps after the last EN rise at `enable`.

    tank is (time, vdiff), codes is (time, [code3, code2, code1, code0, ...]) and logic is
    (time, [window, count6, ..., count0]).
    """
    tank_time, vdiff = tank
    code_time, code_bits = codes
    logic_time, (window, *count_bits) = logic
    if len(count_bits) != 7:
        raise MeasureError(f"{len(count_bits)} count bits where the counter has 7")
    edges = crossings(tank_time, vdiff)

    steps = []
    for start, stop in count_windows(logic_time, window, enable):
        steps.append(Step(code=logic_word(code_time, code_bits[:4], 0.5 * (start + stop)),
                          count=logic_word(logic_time, count_bits, stop + COUNT_READ_DELAY_S),
                          tank_count=cycles_between(edges, start, stop) / CYCLES_PER_COUNT))
    return steps
