"""The channel model's parameters (model/butrel.va) from block benches at the corner signoff describes.

Each block's parameters come from that block's own bench (deck templates in benches/model/, each
under $SIGNOFF_HEADER and $SIGNOFF_NETLIST), driven as the channel drives it and loaded by its next
stage; nothing is fitted to the channel's output at the comparator and nothing is scaled to it.
  preamp.sp   dualpre with its rails and bias, the tube network of benches/stimulus.inc at IN,
              loaded by diffstage; 2 fC: rin tp1 tp2 tpz tpp rt (the preamp's output pos - pod against
              the tube current through the bench network, as the model bench drives the model)
  shaper.sp   diffstage and shaper, driven from dualpre's output by a series stand-in of the
              preamp's pulse, loaded by blr and comp; 2 fC: gsh ti and the ladder's poles and
              zeros (shp - shn against the diffstage's own input difference); 120 fC: vlim
  blr.sp      blr alone from a stand-in of the shaper's followers, loaded by comp and the
              one-shot: a 4 mV step (g0, cl at baseline), then pulses of both signs (rlo rhi vsg)
  comp.sp     comp at the nominal ITH, loaded by the one-shot (model/fit_comp.py)
  oneshot.sp  the one-shot driven as the comparator drives it (model/fit_comp.py)
  stretch.sp  the stretcher in charge mode, its tap from a stand-in of the preamp's outputs, fires
              with real edges, HIT loaded by its pin and the level-down (model/fit_stretch.py)
cc is the two 8 pF couplers in series (cells/blr.sp) and rout, rhit are output resistances of the
model's interface; vdd is the corner's supply.
"""
import math
import os
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DT = 20e-12          # the fit's uniform time step
T0 = 100e-9          # every pulse and step starts here
WINDOW = (95e-9, 200e-9)

# Not measured by a bench: the couplers in series (cells/blr.sp, two 8 pF) and the model's
# interface resistances at cmp and hit.
FIXED = {"cc": 4e-12, "rout": 10.0, "rhit": 100.0}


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
    """Transimpedance, two poles, and a pole-zero pair (the level shifter's few percent of lift)."""
    return p["rt"] * leadlag(lowpass(lowpass(iin, p["tp1"]), p["tp2"]), p["tpz"], p["tpp"])


def highpass(x, tau, h=DT):
    """s tau / (1 + s tau): the input less its lowpass."""
    return x - lowpass(x, tau, h)


def limiter(x, p):
    """The last pair's soft limit: linear, then flat at +-vlim, the knee's sharpness nl."""
    return x / (1 + np.abs(x / p["vlim"]) ** p["nl"]) ** (1 / p["nl"])


def shaper(pre, p, limit=True):
    """diffstage and shaper: gain, three couplings, four integrations, the ladder, the limit."""
    d = p["gsh"] * pre
    for name in ("thp1", "thp2", "thp3"):
        d = highpass(d, p[name])
    d = lowpass(d, p["ti"])
    z = leadlag(lowpass(d, p["tq1"]), p["tz1"], p["tq2"])
    z = z + p["tz2"] * np.gradient(z, DT)
    z = lowpass(lowpass(z, p["ti"]), p["ti"])
    if limit:
        z = limiter(z, p)
    return lowpass(lowpass(z, p["ti"]), p["tf"])


def shaper_ac(p, f):
    """The same, small signal, at the frequencies f."""
    s = 2j * np.pi * np.asarray(f)
    h = p["gsh"] / (1 + s * p["ti"]) ** 4 / (1 + s * p["tf"])
    h = h * (1 + s * p["tz1"]) / (1 + s * p["tq1"]) * (1 + s * p["tz2"]) / (1 + s * p["tq2"])
    for name in ("thp1", "thp2", "thp3"):
        h = h * s * p[name] / (1 + s * p[name])
    return h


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


# ---- the fits, one block at a time ---------------------------------------------------------------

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


def on_span(table, names, t0, t1):
    """The grid over t0..t1 (cut at the table's end) and the columns resampled on it, each less
    its first value."""
    t = table["time"]
    grid = np.arange(t0, min(t1, t[-1]), DT)
    if len(grid) < 2:
        raise FitError(f"the table stops at {t[-1]:.3g} s, before {t0:.3g} s")
    columns = [np.interp(grid, t, table[name]) for name in names]
    return (grid, *(c - c[0] for c in columns))


def check(table, names):
    for name in ("time",) + tuple(names):
        if name not in table:
            raise FitError(f"no column {name} in a block bench's table")
        if not np.all(np.isfinite(table[name])):
            raise FitError(f"column {name} is not finite")


