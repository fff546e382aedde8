import numpy as np
import pytest

from measure import MeasureError
from measure.div8_sweep import divides, highest, main

VDDD = 1.62
SETTLE, WINDOW = 64, 256
POINTS_PER_CYCLE = 40


def step(frequency, ratio=8, shifts=(), delay=120e-12, stop_after=None):
    """(time, drive, div8) of one sweep step.

    The drive is the bench's sine, starting low. DIV8 is high for the first half of every `ratio` drive
    cycles, delayed by `delay`, its count moved by each (cycle, shift) in `shifts` from that cycle on, and
    held low from `stop_after` cycles.
    """
    cycles_total = SETTLE + WINDOW + 1
    time = np.linspace(0, cycles_total / frequency, cycles_total * POINTS_PER_CYCLE + 1)
    drive = VDDD / 2 * (1 - np.cos(2 * np.pi * frequency * time))
    # the drive crosses VDDD/2 rising a quarter cycle into each cycle
    count = frequency * (time - delay) - 0.25
    for at, shift in shifts:
        count = np.where(count >= at, count - shift, count)
    div8 = VDDD * (np.mod(count, ratio) < ratio / 2)
    if stop_after is not None:
        div8[frequency * time > stop_after] = 0
    return time, drive, div8


def judge(frequency, **options):
    return divides(*step(frequency, **options), VDDD, frequency, SETTLE, WINDOW)


# ONE STEP
def test_a_clean_divider_divides():
    assert judge(3.0e9)


def test_a_divider_by_four_fails():
    assert not judge(3.0e9, ratio=4)


def test_a_divider_by_sixteen_fails():
    assert not judge(3.0e9, ratio=16)


@pytest.mark.parametrize("shift", [1, -1])
def test_one_lost_or_added_cycle_in_the_window_fails(shift):
    assert not judge(3.0e9, shifts=((200, shift),))


def test_a_slip_during_settling_is_forgiven():
    assert judge(3.0e9, shifts=((20, 1),))


def test_a_lost_and_an_added_cycle_do_not_cancel():
    assert not judge(3.0e9, shifts=((150, 1), (166, -1)))


def test_a_divider_that_stops_in_the_window_fails():
    assert not judge(3.0e9, stop_after=200)


def test_a_drive_at_another_frequency_is_refused():
    time, drive, div8 = step(1.5e9)
    with pytest.raises(MeasureError, match="drive runs at"):
        divides(time, drive, div8, VDDD, 3.0e9, SETTLE, WINDOW)


def test_a_short_step_is_refused():
    time, drive, div8 = step(3.0e9)
    keep = time < 200 / 3.0e9
    with pytest.raises(MeasureError, match="before its window closes"):
        divides(time[keep], drive[keep], div8[keep], VDDD, 3.0e9, SETTLE, WINDOW)


# THE SWEEP'S FIGURE
FREQUENCIES = 2.6e9 + 50e6 * np.arange(6)


def test_the_last_step_before_the_first_failure_is_the_figure():
    assert highest(FREQUENCIES, [True, True, True, False, False, False]) == (FREQUENCIES[2], FREQUENCIES[3])


@pytest.mark.parametrize("passed, expected", [
    ([True, False, True, True, True, True], 0),
    ([True, True, True, True, False, True], 3),
])
def test_a_pass_above_a_failure_does_not_count(passed, expected):
    assert highest(FREQUENCIES, passed)[0] == FREQUENCIES[expected]


def test_a_sweep_without_a_failure_returns_only_its_top():
    assert highest(FREQUENCIES, [True] * 6) == (FREQUENCIES[-1], None)


def test_a_failure_at_the_bottom_is_refused():
    with pytest.raises(MeasureError, match="never divides correctly"):
        highest(FREQUENCIES, [False] + [True] * 5)


def test_falling_frequencies_are_refused():
    with pytest.raises(MeasureError, match="do not rise"):
        highest(FREQUENCIES[::-1], [True] * 6)


# THE POST
def write_run(folder, failing_from, steps=4, start_ghz=2.9, step_mhz=50):
    (folder / "run.log").write_text(
        f"start_ghz = {start_ghz}\nstep_mhz = {step_mhz}\nsteps = {steps}\nsettle_cycles = {SETTLE}\n"
        f"window_cycles = {WINDOW}\nvddd_v = {VDDD}\n")
    for index in range(steps):
        frequency = start_ghz * 1e9 + step_mhz * 1e6 * index
        time, drive, div8 = step(frequency, ratio=4 if index >= failing_from else 8)
        np.savetxt(folder / f"div8_step_{index}.txt", np.column_stack([time, drive, time, div8]), fmt="%.9e")


def test_the_post_reports_the_last_good_step(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, failing_from=2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main()
    out = capsys.readouterr().out
    assert "divide_max_ghz = 2.95\n" in out
    assert "first_failure_ghz = 3\n" in out


def test_the_post_refuses_a_sweep_that_never_fails(tmp_path, monkeypatch):
    write_run(tmp_path, failing_from=99)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="only a bound"):
        main()


def test_a_missing_step_fails(tmp_path, monkeypatch):
    write_run(tmp_path, failing_from=2)
    (tmp_path / "div8_step_1.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no such waveform file"):
        main()


def test_a_garbled_step_fails(tmp_path, monkeypatch):
    write_run(tmp_path, failing_from=2)
    lines = (tmp_path / "div8_step_0.txt").read_text().split("\n")
    lines[3000] = "1.0e-09 -nan(0x8000) 1.0e-09 1.62"
    (tmp_path / "div8_step_0.txt").write_text("\n".join(lines))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="not a row of numbers"):
        main()


def test_a_log_without_the_sweep_fails(tmp_path, monkeypatch):
    write_run(tmp_path, failing_from=2)
    (tmp_path / "run.log").write_text(f"vddd_v = {VDDD}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="start_ghz"):
        main()
