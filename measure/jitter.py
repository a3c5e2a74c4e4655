"""The charge-mode width's jitter from .noise and .ac at the stretcher's integrating node.

At idle the node sits on its leak: the noise current that reaches it (every source, as one Norton
current i_n = v_n / Z, with Z the node's impedance from an injected test current) gives its idle
noise. When the gate opens the leak is cut: the node keeps its idle value at the gate's start and
then integrates i_n on C for the gate's length T, so the voltage at the gate's end is

    v = Re(I (Z + (exp(jwT) - 1) / (jwC)))   for a current I exp(jwt),

and its variance is the integral of S_i |Z + (exp(jwT) - 1) / (jwC)|^2 over frequency. The width's
jitter is that rms voltage (with the threshold's own, added in quadrature) over the run-down slope.
"""
import numpy as np

from . import MeasureError
from .enc import rms


FINE = 20000


def capacitance(freq, z, at):
    """C of the node from Im(1/Z) / w at the frequency `at` (interpolated on the sweep)."""
    freq, z = np.asarray(freq, dtype=float), np.asarray(z, dtype=complex)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"the impedance sweep does not reach {at:g} Hz")
    c = np.imag(1 / z) / (2 * np.pi * freq)
    value = float(np.interp(at, freq, c))
    if not value > 0:
        raise MeasureError(f"the node's capacitance at {at:g} Hz is not positive ({value:g} F)")
    return value


def gate_weight(freq, z, c, gate):
    """|Z + (exp(jwT) - 1) / (jwC)|^2: the weight of the Norton noise current's spectrum in the
    variance at the gate's end (in V^2/A^2 s^0, that is Ohm^2)."""
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    return np.abs(np.asarray(z, dtype=complex) + (np.exp(1j * w * gate) - 1) / (1j * w * c)) ** 2


def end_of_gate_rms(freq, density, z, c, gate):
    """rms voltage at the gate's end from the idle node's noise density (V/rtHz) and impedance."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    z = np.asarray(z, dtype=complex)
    if not (freq.shape == density.shape == z.shape) or len(freq) < 2:
        raise MeasureError("the noise and impedance sweeps must share their frequencies")
    if not np.all(np.isfinite(z)) or np.any(np.abs(z) == 0):
        raise MeasureError("an impedance that is zero or not finite")
    if not gate > 0 or not c > 0:
        raise MeasureError("the gate's length and the capacitance must be positive")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("the noise sweep must rise from above zero with positive, finite densities")
    # the weight swings with period 1/T in frequency: the smooth parts (the Norton current's density
    # and Z) are interpolated on a grid of FINE points, a few MHz apart at 5 GHz
    fine = np.geomspace(freq[0], freq[-1], FINE)
    x = np.log(freq)
    current = np.exp(np.interp(np.log(fine), x, np.log(density / np.abs(z))))      # A/rtHz
    zf = np.interp(np.log(fine), x, z.real) + 1j * np.interp(np.log(fine), x, z.imag)
    return rms(fine, current * np.sqrt(gate_weight(fine, zf, c, gate)))


def slope(t, v, start, stop):
    """|dv/dt| by least squares over [start, stop] (V/s)."""
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 5:
        raise MeasureError(f"fewer than five samples from {start:g} to {stop:g} s for the run-down slope")
    value = float(np.polyfit(t[keep], v[keep], 1)[0])
    if not np.isfinite(value) or abs(value) * (stop - start) < 1e-3:
        raise MeasureError(f"the run-down moves less than 1 mV from {start:g} to {stop:g} s")
    return abs(value)
