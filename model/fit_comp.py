"""Comparator and one-shot parameters of the channel model (model/butrel.va) from their block benches.

Two deck templates in benches/model/, run by model.fit.run_bench (comp.sp's @ITH@ is
benches/stimulus.inc's ith_nom):
  comp.sp     the comparator at the nominal ITH, loaded by the one-shot; a 5 mV/us ramp up through
              the trip and back down, then steps from 0 to the trip +5 mV and +100 mV.
              Columns: time, vb (cmp_p - cmp_n at the pins), v(fire), v(vdd).
  oneshot.sp  the one-shot alone, a 2 ns and a 30 ns fire into IN from DRV through 500 Ohm, HIT
              loaded by 100 fF. Columns: time, v(drv), v(in), v(hit), v(xos.d3).
The replicas below follow the model's equations on a uniform grid; the fits search them.
"""
import math

import numpy as np

from model.fit import FitError

H = 10e-12           # the one-shot replica's time step
HC = 20e-12          # the comparator replica's (th is kept over 5 HC for its Newton steps)
VW_RATIO = 0.1       # vw = vhy / 10
TR = 0.1e-9          # one-shot discharge time constant, fixed
COMP_COLUMNS = ("time", "vb", "v(fire)", "v(vdd)")
ONESHOT_COLUMNS = ("time", "v(drv)", "v(in)", "v(hit)", "v(xos.d3)")


# ---- checks and crossings ---------------------------------------------------------------------

def check_table(table, names):
    for name in names:
        if name not in table:
            raise FitError(f"no column {name} in a block bench's table")
        if not np.all(np.isfinite(table[name])):
            raise FitError(f"column {name} is not finite")
    t = table["time"]
    if len(t) < 3 or not np.all(np.diff(t) >= 0):
        raise FitError("a time column that does not rise")