def fit_preamp(table):
    """rin tp1 tp2 tpz tpp rt from the preamp bench's 2 fC run: its output against the model's
    preamp fed by the tube current through the bench network into rin."""
    check(table, ("iin", "v(inp)", "pre"))
    grid = np.arange(WINDOW[0], WINDOW[1], DT)
    pre = on_grid(table, "pre")
    if not pre.max() > 0:
        raise FitError("a preamp pulse that is not positive")
    rin, _ = gain_fit(on_grid(table, "iin"), on_grid(table, "v(inp)"))
    def lin(q):
        return preamp(network(tube(grid, 2e-15), q["rin"]), dict(q, rt=1.0))
    start = {"rin": abs(rin), "tp1": 0.5e-9, "tp2": 0.5e-9, "tpz": 10e-9, "tpp": 8e-9}
    q, _ = descend(lambda q: gain_fit(lin(q), pre)[1], start, list(start), rounds=8)
    q["rt"], _ = gain_fit(lin(q), pre)
    if not q["rt"] > 0:
        raise FitError(f"a preamp transimpedance of {q['rt']:.3g}")
    return q


SHAPER_PULSES = ((95e-9, 390e-9), (395e-9, 690e-9), (695e-9, 1000e-9))   # 2, 20, 120 fC


def fit_shaper(ac, table):
    """The shaper's poles, zeros and couplings from its ac run (output over its own input
    difference, where |H| is over 5% of its largest); gsh from its 2 fC pulse (the threshold-size
    signal: the pairs' gain at 2 fC is a few percent over the ac gain); vlim, nl from the peaks of
    its 20 and 120 fC pulses (the last pair's large-signal transfer)."""
    f, hb = ac
    check(table, ("din", "shd"))
    use = np.abs(hb) > 0.05 * np.abs(hb).max()
    if use.sum() < 10:
        raise FitError("a shaper ac run with too few points in its band")
    def ac_cost(q):
        r = np.log(shaper_ac(dict(q, gsh=1.0), f[use]) / hb[use])
        return float(np.sqrt(np.mean((r.real - np.mean(r.real)) ** 2 + np.angle(np.exp(1j * r.imag)) ** 2)))
    start = {"ti": 1.2e-9, "tf": 0.3e-9, "tq1": 3e-9, "tz1": 6e-9, "tq2": 20e-9, "tz2": 60e-9,
             "thp1": 300e-9, "thp2": 300e-9, "thp3": 1e-6}
    q, _ = descend(ac_cost, start, list(start), rounds=10)
    if table["time"][-1] < SHAPER_PULSES[-1][1]:
        raise FitError(f"the shaper bench stops at {table['time'][-1]:.3g} s")
    grid, x, y = on_span(table, ("din", "shd"), SHAPER_PULSES[0][0], SHAPER_PULSES[-1][1])
    first = grid < SHAPER_PULSES[0][1]
    if not (x[first].max() > 0 and y[first].max() > 0):
        raise FitError("a shaper pulse that is not positive")
    q["gsh"], _ = gain_fit(shaper(x, dict(q, gsh=1.0), limit=False)[first], y[first])
    if not q["gsh"] > 0:
        raise FitError(f"a shaper gain of {q['gsh']:.3g}")
    windows = [(grid >= a) & (grid < b) for a, b in SHAPER_PULSES[1:]]
    def lim_cost(r):
        out = shaper(x, dict(q, **r))
        return float(sum((out[w].max() / y[w].max() - 1) ** 2 for w in windows))
    r, _ = descend(lim_cost, {"vlim": 1.0, "nl": 3.0}, ["vlim", "nl"], rounds=6)
    q.update(r)
    return q


