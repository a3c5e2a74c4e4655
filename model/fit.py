"""Fit of the channel model's parameters (model/butrel.va) from block benches at the corner signoff describes.

Two block benches (deck templates in benches/model/, each under $SIGNOFF_HEADER and
$SIGNOFF_NETLIST) run in the folder given:
  chain.sp, for a 20 fC and a 2 fC tube pulse through the bench network of benches/stimulus.inc:
    the preamp through the blr, the blr's outputs loaded by the comparator; it writes the current
    into IN, the voltage at IN, the preamp's output, the shaper's and the comparator input;
  blr.sp: the blr alone, a 4 mV step from a stand-in of the shaper's followers (190 Ohm), outputs
    loaded by 1 pF each; it writes the bridge's input and output differences.
The fit, in the model's own equations (simulate() below, first-order sections on a uniform grid):
  rin tp1 tp2 rt
             preamp output (2 fC run) against the model's preamp fed by the tube current through
             the bench network (tube() and network() below, as the model bench drives the model):
             a coordinate search from rin = V(IN) / I(IN) by least squares, rt by least squares
  gsh ti tz1 tq1 tz2 tq2
             shaper output against the model's preamp output (2 fC run), gsh by least squares
  vlim       the shaper output's compression at 20 fC (a small grid)
  g0 cl      the blr step (the bridge's baseline conductance and the load beside the couplers)
  rlo vsg cl comparator input against the model's shaper output (20 fC and 2 fC runs, the
             comparator's own load), a coordinate search from five starts
  gsh        last, scaled so that the model's 20 fC peak at the comparator input is chain.sp's
Not fitted here (the model's defaults stay): tz3, tq3 (the third ladder pair, neutral), cc (the
two 8 pF couplers in series), rhi (the bridge's largest conductance on reversal, which sets the
undershoot and not the peak), the comparator (tc, vth, vhy, vw, th) and the one-shot (tw, tr,
rhit); vdd is the corner's supply.
"""
import math
import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DT = 20e-12          # the fit's uniform time step
T0 = 100e-9          # every pulse and step starts here
WINDOW = (95e-9, 200e-9)

# The defaults that the fit does not replace (model/butrel.va's).
FIXED = {"tz3": 3e-6, "tq3": 3e-6, "cc": 4e-12, "rhi": 3.0, "rout": 10.0, "tc": 2e-9, "vth": 40e-3,
         "vhy": 5e-3, "vw": 1e-3, "th": 0.5e-9, "tw": 7.5e-9, "tr": 0.3e-9, "rhit": 100.0}


class FitError(RuntimeError):
    """A block bench failed or its table is unusable."""


# ---- the model's equations on a uniform grid ---------------------------------------------------

def lowpass(x, tau, h=DT):
    """y' = (x - y) / tau, trapezoidal, from y = x[0]."""
    if not tau > 0:
        raise FitError(f"a time constant of {tau!r}")
    a = (2 * tau - h) / (2 * tau + h)
    b = h / (2 * tau + h)
    y = np.empty_like(x)
    prev_x = prev_y = float(x[0])
    for i, value in enumerate(x.tolist()):
        prev_y = a * prev_y + b * (value + prev_x)
        prev_x = value
        y[i] = prev_y
    return y


def leadlag(x, tz, tq, h=DT):
    """(1 + s tz) / (1 + s tq), as the model writes it: a pole tq on x + tz x'."""
    y = lowpass(x, tq, h)
    # lowpass(x + tz x') = y + tz y' for the trapezoidal section as well
    return y + tz * np.gradient(y, h)


def preamp(iin, p):
    return p["rt"] * lowpass(lowpass(iin, p["tp1"]), p["tp2"])


def shaper(pre, p, limit=True):
    d1 = p["gsh"] * lowpass(pre, p["ti"])
    z = lowpass(d1, p["tq1"])
    z = leadlag(z, p["tz1"], p["tq2"])
    z = leadlag(z, p["tz2"], p["tq3"])
    d2 = lowpass(z + p["tz3"] * np.gradient(z, DT), p["ti"])
    if limit:
        d2 = p["vlim"] * np.tanh(d2 / p["vlim"])
    return lowpass(d2, p["ti"])


def bridge(vs, p, h=DT):
    """(cc + cl) vb' = cc vs' - g(vb) vb, g as in the model, semi-implicit."""
    cc, cl, g0, rlo, rhi, vsg = p["cc"], p["cl"], p["g0"], p["rlo"], p["rhi"], p["vsg"]
    k = (rhi - 1) / (1 - rlo)
    c = cc + cl
    vb = np.empty_like(vs)
    prev_b = 0.0
    prev_s = float(vs[0])
    for i, value in enumerate(vs.tolist()):
        arg = min(prev_b / vsg, 80.0)
        g = g0 * (rlo + (rhi - rlo) / (1 + k * math.exp(arg)))
        prev_b = (c * prev_b + cc * (value - prev_s)) / (c + h * g)
        prev_s = value
        vb[i] = prev_b
    return vb


