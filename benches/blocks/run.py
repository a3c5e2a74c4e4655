#!/usr/bin/env python3
"""Run one block bench (benches/blocks/NAME.sp) at one corner of the specification, while designing.

The deck is the bench with the kit's corner models and every cell of cells/ in front of it, run by
ngspice on one thread in build/blocks/NAME-CORNER/. These benches are the designers' own: no row
judges them; the rows are judged by `signoff run` on benches/*.sp.

    python3 benches/blocks/run.py dualpre [--corner tt] [--seed N]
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


def header(entry, seed):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if seed else ""
    process = entry["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{entry.get('res', 'typ')}{end}", "CAP": f"cap_{entry.get('cap', 'typ')}{end}",
                "HBT": f"hbt_{entry.get('hbt', 'typ')}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".option seed={seed or 1}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f'.include "{path}"' for path in sorted((ROOT / "cells").glob("*.sp"))]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=0, help="0: no mismatch; N: mismatch sample N")
    args = parser.parse_args()
    source = ROOT / "benches/blocks" / f"{args.bench}.sp"
    folder = ROOT / "build/blocks" / (f"{args.bench}-{args.corner}" + (f"-s{args.seed}" if args.seed else ""))
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
                                                 + [f"osdi {path}" for path in osdi]) + "\n")
    title, _, body = source.read_text().partition("\n")
    (folder / "deck.sp").write_text(title + "\n" + header(corner(args.corner), args.seed) + body)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    print(run.stdout[-6000:] + run.stderr[-3000:])
    sys.exit(run.returncode)


if __name__ == "__main__":
    main()
