import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.envelope import final_swing, t90
from measure.figures import calibration_margin, leeson, negative_conductance, pushing, resonance
from measure.frequency import crossings, fit_frequency, window_drift
from measure.push import HIGH_WINDOW, LOW_WINDOW, STEP_S, settled_frequencies
from measure.waveform import read_transient, read_wrdata

CASES = Path(__file__).parent / "cases"


# FREQUENCY
def test_fit_frequency_of_a_known_sine():
    time, (value,) = read_wrdata(CASES / "sine_2g4.txt", 1)
    assert fit_frequency(time, value, 2e-9, 18e-9) == pytest.approx(2.4e9, rel=1e-5)


def test_rising_crossings_fall_where_the_sine_rises():
    time, (value,) = read_wrdata(CASES / "sine_2g4.txt", 1)
    edges = crossings(time, value)
    # sin(2 pi f t) rises through zero at whole periods; an inverted edge would land half a period later
    phase = np.mod(edges * 2.4e9, 1.0)
    assert np.all(np.minimum(phase, 1 - phase) < 1e-3)
    falling = crossings(time, value, rising=False)
    assert np.all(np.abs(np.mod(falling * 2.4e9, 1.0) - 0.5) < 1e-3)


def test_a_window_without_oscillation_fails():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasureError, match="too few"):
        fit_frequency(time, np.full_like(time, 0.1), 1e-9, 9e-9)


def test_a_window_outside_the_waveform_fails():
    time, (value,) = read_wrdata(CASES / "sine_2g4.txt", 1)
    with pytest.raises(MeasureError, match="outside the waveform"):
        fit_frequency(time, value, 10e-9, 30e-9)


def sine_of(frequency, step=5e-12, end=1130e-9):
    """A unit sine whose instantaneous frequency is frequency(time)."""
    time = np.arange(0, end, step)
    phase = 2 * np.pi * np.cumsum(frequency(time)) * step
    return time, np.sin(phase)


def test_window_drift_has_the_sign_of_the_drift():
    time, value = sine_of(lambda t: 2.4e9 + 1e6 * t / 1100e-9)
    # 1 MHz over 1100 ns moves the second half of a 150 ns window 68 kHz above the first
    assert window_drift(time, value, 450e-9, 600e-9) == pytest.approx(1e6 * 75e-9 / 1100e-9, rel=0.05)


# PUSHING WINDOWS
def test_settled_windows_give_the_shift_in_both_directions():
    for high in (2.402e9, 2.398e9):
        time, value = sine_of(lambda t: np.where(t < STEP_S, 2.4e9, high))
        low_found, high_found = settled_frequencies(time, value, (LOW_WINDOW, HIGH_WINDOW))
        assert low_found == pytest.approx(2.4e9, abs=2e3)
        assert high_found == pytest.approx(high, abs=2e3)


def test_a_window_still_settling_is_refused():
    # a 43 ns bias time constant from a step at 300 ns, with the low window opened only 30 ns later:
    # its halves differ by 0.55 MHz against a shift of 2.35 MHz
    def frequency(t):
        settling = 2.4e9 - 3e6 * np.exp(-(t - 300e-9) / 43e-9)
        return np.where(t < 300e-9, 2.397e9, np.where(t < STEP_S, settling, 2.402e9))
    time, value = sine_of(frequency)
    with pytest.raises(MeasureError, match="not settled"):
        settled_frequencies(time, value, ((330e-9, 480e-9), HIGH_WINDOW))


# BROKEN INPUTS
def test_a_truncated_run_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    with pytest.raises(MeasureError, match="truncated"):
        read_transient("sine_truncated.txt", 1, 20e-9)


def test_a_garbled_waveform_fails():
    with pytest.raises(MeasureError, match="not a row of numbers"):
        read_wrdata(CASES / "sine_garbled.txt", 1)


def test_a_missing_waveform_fails():
    with pytest.raises(MeasureError, match="no such waveform"):
        read_wrdata(CASES / "absent.txt", 1)