def tube(t, charge, t0=T0):
    """benches/stimulus.inc's tube current: a 0.2 ns rise, then A/(t - t0 + 1 ns), A set so that
    the first 8 ns carry the charge."""
    a = charge / (math.log(7.5) + 1 - 5 * math.log(1.2))
    s = t - t0
    return np.where(s > 0, a * np.minimum(np.maximum(s, 0) / 0.2e-9, 1) / (np.maximum(s, 0) + 1e-9), 0.0)


def network(itube, rin, h=DT):
    """The current into the model's IN (resistance rin) for a tube current into its network:
    10 pF across the tube, 24 Ohm to IN, 12 pF at IN (benches/stimulus.inc); trapezoidal."""
    ct, ci, rs = 10e-12, 12e-12, 24.0
    a = np.array([[-1 / (rs * ct), 1 / (rs * ct)], [1 / (rs * ci), -1 / (rs * ci) - 1 / (rin * ci)]])
    b = np.array([1 / ct, 0.0])
    eye = np.eye(2)
    left = np.linalg.inv(eye - a * h / 2)
    ad = left @ (eye + a * h / 2)
    bd = left @ b * (h / 2)
    x = np.zeros(2)
    out = np.empty_like(itube)
    prev = 0.0
    for i, value in enumerate(itube.tolist()):
        x = ad @ x + bd * (value + prev)
        prev = value
        out[i] = x[1] / rin
    return out


def simulate(iin, p):
    """The model's comparator input for a current into IN on the grid (the comparator aside)."""
    return bridge(shaper(preamp(iin, p), p), p)


# ---- the fits ---------------------------------------------------------------------------------

def gain_fit(x, y):
    """The least-squares factor k of y = k x, and the residual's rms."""
    xx = float(np.dot(x, x))
    if not xx > 0:
        raise FitError("nothing to fit a gain on (an input that is zero)")
    k = float(np.dot(x, y)) / xx
    return k, float(np.sqrt(np.mean((y - k * x) ** 2)))


def descend(cost, start, names, rounds=4, factors=(0.5, 0.7, 0.85, 1.18, 1.4, 2.0)):
    """Coordinate search in log steps: each name in turn, scaled by each factor; the steps halve
    (in log) every round. Returns the best parameters and their cost."""
    best = dict(start)
    best_cost = cost(best)
    for r in range(rounds):
        for name in names:
            for f in factors:
                trial = dict(best)
                trial[name] = best[name] * f ** (0.5 ** r)
                c = cost(trial)
                if c < best_cost:
                    best, best_cost = trial, c
    return best, best_cost


def on_grid(table, name, t0=WINDOW[0], t1=WINDOW[1]):
    """A column resampled on the fit's grid over the window, less its mean before the pulse."""
    t = table["time"]
    if t[0] > t0 or t[-1] < t1:
        raise FitError(f"the table runs {t[0]:.3g} to {t[-1]:.3g} s, not over {t0:.3g} to {t1:.3g} s")
    grid = np.arange(t0, t1, DT)
    values = np.interp(grid, t, table[name])
    base = values[grid < T0 - 1e-9]
    return values - float(base.mean())


