#!/usr/bin/env python3
"""rate: the channel model's baseline shift and efficiency on a seeded 5 MHz Poisson train.

A command bench (stretch row rate_shift; architecture, "Model"). At the run's corner the model's
parameters come from model.fit.fit_corner, which simulates the blocks listed in the bench's cell
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; they are written to $SIGNOFF_DIR/params.json. Then
two runs of the compiled model (build/model/butrel.osdi, `make model`), each through the bench
conventions' 24 Ohm / 10 pF / 22 pF tube network with the tube current as PWL points in the deck:
  - one 20 fC pulse, for the gain at the comparator input (mV/fC, peak over baseline);
  - COUNT pulses of measure.rate's train at RATE, seed SEED (charges from the truncated
    exponential spectrum, mean 30 fC, 4..200 fC).
Prints gain_mv_fc, shift_fc (the magnitude), shift_sign, efficiency, pulses, counted and
fire_ns (the mean HIT width on the train); exits non-zero when any run or measure fails.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, rate  # noqa: E402
from measure.waves import column, mean, peak, pulses, read_table  # noqa: E402
from model import deck  # noqa: E402

RATE = 5e6
COUNT = 400
SEED = 1
START = 1e-6          # the first arrival comes after 1 us of idle channel
IDLE = (0.5e-6, 0.95e-6)   # the baseline window, before any arrival
TAIL = 300e-9         # each record runs this long after its last arrival
RUN_LIMIT = 1800      # s: one model run's time-out (a time-out fails the bench)

DECK = """* {title}
* tube network of the bench conventions, the current as PWL points; the model is the channel
itrain tube 0 pwl(
{points})
ctube tube 0 10p
rtube tube in 24
cin in 0 12p
{mode}{model}.options method=gear reltol=1e-4
.control
pre_osdi {osdi}
set wr_vecnames
set wr_singlescale
tran 0.1n {stop:.9g} 0 {step:g}
wrdata {table} v(cmp) v(hit)
.endc
.end
"""


# charge mode: the mode terminal from the supply through 1 kOhm after 100 ns of counting mode (a
# defined start for the stretcher's latch; every train's first arrival comes later)
MODE_LINES = """vmode modes 0 pwl(0 0 100n 0 102n {vdd:g})
rmode modes mode 1k
"""


def run_model(folder, name, params, times, charges, stop, step=1e-9, charge_mode=False):
    """Run the model on the pulses (times in s, charges in fC) to stop, in counting mode or in
    charge mode; (t, cmp, hit) arrays."""
    folder = Path(folder).resolve()
    grid, current = rate.pwl_points(times, charges, stop)
    points = "\n".join(f"+ {t:.12e} {i:.9e}" for t, i in zip(grid, current))
    table = folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    sp = folder / f"{name}.sp"
    if charge_mode and times[0] < 200e-9:
        raise MeasureError("a charge-mode train that starts before the mode is up")
    mode = MODE_LINES.format(vdd=float(params["vdd"])) if charge_mode else ""
    sp.write_text(DECK.format(title=f"{name}: the channel model on {len(times)} pulses", points=points, mode=mode,
                              model=deck.model_lines(params, node_mode="mode" if charge_mode else "0"),
                              osdi=deck.OSDI, stop=stop, step=step, table=table))
    if not Path(deck.OSDI).is_file():
        raise MeasureError(f"{deck.OSDI} is missing: run `make model`")
    try:
        done = subprocess.run(["ngspice", "-b", str(sp)], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {RUN_LIMIT} s") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not table.is_file():
        raise MeasureError(f"{name}: ngspice failed (exit {done.returncode}, see {name}.log)")
    data = read_table(table)
    return column(data, "time"), column(data, "v(cmp)"), column(data, "v(hit)")


def gain(folder, params):
    """The model's gain at cmp in V/fC: peak over baseline of one 20 fC pulse at START."""
    t, v, _ = run_model(folder, "gain20", params, [START], [20.0], START + 400e-9, step=0.1e-9)
    base = mean(t, v, *IDLE)
    _, top = peak(t, v, START, START + 100e-9)
    g = (top - base) / 20.0
    if not g > 0:
        raise MeasureError("the model's 20 fC pulse gives no positive peak at cmp")
    return g


def train_figures(folder, name, params, gain_v_fc, vdd, rate_hz, count, seed=SEED, times=None, charges=None):
    """Efficiency and baseline shift of the model on a seeded train (or on the given pulses)."""
    if times is None:
        times, charges = rate.train(rate_hz, count, seed, START)
    stop = float(times[-1] + TAIL)
    t, v, hit = run_model(folder, name, params, times, charges, stop)
    fires = pulses(t, hit, 0.3 * vdd, 0.7 * vdd)
    counted, sent, eff = rate.efficiency(times, fires)
    base = mean(t, v, *IDLE)
    shift, sign = rate.baseline_shift(t, v, times, base, gain_v_fc)
    widths = [f - r for r, f in fires if f is not None]
    return {"rate_hz": rate_hz, "seed": seed, "pulses": sent, "counted": counted, "efficiency": eff,
            "shift_fc": shift, "shift_sign": sign, "baseline_v": base, "fires": len(fires),
            "fire_ns": (sum(widths) / len(widths) * 1e9) if widths else float("nan")}


def corner_params(folder, vdd):
    """fit_corner's parameters at this corner, with the corner's supply where the fit sets none."""
    from model.fit import fit_corner
    params = dict(fit_corner(Path(folder) / "fit"))
    params.setdefault("vdd", vdd)
    return params


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("error: rate: SIGNOFF_DIR and SIGNOFF_VDD must be set (run under signoff)", file=sys.stderr)
        return 1
    try:
        params = corner_params(folder, vdd)
        (folder / "params.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
        g = gain(folder, params)
        figures = train_figures(folder, "train", params, g, vdd, RATE, COUNT)
    except (MeasureError, OSError, ValueError, RuntimeError) as error:
        print(f"error: rate: {error}", file=sys.stderr)
        return 1
    figures["gain_mv_fc"] = g * 1e3
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    print(f"gain_mv_fc = {g * 1e3:.6g}")
    for key in ("shift_fc", "shift_sign", "efficiency", "pulses", "counted", "fire_ns"):
        print(f"{key} = {figures[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
