#!/usr/bin/env python3
"""Writes README's table of results from the table that `signoff run signoff/butrel.toml` leaves
in build/signoff/butrel/spec/table.md, between the README's results markers.

    python3 docs/readme_table.py "signoff run of 2026-12-21, commit abc1234"

The table is a generated part of README; this script is its generator.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN, END = "<!-- results: written by docs/readme_table.py -->", "<!-- end of results -->"


def main(run):
    table = (ROOT / "build/signoff/butrel/spec/table.md").read_text().strip()
    if not table.startswith("| Row |"):
        sys.exit("build/signoff/butrel/spec/table.md is not signoff's table of rows")
    readme = (ROOT / "README.md").read_text()
    if BEGIN not in readme or END not in readme:
        sys.exit("README has no results markers")
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    body = (f"{BEGIN}\nFrom the {run}. Every row's run used the extracted core: railfilt, dualpre "
            f"and diffstage from their layout (`make extract`: Magic's netlists, capacitance only, "
            f"multi-finger MOS merged by layout/merge.py), the other blocks (bias, ptat, shaper, blr, "
            f"comp, oneshot) as schematics with their estimated wire loads. Each row's limit, its worst "
            f"figure and where, the least and greatest over the corners and samples, and its status "
            f"as signoff printed it. Rows on signoff/pending are open.\n\n{table}\n{END}")
    (ROOT / "README.md").write_text(head + body + tail)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: readme_table.py 'WHICH RUN'")
    main(sys.argv[1])
