"""Stretcher parameters of the channel model (model/butrel.va) from its block bench, benches/model/stretch.sp.

The bench drives the stretcher as the channel does: the tap from a stand-in of the preamp's outputs
(POS moves, POD idles), a fire with real edges into it and the one-shot, the mode pin's own cell,
the bias cell, HIT loaded by its pin and the level-down. Columns: time, tap (v(tp) - v(tn)),
v(fire), v(hit), v(vdd). EVENTS lists its fires in order: one alone, one just after a long flat
tap ends (the couplers' undershoot), one 150 ns into a flat tap longer than the gate (the couplers'
decay), one 2 ns into such a tap (the gate), one 30 ns after a short flat tap (the idle leak), and
five after tube-like pulses of known charge (T0 and k).

The model's stretcher, in the limit of its sharp edges, integrates the tap through the couplers'
high-pass, x = tap - its lowpass over thp: at idle sq' = kq x - sq / tl; from the fire's rise for
tg, sq' = kq x + tped / tg; then sq' = -1 until sq is empty (its smooth end 2 ve over zero), and
HIT falls. So a fire's width is tg + kq (L + G) + tped - 2 ve, where L is x's leaky integral at the
fire (from the previous HIT's fall, when sq is empty) and G its integral over the gate: linear in
kq and tped for a given thp, tl and tg, which a log grid searches.
"""
import numpy as np

from model.fit import FitError
from model.fit_comp import check_table, crossings, pulses

COLUMNS = ("time", "tap", "v(fire)", "v(hit)", "v(vdd)")
# (the fire's rise in the template, s; the tube pulse's charge before it, fC, or None)
EVENTS = ((1.0e-6, None), (2.0e-6, None), (2.5e-6, None), (3.0e-6, None), (3.5e-6, None),
          (4.0088e-6, 4.0), (5.007e-6, 20.0), (6.0062e-6, 60.0), (7.0056e-6, 120.0), (8.0054e-6, 200.0))
IDLE = (0.6e-6, 0.95e-6)   # the tap's baseline, before the first fire
H = 0.1e-9                 # the replica's grid
VE = 1e-10                 # the model's run-down end (its smooth edge), fixed
TB = 1e-10                 # the model's busy latch, fixed
SLACK = 2e-9               # a fire's rise within this of the template's
MISFIT = (0.05, 2e-9)      # the replica off a width by more than 5% of the largest + 2 ns fails


def stretch_figures(table, vdd):
    """Each fire's rise and HIT width, the tap less its idle mean on the replica's grid, and where
    each fire's idle integration starts (the previous HIT's fall, or the record's start)."""
    check_table(table, COLUMNS)
    if not vdd > 0:
        raise FitError(f"a supply of {vdd!r}")
    t = table["time"]
    if t[0] > IDLE[0] or t[-1] < EVENTS[-1][0] + 100e-9:
        raise FitError(f"the stretcher bench runs {t[0]:.3g} to {t[-1]:.3g} s, short of its fires")
    if not 0.9 * vdd < float(table["v(hit)"].max()) < 1.1 * vdd:
        raise FitError(f"HIT does not swing to the supply of {vdd:g} V")
    times, dirs = crossings(t, table["v(fire)"], 0.5 * vdd)
    fires = times[dirs > 0]
    if len(fires) != len(EVENTS):
        raise FitError(f"{len(fires)} fires, not {len(EVENTS)}")
    if any(abs(f - e) > SLACK for f, (e, _) in zip(fires, EVENTS)):
        raise FitError("fires that are not where the bench's template puts them")
    hits = pulses(t, table["v(hit)"], 0.5 * vdd)
    if len(hits) != len(EVENTS):
        raise FitError(f"{len(hits)} HIT pulses for {len(EVENTS)} fires (a HIT stuck high, lost or doubled)")
    for f, (rise, fall) in zip(fires, hits):
        if not f - 1e-9 < rise < f + 5e-9:
            raise FitError(f"a HIT that does not rise with its fire at {f:.4g} s")
    base = (t >= IDLE[0]) & (t <= IDLE[1])
    if base.sum() < 2:
        raise FitError("no tap samples in the idle window")
    grid = np.arange(0.0, t[-1], H)
    tap = np.interp(grid, t, table["tap"]) - float(table["tap"][base].mean())
    starts = [0.0] + [fall for _, fall in hits[:-1]]
    return {"fires": np.array(fires), "widths": np.array([b - a for a, b in hits]), "grid": grid,
            "tap": tap, "starts": np.array(starts)}


def coupled(fig, thp):
    """The tap through the couplers' high-pass: the tap less its lowpass over thp (trapezoidal)."""
    tap = fig["tap"]
    a = np.exp(-H / thp)
    drive = (1 - a) * 0.5 * (tap[1:] + tap[:-1])
    low = np.empty_like(tap)
    low[0], acc = 0.0, 0.0
    for i, d in enumerate(drive.tolist()):
        acc = a * acc + d
        low[i + 1] = acc
    return tap - low


