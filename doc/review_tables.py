#!/usr/bin/env python3
"""Writes doc/review_tables.md and doc/plots/bridge120.png: the review tables of design review D1
(idle levels of dualpre and diffstage), D2 (gain by stage) and D4 (the bridge's currents through a
120 fC pulse), from one run of benches/blocks/review.sp at each of ss_cold, tt and ff_hot.

    python3 doc/review_tables.py          (make review-tables)

It runs the three corners through the block runner (one ngspice thread each, in parallel), reads
build/blocks/review-CORNER/review.txt and names that run in what it writes.
"""
import datetime
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from measure.waves import column, peak, read_table, window  # noqa: E402

CORNERS = ["ss_cold", "tt", "ff_hot"]
NS = 1e-9
IDLE = 90 * NS                   # idle levels: 10 ns before the 2 fC pulse
T2, T120 = 100 * NS, 600 * NS    # the pulses of benches/blocks/review.sp

# D1: (label, function of the table at IDLE, unit)
LEVELS = [
    ("signal preamp: input IN", lambda v: v("v(inp)"), "V"),
    ("signal preamp: input npn13G2 collector current (8 instances)", lambda v: v("ic_in_s") * 1e3, "mA"),
    ("signal preamp: input collector (VCE)", lambda v: v("v(xdut.xpre.xs.c)") - v("v(vss)"), "V"),
    ("signal preamp: load node", lambda v: v("v(xdut.xpre.xs.l)"), "V"),
    ("signal preamp: filtered rail VRS", lambda v: v("v(xdut.vrs)"), "V"),
    ("signal preamp: PMOS source VSD (rail - load node)", lambda v: v("v(xdut.vrs)") - v("v(xdut.xpre.xs.l)"), "V"),
    ("signal preamp: loop output SOS", lambda v: v("v(xdut.sos)"), "V"),
    ("signal preamp: level-shifted output POS", lambda v: v("v(xdut.pos)"), "V"),
    ("dummy preamp: level-shifted output POD", lambda v: v("v(xdut.pod)"), "V"),
    ("diffstage: emitter E1", lambda v: v("v(xdut.xdiff.e1)"), "V"),
    ("diffstage: collector C1 (under its cascode)", lambda v: v("v(xdut.xdiff.c1)"), "V"),
    ("diffstage: XQ1A/B base-collector (POS - C1, forward if positive)", lambda v: v("v(xdut.pos)") - v("v(xdut.xdiff.c1)"), "V"),
    ("diffstage: XQ2A/B base-collector (POD - C2)", lambda v: v("v(xdut.pod)") - v("v(xdut.xdiff.c2)"), "V"),
    ("diffstage: XQ1A/B collector-emitter", lambda v: v("v(xdut.xdiff.c1)") - v("v(xdut.xdiff.e1)"), "V"),
    ("diffstage: output DP", lambda v: v("v(xdut.dp)"), "V"),
    ("bias: VCP (preamp cascode gate)", lambda v: v("v(xdut.vcp)"), "V"),
    ("bias: VCD (diffstage and shaper cascode gate)", lambda v: v("v(xdut.vcd)"), "V"),
    ("supply at the pin (VDD - VSS)", lambda v: v("v(vdd)") - v("v(vss)"), "V"),
]

# D2: differential signals along the chain, each less its idle value
STAGES = [
    ("preamp loop outputs SOS - SOD", "v(xdut.sos)", "v(xdut.sod)"),
    ("preamp level-shifted outputs POS - POD", "v(xdut.pos)", "v(xdut.pod)"),
    ("diffstage outputs DP - DN", "v(xdut.dp)", "v(xdut.dn)"),
    ("shaper outputs SHP - SHN", "v(xdut.shp)", "v(xdut.shn)"),
    ("comparator input CMP_P - CMP_N (after the restorer)", "v(xdut.cmp_p)", "v(xdut.cmp_n)"),
    ("comparator decision node, behind its 2 ns filter", "v(xdut.xcmp.bp)", "v(xdut.xcmp.bn)"),
]