def test_a_wrong_column_count_fails():
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(CASES / "sine_2g4.txt", 2)


# START-UP
def test_t90_of_a_known_envelope():
    time, (value,) = read_wrdata(CASES / "growth_0g5.txt", 1)
    # envelope 1 - exp(-t / 10 ns) from 20 ns reaches 90% after 10 ns * ln 10
    assert t90(time, value, 20e-9) == pytest.approx(10e-9 * math.log(10), abs=2.5e-9)
    assert final_swing(time, value) == pytest.approx(2.0, rel=1e-3)


def test_t90_before_enable_fails():
    time, (value,) = read_wrdata(CASES / "sine_2g4.txt", 1)
    with pytest.raises(MeasureError):
        t90(time, value, 5e-9)


# FIGURES THAT PICK A WORST
def test_margin_is_the_same_in_both_orders_of_the_control_ends():
    low_first = calibration_margin(2.360e9, 2.450e9, 2.250e9)
    high_first = calibration_margin(2.360e9, 2.250e9, 2.450e9)
    assert low_first == high_first
    # both reaches are long, so the upper edge 2.45 - 2.40 = 50 MHz binds
    assert low_first == pytest.approx(50e6)


def test_margin_is_bound_by_short_reach():
    # reach above mid is 30 MHz against the 42 that the search needs: 30 - 32 = -2 MHz
    assert calibration_margin(2.403e9, 2.433e9, 2.300e9) == pytest.approx(-2e6)
    assert calibration_margin(2.403e9, 2.300e9, 2.433e9) == pytest.approx(-2e6)


def test_margin_is_negative_outside_the_range():
    assert calibration_margin(2.45e9, 2.50e9, 2.41e9) == pytest.approx(-10e6)


def test_pushing_is_a_magnitude_in_both_orders():
    assert pushing(2.40e9, 2.403e9, 0.585, 0.615) == pytest.approx(100e6)
    assert pushing(2.403e9, 2.40e9, 0.615, 0.585) == pytest.approx(100e6)
    assert pushing(2.403e9, 2.40e9, 0.585, 0.615) == pytest.approx(100e6)


# TANK AND PHASE NOISE
def test_resonance_of_a_parallel_rlc():
    freq = np.linspace(2.0e9, 2.8e9, 8001)
    inductance, capacitance, resistance = 10e-9, 440e-15, 1220.0
    omega = 2 * np.pi * freq
    impedance = 1 / np.abs(1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))
    f0, peak, q = resonance(freq, impedance)
    assert f0 == pytest.approx(1 / (2 * np.pi * np.sqrt(inductance * capacitance)), rel=1e-4)
    assert peak == pytest.approx(resistance, rel=1e-4)
    assert q == pytest.approx(resistance * np.sqrt(capacitance / inductance), rel=1e-2)


def test_leeson_of_a_known_case():
    # 1e-22 A^2/Hz, 1 kohm, 0.3 V, 2.4 GHz, Q 10, 1 MHz: 1e-22 * 1e6 / 0.09 * 120^2
    expected = 10 * math.log10(1e-22 * 1e6 / 0.09 * 120.0 ** 2)
    assert leeson(1e-22, 1e3, 0.3, 2.4e9, 10, 1e6) == pytest.approx(expected)
    with pytest.raises(MeasureError):
        leeson(1e-22, 1e3, 0.0, 2.4e9, 10, 1e6)


def test_negative_conductance_of_a_known_pair():
    freq = np.linspace(2.0e9, 2.8e9, 801)
    omega = 2 * np.pi * freq
    tank = 1 / 1500.0 + 1j * omega * 440e-15 + 1 / (1j * omega * 10e-9)
    # a pair of 4 mS per side shows -2 mS across the tank
    z_off, z_on = 1 / tank, 1 / (tank - 2e-3)
    assert negative_conductance(freq, z_on, z_off, 2.4e9) == pytest.approx(2e-3, rel=1e-6)
    with pytest.raises(MeasureError, match="outside the sweep"):
        negative_conductance(freq, z_on, z_off, 3.0e9)