def crossings(t, v, level):
    """Times and directions (+1 up, -1 down) of v crossing level, linearly interpolated."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    times = t[idx] + frac * (t[idx + 1] - t[idx])
    return times, np.where(above[idx + 1], 1, -1)


def value_at(t, v, when):
    return float(np.interp(when, t, v))


# ---- comparator --------------------------------------------------------------------------------

def fold(ratio=VW_RATIO):
    """Where the model's decision folds (its static trip) for vw = ratio * vhy: up at
    vth + fold * vhy, down at vth - fold * vhy (0.5 only as vw goes to 0)."""
    x = -math.acosh(1 / math.sqrt(2 * ratio))
    return ratio * x + 0.5 * math.sqrt(1 - 2 * ratio)


def comp_replica(vb, p, h=HC, fired=False):
    """The model's decision state hy on the grid for the pin difference vb on the grid:
    tc ci' = vb - ci, th hy' = (1 + tanh(x)) / 2 - hy, x = (ci - vth + vhy (hy - 1/2)) / vw,
    trapezoidal (hy by Newton). p's values are floats, or arrays for a set of candidates.
    Starts at rest at vb[0], idle (or fired)."""
    vth, vhy, vw, tc, th = (p[k] for k in ("vth", "vhy", "vw", "tc", "th"))
    tanh = np.tanh if any(isinstance(v, np.ndarray) for v in (vth, vhy, vw, tc, th)) else math.tanh
    a = (2 * tc - h) / (2 * tc + h)
    b = h / (2 * tc + h)
    k = h / (2 * th)
    g = vhy / vw
    ci = vb[0] + 0 * a
    y = 1.0 + 0 * a if fired else 0 * a
    for _ in range(200):                       # the rest state on that branch
        y = 0.5 * (1 + tanh((ci - vth + vhy * (y - 0.5)) / vw))
    out = [y]
    prev = float(vb[0])
    r0 = 0.5 * (1 + tanh((ci - vth + vhy * (y - 0.5)) / vw)) - y
    for value in vb[1:].tolist():
        ci = a * ci + b * (value + prev)
        prev = value
        y0 = y
        for _ in range(3):
            th_x = tanh((ci - vth + vhy * (y - 0.5)) / vw)
            r = 0.5 * (1 + th_x) - y
            slope = 0.5 * (1 - th_x * th_x) * g
            y = y - (y - y0 - k * (r + r0)) / (1 - k * (slope - 1))
        r0 = 0.5 * (1 + tanh((ci - vth + vhy * (y - 0.5)) / vw)) - y
        out.append(y)
    return np.array(out)


def first_up(grid, y, after):
    """The first time each column of y rises through 0.5 after `after` (nan if never)."""
    y = y.reshape(len(grid), -1)
    out = np.full(y.shape[1], np.nan)
    for j in range(y.shape[1]):
        times, dirs = crossings(grid, y[:, j], 0.5)
        up = times[(dirs > 0) & (times > after)]
        if len(up):
            out[j] = up[0]
    return out


def comp_figures(table):
    """The bench's figures: trip up and down on the ramp, and for each step its start (the pin
    difference crossing the trip up), FIRE's rise, the delay and the overdrive."""
    check_table(table, COMP_COLUMNS)
    t, vb, fire = table["time"], table["vb"], table["v(fire)"]
    half = 0.5 * float(np.median(table["v(vdd)"]))
    times, dirs = crossings(t, fire, half)
    if len(times) == 0:
        raise FitError("FIRE never trips")
    if dirs[0] != 1 or np.any(dirs[1:] == dirs[:-1]):
        raise FitError("FIRE crosses half supply in the wrong order (falls first, or twice one way)")
    if len(times) != 6:
        raise FitError(f"FIRE crosses half supply {len(times)} times, not 6 (ramp up, down, two steps)")
    up, down = value_at(t, vb, times[0]), value_at(t, vb, times[1])
    if not up > down:
        raise FitError(f"trips in the wrong order: up {up * 1e3:.3f} mV, down {down * 1e3:.3f} mV")
    steps = []
    for rise, fall in ((times[2], times[3]), (times[4], times[5])):
        ts, ds = crossings(t, vb, up)
        start = ts[(ds > 0) & (ts < rise) & (ts > times[1])]
        if len(start) == 0:
            raise FitError("a step that FIRE follows without the input crossing the trip")
        start = float(start[-1])
        span = (t > rise) & (t < fall)
        steps.append({"start": start, "rise": float(rise), "delay": float(rise - start),
                      "overdrive": float(np.median(vb[span])) - up})
    if not (steps[0]["overdrive"] > 0 and steps[1]["overdrive"] > steps[0]["overdrive"]):
        raise FitError("steps that are not over the trip, small then large")
    return {"trip_up": up, "trip_down": down, "t_up": float(times[0]), "t_down": float(times[1]),
            "steps": steps}


def on_grid(table, t0, t1, name="vb", h=HC):
    grid = np.arange(t0, t1, h)
    return grid, np.interp(grid, table["time"], table[name])


def step_delays(table, fig, p, span=2.5):
    """The replica's delays (arrays, one per candidate in p) for the bench's two steps."""
    out = []
    for step in fig["steps"]:
        grid, vb = on_grid(table, step["start"] - 5e-9, step["start"] + span * step["delay"] + 5e-9)
        y = comp_replica(vb, p)
        out.append(first_up(grid, y, step["start"] - 5e-9) - step["start"])
    return out


def ramp_trips(table, fig, p):
    """The replica's trips up and down on the bench's own ramp."""
    trips = []
    for when, fired in ((fig["t_up"], False), (fig["t_down"], True)):
        grid, vb = on_grid(table, when - 150e-9, when + 100e-9)
        y = comp_replica(vb, p, fired=fired)
        times, dirs = crossings(grid, y, 0.5)
        hit = times[dirs == (-1 if fired else 1)]
        if len(hit) != 1:
            raise FitError("the replica does not trip once on the bench's ramp")
        trips.append(value_at(grid, vb, hit[0]))
    return trips


