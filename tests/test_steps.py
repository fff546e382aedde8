import numpy as np
import pytest

from measure import MeasureError
from measure.cal import recorded_steps
from measure.steps import cycles_between, search_steps
from measure.frequency import crossings

ENABLE_S = 20.1e-9
FIRST_OPEN_S = ENABLE_S + 220e-9
PITCH_S = 281.25e-9               # nine REF periods from one window's start to the next
WINDOW_S = 250e-9
RAMP_S = 20e-12
VDDD = 1.8

# A search that keeps bit 3, drops bit 2 and keeps bit 1
CODES = (0b1000, 0b1100, 0b1010, 0b1011)
COUNTS = (75, 74, 75, 74)
TANK_COUNTS = (75.4, 74.6, 75.0, 74.9)


def window_times(count=4):
    return [(start, start + WINDOW_S) for start in FIRST_OPEN_S + PITCH_S * np.arange(count)]


def tank(tank_counts, end=None, step=10e-12):
    """A sine whose every window holds exactly 8 * tank_counts cycles.

    The frequency changes halfway through each gap between windows, so that every window sees one frequency.
    """
    windows = window_times(len(tank_counts))
    end = end or windows[-1][1] + 50e-9
    changes = [0.0] + [start - (PITCH_S - WINDOW_S) / 2 for start, _ in windows[1:]] + [end]
    frequencies = 8 * np.array(tank_counts) / WINDOW_S
    cycles = np.concatenate([[0.0], np.cumsum(frequencies * np.diff(changes))])
    time = np.arange(0, end, step)
    return time, 0.5 * np.sin(2 * np.pi * np.interp(time, changes, cycles))


def level(time, highs):
    """A logic trace, high over each (start, stop), with short linear edges centred on those times."""
    value = np.zeros_like(time)
    for start, stop in highs:
        knots = [start - RAMP_S / 2, start + RAMP_S / 2, stop - RAMP_S / 2, stop + RAMP_S / 2]
        value += np.interp(time, knots, [0, VDDD, VDDD, 0], left=0, right=0)
    return value


def logic(counts, codes, windows=None, end=None, step=10e-12):
    """The cal_code and cal_steps records of a search.

    Every count shows only from 18 to 29 ns after its window closes and reads zero elsewhere, so that a count
    read at the wrong time is caught.
    """
    windows = windows or window_times(len(counts))
    end = end or windows[-1][1] + 50e-9
    time = np.arange(0, end, step)

    held = [(stop + 18e-9, stop + 29e-9, count) for (_, stop), count in zip(windows, counts)]
    count_bits = [level(time, [(start, stop) for start, stop, count in held if count >> bit & 1])
                  for bit in range(6, -1, -1)]
    steps = (time, [level(time, windows)] + count_bits)

    # each trial code shows from its window's start to the next one's
    starts = [start for start, _ in windows] + [end + 1e-9]
    shown = [(starts[number], starts[number + 1], code) for number, code in enumerate(codes)]
    code_bits = [level(time, [(start, stop) for start, stop, code in shown if code >> bit & 1])
                 for bit in range(3, -1, -1)]
    code_record = (time, code_bits + [np.zeros_like(time)])
    return code_record, steps


def run(tank_counts=TANK_COUNTS, counts=COUNTS, codes=CODES, **options):
    code_record, steps = logic(counts, codes, **options)
    return search_steps(ENABLE_S, tank(tank_counts), code_record, steps)


# TANK CYCLES
def test_window_holding_603_2_cycles_reads_75_4():
    time, vdiff = tank((75.4,))
    start, stop = window_times(1)[0]
    assert cycles_between(crossings(time, vdiff), start, stop) == pytest.approx(603.2, abs=1e-3)


def test_cycles_are_interpolated_at_both_ends():
    # 2.4 GHz from t = 0: 10.25 cycles between a quarter cycle in and 10.5 cycles in
    time = np.arange(0, 20e-9, 10e-12)
    edges = crossings(time, np.sin(2 * np.pi * 2.4e9 * time))
    period = 1 / 2.4e9
    assert cycles_between(edges, 1.25 * period, 11.5 * period) == pytest.approx(10.25, abs=1e-3)


def test_cycles_outside_the_crossings_fail():
    time = np.arange(0, 20e-9, 10e-12)
    edges = crossings(time, np.sin(2 * np.pi * 2.4e9 * time))
    with pytest.raises(MeasureError, match="ends early"):
        cycles_between(edges, 5e-9, 25e-9)
    with pytest.raises(MeasureError, match="no oscillation"):
        cycles_between(crossings(time, np.full_like(time, 0.1)), 5e-9, 10e-9)


# STEPS OF A CLEAN SEARCH
def test_codes_counts_and_tank_counts_of_each_step():
    steps = run()
    assert [step.code for step in steps] == list(CODES)
    assert [step.count for step in steps] == list(COUNTS)
    assert [step.tank_count for step in steps] == pytest.approx(TANK_COUNTS, abs=2e-3)
    assert not any(step.wrong for step in steps)


