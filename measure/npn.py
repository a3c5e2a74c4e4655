"""Every npn13G2 instance under a bench's top instance, and its worst terminal voltages.

The netlist is read as ngspice reads it: subcircuit definitions, '+' continuations, '*' comments
and the inline comments that ';' or a '$' after white space start. An instance path is the chain of X names from the top (xdut.xpre.xq1); a net inside a
subcircuit is path.net, and a port takes its parent's net, as ngspice names them.
"""
import re

import numpy as np

from . import MeasureError

NPN = "npn13g2"
# ngspice's inline comment: a '$' at the start of a line or after white space, to the line's end
INLINE = re.compile(r"(^|\s)\$.*")


def cards(text):
    """Logical lines: continuations joined, comments and blank lines dropped, lower case."""
    out = []
    for line in text.lower().splitlines():
        line = INLINE.sub("", line.split(";")[0]).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise MeasureError("a continuation line with nothing before it")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subcircuits(text):
    """{name: (ports, [(instance, nets, cell)])} of every .subckt in text."""
    found, current = {}, None
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1], (ports, []))
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            current[1].append((words[0], nets[:-1], nets[-1]))
    return found


def instances(text, top_cell, top_path, top_nets):
    """[(path, {'c': net, 'b': net, 'e': net})] of every npn13G2 below one instance of top_cell."""
    cells = subcircuits(text)
    found = []

    def walk(cell, path, nets):
        if cell not in cells:
            raise MeasureError(f"subcircuit {cell} is not defined")
        ports, body = cells[cell]
        if len(ports) != len(nets):
            raise MeasureError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        names = dict(zip(ports, nets))
        for name, inner, child in body:
            here = f"{path}.{name}"
            mapped = [names.get(net, net if net == "0" else f"{path}.{net}") for net in inner]
            if child == NPN:
                if len(mapped) < 3:
                    raise MeasureError(f"{here}: an npn13G2 with fewer than three terminals")
                found.append((here, dict(zip("cbe", mapped[:3]))))
            elif child in cells:
                walk(child, here, mapped)

    walk(top_cell, top_path, top_nets)
    if not found:
        raise MeasureError(f"no npn13G2 under {top_path}")
    return found


def worst(devices, waves):
    """(vce_max, vce_path, vbe_rev_max, vbe_path): the largest |VCE| and the largest reverse VBE
    (emitter above base) over the record, and the instance of each."""
    def voltage(net):
        if net == "0":
            return 0.0
        if net not in waves:
            raise MeasureError(f"net {net} is not in the record")
        return waves[net]

    vce, vbe = (0.0, None), (-np.inf, None)
    for path, nets in devices:
        c, b, e = (voltage(nets[k]) for k in "cbe")
        this_vce = float(np.max(np.abs(np.asarray(c - e))))
        this_rev = float(np.max(np.asarray(e - b)))
        if this_vce > vce[0]:
            vce = (this_vce, path)
        if this_rev > vbe[0]:
            vbe = (this_rev, path)
    return vce[0], vce[1], max(vbe[0], 0.0), vbe[1]


def worst_vbc(devices, waves, time=None, stop=None):
    """(vbc_max, path): the largest forward base-collector voltage (base above collector) of any
    instance, over the record or, with time and stop, over the samples before stop. A diode
    connection (base and collector on one net) reads 0 V; the result is never below 0 V."""
    keep = slice(None)
    if stop is not None:
        if time is None:
            raise MeasureError("a stop time without the record's time")
        keep = np.asarray(time) < stop
        if not np.any(keep):
            raise MeasureError(f"no sample of the record before {stop:g} s")

    def voltage(net):
        if net == "0":
            return 0.0
        if net not in waves:
            raise MeasureError(f"net {net} is not in the record")
        return waves[net]

    best = (-np.inf, None)
    for path, nets in devices:
        vbc = np.asarray(voltage(nets["b"]) - voltage(nets["c"]), dtype=float)
        this = float(np.max(vbc[keep] if vbc.ndim else vbc))
        if not np.isfinite(this):
            raise MeasureError(f"{path}: base-collector voltage is not a number")
        if this > best[0]:
            best = (this, path)
    if best[1] is None:
        raise MeasureError("no npn13G2 to judge")
    return max(best[0], 0.0), best[1]


def top_instance(deck_text, cell):
    """(path, nets) of the one instance of cell at the top of a deck."""
    hits = []
    depth = 0
    for card in cards(deck_text):
        words = card.split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if nets and nets[-1] == cell:
                hits.append((words[0], nets[:-1]))
    if len(hits) != 1:
        raise MeasureError(f"{len(hits)} instances of {cell} at the top of the deck, not one")
    return hits[0]
