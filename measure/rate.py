"""Rate: seeded Poisson trains of tube pulses, their current as a PWL file, and the efficiency
and baseline shift that a train gives (architecture, "Model"; specification, section 3 stretch
rows and section 6).

Train: arrival gaps are exponential at rate R (numpy Generator, fixed seed). Charges (in the
first 8 ns, as on every bench) follow an exponential spectrum of mean 30 fC, clipped to
4..200 fC by redrawing every charge outside the range (a truncated exponential, not a clamp:
a clamp would pile pulses up at 4 fC and 200 fC). The redraw stops after a fixed count of
rounds and fails if any charge is still outside.

Tube current: each pulse is A/(t - t0 + 1 ns) after a linear 0.2 ns rise, with
A = Q / (ln 7.5 + 1 - 5 ln 1.2), the normalisation of the bench conventions, so each pulse
carries Q in its first 8 ns. Each tail is cut at t0 + 200 us, as the bench conventions cut it;
a train shorter than 200 us therefore drops nothing. The PWL points of a pulse are its start,
the end of its rise and a geometric ladder from 1 ns on (POINTS_PER_DECADE a decade), where the
linear interpolation of 1/t errs by under 1%; the train's sum is evaluated on the union of
every pulse's points that lie inside the train.

Counting: pulse i is counted when HIT rises in [t_i, t_i + window) and before the next arrival
t_(i+1); the first such rise belongs to it. A pulse that arrives while HIT is high (inside an
earlier fire) is lost, whatever edges follow. Efficiency = pulses counted / pulses sent.

Baseline shift: the comparator input's mean over the BEFORE seconds that end at each arrival,
less the idle baseline, averaged over the pulses, over the run's own gain in V/fC. Its
magnitude and its sign are reported apart: a shift that meets a limit only by being negative
does not meet it.
"""
import math
from pathlib import Path

import numpy as np

from . import MeasureError

MEAN_FC = 30.0
CLIP_FC = (4.0, 200.0)
NORM = math.log(7.5) + 1 - 5 * math.log(1.2)   # 2.10329: first 8 ns carry Q
RISE = 0.2e-9
TAIL = 200e-6
POINTS_PER_DECADE = 20
REDRAW_ROUNDS = 200
BEFORE = 2e-9
WINDOW = 30e-9


def train(rate, count, seed, start=0.0):
    """(arrival times in s, charges in fC) of count pulses at rate (Hz), seeded."""
    if not rate > 0 or count < 1:
        raise MeasureError("a train needs a positive rate and at least one pulse")
    rng = np.random.default_rng(seed)
    times = start + np.cumsum(rng.exponential(1.0 / rate, count))
    charges = rng.exponential(MEAN_FC, count)
    for _ in range(REDRAW_ROUNDS):
        out = (charges < CLIP_FC[0]) | (charges > CLIP_FC[1])
        if not out.any():
            return times, charges
        charges[out] = rng.exponential(MEAN_FC, int(out.sum()))
    raise MeasureError(f"charges still outside {CLIP_FC} fC after {REDRAW_ROUNDS} redraws")


def pulse_current(t, t0, q_fc):
    """Tube current (A) of one pulse of q_fc at t0, at times t."""
    a = q_fc * 1e-15 / NORM
    d = np.asarray(t, dtype=float) - t0
    on = (d > 0) & (d < TAIL)
    return np.where(on, a * np.minimum(d / RISE, 1.0) / (np.where(on, d, 0) + 1e-9), 0.0)


def pwl_points(times, charges, stop):
    """(t, i) of the train's summed tube current from 0 to stop."""
    ladder = 1e-9 * 10 ** (np.arange(1, int(POINTS_PER_DECADE * math.log10(TAIL / 1e-9)) + 1)
                           / POINTS_PER_DECADE)
    own = np.concatenate(([0.0, RISE], RISE + ladder))
    grid = np.unique(np.concatenate([[0.0, stop]] + [t0 + own for t0 in times]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    current = np.zeros_like(grid)
    for t0, q in zip(times, charges):
        current += pulse_current(grid, t0, q)
    return grid, current


def write_pwl(path, times, charges, stop):
    """Write the train as a two-column PWL file (s, A) for ngspice's pwl(file=...)."""
    grid, current = pwl_points(times, charges, stop)
    Path(path).write_text("".join(f"{t:.12e} {i:.9e}\n" for t, i in zip(grid, current)))
    return len(grid)


def efficiency(arrivals, fires, window=WINDOW):
    """(counted, sent, efficiency): fires is a list of (rise, fall) of HIT, fall None if still
    high at the end."""
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.size == 0:
        raise MeasureError("no pulses sent")
    if np.any(np.diff(arrivals) <= 0):
        raise MeasureError("arrival times must rise")
    rises = np.array([r for r, _ in fires], dtype=float)
    counted = 0
    for index, t0 in enumerate(arrivals):
        if any(r <= t0 and (f is None or f > t0) for r, f in fires):
            continue
        end = min(t0 + window, arrivals[index + 1] if index + 1 < arrivals.size else math.inf)
        if np.any((rises >= t0) & (rises < end)):
            counted += 1
    return counted, int(arrivals.size), counted / arrivals.size


def baseline_shift(t, v, arrivals, baseline, gain_v_per_fc, before=BEFORE):
    """(magnitude in fC, sign) of the mean comparator level just before each arrival, less the
    idle baseline, over the gain."""
    if not gain_v_per_fc > 0:
        raise MeasureError("the gain must be positive")
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise MeasureError("a waveform needs matching finite time and value samples")
    levels = []
    for t0 in arrivals:
        lo, hi = t0 - before, t0
        if lo < t[0] or hi > t[-1]:
            raise MeasureError(f"arrival at {t0:g} s lies outside the waveform")
        tw = np.concatenate(([lo], t[(t > lo) & (t < hi)], [hi]))
        vw = np.interp(tw, t, v)
        levels.append(np.trapezoid(vw, tw) / (hi - lo))
    shift = (float(np.mean(levels)) - baseline) / gain_v_per_fc
    return abs(shift), (1 if shift > 0 else -1 if shift < 0 else 0)