def comp_params(table):
    """vth, vhy, vw, tc, th from comp.sp's table. vth and vhy from the ramp's trips (through the
    fold, then the replica on the same ramp), tc and th by a grid search of the replica on the two
    steps' delays. vw is not fitted: the hysteresis hides the cell's own transition width (the
    static transfer snaps), so the bench has no figure for it; vhy / 10 keeps the decision bistable
    with the same shape at every corner."""
    fig = comp_figures(table)
    up, down = fig["trip_up"], fig["trip_down"]
    want = np.array([s["delay"] for s in fig["steps"]])
    p = {"vth": 0.5 * (up + down), "vhy": (up - down) / (2 * fold()), "tc": 2e-9, "th": 0.5e-9}
    for span, rounds in ((16.0, 5), (1.3, 3)):
        p["vw"] = VW_RATIO * p["vhy"]
        p["tc"], p["th"] = search_delays(table, fig, p, want, span, rounds)
        # the replica's trips on the same ramp (its own lag included) made the bench's
        for _ in range(2):
            got = ramp_trips(table, fig, p)
            p["vth"] += 0.5 * (up + down) - 0.5 * (got[0] + got[1])
            p["vhy"] *= (up - down) / (got[0] - got[1])
            p["vw"] = VW_RATIO * p["vhy"]
    got = [float(d[0]) for d in step_delays(table, fig, {k: np.array([v]) for k, v in p.items()})]
    if not all(abs(math.log(g / w)) < 0.02 for g, w in zip(got, want)):
        raise FitError(f"the replica's delays {got} do not meet the bench's {want.tolist()} within 2%")
    return {k: p[k] for k in ("vth", "vhy", "vw", "tc", "th")}


def search_delays(table, fig, p, want, span, rounds, n=11):
    """tc and th whose replica delays are the bench's: a log grid of n x n about p's, narrowed
    `rounds` times about the best."""
    tc, th = p["tc"], p["th"]
    for _ in range(rounds):
        f = np.geomspace(1 / span, span, n)
        tcs, ths = np.meshgrid(tc * f, np.maximum(th * f, 5 * HC))
        cand = {k: np.full(tcs.size, p[k]) for k in ("vth", "vhy", "vw")}
        cand.update(tc=tcs.ravel(), th=ths.ravel())
        d = step_delays(table, fig, cand)
        cost = sum(np.log(di / w) ** 2 for di, w in zip(d, want))
        cost = np.where(np.isfinite(cost), cost, np.inf)
        best = int(np.argmin(cost))
        if not np.isfinite(cost[best]):
            raise FitError("no replica in the search fires on the bench's steps")
        tc, th = float(cand["tc"][best]), float(cand["th"][best])
        span = span ** 0.4
    return tc, th


# ---- one-shot ----------------------------------------------------------------------------------

def sharp(u):
    """The model's logic edge: 0 to 1 about one half (the cell's inverters)."""
    return 0.5 * (1 + math.tanh((u - 0.5) / 0.05))


def oneshot_replica(fire, p, h=H):
    """The model's HIT over vdd for the decision state (0 to 1) on the grid: f = sharp(state),
    td e' = f - e, trig = f (1 - sharp(e)), vc' = (1 - vc) / trc - trig vc / tr, trc = tw / ln 2,
    P = (1 + tanh((1/2 - vc) / 0.05)) / 2, HIT = f + P - f P; trapezoidal, from rest."""
    td, tr, trc = p["td"], p["tr"], p["tw"] / math.log(2)
    a = (2 * td - h) / (2 * td + h)
    b = h / (2 * td + h)
    prev = sharp(float(fire[0]))
    e = prev
    vc = 1.0
    bq0 = 1 / trc + prev * (1 - sharp(e)) / tr
    out = []
    for state in fire.tolist():
        f = sharp(state)
        e = a * e + b * (f + prev)
        prev = f
        bq1 = 1 / trc + f * (1 - sharp(e)) / tr
        vc = (vc * (1 - h * bq0 / 2) + h / trc) / (1 + h * bq1 / 2)
        bq0 = bq1
        pulse = 0.5 * (1 + math.tanh((0.5 - vc) / 0.05))
        out.append(f + pulse - f * pulse)
    return np.array(out)


