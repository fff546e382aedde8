import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.frequency import fit_frequency
from measure.waveform import read_wrdata
from model import fit

ROOT = Path(__file__).resolve().parent.parent

PARAMETERS = {
    "c_code0": 776e-15, "c_bit0": 16.5e-15, "c_bit1": 34e-15, "c_bit2": 69e-15, "c_bit3": 138e-15,
    "c_control": 67e-15, "control_center": 0.595, "control_width": 0.22,
    "c_control2": 13e-15, "control_center2": 0.82, "control_width2": 0.36,
    "c_temp0": 0.05e-15, "c_temp1": -0.02e-15, "c_large0": 18e-15, "c_large_unit": 1.3e-15,
    "c_large1": 110e-15, "control_swing": 0.33,
}
CURVE = {key: PARAMETERS[key] for key in ("c_control", "control_center", "control_width", "c_control2",
                                          "control_center2", "control_width2")}


# TANK ARITHMETIC
def test_frequency_of_known_tank():
    # 5 nH with 7.54 ohm and 915 fF per side: the tank bench's code 8 at tt
    assert fit.frequency(915.03e-15) == pytest.approx(2.3407e9, rel=2e-4)


def test_capacitance_inverts_frequency():
    for value in (700e-15, 900e-15, 1100e-15):
        assert fit.capacitance(fit.frequency(value)) == pytest.approx(value, rel=1e-12)


def test_no_resonance_fails():
    with pytest.raises(MeasureError):
        fit.frequency(1e-9)
    with pytest.raises(MeasureError):
        fit.capacitance(-1.0)


# BANK
def test_bank_weights_recovered():
    still = {**PARAMETERS, "control_swing": 0.0}
    table = {code: fit.model_capacitance(still, code) + PARAMETERS["c_large0"]
             + PARAMETERS["c_large_unit"] * fit.units_on(code) for code in range(16)}
    found, residual = fit.fit_bank(table)
    for key in ("c_code0", "c_bit0", "c_bit1", "c_bit2", "c_bit3"):
        assert found[key] == pytest.approx(PARAMETERS[key], rel=1e-9)
    assert residual < 1e-20


def test_swapped_bits_are_seen():
    # bits 0 and 3 swapped give weights in the other order, not the right ones
    swapped = {code: 776e-15 + 138e-15 * (code & 1) + 16.5e-15 * ((code >> 3) & 1)
               + 34e-15 * ((code >> 1) & 1) + 69e-15 * ((code >> 2) & 1) for code in range(16)}
    found, _ = fit.fit_bank(swapped)
    assert found["c_bit0"] == pytest.approx(138e-15)
    assert found["c_bit3"] == pytest.approx(16.5e-15)


def test_bank_needs_every_code():
    with pytest.raises(MeasureError):
        fit.fit_bank({code: 800e-15 for code in range(15)})


# CONTROL
def test_control_curve_recovered():
    levels = [round(-0.2 + 0.1 * step, 1) for step in range(17)]
    table = {level: 900e-15 + fit.control_curve(level, CURVE) for level in levels}
    found, residual = fit.fit_control(table)
    for level in levels + [0.25, 0.95]:
        assert fit.control_curve(level, found) - fit.control_curve(0.6, found) == pytest.approx(
            fit.control_curve(level, CURVE) - fit.control_curve(0.6, CURVE), abs=0.3e-15)
    assert residual < 0.3e-15


def test_control_needs_mid_point_and_a_slope():
    levels = [round(-0.2 + 0.1 * step, 1) for step in range(17)]
    with pytest.raises(MeasureError):
        fit.fit_control({level: 1e-12 + level * 1e-13 for level in levels if level != 0.6})
    with pytest.raises(MeasureError):
        fit.fit_control({level: 1e-12 for level in levels})
    with pytest.raises(MeasureError):
        fit.fit_control({0.2: 1e-12, 0.4: 1.1e-12, 0.6: 1.2e-12, 0.8: 1.3e-12, 1.0: 1.4e-12})


# SWING AVERAGE
def test_average_of_a_straight_curve_is_its_value():
    straight = {"c_control": 1e-12, "control_center": 0.6, "control_width": 100.0}
    assert fit.averaged_curve(0.3, 0.25, straight) == pytest.approx(fit.control_curve(0.3, straight), rel=1e-9)


def test_average_lifts_the_foot_and_lowers_the_shoulder():
    for level, sign in ((0.2, 1), (1.0, -1)):
        change = fit.averaged_curve(level, 0.2, CURVE) - fit.control_curve(level, CURVE)
        assert sign * change > 1e-15
    assert fit.averaged_curve(0.2, 0.0, CURVE) == pytest.approx(fit.control_curve(0.2, CURVE))


