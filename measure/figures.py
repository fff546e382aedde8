"""Figures derived from measured frequencies and noise."""

import math

from measure import MeasureError

BOLTZMANN = 1.380649e-23
TARGET_HZ = 2.40e9

# varactor reach the search needs above and below the mid-control frequency, less the 10 MHz edge
REACH_UP_HZ = 32e6
REACH_DOWN_HZ = 35e6


def pushing(f_low, f_high, v_low, v_high):
    """|df/dV| in Hz/V between two supply points."""
    if v_high == v_low:
        raise MeasureError("the two supply points are equal")
    return abs((f_high - f_low) / (v_high - v_low))


def calibration_margin(f_mid, f_a, f_b, target=TARGET_HZ):
    """Least distance from target to an edge of the tuning range, reach included, in Hz.

    f_a and f_b are the frequencies at the two control extremes, in either order.
    """
    top, bottom = max(f_a, f_b), min(f_a, f_b)
    return min(top - target, target - bottom, (top - f_mid) - REACH_UP_HZ, (f_mid - bottom) - REACH_DOWN_HZ)


def leeson(noise_a2_per_hz, rp_ohm, amplitude_v, f0_hz, q, offset_hz):
    """Phase noise in dBc/Hz from the tank's total noise current density (differential, one-sided).

    L = in^2 Rp^2 / V0^2 * (f0 / (2 Q df))^2, with Rp and V0 differential; 1/f corner ignored.
    """
    for name, value in (("noise", noise_a2_per_hz), ("Rp", rp_ohm), ("amplitude", amplitude_v), ("f0", f0_hz),
                        ("Q", q), ("offset", offset_hz)):
        if not value > 0 or not math.isfinite(value):
            raise MeasureError(f"{name} must be positive, got {value}")
    ratio = noise_a2_per_hz * rp_ohm ** 2 / amplitude_v ** 2 * (f0_hz / (2 * q * offset_hz)) ** 2
    return 10 * math.log10(ratio)


def noise_factor(noise_a2_per_hz, rp_ohm, temp_c):
    return noise_a2_per_hz * rp_ohm / (4 * BOLTZMANN * (temp_c + 273.15))


def negative_conductance(freq, z_on, z_off, f0):
    """Real admittance that the pair takes away from the tank at f0, G_off - G_on, in S (differential)."""
    import numpy as np
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"resonance at {f0 / 1e9:.3f} GHz lies outside the sweep")
    g_on, g_off = (float(np.interp(f0, freq, np.real(1 / np.asarray(z)))) for z in (z_on, z_off))
    return g_off - g_on


def resonance(freq, impedance):
    """(f0, |Z| peak, Q) from an impedance magnitude sweep, Q from the -3 dB width."""
    import numpy as np
    freq, impedance = np.asarray(freq, float), np.asarray(impedance, float)
    peak = int(np.argmax(impedance))
    if peak == 0 or peak == len(freq) - 1:
        raise MeasureError("impedance peak at the edge of the sweep")
    half = impedance[peak] / math.sqrt(2)
    lower = np.nonzero(impedance[:peak] < half)[0]
    upper = np.nonzero(impedance[peak:] < half)[0]
    if len(lower) == 0 or len(upper) == 0:
        raise MeasureError("the -3 dB points lie outside the sweep")
    low, high = lower[-1], peak + upper[0]
    f_low = np.interp(half, [impedance[low], impedance[low + 1]], [freq[low], freq[low + 1]])
    f_high = np.interp(half, [impedance[high], impedance[high - 1]], [freq[high], freq[high - 1]])
    return float(freq[peak]), float(impedance[peak]), float(freq[peak] / (f_high - f_low))
