#!/usr/bin/env python3
"""model: the channel model (model/butrel.va) from its block benches, judged against the transistors.

A command bench. model/fit.py runs the block benches of benches/model/ (preamp, shaper, blr, comp,
oneshot, each driven as the channel drives it and loaded by its next stage) under $SIGNOFF_HEADER
and $SIGNOFF_NETLIST and takes each block's parameters from its own bench, written to
$SIGNOFF_DIR/params.json; nothing is fitted or scaled to the channel's output. Then the compiled
model (build/model/butrel.osdi, `make model`) runs for a 20 fC and a 2 fC pulse through the tube
network, and the whole channel as transistors for the same two pulses as benches/pulse20.sp does.
Prints, at the comparator input (cmp_p - cmp_n), peaks over the baseline before the pulse:
  error_pct          |model - transistors| / transistors x 100, 20 fC peak (locked row model_peak)
  peaking_err_pct    the same for the 20 fC peaking time from the pulse's start
  gain2_err_pct      the same for the 2 fC peak
  model_gain20, channel_gain20, model_gain2, channel_gain2 (mV/fC), model_peaking_ns,
  channel_peaking_ns, model_small_gain (model_gain2 / model_gain20)
Exits non-zero when any simulation fails.
"""
import json
from concurrent.futures import ThreadPoolExecutor
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.deck import OSDI, model_lines  # noqa: E402
from model.fit import FitError, fit_corner, read_table  # noqa: E402

T1 = 100e-9

CHANNEL = """* model bench: the whole channel as transistors for one {q:g} fC pulse (as benches/pulse20.sp)
.include {header}
.include {netlist}
.include {root}/benches/stimulus.inc
.include {root}/cells/butrel.sp
.include {root}/benches/nodeset.inc
.param q1={q:g}f t1=100n
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
chit hitp vss 100f
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save xdut.cmp_p xdut.cmp_n
tran 20p 250n 0 50p
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata {table} d
.endc
.end
"""

# The tube of benches/stimulus.inc (its A/(t + 1 ns) with the 0.2 ns rise, 10 pF across it, 24 Ohm,
# 12 pF at IN), drawing charge out of the model's IN as the tube does the channel's; ground is node 0.
MODEL = """* model bench: the channel model for one {q:g} fC pulse
.param vdd={vdd}
.func tubei(q, t0) {{q / (ln(7.5) + 1 - 5 * ln(1.2)) * (time > t0 && time < t0 + 200u ? min((time - t0) / 0.2n, 1) / (time - t0 + 1n) : 0)}}
btube tube 0 i = tubei({q:g}f, 100n)
vbrk brk 0 pwl(0 0 100n 0 100.2n 1m)
rbrk brk 0 1meg
ctube tube 0 10p
rtube tube inp 24
cin inp 0 12p
{lines}chit hitp 0 100f
.control
pre_osdi {osdi}
set wr_vecnames
set wr_singlescale
tran 20p 250n 0 50p
wrdata {table} v(cmpm) v(hitp)
.endc
.end
"""


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    table = folder / f"{name}.txt"
    deck.write_text(text.replace("{table}", str(table)))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not table.is_file():
        raise FitError(f"ngspice failed on {name} (see {name}.log)")
    return read_table(table)


def peak(table, name, stop=200e-9):
    """The pulse's peak over the baseline before it, and its time from the pulse's start; a table
    that stops short (a run that broke off) is an error."""
    t, v = table["time"], table[name]
    if t[-1] < stop:
        raise FitError(f"a table that stops at {t[-1]:.3g} s")
    base = float(v[(t > T1 - 20e-9) & (t < T1 - 1e-9)].mean())
    after = t > T1
    i = int(np.argmax(v[after]))
    return float(v[after][i] - base), float(t[after][i] - T1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        if not Path(OSDI).is_file():
            raise FitError(f"no compiled model at {OSDI} (make model)")
        params = fit_corner(folder / "fit")
        (folder / "params.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
        lines = model_lines(params, node_in="inp", node_cmp="cmpm", node_hit="hitp")
        decks = {f"channel{q}": CHANNEL.format(q=q, header=os.environ["SIGNOFF_HEADER"], root=ROOT, table="{table}",
                                               netlist=os.environ["SIGNOFF_NETLIST"]) for q in (20, 2)}
        decks.update({f"model{q}": MODEL.format(q=q, vdd=params["vdd"], lines=lines, osdi=OSDI, table="{table}")
                      for q in (20, 2)})
        with ThreadPoolExecutor(2) as pool:   # two ngspice runs at once, the channel's first
            tables = dict(zip(decks, pool.map(lambda name: run(folder, name, decks[name]), decks)))
        model = {q: peak(tables[f"model{q}"], "v(cmpm)") for q in (20, 2)}
        channel = {q: peak(tables[f"channel{q}"], "d") for q in (20, 2)}
    except (FitError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    (m20, tm), (m2, _) = model[20], model[2]
    (c20, tc), (c2, _) = channel[20], channel[2]
    if not min(m20, m2, c20, c2) > 0:
        print(f"error: model: a peak that is not positive (model {m20:.4g}, {m2:.4g} V; transistors "
              f"{c20:.4g}, {c2:.4g} V)", file=sys.stderr)
        return 1
    for name, value in sorted(params.items()):
        print(f"* {name} = {value:.5g}")
    print(f"error_pct = {abs(m20 - c20) / c20 * 100:.4g}")
    print(f"peaking_err_pct = {abs(tm - tc) / tc * 100:.4g}")
    print(f"gain2_err_pct = {abs(m2 - c2) / c2 * 100:.4g}")
    print(f"model_gain20 = {m20 / 20e-3:.4g}")
    print(f"channel_gain20 = {c20 / 20e-3:.4g}")
    print(f"model_gain2 = {m2 / 2e-3:.4g}")
    print(f"channel_gain2 = {c2 / 2e-3:.4g}")
    print(f"model_peaking_ns = {tm * 1e9:.4g}")
    print(f"channel_peaking_ns = {tc * 1e9:.4g}")
    print(f"model_small_gain = {(m2 / 2) / (m20 / 20):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