def pulses(t, v, level):
    """(rise, fall) pairs of v about level; it must start and end low."""
    times, dirs = crossings(t, v, level)
    if len(times) % 2 or np.any(dirs[0::2] != 1) or np.any(dirs[1::2] != -1):
        raise FitError("a pulse train that does not start and end low")
    return list(zip(times[0::2].tolist(), times[1::2].tolist()))


def oneshot_figures(table, vdd):
    """The bench's figures: for the short and the long fire, IN's and HIT's widths, HIT's delays
    after IN; the edge delay (IN's rise to D3's fall, the three inverters)."""
    check_table(table, ONESHOT_COLUMNS)
    if not vdd > 0:
        raise FitError(f"a supply of {vdd!r}")
    t = table["time"]
    if not 0.9 * vdd < float(table["v(in)"].max()) < 1.1 * vdd:
        raise FitError(f"IN does not swing to the supply of {vdd:g} V")
    ins = pulses(t, table["v(in)"], 0.5 * vdd)
    hits = pulses(t, table["v(hit)"], 0.5 * vdd)
    if len(ins) != 2 or len(hits) != 2:
        raise FitError(f"{len(ins)} fires and {len(hits)} HIT pulses, not two of each")
    out = {}
    for name, (i, k) in zip(("short", "long"), sorted(zip(ins, hits), key=lambda pair: pair[0][1] - pair[0][0])):
        if not i[0] - 1e-9 < k[0] < i[1]:
            raise FitError(f"the {name} fire's HIT does not rise with the fire")
        out[name] = {"in_rise": i[0], "in_width": i[1] - i[0], "hit_width": k[1] - k[0],
                     "rise_delay": k[0] - i[0], "fall_delay": k[1] - i[1]}
    if not out["short"]["hit_width"] > out["short"]["in_width"]:
        raise FitError("the short fire's HIT is not longer than the fire")
    times, dirs = crossings(t, table["v(xos.d3)"], 0.5 * vdd)
    after = times[(dirs < 0) & (times > out["short"]["in_rise"])]
    if len(after) == 0:
        raise FitError("D3 does not fall after the short fire")
    out["edge_delay"] = float(after[0] - out["short"]["in_rise"])
    return out


def replica_width(table, vdd, fire, p):
    """The replica's HIT width for a bench fire, fed the bench's drive (DRV, the stand-in of the
    comparator's decision; IN also carries the one-shot's own kickback) over vdd."""
    t0 = fire["in_rise"] - 5e-9
    grid, vin = on_grid(table, t0, t0 + fire["in_width"] + 4 * fire["hit_width"] + 20e-9, "v(drv)", H)
    hit = oneshot_replica(vin / vdd, p)
    times, dirs = crossings(grid, hit, 0.5)
    rises, falls = times[dirs > 0], times[dirs < 0]
    if len(rises) != 1 or len(falls) != 1 or not falls[0] > rises[0]:
        raise FitError("the replica's HIT is not one pulse")
    return float(falls[0] - rises[0])


def oneshot_params(table, vdd):
    """tw, td, tr from oneshot.sp's table. td is the cell's edge delay (IN to D3, the three
    inverters that time its reset pulse); tr is fixed at 0.1 ns (the reset switch, about 200 Ohm,
    on the 0.42 pF timing node); tw is set, through the replica fed the bench's drive, so that the
    replica's HIT width for the short fire is the bench's (the model's P also holds while its
    reset pulse empties vc, about 1.2 ns at tt)."""
    fig = oneshot_figures(table, vdd)
    short = fig["short"]
    p = {"td": fig["edge_delay"], "tr": TR, "tw": short["hit_width"] - short["in_width"]}
    if not p["tw"] > 0:
        raise FitError("a HIT no longer than its fire")
    for _ in range(30):
        err = short["hit_width"] - replica_width(table, vdd, short, p)
        if abs(err) < 1e-12:
            return p
        p["tw"] += err
        if not p["tw"] > 0:
            break
    raise FitError(f"the replica's HIT width does not meet the bench's {short['hit_width']:.4g} s")
