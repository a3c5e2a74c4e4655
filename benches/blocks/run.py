#!/usr/bin/env python3
"""Run one block bench (benches/blocks/NAME.sp) at one corner of the specification, while designing.

The deck is the bench with the kit's corner models and every cell of cells/ in front of it, run by
ngspice on one thread in build/blocks/NAME-CORNER/. These benches are the designers' own: no row
judges them; the rows are judged by `signoff run` on benches/*.sp.

With --extracted the deck is put together as signoff/butrel.toml's rows put theirs (the header,
cells.spice and .spiceinit of a `signoff sim` run folder): the drawn core (railfilt, dualpre,
diffstage) from its extraction, each cell's [[cell]] extracted file (`make extract`), every other
cell from cells/; the kit's bondpad library, the corner's params and [spice] options in the header.
A missing extracted file stops the run: it never falls back to the schematic. Its run folder is
build/blocks/NAME-CORNER-x/. The extraction is flat: a block's inner nodes are x1_n, not x1.n.

    python3 benches/blocks/run.py dualpre [--corner tt] [--seed N] [--extracted]
"""
import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def corner(name):
    limits = tomllib.loads((ROOT / "signoff/butrel.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    sys.exit(f"no corner {name} in signoff/butrel.limits.toml")


def config():
    return tomllib.loads((ROOT / "signoff/butrel.toml").read_text())


def extracted_cells():
    """{cell: extracted netlist} of signoff/butrel.toml's [[cell]] entries; stops on a missing file."""
    cells = {entry["name"]: ROOT / entry["extracted"] for entry in config().get("cell", []) if "extracted" in entry}
    if not cells:
        sys.exit("--extracted: signoff/butrel.toml names no [[cell]] with an extracted netlist")
    missing = [str(path.relative_to(ROOT)) for path in cells.values() if not path.is_file()]
    if missing:
        sys.exit(f"--extracted: no {', '.join(missing)} (run `make extract`); not falling back to the schematic")
    return cells


def cell_files(extracted):
    """The netlists in front of the bench: cells/*.sp, the drawn core's extraction in place of its
    schematics with extracted."""
    schematics = sorted((ROOT / "cells").glob("*.sp"))
    if not extracted:
        return schematics
    drawn = extracted_cells()
    stray = sorted(set(drawn) - {path.stem for path in schematics})
    if stray:
        sys.exit(f"--extracted: no cells/{stray[0]}.sp for the extracted {stray[0]}")
    return [drawn.get(path.stem, path) for path in schematics]


def header(entry, seed, extracted=False):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if seed else ""
    process = entry["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{entry.get('res', 'typ')}{end}", "CAP": f"cap_{entry.get('cap', 'typ')}{end}",
                "HBT": f"hbt_{entry.get('hbt', 'typ')}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections.items()]
    if extracted:
        # as signoff's run header: the bondpad library, the [spice] options, the corner's params
        lines.append(f".include {models}/sg13g2_bondpad.lib")
        options = config().get("spice", {}).get("options", "")
        lines += [f".option seed={seed or 1} {options}".rstrip(), f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
        lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    else:
        lines += [f".option seed={seed or 1}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f'.include "{path}"' for path in cell_files(extracted)]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=0, help="0: no mismatch; N: mismatch sample N")
    parser.add_argument("--extracted", action="store_true",
                        help="railfilt, dualpre and diffstage from build/extracted/ (make extract), as the rows run them")
    args = parser.parse_args()
    source = ROOT / "benches/blocks" / f"{args.bench}.sp"
    folder = ROOT / "build/blocks" / (f"{args.bench}-{args.corner}" + (f"-s{args.seed}" if args.seed else "")
                                      + ("-x" if args.extracted else ""))
    deck = header(corner(args.corner), args.seed, args.extracted)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    init = ["set num_threads=1", "set ng_nomodcheck"] + (["set norefvalue"] if args.extracted else []) + ["set numdgt=10"]
    init += [f"osdi {path}" for path in osdi]
    if args.extracted:
        init.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    title, _, body = source.read_text().partition("\n")
    (folder / "deck.sp").write_text(title + "\n" + deck + body)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    print(run.stdout[-6000:] + run.stderr[-3000:])
    sys.exit(run.returncode)


if __name__ == "__main__":
    main()