def test_swing_grows_as_frequency_squared():
    at_reference = fit.capacitance(2.4e9)
    assert fit.varactor_swing({"control_swing": 0.3}, at_reference) == pytest.approx(0.3, rel=1e-9)
    assert fit.varactor_swing({"control_swing": 0.3}, fit.capacitance(4.8e9)) == pytest.approx(1.2, rel=1e-9)


def test_temperature_terms_recovered():
    room = {0.2: 840e-15, 0.6: 905e-15, 1.0: 980e-15}
    warm = {}
    for celsius in (0.0, 70.0):
        for level, value in room.items():
            warm[(celsius, level)] = value + (celsius - 27) * (0.05e-15 - 0.02e-15 * (level - 0.6))
    found = fit.fit_temperature(warm, room)
    assert found["c_temp0"] == pytest.approx(0.05e-15, rel=1e-9)
    assert found["c_temp1"] == pytest.approx(-0.02e-15, rel=1e-9)


def test_temperature_needs_two_points():
    with pytest.raises(MeasureError):
        fit.fit_temperature({(0.0, 0.6): 900e-15}, {0.6: 905e-15})
    with pytest.raises(MeasureError):
        fit.fit_temperature({(0.0, 0.3): 900e-15, (70.0, 0.6): 900e-15}, {0.6: 905e-15})


# LARGE SIGNAL
def test_units_on_counts_binary_weights():
    assert [fit.units_on(code) for code in (0, 1, 2, 8, 15)] == [0, 1, 2, 8, 15]


def oscillating_points(truth):
    points = {(code, v, 0.6): fit.frequency(fit.model_capacitance(truth, code, 0.6, v))
              for code in (0, 15) for v in (0.585, 0.615)}
    points.update({(8, 0.6, level): fit.frequency(fit.model_capacitance(truth, 8, level, 0.6)) for level in (0.2, 1.0)})
    return points


def test_large_signal_terms_recovered_in_either_order():
    small = {**PARAMETERS, "c_large0": 0.0, "c_large_unit": 0.0, "c_large1": 0.0, "control_swing": 0.0}
    points = oscillating_points(PARAMETERS)
    for table in (points, dict(reversed(list(points.items())))):
        found, residual = fit.fit_large_signal(small, table)
        assert found["c_large0"] == pytest.approx(18e-15, rel=1e-3)
        assert found["c_large_unit"] == pytest.approx(1.3e-15, rel=1e-2)
        assert found["c_large1"] == pytest.approx(110e-15, rel=1e-3)
        assert found["control_swing"] == pytest.approx(0.33, rel=1e-3)
        assert residual < 0.01e-15


def test_large_signal_sign_is_a_lack():
    # an oscillating tank faster than the small-signal one lacks capacitance: positive terms
    small = {**PARAMETERS, "c_large0": 0.0, "c_large_unit": 0.0, "c_large1": 0.0, "control_swing": 0.0}
    points = {point: f * 1.01 for point, f in oscillating_points(small).items()}
    found, _ = fit.fit_large_signal(small, points)
    assert found["c_large0"] > 0


def test_large_signal_needs_two_codes_two_supplies_and_both_ends():
    small = {**PARAMETERS, "c_large0": 0.0, "c_large_unit": 0.0, "c_large1": 0.0, "control_swing": 0.0}
    points = oscillating_points(PARAMETERS)
    one_supply = {point: f for point, f in points.items() if point[1] != 0.585}
    one_code = {point: f for point, f in points.items() if point[0] != 15}
    one_end = {point: f for point, f in points.items() if point[2] != 1.0}
    for table in (one_supply, one_code, one_end):
        with pytest.raises(MeasureError):
            fit.fit_large_signal(small, table)


