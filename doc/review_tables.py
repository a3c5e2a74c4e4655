#!/usr/bin/env python3
"""Writes doc/review_tables.md and doc/plots/bridge120.png: the review tables of design review D1
(idle levels of dualpre and diffstage), D2 (gain by stage) and D4 (the bridge's currents through a
120 fC pulse), from one run of benches/blocks/review.sp at each of ss_cold, tt and ff_hot, on the
drawn core's extraction as the rows simulate it (review of the core, E6).

    python3 doc/review_tables.py          (make review-tables, which runs make extract first)

It runs the three corners through the block runner with --extracted (railfilt, dualpre and diffstage
from build/extracted/*.merged.spice; one ngspice thread each, two at a time), reads
build/blocks/review-CORNER-x/review.txt and names that run in what it writes. The extraction is
flat, so dualpre's and diffstage's inner levels are read on Magic's labelled nets (PROBES).
"""
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from measure.waves import column, peak, read_table, window  # noqa: E402

CORNERS = ["ss_cold", "tt", "ff_hot"]
JOBS = 2                         # ngspice runs at once
RUNNER = "python3 benches/blocks/run.py review --extracted --corner C"
CORE = "extracted core (railfilt, dualpre, diffstage)"
BENCH = ROOT / "benches/blocks/review.sp"

# Each inner probe of the schematic and where the extraction has it (Magic keeps the labelled nets
# of layout/core.py; x1/n becomes x1_n in a flat netlist): (schematic, extracted, what)
PROBES = [
    ("v(xdut.xpre.xs.c)", "v(xdut.xpre.xs_c)", "signal preamp's input collector"),
    ("v(xdut.xpre.xs.l)", "v(xdut.xpre.xs_l)", "signal preamp's load node"),
    ("v(xdut.xpre.xd.c)", "v(xdut.xpre.xd_c)", "dummy preamp's input collector (saved, in no table)"),
    ("v(xdut.xpre.xd.l)", "v(xdut.xpre.xd_l)", "dummy preamp's load node (saved, in no table)"),
    ("v(xdut.xdiff.e1), e2", "v(xdut.xdiff.e1), e2", "diffstage's emitters (the same labels)"),
    ("v(xdut.xdiff.c1), c2", "v(xdut.xdiff.c1), c2", "diffstage's collectors under the cascodes (the same labels)"),
    ("ic_in_s: collector currents of xs.xqa1 to xs.xqb4", "ic_in_s: collector currents of x663 to x670",
     "signal preamp's eight input npn13G2 (base IN, collector xs_c; the run stops if the extraction's are others)"),
]
NS = 1e-9
IDLE = 90 * NS                   # idle levels: 10 ns before the 2 fC pulse
T2, T120 = 100 * NS, 600 * NS    # the pulses of benches/blocks/review.sp

