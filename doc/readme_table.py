#!/usr/bin/env python3
"""Writes README's table of results from the table that `signoff run signoff/butrel.toml` leaves
in build/signoff/butrel/spec/table.md, between the README's results markers.

    python3 doc/readme_table.py "signoff run of 2026-12-21, commit abc1234"

The table is a generated part of README; this script is its generator.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN, END = "<!-- results: written by doc/readme_table.py -->", "<!-- end of results -->"


def main(run):
    table = (ROOT / "build/signoff/butrel/spec/table.md").read_text().strip()
    if not table.startswith("| Row |"):
        sys.exit("build/signoff/butrel/spec/table.md is not signoff's table of rows")
    readme = (ROOT / "README.md").read_text()
    if BEGIN not in readme or END not in readme:
        sys.exit("README has no results markers")
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    # which blocks the run simulated from their layout: signoff names a block's netlist in the run
    # CELL.schematic.spice when it came from the schematic, CELL.spice when from the extraction
    netlists = sorted((ROOT / "build/signoff/butrel/netlists").glob("*.spice"))
    if not netlists:
        sys.exit("build/signoff/butrel/netlists holds no netlist: no run to read")
    drawn = [p.name[:-len(".spice")] for p in netlists if not p.name.endswith(".schematic.spice")]
    schematic = [p.name[:-len(".schematic.spice")] for p in netlists if p.name.endswith(".schematic.spice")]
    core = "extracted" if drawn else "schematic"
    lines = table.splitlines()
    rows = [lines[0] + " Core in its run |", lines[1] + "---|"]
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            sys.exit(f"a row of signoff's table that this script can't read: {line}")
        rows.append(line + (f" {core} |" if cells[2] else " no run |"))
    body = (f"{BEGIN}\nFrom the {run}. The column 'Core in its run' says whether the row's run "
            f"simulated the drawn core from its extraction: "
            + (f"{', '.join(drawn)} from their layout (`make extract`: Magic's netlists, capacitance "
               f"only, multi-finger MOS merged by layout/merge.py), " if drawn else "")
            + f"{', '.join(schematic)} as schematics with their estimated wire loads. In this run "
            f"signoff's status column says 'on the schematic' for every row all the same (its notes "
            f"name the blocks simulated from their SPICE netlists). Each row's "
            f"limit, its worst figure and where, the least and greatest over the corners and samples, "
            f"and its status as signoff printed it. Rows on signoff/pending are open.\n\n"
            + "\n".join(rows) + f"\n{END}")
    (ROOT / "README.md").write_text(head + body + tail)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: readme_table.py 'WHICH RUN'")
    main(sys.argv[1])
