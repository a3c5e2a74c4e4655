"""Charge mode (architecture, "Time-over-threshold mode"): HIT widths of tube pulses, the line of
width against charge, and HIT edges that no pulse explains."""
import numpy as np

from . import MeasureError

NS = 1e-9

# the longest legal charge-mode width: 200 fC ends within 600 ns (architecture's budget)
LONGEST_NS = 600.0


def width_of(found, start, within=50 * NS):
    """Width in s of the one HIT pulse that rises within `within` of a tube pulse's start."""
    mine = [(rise, fall) for rise, fall in found if start <= rise < start + within]
    if not mine:
        raise MeasureError(f"no HIT rises within {within / NS:g} ns of the pulse at {start / NS:g} ns")
    if len(mine) > 1:
        raise MeasureError(f"{len(mine)} HIT pulses rise within {within / NS:g} ns of the pulse at {start / NS:g} ns")
    rise, fall = mine[0]
    if fall is None:
        raise MeasureError(f"HIT rose at {rise / NS:.1f} ns and is still high at the end of the record")
    return fall - rise


def line(charges, widths):
    """Least squares of width against charge: (k, t0, inl_pct, mono_errors). inl_pct is the largest
    |deviation| from the line over the charges given, in % of the line's full scale k x the largest
    charge; mono_errors counts the steps, in order of charge, where the width does not rise."""
    q = np.asarray(charges, dtype=float)
    w = np.asarray(widths, dtype=float)
    if q.ndim != 1 or q.shape != w.shape or len(q) < 3:
        raise MeasureError("a width line needs at least three (charge, width) pairs of equal count")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(w))):
        raise MeasureError("a charge or width that is not finite")
    if np.any(np.diff(q) <= 0):
        raise MeasureError("the charges must rise")
    k, t0 = np.polyfit(q, w, 1)
    if not k > 0:
        raise MeasureError(f"the width falls with charge (slope {k:g})")
    inl = float(np.max(np.abs(w - (t0 + k * q))) / (k * q[-1]) * 100)
    mono = int(np.sum(np.diff(w) <= 0))
    return float(k), float(t0), inl, mono


def unexplained(rises, starts, within=20 * NS):
    """HIT rising edges with no tube pulse start in the `within` before them."""
    starts = np.asarray(starts, dtype=float)
    return [rise for rise in rises if not np.any((starts <= rise) & (rise - starts <= within))]


def stuck(found, end_high, longest=LONGEST_NS * NS):
    """1 if HIT is high at the end of the record or any HIT pulse is longer than the longest legal
    width, else 0."""
    if end_high:
        return 1
    return int(any(fall is not None and fall - rise > longest for rise, fall in found) or
               any(fall is None for _, fall in found))
