#!/usr/bin/env python3
"""Draws the datasheet's main curves into doc/plots/ and writes doc/curves.md beside them, from the
run folders that `make curves` fills (tt, the drawn core from its extraction):

    pulse_q.png        build/signoff/curves.pulse20     the comparator input at 2, 4, 20 and 120 fC
    threshold_ith.png  build/signoff/curves.threshold   threshold against ITH
    enc_cdet.png       build/signoff/curves.noise       ENC against detector capacitance

    python3 doc/curves.py

No simulation is run here. Each run folder holds the file `commit` that `make curves` writes after
its run (the worktree's commit, '-dirty' when it had uncommitted changes). A missing folder, table,
figure or commit stops the script with an error: no curve is drawn from part of a run.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from measure.waves import column, mean, read_table  # noqa: E402

NS = 1e-9
# The sweeps, as the Makefile's curves target runs them. The detector capacitance is the tube's
# 10 pF (benches/stimulus.inc, ctube) and cinp, the input capacitor to VSS.
CHARGES_FC = [2, 4, 20, 120]
ITH_UA = [6, 8.2, 11]
CTUBE_PF = 10
CINP_PF = [2, 12, 22, 37]
COMMANDS = {
    "pulse20": "signoff sim signoff/butrel.toml pulse20 --corner tt --at q1=" + ",".join(f"{q}f" for q in CHARGES_FC),
    "threshold": "signoff sim signoff/butrel.toml threshold --corner tt --at ith=" + ",".join(f"{i}u" for i in ITH_UA),
    "noise": "signoff sim signoff/butrel.toml noise --corner tt --at cinp=" + ",".join(f"{c}p" for c in CINP_PF),
}


class CurveError(Exception):
    pass


def run_folder(bench):
    folder = ROOT / f"build/signoff/curves.{bench}"
    if not (folder / "spec").is_dir():
        raise CurveError(f"{folder}: no run folder (make curves runs it)")
    commit = folder / "commit"
    if not commit.is_file() or not commit.read_text().strip():
        raise CurveError(f"{commit}: no commit recorded for this run")
    return folder, commit.read_text().strip()


def point(folder, bench, name, value):
    """The folder of one --at point: spec/BENCH/tt_NAME_VALUE."""
    path = folder / "spec" / bench / f"tt_{name}_{value}"
    if not path.is_dir():
        raise CurveError(f"{path}: no such point in the run")
    return path


def figures(text, source):
    """{name: number} of the 'name = number' lines a bench printed."""
    out = {}
    for name, number in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            out[name] = float(number)
        except ValueError:
            raise CurveError(f"{source}: {name} = {number} is not a number") from None
    return out


def figure(path, name):
    if not path.is_file():
        raise CurveError(f"{path}: no such log")
    found = figures(path.read_text(), path)
    if name not in found:
        raise CurveError(f"{path}: prints no {name}")
    return found[name]


def source(bench, commit):
    return f"`{COMMANDS[bench]}`, corner tt, commit {commit}, run folder build/signoff/curves.{bench}"


def pulse_curve():
    folder, commit = run_folder("pulse20")
    sample_ns = np.arange(-10, 151, 10)
    rows, traces = [], []
    for q in CHARGES_FC:
        at = point(folder, "pulse20", "q1", f"{q}f")
        table = read_table(at / "pulse20.txt")
        t, d = column(table, "time"), column(table, "d")
        base = mean(t, d, 60 * NS, 98 * NS)
        keep = (t >= 90 * NS) & (t <= 250 * NS)
        tn, dm = (t[keep] - 100 * NS) / NS, (d[keep] - base) * 1e3
        top = int(np.argmax(dm))
        fire = figures((at / "post.log").read_text(), at / "post.log").get("fire_ns")
        rows.append((q, dm[top], tn[top], fire))
        traces.append((q, tn, dm, np.interp(sample_ns, tn, dm)))
    plot, axes = plt.subplots(figsize=(6, 3.6))
    for q, tn, dm, _ in traces:
        axes.plot(tn, dm, label=f"{q} fC")
    axes.set_xlim(-10, 150)
    axes.set_xlabel("time from the pulse's start (ns)")
    axes.set_ylabel("v(cmp_p) - v(cmp_n) from baseline (mV)")
    axes.set_title(f"Comparator input, tt, extracted core (signoff sim pulse20, {commit})", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    plot.tight_layout()
    plot.savefig(ROOT / "doc/plots/pulse_q.png", dpi=80)
    plt.close(plot)
    md = ["## Response at the comparator input (doc/plots/pulse_q.png)", "",
          f"From {source('pulse20', commit)}. The differential comparator input less its mean over 60 "
          "to 98 ns (the pulse starts at 100 ns); fire time from the bench's post (HIT at half the supply).", "",
          "| Charge (fC) | Peak (mV) | Peak per fC (mV/fC) | Peak at (ns after start) | Fire (ns after start) |",
          "|---|---|---|---|---|"]
    md += [f"| {q} | {p:.4g} | {p / q:.4g} | {w:.4g} | {'no fire' if f is None else f'{f:.4g}'} |" for q, p, w, f in rows]
    md += ["", "The traces plotted, sampled every 10 ns (mV; the PNG draws the bench's own time steps):", "",
           "| t (ns) | " + " | ".join(f"{q} fC" for q in CHARGES_FC) + " |", "|---" * (len(CHARGES_FC) + 1) + "|"]
    md += [f"| {s:g} | " + " | ".join(f"{tr[3][i]:.4g}" for tr in traces) + " |" for i, s in enumerate(sample_ns)]
    return md


def threshold_curve():
    folder, commit = run_folder("threshold")
    rows = [(i, figure(point(folder, "threshold", "ith", f"{i}u") / "command.log", "threshold_fc")) for i in ITH_UA]
    plot, axes = plt.subplots(figsize=(5, 3.4))
    axes.plot([r[0] for r in rows], [r[1] for r in rows], "o-")
    axes.set_xlabel("ITH (uA)")
    axes.set_ylabel("threshold (fC)")
    axes.set_title(f"Threshold by charge bisection, tt, extracted core ({commit})", fontsize=8)
    axes.grid(alpha=0.3)
    plot.tight_layout()
    plot.savefig(ROOT / "doc/plots/threshold_ith.png", dpi=80)
    plt.close(plot)
    md = ["## Threshold against ITH (doc/plots/threshold_ith.png)", "",
          f"From {source('threshold', commit)}. The bench's charge bisection (0.5 to 8 fC, to 0.05 fC) "
          "at each ITH; 8.2 uA is the nominal (benches/stimulus.inc).", "",
          "| ITH (uA) | Threshold (fC) |", "|---|---|"]
    return md + [f"| {i:g} | {t:.4g} |" for i, t in rows]


def enc_curve():
    folder, commit = run_folder("noise")
    rows = []
    for c in CINP_PF:
        log = point(folder, "noise", "cinp", f"{c}p") / "post.log"
        rows.append((CTUBE_PF + c, c, figure(log, "enc_fc"), figure(log, "vnoise_uv"), figure(log, "gain2_mv_fc")))
    plot, axes = plt.subplots(figsize=(5, 3.4))
    axes.plot([r[0] for r in rows], [r[2] for r in rows], "o-")
    axes.set_xlabel("detector capacitance at the input (pF)")
    axes.set_ylabel("ENC (fC)")
    axes.set_title(f"ENC at the comparator input, tt, extracted core ({commit})", fontsize=8)
    axes.grid(alpha=0.3)
    plot.tight_layout()
    plot.savefig(ROOT / "doc/plots/enc_cdet.png", dpi=80)
    plt.close(plot)
    md = ["## ENC against detector capacitance (doc/plots/enc_cdet.png)", "",
          f"From {source('noise', commit)}. The capacitance is the tube's {CTUBE_PF} pF with cinp, the input "
          "capacitor to VSS (22 pF in all by default); ENC is the noise bench's rms at the comparator input "
          "over the gain of its own 2 fC pulse.", "",
          "| Capacitance (pF) | cinp (pF) | ENC (fC) | Noise (uV rms) | Gain at 2 fC (mV/fC) |",
          "|---|---|---|---|---|"]
    return md + [f"| {ct:g} | {c:g} | {e:.4g} | {v:.4g} | {g:.4g} |" for ct, c, e, v, g in rows]


def main():
    (ROOT / "doc/plots").mkdir(parents=True, exist_ok=True)
    md = ["<!-- Generated by doc/curves.py (make curves) from the run folders it names; do not edit. -->",
          "# Butrel: the numbers behind the datasheet's curves", "",
          "Each PNG in doc/plots/ named below is drawn by doc/curves.py from the run named under it.", ""]
    try:
        for part in (pulse_curve, threshold_curve, enc_curve):
            md += part() + [""]
    except (CurveError, MeasureError, OSError) as error:
        sys.exit(f"curves: {error}")
    (ROOT / "doc/curves.md").write_text("\n".join(md))


if __name__ == "__main__":
    main()
