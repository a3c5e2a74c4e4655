#!/usr/bin/env python3
"""benches/loop_cells.inc: copies of cells that open one feedback loop at a gate, for the loop benches.

Tian's method (measure/loop.py) needs a voltage source in series at the break and a current source
beside it; the restorer's common-mode loop and the PTAT cell's loop close inside their cells, on no
port. This writes each cell again under another name with the one gate moved to a new net, its
ports extended by the two sides of the break, and the level above (cells/butrel.sp) again with that
cell in place, so that the loop benches run the channel as it is with one gate moved. Every other
line is the cell's own, so a change to a cell reaches its bench by running this again; the test
tests/test_loops.py fails while the file written differs from the cells.

    python3 benches/loop_cells.py          (make loop-cells; writes benches/loop_cells.inc)
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "benches/loop_cells.inc"


class EditError(Exception):
    """A cell that does not hold the subcircuit, instance or node that an edit names."""


# (source, subcircuit, new name, ports added, {instance: [(token index, old, new), ...]});
# a token index counts from the instance name (0); "+" appends a token before the model name.
EDITS = [
    # the restorer's common-mode pair: its gates on GP and GN in place of OUTP and OUTN
    ("cells/blr.sp", "blr", "blr_cmbreak", ["GP", "GN"],
     {"XC1": [(2, "OUTP", "GP")], "XC2": [(2, "OUTN", "GN")]}),
    # the PTAT cell's mirror: XP1's gate on DB in place of D (the diode XP2 and the copies stay on D)
    ("cells/ptat.sp", "ptat", "ptat_break", ["D", "DB"],
     {"XP1": [(2, "D", "DB")]}),
    # the channel with each of them in place; the break's two sides as ports
    ("cells/butrel.sp", "butrel", "butrel_cmloop", ["cmp_p", "cmp_n", "gp", "gn"],
     {"xblr": [(9, "blr", "blr_cmbreak"), ("+", None, "gp"), ("+", None, "gn")]}),
    ("cells/butrel.sp", "butrel", "butrel_ptatloop", ["ptd", "ptdb"],
     {"xptat": [(4, "ptat", "ptat_break"), ("+", None, "ptd"), ("+", None, "ptdb")]}),
    # the channel with the preamps' joins opened: dualpre's FBS and FBD on ports of their own
    ("cells/butrel.sp", "butrel", "butrel_preloop", ["sos", "sod", "fbs", "fbd"],
     {"xpre": [(5, "sos", "fbs"), (6, "sod", "fbd")]}),
]


def logical_lines(lines):
    """Lines with their '+' continuations joined, as (first physical index, text)."""
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((index, line))
    return joined


def subckt(text, name):
    """The lines of .subckt NAME ... .ends, with full-line comments dropped."""
    lines = text.splitlines()
    start = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(start) != 1:
        raise EditError(f"{len(start)} definitions of .subckt {name}")
    end = next((k for k in range(start[0] + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise EditError(f".subckt {name} has no .ends")
    body = [line for line in lines[start[0]:end + 1] if line.strip() and not line.lstrip().startswith("*")]
    return [text for _, text in logical_lines(body)]


def rewire(text, name, new_name, ports, edits):
    """The subcircuit NAME of text as NEW_NAME with PORTS added and each instance edited."""
    lines = subckt(text, name)
    head = lines[0].split()
    out = [" ".join([head[0], new_name] + head[2:] + ports)]
    done = set()
    for line in lines[1:-1]:
        code, dollar, comment = line.partition("$")
        tokens = code.split()
        instance = tokens[0] if tokens else ""
        if instance in edits:
            if instance in done:
                raise EditError(f"instance {instance} appears twice in {name}")
            done.add(instance)
            model = next((k for k, token in enumerate(tokens) if k > 0 and "=" in token), len(tokens)) - 1
            appended = []
            for index, old, new in edits[instance]:
                if index == "+":
                    appended.append(new)
                    continue
                if index >= len(tokens) or tokens[index] != old:
                    raise EditError(f"{instance} in {name}: token {index} is "
                                    f"{tokens[index] if index < len(tokens) else 'missing'}, not {old}")
                tokens[index] = new
            tokens = tokens[:model] + appended + tokens[model:]
            line = " ".join(tokens) + (f"  {dollar}{comment}" if dollar else "")
        out.append(line)
    out.append(f".ends {new_name}")
    missing = set(edits) - done
    if missing:
        raise EditError(f"no instance {', '.join(sorted(missing))} in {name}")
    return out


def build(root=ROOT):
    parts = ["* Written by benches/loop_cells.py from cells/blr.sp, cells/ptat.sp and cells/butrel.sp",
             "* (make loop-cells); do not edit. Each cell with one gate moved to open a loop for Tian's",
             "* method (benches/blr_cmloop.sp, benches/ptat_loop.sp; the preamps' joins for benches/loop.sp);",
             "* every other device is the cell's own."]
    for source, name, new_name, ports, edits in EDITS:
        parts.append("")
        parts.append(f"* {new_name}: {name} of {source}, " + "; ".join(
            f"{instance} " + ", ".join(f"{old} -> {new}" if old else f"+{new}" for _, old, new in change)
            for instance, change in edits.items()))
        parts.extend(rewire((root / source).read_text(), name, new_name, ports, edits))
    return "\n".join(parts) + "\n"


def main():
    try:
        OUTPUT.write_text(build())
    except (EditError, OSError) as error:
        print(f"error: loop_cells: {error}", file=sys.stderr)
        return 1
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
