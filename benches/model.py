#!/usr/bin/env python3
"""model: the channel model (model/butrel.va) fitted at this corner and judged against the transistors.

A command bench. model/fit.py runs the block benches of benches/model/ (the preamp through the blr,
loaded by the comparator, for 20 fC and 2 fC; the blr alone on a step) under $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and fits the parameters, written to $SIGNOFF_DIR/params.json. Then the compiled
model (build/model/butrel.osdi, `make model`) runs for a 20 fC and a 2 fC pulse through the same
tube network, and the whole channel as transistors for 20 fC as benches/pulse20.sp does.
Prints, at the comparator input (cmp_p - cmp_n):
  error_pct          |model peak - transistors' peak| / transistors' peak x 100, 20 fC
  model_gain20       the model's 20 fC peak over 20 fC, mV/fC
  channel_gain20     the transistors' (whole channel), mV/fC
  model_gain2        the model's 2 fC peak over 2 fC, mV/fC
  chain_gain2        the transistors' 2 fC gain from the block bench (chain.sp: no one-shot), mV/fC
  model_small_gain   model_gain2 / model_gain20
  model_peaking_ns   the model's 20 fC peaking time from the pulse's start, ns
Exits non-zero when any simulation fails.
"""
import json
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

CHANNEL = """* model bench: the whole channel as transistors for one 20 fC pulse (as benches/pulse20.sp)
.include {header}
.include {netlist}
.include {root}/benches/stimulus.inc
.include {root}/cells/butrel.sp
.include {root}/benches/nodeset.inc
.param q1=20f t1=100n
xdut inp indp vdd vss irefp ithpp ithnp hitp butrel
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
# 12 pF at IN), pushed into the model's IN as the model's interface takes it; ground is node 0.
MODEL = """* model bench: the channel model for one {q:g} fC pulse
.param vdd={vdd}
.func tubei(q, t0) {{q / (ln(7.5) + 1 - 5 * ln(1.2)) * (time > t0 && time < t0 + 200u ? min((time - t0) / 0.2n, 1) / (time - t0 + 1n) : 0)}}
btube 0 tube i = tubei({q:g}f, 100n)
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
        model = {}
        for q in (20, 2):
            model[q] = run(folder, f"model{q}", MODEL.format(q=q, vdd=params["vdd"], lines=lines, osdi=OSDI,
                                                             table="{table}"))
        channel = run(folder, "channel20", CHANNEL.format(header=os.environ["SIGNOFF_HEADER"],
                                                         netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                                                         table="{table}"))
        chain2 = read_table(folder / "fit" / "chain2.txt")
        m20, tpk = peak(model[20], "v(cmpm)")
        m2, _ = peak(model[2], "v(cmpm)")
        c20, _ = peak(channel, "d")
        c2, _ = peak(chain2, "cmpd")
    except (FitError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    if not (c20 > 0 and m20 > 0 and m2 > 0):
        print(f"error: model: a peak that is not positive (model {m20:.4g} V, transistors {c20:.4g} V)",
              file=sys.stderr)
        return 1
    for name, value in sorted(params.items()):
        print(f"* {name} = {value:.5g}")
    print(f"error_pct = {abs(m20 - c20) / c20 * 100:.4g}")
    print(f"model_gain20 = {m20 / 20e-3:.4g}")
    print(f"channel_gain20 = {c20 / 20e-3:.4g}")
    print(f"model_gain2 = {m2 / 2e-3:.4g}")
    print(f"chain_gain2 = {c2 / 2e-3:.4g}")
    print(f"model_small_gain = {(m2 / 2) / (m20 / 20):.4g}")
    print(f"model_peaking_ns = {tpk * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
