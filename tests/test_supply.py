import math

import numpy as np
import pytest

from measure import MeasureError
from measure.push import HIGH_WINDOW, LOW_WINDOW, SETTLED_WINDOW, STEP_S, check_step, fixed_copies, settled_frequencies
from measure.ripple import (cycle_frequencies, fit_settling, ripple_main, ripple_pushing, sine_fit, step_bins,
                            step_transfer, transfer_gain, whole_periods)


def sine_of(frequency, step=5e-12, start=0.0, end=1130e-9):
    """A unit sine whose instantaneous frequency is frequency(time)."""
    time = np.arange(start, end, step)
    phase = 2 * np.pi * np.cumsum(frequency(time)) * step
    return time, np.sin(phase)


# LOGIC RAIL DRIFT CHECK
def drifting_step(drift_hz):
    # 1 MHz up at the step, the high window still rising by drift_hz over its 100 ns
    def frequency(t):
        ramp = drift_hz * (t - HIGH_WINDOW[0]) / (HIGH_WINDOW[1] - HIGH_WINDOW[0])
        return np.where(t < STEP_S, 2.4e9, 2.401e9 + np.clip(ramp, 0, None))
    return sine_of(frequency)


def test_the_least_shift_lets_a_small_step_through():
    # halves 150 kHz apart, over 10% of the 1.1 MHz shift but under 10% of the 3.6 MHz least shift
    time, value = drifting_step(300e3)
    with pytest.raises(MeasureError, match="not settled"):
        settled_frequencies(time, value, (LOW_WINDOW, HIGH_WINDOW))
    low, high = settled_frequencies(time, value, (LOW_WINDOW, HIGH_WINDOW), least_shift=3.6e6)
    assert high - low == pytest.approx(1.15e6, abs=10e3)


def test_the_least_shift_still_refuses_a_large_drift():
    # halves 500 kHz apart, over 10% of the 3.6 MHz least shift
    time, value = drifting_step(1e6)
    with pytest.raises(MeasureError, match="not settled"):
        settled_frequencies(time, value, (LOW_WINDOW, HIGH_WINDOW), least_shift=3.6e6)


# TWO FIXED COPIES
def test_fixed_copies_cancel_a_drift_that_both_share():
    # both copies drift up by 500 kHz over the run, 2 MHz apart: a step inside one run would read 2.5 MHz
    def copy(offset):
        return sine_of(lambda t: 2.4e9 + offset + 500e3 * t / 635e-9, start=400e-9, end=640e-9)
    time, low = copy(0.0)
    _, high = copy(2e6)
    f_low, f_high = fixed_copies(time, low, high)
    assert f_high - f_low == pytest.approx(2e6, abs=10e3)


def test_fixed_copies_refuse_a_copy_still_settling():
    # the high copy moves by 2 MHz across the window, as much as the shift
    time, low = sine_of(lambda t: np.full_like(t, 2.4e9), start=400e-9, end=640e-9)
    _, high = sine_of(lambda t: 2.4e9 + 2e6 * (t - SETTLED_WINDOW[0]) / 100e-9, start=400e-9, end=640e-9)
    with pytest.raises(MeasureError, match="high copy .* not settled"):
        fixed_copies(time, low, high)


def test_supply_points_that_are_the_decks_step():
    check_step("vddc", 0.5848, 0.6148, 0.03)
    check_step("vddc", 0.5698, 0.5797, 0.01)
    check_step("vddd", 1.6197, 1.9796, 0.36)


# a meas that failed in the high window and kept the low one's value, the rails swapped, a step down,
# the 30 mV step read against a 10 mV deck and the other way round, a deck that steps down
@pytest.mark.parametrize("rail, v_low, v_high, step, message", [
    ("vddd", 1.6197, 1.6197, 0.36, "step"),
    ("vddc", 1.6197, 1.9796, 0.03, "step"),
    ("vddd", 1.9796, 1.6197, 0.36, "step"),
    ("vddc", 0.5698, 0.5997, 0.01, "step"),
    ("vddc", 0.5698, 0.5797, 0.03, "step"),
    ("vddc", 0.5797, 0.5698, -0.01, "not a step up"),
])
def test_supply_points_that_are_not_the_decks_step(rail, v_low, v_high, step, message):
    with pytest.raises(MeasureError, match=message):
        check_step(rail, v_low, v_high, step)


# RIPPLE
def test_sine_fit_of_a_known_sine_on_a_slope():
    time = np.linspace(0, 1e-6, 5000, endpoint=False)
    value = 0.6 + 2e3 * time + 5e-3 * np.cos(2 * np.pi * 3e6 * time - 0.5)
    mean, amplitude, phase = sine_fit(time, value, 3e6)
    assert amplitude == pytest.approx(5e-3, rel=1e-6)
    assert phase == pytest.approx(-0.5, abs=1e-6)
    assert mean == pytest.approx(0.6 + 1e-3, rel=1e-6)