def run(corner):
    return subprocess.Popen([sys.executable, str(ROOT / "benches/blocks/run.py"), "review", "--corner", corner],
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def at(table, when):
    t = column(table, "time")
    return lambda name: float(np.interp(when, t, column(table, name)))


def stage(table, plus, minus, t0, charge_fc, span=60 * NS):
    """(peak in mV/fC, time of the peak after t0 in ns, area in mV ns/fC over span) of one stage."""
    t = column(table, "time")
    d = column(table, plus) - column(table, minus)
    base = float(np.interp(t0 - 2 * NS, t, d))
    tw, dw = window(t, d - base, t0, t0 + span)
    sign = 1.0 if dw.max() >= -dw.min() else -1.0
    when, top = peak(t, sign * (d - base), t0, t0 + span)
    area = float(np.trapezoid(dw, tw))
    return sign * top / charge_fc * 1e3, (when - t0) / NS, area / charge_fc * 1e3 / NS


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes to cells/ or benches/" if dirty else "")


def bridge_plot(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = column(table, "time")
    keep = (t > T120 - 20 * NS) & (t < T120 + 300 * NS)
    x = (t[keep] - T120) / NS
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(x, (column(table, "v(xdut.cmp_p)") - column(table, "v(xdut.cmp_n)"))[keep] * 1e3, "k")
    top.set_ylabel("CMP_P - CMP_N (mV)")
    top.set_title("Restorer through a 120 fC pulse (tt, schematic)")
    for name, label in (("id1", "D1 T->OUTP"), ("id2", "D2 T->OUTN"), ("id3", "D3 OUTP->B"), ("id4", "D4 OUTN->B")):
        bottom.plot(x, column(table, name)[keep] * 1e6, label=label)
    bottom.set_ylabel("diode current (uA)")
    bottom.set_xlabel("time after the pulse's start (ns)")
    bottom.legend(fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    procs = {corner: run(corner) for corner in CORNERS}
    tables = {}
    for corner, proc in procs.items():
        if proc.wait() != 0:
            sys.exit(f"review bench failed at {corner}: see build/blocks/review-{corner}/run.log")
        tables[corner] = read_table(ROOT / f"build/blocks/review-{corner}/review.txt")
    source = (f"`python3 benches/blocks/run.py review --corner C` at {', '.join(CORNERS)} on commit {commit()}, "
              f"{datetime.date.today().isoformat()}, schematic")
    out = ["# Butrel: review tables (design review D1, D2, D4)", "",
           "Generated by doc/review_tables.py (`make review-tables`); do not edit by hand. "
           f"Every figure is from one run of benches/blocks/review.sp a corner: {source}. "
           "The whole channel with the bench conventions, a 2 fC pulse at 100 ns and a 120 fC pulse at 600 ns.", "",
           "## D1: idle levels of dualpre and diffstage", "",
           "From the transient at 90 ns (never from .op).", "",
           "| level | " + " | ".join(CORNERS) + " | unit |", "|---|" + "---|" * len(CORNERS) + "---|"]
    for label, value, unit in LEVELS:
        out.append(f"| {label} | " + " | ".join(f"{value(at(tables[c], IDLE)):.3f}" for c in CORNERS) + f" | {unit} |")
    out += ["", "## D2: gain by stage for the 2 fC pulse", "",
            "Each differential signal less its level 2 ns before the pulse: its peak per fC (signed), the peak's time "
            "after the pulse's start, and its area per fC over the first 60 ns (the budget is by area, design review D2).", ""]
    out += ["| stage | " + " | ".join(f"{c} peak mV/fC | {c} at ns | {c} area mV ns/fC" for c in CORNERS) + " |",
            "|---|" + "---|" * (3 * len(CORNERS))]
    for label, plus, minus in STAGES:
        cells = []
        for c in CORNERS:
            top, when, area = stage(tables[c], plus, minus, T2, 2.0)
            cells += [f"{top:.2f}", f"{when:.2f}", f"{area:.1f}"]
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    out += ["", "## D4: the bridge's diode currents through a 120 fC pulse", "",
            "Each diode is four npn13G2 instances (their collector and base currents summed). Baseline at 590 ns; "
            "least and greatest from the pulse's start to 400 ns after. D1 and D4 carry the signal's polarity "
            "(OUTP above OUTN) least; the plot is doc/plots/bridge120.png (tt).", "",
            "| diode | " + " | ".join(f"{c} baseline uA | {c} least uA | {c} greatest uA" for c in CORNERS) + " |",
            "|---|" + "---|" * (3 * len(CORNERS))]
    for name, label in (("id1", "D1 T->OUTP"), ("id2", "D2 T->OUTN"), ("id3", "D3 OUTP->B"), ("id4", "D4 OUTN->B")):
        cells = []
        for c in CORNERS:
            t, i = column(tables[c], "time"), column(tables[c], name)
            _, iw = window(t, i, T120, T120 + 400 * NS)
            cells += [f"{np.interp(T120 - 10 * NS, t, i) * 1e6:.1f}", f"{iw.min() * 1e6:.1f}", f"{iw.max() * 1e6:.1f}"]
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    (ROOT / "doc/review_tables.md").write_text("\n".join(out) + "\n")
    bridge_plot(tables["tt"], ROOT / "doc/plots/bridge120.png")
    print("wrote doc/review_tables.md and doc/plots/bridge120.png from " + source)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"review tables: {error}")
