"""Phase-noise and tuning terms of the VCO model"""

import numpy as np
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(Exception):
    pass


def crossing(freq, values):
    """First frequency where values rise through zero, on a cubic spline through the sweep."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.shape != values.shape or len(freq) < 4:
        raise ModelError("crossing needs two equal sweeps of at least four points")
    if not np.all(np.isfinite(values)):
        raise ModelError("sweep holds a value that is not finite")
    spline = CubicSpline(freq, values)
    rising = [root for root in spline.roots(extrapolate=False) if spline(root, 1) > 0]
    if not rising:
        raise ModelError(f"no rising zero between {freq[0] / 1e9:.1f} and {freq[-1] / 1e9:.1f} GHz")
    return float(rising[0])


def slope(freq, values, at):
    """dvalues/dfreq at one frequency, on a cubic spline through the sweep."""
    return float(CubicSpline(np.asarray(freq, dtype=float), np.asarray(values, dtype=float))(at, 1))


def tank_capacitance(susceptance_slope):
    # C = (dB/domega) / 2 for a parallel LC at resonance, dB/domega = (dB/df) / (2 pi)
    return susceptance_slope / (4 * np.pi)


def loaded_q(f0, susceptance_slope, conductance):
    # Q = (f0 / 2G) dB/df
    if conductance <= 0:
        raise ModelError(f"tank conductance {conductance * 1e3:.3g} mS is not positive")
    return f0 * susceptance_slope / (2 * conductance)


def startup_margin(gm, conductance):
    # margin = Gm Rp = Gm / Gtank
    if conductance <= 0:
        raise ModelError(f"tank conductance {conductance * 1e3:.3g} mS is not positive")
    return gm / conductance


def noise_factor(current_density, conductance, temp_c):
    # F = in^2 / (4 k T Gtank)
    if conductance <= 0:
        raise ModelError(f"tank conductance {conductance * 1e3:.3g} mS is not positive")
    return current_density ** 2 / (4 * BOLTZMANN * (temp_c + KELVIN) * conductance)


def signal_power(amplitude, conductance):
    # Psig = A^2 Gtank / 2, A the peak differential swing where Gtank is seen
    return amplitude ** 2 * conductance / 2


def leeson(q, power, factor, f0, offset, temp_c):
    # L = (2 F k T / Psig) (1 + (f0 / (2 Q fm))^2), linear, per hertz
    if q <= 0 or power <= 0 or factor <= 0:
        raise ModelError(f"Leeson term needs positive Q, power and F (got {q:.3g}, {power:.3g} W, {factor:.3g})")
    return 2 * factor * BOLTZMANN * (temp_c + KELVIN) / power * (1 + (f0 / (2 * q * offset)) ** 2)


def frequency_modulation(density, sensitivity, offset):
    # L = (K vn)^2 / (2 fm^2), vn in V/sqrt(Hz), K in Hz/V
    return (sensitivity * density) ** 2 / (2 * offset ** 2)


def dbc(power_ratio):
    # dBc/Hz = 10 log10(L)
    if np.any(np.asarray(power_ratio) <= 0):
        raise ModelError("a phase-noise term is not positive")
    return 10 * np.log10(power_ratio)


def total(terms):
    # L = sum of uncorrelated terms, point by point along the offset
    return np.sum([np.asarray(term, dtype=float) for term in terms], axis=0)


def effective_capacitance(volts, caps, bias, amplitude, steps=2000):
    # Ceff = (1/pi) integral of C(V0 + A cos t) sin^2 t dt over a period
    volts = np.asarray(volts, dtype=float)
    theta = np.linspace(0, 2 * np.pi, steps, endpoint=False)
    swing = bias + amplitude * np.cos(theta)
    if swing.min() < volts[0] or swing.max() > volts[-1]:
        raise ModelError(f"swing {swing.min():.2f} to {swing.max():.2f} V leaves the C-V table")
    return float(np.mean(2 * np.sin(theta) ** 2 * np.interp(swing, volts, caps)))


def effective_slope(volts, caps, bias, amplitude, step=0.01):
    # dCeff/dV0, central difference
    upper = effective_capacitance(volts, caps, bias + step, amplitude)
    lower = effective_capacitance(volts, caps, bias - step, amplitude)
    return (upper - lower) / (2 * step)


def differential_share(fingers, ratio):
    # Cdiff per farad of one finger on each side: 2 N |v_node / v_diff|^2
    return 2 * fingers * abs(ratio) ** 2


def oscillation_frequency(f_small, capacitance, added):
    # f = f0 / sqrt(1 + dC / C)
    return f_small / np.sqrt(1 + added / capacitance)


def gate_sensitivity(f_osc, capacitance, share, cap_slope):
    # df/dVg = -(f / 2) share dCeff/dV / C
    return -f_osc / 2 * share * cap_slope / capacitance


def supply_sensitivity(f_plus, f_minus, vreg_plus, vreg_minus):
    # k = (f+ - f-) / (VREG+ - VREG-)
    if abs(vreg_plus - vreg_minus) < 1e-4:
        raise ModelError(f"VREG moved by {(vreg_plus - vreg_minus) * 1e3:.3f} mV between the two runs")
    return (f_plus - f_minus) / (vreg_plus - vreg_minus)


def worst(points, key):
    """The point with the highest value of key (the noisiest)."""
    if not points:
        raise ModelError("no point to compare")
    return max(points, key=lambda point: point[key])


def fundamental(time, signal, start):
    """Frequency from rising zero crossings after start, and the peak of the fundamental over whole cycles."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 3 or not np.all(np.isfinite(signal)):
        raise ModelError("waveform is empty or holds a value that is not finite")
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    edges = time[rising] - signal[rising] * (time[rising + 1] - time[rising]) / (signal[rising + 1] - signal[rising])
    edges = edges[edges >= start]
    if len(edges) < 5:
        raise ModelError(f"only {len(edges)} rising crossings after {start * 1e9:.2f} ns")
    freq = (len(edges) - 1) / (edges[-1] - edges[0])
    window = (time >= edges[0]) & (time <= edges[-1])
    amplitude = abs(cycle_average(time[window], signal[window] * np.exp(-2j * np.pi * freq * time[window]))) * 2
    return freq, amplitude, (edges[0], edges[-1])


def cycle_average(time, values):
    """Time average over a window, trapezoidal, for an uneven time step."""
    return np.trapezoid(values, time) / (time[-1] - time[0])
