"""Equivalent noise charge from an ngspice .noise output spectrum.

    v_rms = sqrt( integral of S(f)^2 df )          S: output noise density in V/sqrt(Hz)
    ENC   = v_rms / G                              G: gain in V per fC of the bench's own 2 fC pulse
"""
import numpy as np

from . import MeasureError


def rms(freq, density):
    """rms of a noise density (V/sqrt(Hz)) over its frequency grid, by the trapezoid rule on S^2."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.shape != density.shape or freq.size < 2:
        raise MeasureError("a noise spectrum needs matching frequency and density columns of two points or more")
    if np.any(np.diff(freq) <= 0) or freq[0] < 0:
        raise MeasureError("the frequency column must rise from zero or above")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a noise density must be finite and not negative")
    return float(np.sqrt(np.trapezoid(density ** 2, freq)))


def enc_fc(freq, density, gain_v_per_fc):
    """ENC in fC: rms output noise over the gain per fC."""
    if not gain_v_per_fc > 0:
        raise MeasureError(f"the gain must be positive, not {gain_v_per_fc!r}")
    return rms(freq, density) / gain_v_per_fc
