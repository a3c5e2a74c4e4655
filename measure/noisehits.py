"""How often noise alone crosses the comparator's threshold, by Rice's formula.

For stationary Gaussian noise of rms sigma, the rate of upward crossings of a level Vt above its
mean is

    rate = f0 exp(-Vt^2 / (2 sigma^2)),     f0 = sqrt( integral f^2 S(f)^2 df / integral S(f)^2 df )

with S the noise density (V/sqrt(Hz)) at the node that decides and f0 its rms frequency
(S. O. Rice, "Mathematical analysis of random noise", section 3.3). Vt is the static trip voltage
at the same node, from idle.
"""
import math

import numpy as np

from . import MeasureError
from .enc import rms
from .waves import mean, pulses


def rms_frequency(freq, density):
    """f0: the rms frequency of a noise density (V/sqrt(Hz)) over its frequency grid."""
    sigma = rms(freq, density)                     # checks the grid and the density
    if not sigma > 0:
        raise MeasureError("a noise spectrum with no power has no rms frequency")
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    return float(np.sqrt(np.trapezoid(freq ** 2 * density ** 2, freq)) / sigma)


def rate(freq, density, trip_v):
    """Upward crossings per second of the level trip_v (above the mean) by the noise."""
    if not (math.isfinite(trip_v) and trip_v > 0):
        raise MeasureError(f"the trip voltage must be positive, not {trip_v!r}")
    sigma = rms(freq, density)
    return rms_frequency(freq, density) * math.exp(-trip_v ** 2 / (2 * sigma ** 2))


def static_trip(t, node, fire, start, low, high, idle_from):
    """The node's level, less its idle mean over [idle_from, start], where the comparator's output
    first rises after start (a slow ramp begins at start). The output must be low at start."""
    found = pulses(t, fire, low, high, start)
    if not found:
        raise MeasureError("the comparator never fired on the ramp")
    if fire[np.searchsorted(t, start)] > (low + high) / 2:
        raise MeasureError("the comparator was already firing when the ramp began")
    rise = found[0][0]
    return float(np.interp(rise, t, node)) - mean(t, node, idle_from, start)