def test_windows_before_the_last_enable_rise_are_left_out():
    # a window cut short by EN low at 180 ns, with EN back at 200 ns
    windows = [(30e-9, 180e-9)] + window_times()
    code_record, steps = logic((60,) + COUNTS, (0b1000,) + CODES, windows=windows)
    found = search_steps(200e-9, tank(TANK_COUNTS), code_record, steps)
    assert [step.count for step in found] == list(COUNTS)


# WRONG DECISIONS
def test_a_dropped_bit_that_the_tank_would_keep_is_wrong():
    steps = run(tank_counts=(75.4, 74.6, 75.0, 74.9), counts=(74, 74, 75, 74))
    assert [step.wrong for step in steps] == [True, False, False, False]


def test_a_kept_bit_that_the_tank_would_drop_is_wrong():
    steps = run(tank_counts=(75.4, 74.6, 75.0, 74.9), counts=(75, 76, 75, 74))
    assert [step.wrong for step in steps] == [False, True, False, False]


def test_a_count_within_one_either_side_is_right():
    steps = run(tank_counts=(75.9, 74.1, 74.95, 74.05), counts=(75, 75, 74, 75))
    assert not any(step.wrong for step in steps)
    steps = run(tank_counts=(76.05, 73.95, 74.95, 74.05), counts=(75, 75, 74, 75))
    assert [step.wrong for step in steps] == [True, True, False, False]


# TRUNCATED OR GARBLED RECORDS
def test_three_windows_fail():
    code_record, steps = logic(COUNTS[:3], CODES[:3])
    with pytest.raises(MeasureError, match="3 count windows"):
        search_steps(ENABLE_S, tank(TANK_COUNTS), code_record, steps)


def test_a_window_that_never_closes_fails():
    windows = window_times()
    with pytest.raises(MeasureError, match="never closes"):
        run(windows=windows, end=windows[-1][0] + 100e-9)


def test_a_record_ending_before_the_last_count_fails():
    windows = window_times()
    with pytest.raises(MeasureError, match="does not reach"):
        run(windows=windows, end=windows[-1][1] + 10e-9)


def test_a_tank_ending_early_fails():
    code_record, steps = logic(COUNTS, CODES)
    cut = tank(TANK_COUNTS, end=window_times()[-1][0] + 100e-9)
    with pytest.raises(MeasureError, match="ends early"):
        search_steps(ENABLE_S, cut, code_record, steps)


@pytest.mark.parametrize("length", [247.5e-9, 252.5e-9])
def test_a_window_of_the_wrong_length_fails(length):
    windows = window_times()
    windows[2] = (windows[2][0], windows[2][0] + length)
    with pytest.raises(MeasureError, match="window 3 lasts"):
        run(windows=windows)


def test_a_window_within_its_tolerance_passes():
    windows = window_times()
    windows[2] = (windows[2][0], windows[2][0] + 251.5e-9)
    assert [step.count for step in run(windows=windows)] == list(COUNTS)


# THROUGH THE RUN FOLDER
def write_wrdata(path, record):
    time, traces = record
    np.savetxt(path, np.column_stack([column for trace in traces for column in (time, trace)]), fmt="%.9e")


def write_run(folder, counts=COUNTS):
    # the logic at 50 ps keeps the files small
    code_record, steps = logic(counts, CODES, step=50e-12)
    write_wrdata(folder / "cal_code.txt", code_record)
    write_wrdata(folder / "cal_steps.txt", steps)
    return code_record[0][-1]


def test_steps_read_from_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    end = write_run(tmp_path, counts=(74, 74, 75, 74))
    steps = recorded_steps(ENABLE_S, tank(TANK_COUNTS), end)
    assert [step.code for step in steps] == list(CODES)
    assert [step.count for step in steps] == [74, 74, 75, 74]
    assert sum(step.wrong for step in steps) == 1


def test_a_garbled_step_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    end = write_run(tmp_path)
    lines = (tmp_path / "cal_steps.txt").read_text().split("\n")
    words = lines[1000].split()
    words[3] = "-nan(0x8000)"
    lines[1000] = " ".join(words)
    (tmp_path / "cal_steps.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a row of numbers"):
        recorded_steps(ENABLE_S, tank(TANK_COUNTS), end)


def test_a_truncated_step_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    end = write_run(tmp_path)
    lines = (tmp_path / "cal_steps.txt").read_text().split("\n")
    (tmp_path / "cal_steps.txt").write_text("\n".join(lines[:len(lines) // 2]))
    with pytest.raises(MeasureError, match="truncated"):
        recorded_steps(ENABLE_S, tank(TANK_COUNTS), end)


def test_a_missing_step_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    end = write_run(tmp_path)
    (tmp_path / "cal_steps.txt").unlink()
    with pytest.raises(MeasureError, match="no such waveform"):
        recorded_steps(ENABLE_S, tank(TANK_COUNTS), end)
