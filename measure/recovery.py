"""Baseline recovery after a large pulse (architecture, bench conventions):

    residual   = max |d(t) - base|            over t0 + 40 ns <= t <= t0 + 400 ns
    undershoot = max (base - d(t)), 0         over t >= t0   (the pulse itself is positive)

both divided by the gain per fC of the bench's own 2 fC pulse.
"""
import numpy as np

from . import MeasureError
from .waves import window


def residual_and_undershoot(t, d, base, t0, gain_v_per_fc, start=40e-9, stop=400e-9):
    """(residual_fc, undershoot_fc) of the differential signal d after a pulse starting at t0."""
    if not gain_v_per_fc > 0:
        raise MeasureError(f"the gain must be positive, not {gain_v_per_fc!r}")
    t, d = np.asarray(t, float), np.asarray(d, float)
    if t[-1] < t0 + stop:
        raise MeasureError(f"the record ends at {t[-1]:g} s, before t0 + {stop:g} s")
    _, late = window(t, d, t0 + start, t0 + stop)
    _, after = window(t, d, t0, t[-1])
    residual = float(np.max(np.abs(late - base)))
    undershoot = float(max(0.0, np.max(base - after)))
    return residual / gain_v_per_fc, undershoot / gain_v_per_fc
