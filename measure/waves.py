"""Tables written by ngspice's wrdata (with wr_vecnames and wr_singlescale), edges and pulses."""
import math
from pathlib import Path

import numpy as np

from . import MeasureError


def read_table(path):
    """Columns of a wrdata file by name: {'time': array, 'v(hit)': array, ...}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: a table needs a header and at least two rows")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: a row that is not numbers ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows of {data.shape[1] if data.ndim == 2 else '?'} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name} in the table (it has {', '.join(table)})") from None


def window(t, v, start, stop):
    """The samples of v with start <= t <= stop; at least two, or the window is an error."""
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 2:
        raise MeasureError(f"fewer than two samples from {start:g} to {stop:g} s")
    return t[keep], v[keep]


def mean(t, v, start, stop):
    """Time average of v over [start, stop] (samples are not evenly spaced)."""
    tw, vw = window(t, v, start, stop)
    return float(np.trapezoid(vw, tw) / (tw[-1] - tw[0]))


def pulses(t, v, low, high, start=-math.inf, stop=math.inf):
    """(rise, fall) times of each pulse of a logic waveform: it rises when v passes high after
    being below low, and falls when it passes low after being above high; times are interpolated
    at the midpoint. A pulse still high at the end has fall = None."""
    if not low < high:
        raise MeasureError("the low level must lie below the high level")
    middle = (low + high) / 2
    found, state, rise = [], None, None
    for index in range(len(t)):
        if t[index] < start or t[index] > stop:
            continue
        value = v[index]
        if state is None:
            state = "high" if value > middle else "low"
            continue
        if state == "low" and value > high:
            state, rise = "high", _cross(t, v, index, middle)
        elif state == "high" and value < low:
            state = "low"
            if rise is not None:
                found.append((rise, _cross(t, v, index, middle)))
                rise = None
    if state == "high" and rise is not None:
        found.append((rise, None))
    return found


def _cross(t, v, index, level):
    """The time at which v last passed level before sample index."""
    while index > 0 and (v[index - 1] - level) * (v[index] - level) > 0:
        index -= 1
    if index == 0:
        return float(t[0])
    t0, t1, v0, v1 = t[index - 1], t[index], v[index - 1], v[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)) if v1 != v0 else float(t1)


def peak(t, v, start, stop):
    """(time, value) of the largest value of v in [start, stop]."""
    tw, vw = window(t, v, start, stop)
    index = int(np.argmax(vw))
    return float(tw[index]), float(vw[index])