def read_ac(path):
    """An ac table of wrdata (frequency, then the real and imaginary part of one vector)."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such table")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: a row that is not numbers ({error})") from None
    if data.shape[1] != 3 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: not a table of frequency, real and imaginary part")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


BLR_STEP = (95e-9, 280e-9)      # the 4 mV step
BLR_PULSES = (280e-9, 1300e-9)  # the pulses of both signs
BLR_STARTS = (280e-9, 530e-9, 780e-9, 1030e-9)   # +60 mV, +550 mV, -300 mV, +1 V


def fit_bridge(table, cc):
    """g0 cl at baseline from the blr bench's step, then rlo rhi vsg from its pulses."""
    check(table, ("vin", "vout"))
    vs, vo = on_grid(table, "vin", *BLR_STEP), on_grid(table, "vout", *BLR_STEP)
    if not vo.max() > 0:
        raise FitError("a restorer step that is not positive")
    flat = {"cc": cc, "rlo": 0.999, "rhi": 1.001, "vsg": 1.0}
    def step_cost(q):
        return float(np.sqrt(np.mean((bridge(vs, dict(flat, **q)) - vo) ** 2)))
    q, _ = descend(step_cost, {"cl": 1e-12, "g0": 0.5e-3}, ["cl", "g0"])
    grid, ps, po = on_span(table, ("vin", "vout"), *BLR_PULSES)
    if len(grid) < 1000:
        raise FitError("the restorer bench stops before its pulses")
    # each pulse weighed by its own size, so that the 2 fC one counts as much as the limit's
    windows = [(grid >= a) & (grid < a + 250e-9) for a in BLR_STARTS]
    if any(not np.any(w) or not np.max(np.abs(po[w])) > 0 for w in windows):
        raise FitError("a restorer bench pulse with no output")
    def pulse_cost(r):
        out = bridge(ps, dict(q, cc=cc, **r))
        return float(np.sqrt(sum(np.mean((out[w] - po[w]) ** 2) / np.max(np.abs(po[w])) ** 2 for w in windows)))
    best = None
    for rlo in (0.05, 0.15, 0.4):
        r, c = descend(pulse_cost, {"rlo": rlo, "rhi": 3.0, "vsg": 0.05}, ["vsg", "rlo", "rhi"], rounds=3)
        if best is None or c < best[1]:
            best = (r, c)
    r = best[0]
    r["rlo"] = min(r["rlo"], 0.999)
    r["rhi"] = max(r["rhi"], 1.001)
    q.update(r)
    return q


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


def nominal_ith():
    """benches/stimulus.inc's nominal threshold current, as it writes it (8.2u)."""
    for line in (ROOT / "benches" / "stimulus.inc").read_text().splitlines():
        if line.startswith(".param ith_nom="):
            return line.split("=", 1)[1].strip()
    raise FitError("benches/stimulus.inc has no .param ith_nom")


def run_bench(folder, template, name, q=0):
    """One block bench deck from its template, run by ngspice in folder; the process and its
    table (an ac run, where the deck has one, writes NAME.ac.txt beside it)."""
    folder = Path(folder)
    text = (ROOT / "benches" / "model" / template).read_text()
    table = folder / f"{name}.txt"
    for key, value in (("@HEADER@", os.environ["SIGNOFF_HEADER"]), ("@NETLIST@", os.environ["SIGNOFF_NETLIST"]),
                       ("@ROOT@", str(ROOT)), ("@Q@", f"{q:g}"), ("@TABLE@", str(table)),
                       ("@ACTABLE@", str(folder / f"{name}.ac.txt")), ("@ITH@", nominal_ith())):
        text = text.replace(key, value)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=open(folder / f"{name}.log", "w"),
                            stderr=subprocess.STDOUT), table


def wait(job):
    process, path = job
    if process.wait(timeout=900) != 0 or not Path(path).is_file():
        raise FitError(f"ngspice failed on {Path(path).stem} (see {Path(path).stem}.log)")
    return read_table(path)


# (template, run name, charge): the block benches, longest first
BENCHES = (("stretch.sp", "stretch", 0), ("shaper.sp", "shaper", 0), ("blr.sp", "blr", 0),
           ("comp.sp", "comp", 0), ("oneshot.sp", "oneshot", 0), ("preamp.sp", "preamp2", 2))


def run_all(folder, benches=BENCHES, at_once=2):
    """Runs the block benches in folder, at most at_once together; their tables by run name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    todo, running, tables = list(benches), {}, {}
    try:
        while todo or running:
            while todo and len(running) < at_once:
                template, name, q = todo.pop(0)
                running[name] = run_bench(folder, template, name, q)
            done = [n for n, (process, _) in running.items() if process.poll() is not None]
            if not done:
                time.sleep(0.2)
            for name in done:
                tables[name] = wait(running.pop(name))
    finally:
        for process, _ in running.values():
            if process.poll() is None:
                process.kill()
    return tables


def fit_corner(folder: Path, report=None) -> dict:
    """Runs the block benches in folder for the corner in the environment and returns the
    parameters, each block's from its own bench; raises FitError on any failed simulation. A dict
    given as report gets the stretcher bench's own figures (T0, k, its line's departure, the
    replica's errors)."""
    from model import fit_comp, fit_stretch   # they build on this module's tables and errors
    folder = Path(folder)
    tables = run_all(folder)
    p = dict(FIXED)
    p.update(fit_preamp(tables["preamp2"]))
    p.update(fit_shaper(read_ac(folder / "shaper.ac.txt"), tables["shaper"]))
    p.update(fit_bridge(tables["blr"], p["cc"]))
    p["vdd"] = float(os.environ["SIGNOFF_VDD"])
    p.update(fit_comp.comp_params(tables["comp"]))
    p.update(fit_comp.oneshot_params(tables["oneshot"], p["vdd"]))
    stretch, figures = fit_stretch.stretch_params(tables["stretch"], p["vdd"])
    p.update(stretch)
    if report is not None:
        report.update(figures)
    return p
