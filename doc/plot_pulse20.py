#!/usr/bin/env python3
"""Draws doc/plots/pulse20.png from the table that the pulse20 bench wrote (make sim).

    python3 doc/plot_pulse20.py RUN_FOLDER/pulse20.txt doc/plots/pulse20.png

The plot is a generated file; this script is its generator, and its title names the run.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.waves import column, read_table  # noqa: E402


def main(source, target):
    table = read_table(source)
    t = column(table, "time") * 1e9
    d = column(table, "d") * 1e3
    hit = column(table, "v(hitp)")
    base = d[(t > 60) & (t < 98)].mean()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), height_ratios=[3, 1])
    top.plot(t - 100, d - base, color="tab:blue")
    top.set_ylabel("v(cmp_p) - v(cmp_n) (mV)")
    top.set_title("20 fC at the comparator input, tt, schematic (signoff sim pulse20)", fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(t - 100, hit, color="tab:red")
    bottom.set_ylabel("HIT (V)")
    bottom.set_xlabel("time from the pulse's start (ns)")
    bottom.grid(alpha=0.3)
    top.set_xlim(-20, 150)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_pulse20.py TABLE PNG")
    main(sys.argv[1], sys.argv[2])