# COMPILED MODEL
def test_compiled_model_follows_its_equations(tmp_path):
    """The Verilog-A source and the fit's copy of its equations give one frequency."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    osdi = tmp_path / "model.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "dill_tank_vco.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    code, control, supply, celsius = 5, 0.45, 0.62, 70
    deck = "\n".join([
        "model equations",
        f".temp {celsius}",
        fit.model_card("vco", PARAMETERS),
        f"vcore vddc 0 {supply}",
        "vlogic vddd 0 1.8",
        f"vcontrol vctrl 0 {control}",
        "venable en 0 pulse(0 1.8 1n 100p 100p 1 2)",
        *[f"vcode{bit} code{bit} 0 {1.8 * level}" for bit, level in enumerate(fit.bits(code))],
        "nvco lo_p lo_n div8 vddc vddd 0 vctrl en code3 code2 code1 code0 vco",
        ".control",
        f"pre_osdi {osdi}",
        "tran 2p 30n 0 2p",
        "let vdiff = v(lo_p) - v(lo_n)",
        "wrdata lo.txt vdiff",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "run.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, check=True, capture_output=True)
    time, (vdiff,) = read_wrdata(tmp_path / "lo.txt", 1)
    expected = fit.frequency(fit.model_capacitance(PARAMETERS, code, control, supply, celsius))
    assert fit_frequency(time, vdiff, 5e-9, 30e-9) == pytest.approx(expected, abs=50e3)


def test_model_bench_workers(monkeypatch):
    from model import bench
    jobs = [(lambda value: value * 2, (value,)) for value in range(5)]
    assert bench.parallel(jobs) == [0, 2, 4, 6, 8]
    monkeypatch.setattr(bench, "MODEL_JOBS", "2")
    assert bench.parallel(jobs) == [0, 2, 4, 6, 8]
    for wrong in ("0", "two", "-1", "1.5"):
        monkeypatch.setattr(bench, "MODEL_JOBS", wrong)
        with pytest.raises(MeasureError, match="MODEL_JOBS"):
            bench.parallel(jobs)


def test_runnable_processes_read_or_refused(tmp_path):
    from model import bench
    loadavg = tmp_path / "loadavg"
    loadavg.write_text("21.54 12.37 8.58 31/261 20050\n")
    assert bench.runnable_processes(loadavg) == 31
    for garbled in ("21.54 12.37 8.58\n", "21.54 12.37 8.58 31 20050\n", "21.54 12.37 8.58 x/261 20050\n", ""):
        loadavg.write_text(garbled)
        with pytest.raises(MeasureError, match="loadavg"):
            bench.runnable_processes(loadavg)
    assert bench.runnable_processes() >= 1


def test_run_waits_for_a_free_core(tmp_path, monkeypatch):
    # the machine reads as full, so a second run must wait until the first has ended
    from model import bench
    monkeypatch.setattr(bench, "runnable_processes", lambda: bench.CORES + 1)
    monkeypatch.setattr(bench, "START_CHECK_S", 0.05)
    deck = "wait test\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    started = []
    real_popen = bench.subprocess.Popen

    def popen(*arguments, **keywords):
        started.append(bench._running)
        return real_popen(*arguments, **keywords)

    monkeypatch.setattr(bench.subprocess, "Popen", popen)
    bench.parallel([(bench.run_deck, (tmp_path / f"run{index}", deck)) for index in range(3)])
    assert started == [0, 0, 0]
    assert bench._running == 0


def test_each_step_follows_a_window(monkeypatch):
    from model import bench
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    spans = bench.windows(3)
    assert spans[0] == pytest.approx((510e-9, 560e-9))
    assert spans[2] == pytest.approx((1310e-9, 1360e-9))
    assert bench.stepped([0.6, 0.6]) == "0.6"
    assert bench.stepped([0.6, 0.2, 1.0]) == "pwl(0 0.6 560n 0.6 560.1n 0.2 960n 0.2 960.1n 1.0)"
    deck = bench.oscillating_deck([(14, 0.6, 0.6), (8, 0.6, 0.63)])  # any two points
    assert "tran 5p 961n 0 5p" in deck
    assert "vcore core_source 0 pwl(0 0.6 560n 0.6 560.1n 0.63)" in deck
    assert "vcode1 code1_source 0 pwl(0 {vddd} 560n {vddd} 560.1n 0)" in deck
    assert "vcode0 code0_source 0 {0*vddd}" in deck
    assert "vcode3 code3_source 0 {1*vddd}" in deck


def test_unknown_corner_has_no_settling(monkeypatch):
    from model import bench
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    with pytest.raises(MeasureError):
        bench.windows(1)


def test_chains_cover_every_code_and_both_ends():
    from model import bench
    points = [point for chain in bench.chains(0.6) for point in chain]
    assert len(points) == len(set(points)) == 16 + 6 + 2
    assert {code for code, control, supply in points if control == 0.6 and supply == 0.6} == set(range(16))
    assert max(len(chain) for chain in bench.chains(0.6)) <= 3
    assert [point for point in points if point[2] != 0.6] == [(0, 0.6, 0.63), (15, 0.6, 0.63)]
    assert bench.fit_supply(0.66) == pytest.approx(0.63)
