import numpy as np
import pytest

from measure import MeasureError
from measure.buffer_switch import audit, main

VDDD = 1.8
END_S = 200e-9
NOMINAL_SWITCHES_S = (60e-9, 90e-9, 120e-9, 150e-9)
SWITCH_PHASE = 0.25
FREQUENCIES_HZ = (2.40e9, 2.20e9)     # code3 low, high
STEP_S = 2e-12


def tank_cycles():
    """Knots of the tank's cycle count, each switch placed a quarter cycle after a rising crossing."""
    knots, cycles, switches = [0.0], [0.0], []
    for number, nominal in enumerate(NOMINAL_SWITCHES_S):
        frequency = FREQUENCIES_HZ[number % 2]
        target = np.floor(cycles[-1] + (nominal - knots[-1]) * frequency) + SWITCH_PHASE
        knots.append(knots[-1] + (target - cycles[-1]) / frequency)
        cycles.append(target)
        switches.append(knots[-1])
    frequency = FREQUENCIES_HZ[len(NOMINAL_SWITCHES_S) % 2]
    knots.append(END_S + 10e-9)
    cycles.append(cycles[-1] + (knots[-1] - knots[-2]) * frequency)
    return np.array(knots), np.array(cycles), switches


def bench(delay=150e-12, inverting=False, dropped=None, glitch=None, end=END_S):
    """(time, vdiff, buffer, code3) and the switch times.

    The buffer is a comparator on the tank delayed by `delay`. dropped removes the buffer pulse of one cycle
    and glitch adds a 10 ps pulse late in one cycle, each cycle numbered from the start of the tank.
    """
    knots, cycles, switches = tank_cycles()
    time = np.arange(0, end + STEP_S / 2, STEP_S)
    vdiff = 0.5 * np.sin(2 * np.pi * np.interp(time, knots, cycles))

    delayed = np.interp(time - delay, knots, cycles)
    sharp = np.tanh(np.sin(2 * np.pi * delayed) / 0.05)
    buffer = VDDD / 2 * (1 - sharp if inverting else 1 + sharp)
    if dropped is not None:
        buffer[np.floor(delayed) == dropped] = 0
    if glitch is not None:
        late = (np.floor(delayed) == glitch) & (delayed % 1 > 0.75) & (delayed % 1 < 0.75 + 10e-12 * 2.4e9)
        buffer[late] = VDDD

    code = np.zeros_like(time)
    for number, at in enumerate(switches):
        code += (-1) ** number * np.interp(time, [at - 10e-12, at + 10e-12], [0, VDDD])
    return (time, vdiff, buffer, code), switches


def cycle_after(switch, count):
    """The number of the tank cycle that starts `count` rising crossings after a switch."""
    knots, cycles, _ = tank_cycles()
    return int(np.ceil(np.interp(switch, knots, cycles))) + count - 1


# CLEAN RUNS
@pytest.mark.parametrize("delay, inverting, lag", [
    (150e-12, False, 150e-12),
    (550e-12, False, 550e-12 - 1 / 2.4e9),            # more than a period late
    (150e-12, True, 150e-12 + 0.5 / 2.4e9),           # rises on the tank's falling crossing
])
def test_a_clean_run_misses_nothing(delay, inverting, lag):
    traces, switches = bench(delay, inverting)
    found = audit(*traces, VDDD, END_S)
    assert (found["lost"], found["extra"]) == (0, 0)
    assert found["lag"] == pytest.approx(lag, abs=3e-12)
    assert [at for at, _, _ in found["switches"]] == pytest.approx(switches, abs=1e-12)
    assert [phase for _, phase, _ in found["switches"]] == pytest.approx([SWITCH_PHASE] * 4, abs=5e-3)
    assert [missed for _, _, missed in found["switches"]] == [0, 0, 0, 0]


# LOST AND EXTRA EDGES
@pytest.mark.parametrize("delay", [150e-12, 550e-12])
def test_a_dropped_buffer_edge_is_one_lost_cycle(delay):
    _, switches = bench()
    traces, _ = bench(delay, dropped=cycle_after(switches[1], 3))
    found = audit(*traces, VDDD, END_S)
    assert (found["lost"], found["extra"]) == (1, 0)
    assert [missed for _, _, missed in found["switches"]] == [0, 1, 0, 0]


def test_a_glitch_is_one_extra_edge():
    _, switches = bench()
    traces, _ = bench(glitch=cycle_after(switches[2], 2))
    found = audit(*traces, VDDD, END_S)
    assert (found["lost"], found["extra"]) == (0, 1)
    assert [missed for _, _, missed in found["switches"]] == [0, 0, 1, 0]


def test_a_lost_and_an_extra_edge_add_up():
    _, switches = bench()
    traces, _ = bench(dropped=cycle_after(switches[0], 1), glitch=cycle_after(switches[3], 5))
    found = audit(*traces, VDDD, END_S)
    assert (found["lost"], found["extra"]) == (1, 1)
    assert [missed for _, _, missed in found["switches"]] == [1, 0, 0, 1]


# REFUSED RUNS
def test_no_oscillation_fails():
    (time, vdiff, buffer, code), _ = bench()
    with pytest.raises(MeasureError, match="no oscillation"):
        audit(time, np.where(time < 70e-9, 0.01, vdiff), buffer, code, VDDD, END_S)


def test_fewer_than_four_switches_fail():
    (time, vdiff, buffer, code), switches = bench()
    with pytest.raises(MeasureError, match="3 bank switches"):
        audit(time, vdiff, buffer, np.where(time < switches[3] - 1e-9, code, VDDD), VDDD, END_S)


# THROUGH THE RUN FOLDER
def write_run(folder, end=END_S, **faults):
    (time, *traces), _ = bench(end=end, **faults)
    columns = [column for trace in traces for column in (time, trace)]
    np.savetxt(folder / "buffer_switch.txt", np.column_stack(columns), fmt="%.9e")
    (folder / "run.log").write_text(f"vddd_v = {VDDD}\nend_ns = {END_S * 1e9:.1f}\n")


def printed(text):
    return {words[0]: float(words[2]) for words in (line.split() for line in text.splitlines())}


def test_figures_of_a_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    _, switches = bench()
    write_run(tmp_path, dropped=cycle_after(switches[1], 3))
    main()
    figures = printed(capsys.readouterr().out)
    assert {name: figures[name] for name in ("missed_edges", "lost_cycles", "extra_edges")} == \
        {"missed_edges": 1, "lost_cycles": 1, "extra_edges": 0}
    assert figures["lag_ps"] == pytest.approx(150, abs=3)
    assert figures["switch2_ns"] == pytest.approx(switches[1] * 1e9, abs=1e-3)
    assert figures["switch2_phase"] == pytest.approx(SWITCH_PHASE, abs=5e-3)
    assert [figures[f"switch{number}_missed"] for number in range(1, 5)] == [0, 1, 0, 0]


def test_a_truncated_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, end=170e-9)
    with pytest.raises(MeasureError, match="truncated"):
        main()


def test_a_run_without_its_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path)
    (tmp_path / "run.log").write_text(f"vddd_v = {VDDD}\n")
    with pytest.raises(MeasureError, match="end_ns"):
        main()
