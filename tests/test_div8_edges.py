import numpy as np
import pytest

from measure import MeasureError
from measure.buffer_sweep import sweep
from measure.div8_edges import count, main, slips

VDDD = 1.8
FREQUENCY_HZ = 2.62e9
STEP_S = 5e-12
END_S = 500e-9


def divided(cycles, ratio, shifts=()):
    """A square wave high for the first half of every `ratio` cycles, with the count moved by each
    (cycle, shift) in `shifts` from that cycle on, as a lost (+1) or added (-1) input edge moves it."""
    count = np.array(cycles, float)
    for at, shift in shifts:
        count = np.where(cycles >= at, count - shift, count)
    return VDDD * ((count % ratio) < ratio / 2)


def macro(frequency=FREQUENCY_HZ, ratio=8, shifts=(), delay=180e-12, end=END_S):
    time = np.arange(0, end + STEP_S / 2, STEP_S)
    tank = 0.4 * np.sin(2 * np.pi * frequency * time)
    return time, tank, divided(frequency * (time - delay), ratio, shifts)


# DIV8 BENCH
def test_a_clean_divider_misses_nothing():
    time, tank, div8 = macro()
    found = count(time, tank, div8, VDDD)
    assert (found["lost"], found["added"]) == (0, 0)
    assert found["periods"] == pytest.approx(100e-9 * FREQUENCY_HZ / 8, abs=1.5)
    assert found["tank_ghz"] == pytest.approx(2.62, rel=1e-3)


def test_a_divider_by_four_adds_half_of_every_period():
    time, tank, div8 = macro(ratio=4)
    found = count(time, tank, div8, VDDD)
    assert found["lost"] == 0
    assert found["added"] == 4 * found["periods"]


@pytest.mark.parametrize("shifts", [((1100, 1), (1200, -1)), ((1100, -1), (1200, 1))])
def test_a_lost_and_an_added_edge_do_not_cancel(shifts):
    time, tank, div8 = macro(shifts=shifts)
    found = count(time, tank, div8, VDDD)
    assert (found["lost"], found["added"]) == (1, 1)


def test_two_lost_edges_in_one_period_count_twice():
    time, tank, div8 = macro(shifts=((1100, 1), (1102, 1)))
    assert count(time, tank, div8, VDDD)["lost"] == 2


def test_slips_keep_their_sign():
    reference = np.arange(100) * 1.0
    assert list(slips(reference, [0, 8, 17, 24], 8)) == [0, 1, -1]


@pytest.mark.parametrize("end", np.linspace(479.6e-9, 480.0e-9, 9))
def test_an_edge_after_the_last_tank_crossing_is_left_out(end):
    time, tank, div8 = macro(delay=300e-12, end=end)
    found = count(time, tank, div8, VDDD, window=(380e-9, time[-1]))
    assert (found["lost"], found["added"]) == (0, 0)


def test_a_stopped_divider_fails():
    time, tank, div8 = macro()
    div8[time > 300e-9] = 0
    with pytest.raises(MeasureError, match="DIV8 edges"):
        count(time, tank, div8, VDDD)


def test_a_short_run_fails():
    time, tank, div8 = macro(end=450e-9)
    with pytest.raises(MeasureError, match="before the window closes"):
        count(time, tank, div8, VDDD)


def write_run(folder, time, tank, div8, end_ns=480):
    (folder / "run.log").write_text(f"vddd_v = {VDDD}\nend_ns = {end_ns}\n")
    np.savetxt(folder / "div8_edges.txt", np.column_stack([time, tank, time, div8]), fmt="%.9e")


def test_the_post_reads_a_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, *macro())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main()
    assert "missed_edges = 0" in capsys.readouterr().out


def test_a_truncated_record_fails(tmp_path, monkeypatch):
    time, tank, div8 = macro()
    keep = time < 400e-9
    write_run(tmp_path, time[keep], tank[keep], div8[keep])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="truncated"):
        main()


def test_a_garbled_record_fails(tmp_path, monkeypatch):
    write_run(tmp_path, *macro())
    lines = (tmp_path / "div8_edges.txt").read_text().split("\n")
    lines[5000] = "4.0e-08 -nan(0x8000) 4.0e-08 1.8"
    (tmp_path / "div8_edges.txt").write_text("\n".join(lines))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="not a row of numbers"):
        main()


# FREQUENCY SWEEP
START_HZ, RATE = 2.4e9, 2e15     # 2 MHz/ns from 60 ns


def chirp(lose_buffer_above=None, lose_div8_above=None, end=400e-9):
    time = np.arange(0, end + STEP_S / 2, 2e-12)
    ramp = np.clip(time - 60e-9, 0, None)
    cycles = START_HZ * time + 0.5 * RATE * ramp ** 2
    frequency = START_HZ + RATE * ramp
    vdiff = 0.4 * np.sin(2 * np.pi * cycles)
    delayed = np.interp(time - 150e-12, time, cycles)
    buffer = VDDD * ((delayed % 1) < 0.5)
    div8_count = delayed.copy()
    # a lost buffer edge holds the buffer high through the cycle before it and moves the divider's count
    if lose_buffer_above is not None:
        at = np.ceil(np.interp(lose_buffer_above, frequency, delayed))
        buffer[np.floor(delayed) == at - 1] = VDDD
        div8_count = np.where(delayed >= at, div8_count - 1, div8_count)
    if lose_div8_above is not None:
        at = np.ceil(np.interp(lose_div8_above, frequency, delayed))
        div8_count = np.where(delayed >= at, div8_count - 1, div8_count)
    return time, vdiff, buffer, VDDD * ((div8_count % 8) < 4)


def test_a_clean_sweep_reaches_its_top():
    found = sweep(*chirp(), VDDD)
    assert found["buffer"] is None and found["div8"] is None
    assert found["top"] == pytest.approx(START_HZ + RATE * 340e-9, rel=2e-3)


@pytest.mark.parametrize("buffer_hz, div8_hz", [(2.9e9, 2.7e9), (2.7e9, 2.9e9)])
def test_each_first_loss_is_found_at_its_frequency(buffer_hz, div8_hz):
    found = sweep(*chirp(buffer_hz, div8_hz), VDDD)
    assert found["buffer"] == pytest.approx(buffer_hz, rel=2e-3)
    assert found["div8"] == pytest.approx(min(buffer_hz, div8_hz), rel=3e-3)


def test_a_dead_buffer_fails():
    time, vdiff, buffer, div8 = chirp()
    with pytest.raises(MeasureError, match="buffer edges"):
        sweep(time, vdiff, np.zeros_like(buffer), div8, VDDD)


def test_a_buffer_that_stops_loses_its_next_edge():
    time, vdiff, buffer, div8 = chirp()
    stop = 60e-9 + (2.8e9 - START_HZ) / RATE
    buffer[time > stop] = VDDD
    div8[time > stop] = 0
    found = sweep(time, vdiff, buffer, div8, VDDD)
    assert found["buffer"] == pytest.approx(2.8e9, rel=2e-3)
    assert found["div8"] == pytest.approx(2.8e9, rel=5e-3)
