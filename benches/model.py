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
and the stretcher bench's own figures (model/fit_stretch.py; the model carries its k at each corner):
  stretch_t0_ns, stretch_k_ns_fc, stretch_inl_pct, stretch_fit_rms_ns, stretch_fit_max_ns
At tt only (rows model_qwidth20 and model_qwidth200; the runs take most of the bench's time), the
model and the transistors in charge mode (MODE high) for 20 and 200 fC, 1.5 us apart after a 2 us
settle, HIT's width at half supply (review of the charge-mode plan, T6):
  qwidth_err20_ns, qwidth_err200_ns   |model - transistors|
  model_qwidth20_ns, channel_qwidth20_ns, model_qwidth200_ns, channel_qwidth200_ns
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
from model.fit_comp import pulses  # noqa: E402

T1 = 100e-9
QPULSES = ((20, 2e-6), (200, 3.5e-6))   # charge mode: fC, start
QSTOP = 4.3e-6
QCORNERS = ("tt",)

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


CHARGE = """* model bench: the whole channel as transistors in charge mode, 20 and 200 fC 1.5 us apart
.include {header}
.include {netlist}
.include {root}/benches/stimulus.inc
.include {root}/cells/butrel.sp
.include {root}/benches/nodeset.inc
* MODE rises at 100 ns from counting mode's operating point (the channel's charge-mode one failed
* at ss_cold from t = 0: doc/failures.md, the charge-mode stretcher), as benches/qwidth.sp
.param mode=0 tmode1=100n q1=20f t1=2u q2=200f t2=3.5u
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
chit hitp vss 100f
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save hitp
tran 0.1n 4.3u 0 0.5n
wrdata {table} v(hitp)
.endc
.end
"""

# The same in charge mode: the mode terminal from the supply through 1 kOhm, after 100 ns of
# counting mode (a defined start for the stretcher's latch).
QMODEL = """* model bench: the channel model in charge mode, 20 and 200 fC 1.5 us apart
.param vdd={vdd}
.func tubei(q, t0) {{q / (ln(7.5) + 1 - 5 * ln(1.2)) * (time > t0 && time < t0 + 200u ? min((time - t0) / 0.2n, 1) / (time - t0 + 1n) : 0)}}
btube tube 0 i = tubei(20f, 2u) + tubei(200f, 3.5u)
vbrk brk 0 pwl(0 0 2u 0 2.0002u 1m 3.5u 1m 3.5002u 0)
rbrk brk 0 1meg
ctube tube 0 10p
rtube tube inp 24
cin inp 0 12p
vmode modes 0 pwl(0 0 100n 0 102n {vdd})
rmode modes modep 1k
{lines}chit hitp 0 100f
.control
pre_osdi {osdi}
set wr_vecnames
set wr_singlescale
tran 0.1n 4.3u 0 0.5n
wrdata {table} v(hitp)
.endc
.end
"""


def qwidths(table, vdd):
    """HIT's width for each charge-mode pulse: the one HIT pulse that rises within 30 ns of it."""
    t, hit = table["time"], table["v(hitp)"]
    if t[-1] < QSTOP - 1e-9:
        raise FitError(f"a charge-mode table that stops at {t[-1]:.3g} s")
    found = pulses(t, hit, 0.5 * vdd)
    out = {}
    for q, start in QPULSES:
        mine = [b - a for a, b in found if start <= a < start + 30e-9]
        if len(mine) != 1:
            raise FitError(f"{len(mine)} HIT pulses for the {q} fC pulse in charge mode")
        out[q] = mine[0]
    if len(found) != len(QPULSES):
        raise FitError(f"{len(found)} HIT pulses in charge mode for {len(QPULSES)} tube pulses")
    return out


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
        stretch = {}
        params = fit_corner(folder / "fit", report=stretch)
        (folder / "params.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
        lines = model_lines(params, node_in="inp", node_cmp="cmpm", node_hit="hitp")
        charge = os.environ.get("SIGNOFF_CORNER") in QCORNERS
        head = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"], "root": ROOT,
                "table": "{table}"}
        decks = {"charge": CHARGE.format(**head)} if charge else {}
        decks.update({f"channel{q}": CHANNEL.format(q=q, **head) for q in (20, 2)})
        decks.update({f"model{q}": MODEL.format(q=q, vdd=params["vdd"], lines=lines, osdi=OSDI, table="{table}")
                      for q in (20, 2)})
        if charge:
            decks["qmodel"] = QMODEL.format(vdd=params["vdd"], osdi=OSDI, table="{table}",
                                            lines=model_lines(params, node_in="inp", node_cmp="cmpm",
                                                              node_hit="hitp", node_mode="modep"))
        with ThreadPoolExecutor(2) as pool:   # two ngspice runs at once, the channel's first
            tables = dict(zip(decks, pool.map(lambda name: run(folder, name, decks[name]), decks)))
        model = {q: peak(tables[f"model{q}"], "v(cmpm)") for q in (20, 2)}
        channel = {q: peak(tables[f"channel{q}"], "d") for q in (20, 2)}
        if charge:
            qmodel = qwidths(tables["qmodel"], params["vdd"])
            qchannel = qwidths(tables["charge"], params["vdd"])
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
    for name, value in stretch.items():
        print(f"{name} = {value:.4g}")
    if not charge:
        print(f"* charge-mode widths: run at {', '.join(QCORNERS)} only (rows model_qwidth20 and model_qwidth200)")
        return 0
    for q, _ in QPULSES:
        print(f"qwidth_err{q}_ns = {abs(qmodel[q] - qchannel[q]) * 1e9:.4g}")
    for q, _ in QPULSES:
        print(f"model_qwidth{q}_ns = {qmodel[q] * 1e9:.5g}")
        print(f"channel_qwidth{q}_ns = {qchannel[q] * 1e9:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