def leak_integrals(fig, tl, tap):
    """L for each fire: the coupled tap's integral weighted by exp(-(fire - s) / tl) from its start."""
    grid, out = fig["grid"], []
    for start, fire in zip(fig["starts"], fig["fires"]):
        use = (grid >= start) & (grid < fire)
        out.append(float(np.sum(tap[use] * np.exp(-(fire - grid[use]) / tl))) * H)
    return np.array(out)


def cumulative(tap):
    """The coupled tap's running integral on the grid (trapezoidal)."""
    return np.concatenate(([0.0], np.cumsum(0.5 * (tap[1:] + tap[:-1]) * H)))


def gate_integrals(fig, tg, cum):
    """G for each fire: the coupled tap's integral from the fire's rise over tg."""
    f = fig["fires"]
    return np.interp(f + tg, fig["grid"], cum) - np.interp(f, fig["grid"], cum)


def replica_widths(fig, p):
    """The model's widths for the bench's fires (sq's end held at zero at least)."""
    tap = coupled(fig, p["thp"])
    vq = p["kq"] * (leak_integrals(fig, p["tl"], tap) + gate_integrals(fig, p["tg"], cumulative(tap))) + p["tped"]
    return p["tg"] + np.maximum(vq - 2 * VE, 0.0)


def solve(fig, tl, tg, tap, cum):
    """kq and tped by least squares for a given tl and tg on the tap coupled through a given thp;
    (kq, tped, rms residual)."""
    x = leak_integrals(fig, tl, tap) + gate_integrals(fig, tg, cum)
    y = fig["widths"] - tg + 2 * VE
    a = np.column_stack((x, np.ones_like(x)))
    (kq, tped), *_ = np.linalg.lstsq(a, y, rcond=None)
    return float(kq), float(tped), float(np.sqrt(np.mean((a @ (kq, tped) - y) ** 2)))


def stretch_params(table, vdd, rounds=7, n=9):
    """kq, thp, tl, tg, tped (and the fixed ve, tb) from stretch.sp's table, with the bench's own
    figures: T0 and k (the widths of the tube pulses against their charge, a line by least
    squares), the largest departure from that line as a share of the 200 fC width, and the
    replica's rms and largest error on the bench's widths."""
    fig = stretch_figures(table, vdd)
    charged = [i for i, (_, q) in enumerate(EVENTS) if q is not None]
    if not np.all(np.diff(fig["widths"][charged]) > 0):
        raise FitError("widths that do not rise with charge: "
                       + ", ".join(f"{w * 1e9:.4g}" for w in fig["widths"][charged]) + " ns")
    thp, tl, tg, span = 300e-9, 100e-9, 30e-9, 20.0
    best = None
    for _ in range(rounds):
        for thpi in thp * np.geomspace(1 / span, span, n):
            tap = coupled(fig, thpi)
            cum = cumulative(tap)
            for tli in tl * np.geomspace(1 / span, span, n):
                for tgi in tg * np.geomspace(1 / span, span, n):
                    if not 1e-9 < tgi < 1e-6:
                        continue
                    kq, tped, rms = solve(fig, tli, tgi, tap, cum)
                    if kq > 0 and (best is None or rms < best[0]):
                        best = (rms, thpi, tli, tgi, kq, tped)
        if best is None:
            raise FitError("no stretcher replica with a positive integration gain")
        _, thp, tl, tg, _, _ = best
        span = span ** 0.5
    _, thp, tl, tg, kq, tped = best
    if tped < 0:
        raise FitError(f"a pedestal of {tped * 1e9:.3g} ns: the bench's HIT is shorter than its gate")
    p = {"kq": float(kq), "thp": float(thp), "tl": float(tl), "tg": float(tg), "tped": float(tped), "ve": VE, "tb": TB}
    err = replica_widths(fig, p) - fig["widths"]
    if np.max(np.abs(err)) > MISFIT[0] * fig["widths"].max() + MISFIT[1]:
        raise FitError(f"the replica misses the bench's widths by up to {np.max(np.abs(err)) * 1e9:.3g} ns")
    q = np.array([EVENTS[i][1] for i in charged])
    w = fig["widths"][charged]
    k, t0 = np.polyfit(q, w, 1)
    figures = {"stretch_t0_ns": t0 * 1e9, "stretch_k_ns_fc": k * 1e9,
               "stretch_inl_pct": float(np.max(np.abs(w - (t0 + k * q))) / w[-1] * 100),
               "stretch_fit_rms_ns": float(np.sqrt(np.mean(err ** 2))) * 1e9,
               "stretch_fit_max_ns": float(np.max(np.abs(err))) * 1e9}
    return p, figures