def modulated(ripple_hz, deviation_hz, lag_deg=0.0, start=400e-9, end=800e-9):
    """An LO whose frequency follows a cosine ripple with a lag, and the supply that carries the ripple."""
    lag = math.radians(lag_deg)
    time, value = sine_of(lambda t: 2.4e9 + deviation_hz * np.cos(2 * np.pi * ripple_hz * t - lag),
                          start=start, end=end)
    supply = 0.6 + 5e-3 * np.cos(2 * np.pi * ripple_hz * time)
    return time, value, supply


@pytest.mark.parametrize("ripple_hz, deviation_hz", [(10e6, 1e6), (3e6, 0.5e6), (30e6, 2e6)])
def test_ripple_pushing_of_a_known_modulation(ripple_hz, deviation_hz):
    time, value, supply = modulated(ripple_hz, deviation_hz, lag_deg=30, end=400e-9 + 2.2 / ripple_hz)
    deviation, ripple, lag = ripple_pushing(time, value, supply, ripple_hz, 400e-9, time[-1])
    assert deviation == pytest.approx(deviation_hz, rel=0.02)
    assert ripple == pytest.approx(5e-3, rel=1e-3)
    assert lag == pytest.approx(30, abs=2)


def test_a_falling_frequency_shows_as_half_a_period_of_lag():
    time, value, supply = modulated(10e6, -1e6)
    deviation, _, lag = ripple_pushing(time, value, supply, 10e6, 400e-9, 800e-9)
    assert deviation == pytest.approx(1e6, rel=0.02)
    assert abs(lag) == pytest.approx(180, abs=2)


def test_a_window_of_less_than_two_periods_fails():
    with pytest.raises(MeasureError, match="fewer than 2"):
        whole_periods(400e-9, 1000e-9, 3e6)
    assert whole_periods(400e-9, 1070e-9, 3e6)[1] == pytest.approx(400e-9 + 2 / 3e6)


def test_a_missing_edge_fails():
    time, value = sine_of(lambda t: np.full_like(t, 2.4e9), end=20e-9)
    value[(time > 10e-9) & (time < 10.9e-9)] = -1
    with pytest.raises(MeasureError, match="irregular"):
        cycle_frequencies(time, value, 2e-9, 18e-9)


def test_a_ripple_run_without_its_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no such waveform"):
        ripple_main()


# STEP TRANSFER
def stepped(tau, before=2.40e9, settled=2.402e9, jump=8e6, step=300e-9, end=700e-9):
    """An LO that jumps by `jump` at the step and settles to `settled` with time constant tau."""
    def frequency(t):
        after = settled + (before + jump - settled) * np.exp(-(t - step) / tau)
        return np.where(t < step, before, after)
    return sine_of(frequency, end=end)


@pytest.mark.parametrize("tau", [43e-9, 72e-9])
def test_fit_settling_finds_the_time_constant(tau):
    time, value = stepped(tau)
    middles, frequencies = step_bins(time, value, 300e-9, 700e-9)
    settled, distance, found = fit_settling(middles, frequencies, 300e-9)
    assert found == pytest.approx(tau, rel=0.05)
    assert settled == pytest.approx(2.402e9, abs=20e3)
    assert distance == pytest.approx(6e6, rel=0.03)


def test_step_transfer_keeps_the_signs():
    time, value = stepped(43e-9, settled=2.398e9, jump=-8e6)
    settled_gain, step_gain, tau = step_transfer(time, value, 2.40e9, 300e-9, 700e-9, 0.585, 0.615)
    assert settled_gain == pytest.approx(-2e6 / 0.03, rel=0.02)
    assert step_gain == pytest.approx(-8e6 / 0.03, rel=0.03)
    falling = step_transfer(time, value, 2.40e9, 300e-9, 700e-9, 0.615, 0.585)
    assert falling[0] == pytest.approx(-settled_gain)


def test_a_run_too_short_to_settle_fails():
    time, value = stepped(300e-9, end=500e-9)
    middles, frequencies = step_bins(time, value, 300e-9, 500e-9)
    with pytest.raises(MeasureError, match="not short"):
        fit_settling(middles, frequencies, 300e-9)


def test_transfer_gain_between_its_ends():
    tau = 43e-9
    assert transfer_gain(100e6, 300e6, tau, 1e3) == pytest.approx(100e6, rel=1e-3)
    assert transfer_gain(100e6, 300e6, tau, 10e9) == pytest.approx(300e6, rel=1e-3)
    # at the corner the excess passes as (1 + j) / 2: |100 + 100 + 100j| MHz/V
    corner = 1 / (2 * math.pi * tau)
    assert transfer_gain(100e6, 300e6, tau, corner) == pytest.approx(math.hypot(200e6, 100e6), rel=1e-9)