def fit_tables(chain20, chain2, step):
    """The parameters from the three tables (dicts of columns: time and the written vectors)."""
    for table, names in ((chain20, ("iin", "v(inp)", "pre", "shd", "cmpd")),
                         (chain2, ("iin", "v(inp)", "pre", "shd", "cmpd")), (step, ("vin", "vout"))):
        for name in ("time",) + names:
            if name not in table:
                raise FitError(f"no column {name} in a block bench's table")
            if not np.all(np.isfinite(table[name])):
                raise FitError(f"column {name} is not finite")
    p = dict(FIXED)
    grid = np.arange(WINDOW[0], WINDOW[1], DT)
    pre2 = on_grid(chain2, "pre")
    shd2, shd20 = on_grid(chain2, "shd"), on_grid(chain20, "shd")
    cmp2, cmp20 = on_grid(chain2, "cmpd"), on_grid(chain20, "cmpd")
    if not (pre2.max() > 0 and shd2.max() > 0 and cmp20.max() > 0):
        raise FitError("a pulse that is not positive at the preamp, shaper or comparator input")
    # the preamp's input resistance, first guess: V(IN) on the current into IN (2 fC run)
    rin, _ = gain_fit(on_grid(chain2, "iin"), on_grid(chain2, "v(inp)"))
    rin = abs(rin)

    # preamp: input resistance and two poles from the tube current through the bench network
    # (as the model bench drives the model), rt by least squares
    def pre_lin(q, charge=2e-15):
        return lowpass(lowpass(network(tube(grid, charge), q["rin"]), q["tp1"]), q["tp2"])
    def pre_cost(q):
        return gain_fit(pre_lin(q), pre2)[1]
    q, _ = descend(pre_cost, {"rin": rin, "tp1": 1.0e-9, "tp2": 0.5e-9}, ["rin", "tp1", "tp2"])
    p.update(q)
    p["rt"], _ = gain_fit(pre_lin(q), pre2)
    if not p["rt"] > 0:
        raise FitError(f"a preamp transimpedance of {p['rt']:.3g}")
    i2 = network(tube(grid, 2e-15), p["rin"])
    i20 = network(tube(grid, 20e-15), p["rin"])
    model_pre2 = preamp(i2, p)

    # shaper: integrations and the ladder, gsh by least squares, linear at 2 fC
    def shaper_lin(q):
        trial = dict(p, **q, gsh=1.0)
        return shaper(model_pre2, trial, limit=False)
    def shaper_cost(q):
        return gain_fit(shaper_lin(q), shd2)[1]
    start = {"ti": 1.5e-9, "tq1": 2e-9, "tz1": 6.5e-9, "tq2": 15e-9, "tz2": 62e-9}
    q, _ = descend(shaper_cost, start, list(start))
    p.update(q)
    p["gsh"], _ = gain_fit(shaper_lin(q), shd2)
    if not p["gsh"] > 0:
        raise FitError(f"a shaper gain of {p['gsh']:.3g}")

    # the last pair's limit from the 20 fC run's compression
    model_pre20 = preamp(i20, p)
    costs = []
    for vlim in np.geomspace(0.2, 5.0, 41):
        trial = dict(p, vlim=float(vlim))
        costs.append((float(np.sqrt(np.mean((shaper(model_pre20, trial) - shd20) ** 2))), float(vlim)))
    p["vlim"] = min(costs)[1]

    # bridge at baseline from the step: cl and g0
    vs = on_grid(step, "vin", 95e-9, 180e-9)
    vo = on_grid(step, "vout", 95e-9, 180e-9)
    def step_cost(q):
        trial = dict(p, **q, rlo=0.999, rhi=1.001, vsg=1.0)
        return float(np.sqrt(np.mean((bridge(vs, trial) - vo) ** 2)))
    q, _ = descend(step_cost, {"cl": 1e-12, "g0": 0.5e-3}, ["cl", "g0"])
    p.update(q)

    # bridge steering: rlo and vsg against the comparator input (the comparator's load adds to
    # cl, fitted with them), from the model's own shaper output at 20 fC and at 2 fC
    model_shd20 = shaper(model_pre20, p)
    model_shd2 = shaper(model_pre2, p)
    def steer_cost(q):
        trial = dict(p, **q)
        e20 = (bridge(model_shd20, trial) - cmp20) / cmp20.max()
        e2 = (bridge(model_shd2, trial) - cmp2) / cmp2.max()
        return float(np.sqrt(np.mean(e20 ** 2) + np.mean(e2 ** 2)))
    start = {"rlo": 0.2, "vsg": 0.05, "cl": p["cl"]}
    best = None
    for rlo in (0.05, 0.1, 0.2, 0.4, 0.7):
        q, c = descend(steer_cost, dict(start, rlo=rlo), ["vsg", "cl", "rlo"], rounds=3)
        if best is None or c < best[1]:
            best = (q, c)
    q = best[0]
    q["rlo"] = min(q["rlo"], 0.999)
    p.update(q)

    # the 20 fC peak: gsh scaled so that the model's peak at the comparator input is the block
    # bench's (the least-squares fits above weigh the whole pulse, the peak only in part)
    for _ in range(4):
        p["gsh"] *= float(cmp20.max()) / float(simulate(i20, p).max())
    return p


# ---- the block benches ------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata table by name (lower case); a missing or garbled table is an error."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise FitError(f"{path}: a table needs a header and two rows")
    names = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path}: a row that is not numbers ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise FitError(f"{path}: rows that do not match the header")
    return {name: data[:, i] for i, name in enumerate(names)}


def run_bench(folder, template, name, q=0):
    """One block bench deck from its template, run by ngspice in folder; its table."""
    folder = Path(folder)
    text = (ROOT / "benches" / "model" / template).read_text()
    table = folder / f"{name}.txt"
    for key, value in (("@HEADER@", os.environ["SIGNOFF_HEADER"]), ("@NETLIST@", os.environ["SIGNOFF_NETLIST"]),
                       ("@ROOT@", str(ROOT)), ("@Q@", f"{q:g}"), ("@TABLE@", str(table))):
        text = text.replace(key, value)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=open(folder / f"{name}.log", "w"),
                            stderr=subprocess.STDOUT), table


def wait(job, table):
    process, path = job, table
    if process.wait(timeout=900) != 0 or not Path(path).is_file():
        raise FitError(f"ngspice failed on {Path(path).stem} (see {Path(path).stem}.log)")
    return read_table(path)


def fit_corner(folder: Path) -> dict:
    """Runs the block benches in folder for the corner in the environment (two at once) and
    returns the parameters; raises FitError on any failed simulation."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [run_bench(folder, "chain.sp", "chain20", 20), run_bench(folder, "chain.sp", "chain2", 2)]
    try:
        chain20 = wait(*jobs[0])
        jobs.append(run_bench(folder, "blr.sp", "blrstep"))
        chain2 = wait(*jobs[1])
        step = wait(*jobs[2])
    finally:
        for process, _ in jobs:
            if process.poll() is None:
                process.kill()
    p = fit_tables(chain20, chain2, step)
    p["vdd"] = float(os.environ["SIGNOFF_VDD"])
    return p