# D1: (label, function of the table at IDLE, unit)
LEVELS = [
    ("signal preamp: input IN", lambda v: v("v(inp)"), "V"),
    ("signal preamp: input npn13G2 collector current (8 instances)", lambda v: v("ic_in_s") * 1e3, "mA"),
    ("signal preamp: input collector (VCE)", lambda v: v("v(xdut.xpre.xs_c)") - v("v(vss)"), "V"),
    ("signal preamp: load node", lambda v: v("v(xdut.xpre.xs_l)"), "V"),
    ("signal preamp: filtered rail VRS", lambda v: v("v(xdut.vrs)"), "V"),
    ("signal preamp: PMOS source VSD (rail - load node)", lambda v: v("v(xdut.vrs)") - v("v(xdut.xpre.xs_l)"), "V"),
    ("signal preamp: loop output SOS", lambda v: v("v(xdut.sos)"), "V"),
    ("signal preamp: level-shifted output POS", lambda v: v("v(xdut.pos)"), "V"),
    ("dummy preamp: level-shifted output POD", lambda v: v("v(xdut.pod)"), "V"),
    ("diffstage: emitter E1", lambda v: v("v(xdut.xdiff.e1)"), "V"),
    ("diffstage: collector C1 (under its cascode)", lambda v: v("v(xdut.xdiff.c1)"), "V"),
    ("diffstage: XQ1A/B (extracted X59, X60) base-collector (POS - C1, forward if positive)", lambda v: v("v(xdut.pos)") - v("v(xdut.xdiff.c1)"), "V"),
    ("diffstage: XQ2A/B (extracted X61, X62) base-collector (POD - C2)", lambda v: v("v(xdut.pod)") - v("v(xdut.xdiff.c2)"), "V"),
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


def folder(corner):
    return ROOT / f"build/blocks/review-{corner}-x"


def run(corner):
    """One run of the review bench at a corner; its table, or the reason it has none."""
    (folder(corner) / "review.txt").unlink(missing_ok=True)
    done = subprocess.run([sys.executable, str(ROOT / "benches/blocks/run.py"), "review", "--extracted",
                           "--corner", corner], stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    where = f"see {folder(corner).relative_to(ROOT)}/run.log"
    if done.returncode != 0:
        return f"review bench failed at {corner} (exit {done.returncode}): {done.stderr.strip()[-500:]} {where}"
    if errors(corner):
        return f"review bench at {corner}: ngspice reported {errors(corner)[0].strip()!r}; {where}"
    try:
        return read_table(folder(corner) / "review.txt")
    except MeasureError as error:
        return f"review bench at {corner}: {error}"


def input_npn():
    """Stops unless the npn13G2 that benches/blocks/review.sp sums into ic_in_s are those on IN in
    dualpre's extraction (Magic numbers its instances anew when the drawing changes)."""
    path = ROOT / "build/extracted/dualpre.merged.spice"
    if not path.is_file():
        sys.exit(f"review tables: no {path.relative_to(ROOT)} (make extract)")
    found = sorted(words[0].lower() for words in (line.split() for line in path.read_text().splitlines())
                   if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() == "npn13g2"
                   and words[2] == "IN")
    sums = [line for line in BENCH.read_text().splitlines() if line.startswith("let ic_in_s")]
    bench = sorted(re.findall(r"@q\.xdut\.xpre\.(x\w+)\.qnpn13g2\[ic\]", sums[0])) if len(sums) == 1 else []
    if not found or found != bench:
        sys.exit(f"review tables: the npn13G2 on IN in {path.relative_to(ROOT)} are {', '.join(found) or 'none'}, "
                 f"and benches/blocks/review.sp sums {', '.join(bench) or 'none'} into ic_in_s")


def errors(corner):
    """ngspice's error lines in a run's log (an unknown vector does not change its exit code)."""
    log = folder(corner) / "run.log"
    return [line for line in log.read_text().splitlines() if re.search(r"\berror\b", line, re.I)] if log.is_file() else []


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
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        sys.exit(f"review tables: git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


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
    top.set_title("Restorer through a 120 fC pulse (tt, extracted core)")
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
    input_npn()
    version, date = commit(), datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        tables = dict(zip(CORNERS, pool.map(run, CORNERS)))
    failed = [result for result in tables.values() if isinstance(result, str)]
    if failed:
        sys.exit("\n".join(failed))
    source = (f"`{RUNNER}` at {', '.join(CORNERS)}, commit {version}, {date}, {CORE}")
    out = ["# Butrel: review tables (design review D1, D2, D4)", "",
           "Generated by doc/review_tables.py (`make review-tables`, after `make extract`); do not edit by hand. "
           f"Every figure is from one run of benches/blocks/review.sp a corner: {source}. "
           "railfilt, dualpre and diffstage are simulated from their extraction (build/extracted/*.merged.spice: "
           "Magic's netlists, capacitance only, MOS fingers merged), as every row of the specification simulates "
           "them; bias, ptat, shaper, blr, comp and oneshot are their schematics in cells/ with their estimated "
           "wire loads. The deck is put together as signoff's rows put theirs (kit header, [spice] options, "
           ".spiceinit). The whole channel with the bench conventions, a 2 fC pulse at 100 ns and a 120 fC "
           "pulse at 600 ns.", "",
           "## Probes on the extraction", "",
           "The extracted dualpre and diffstage are flat: their inner levels are read on the nets that Magic "
           "keeps from layout/core.py's labels. Every probe of the schematic's tables has its net or devices "
           "in the extraction; no level here is taken from the schematic. What the extraction cannot give: its "
           "netlists carry capacitance only (no wire resistance, no inductance), so no level here includes a "
           "drop along the drawn blocks' wires.", "",
           "| schematic probe | probe on the extraction | what |", "|---|---|---|"]
    out += [f"| {a} | {b} | {what} |" for a, b, what in PROBES]
    out += ["", "## D1: idle levels of dualpre and diffstage", "",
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
