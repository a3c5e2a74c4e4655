"""Merge the parallel fingers of Magic's extraction into one MOS instance each, with m.

    python3 layout/merge.py MAGIC.spice OUT.spice

Magic's netlist of a drawn block (signoff extract) lists every finger of a multi-finger MOS as its
own instance: dualpre's 130-finger load sources and rail bypasses come out as 679 instances, where
the schematic has 90, and a transient of the channel on it runs about seven times as long. Fingers
that share all four nets, the model, w and l are one device electrically; this writes them as one
instance with m = the count and the mean of their junction areas and perimeters (so each sum is
Magic's). A finger drawn the other way round (drain and source swapped) is the same device with
its source and drain junctions swapped. Every other line, the parasitic capacitors and the
npn13G2 (each a separate instance with its own mismatch draw) among them, is copied unchanged.
The output is what signoff/butrel.toml simulates (cell[].extracted); signoff's LVS matches it
against the schematic. It is written to build/ and never committed.
"""
import sys
from collections import OrderedDict

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE number with an optional one-letter scale (13.6p, 80.68u, 2)."""
    if text and text[-1].lower() in SCALE:
        return float(text[:-1]) * SCALE[text[-1].lower()]
    return float(text)


def parse_mos(line):
    """(name, d, g, s, b, model, params in order) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS:
        return None
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"a MOS parameter without '=': {line.strip()}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            if line.lower().startswith(".ends"):
                out.extend(write_groups(groups))
                groups = OrderedDict()
            out.append(line.rstrip("\n"))
            continue
        name, d, g, s, b, model, params = mos
        if d > s:  # the same finger drawn the other way round
            d, s = s, d
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        count = int(number(params.pop("m", "1")))
        rest = tuple((k, v) for k, v in params.items() if k not in JUNCTIONS)
        key = (model, d, g, s, b, rest)
        group = groups.setdefault(key, {"name": name, "m": 0, "sum": dict.fromkeys(JUNCTIONS, 0.0)})
        group["m"] += count
        for k in JUNCTIONS:
            group["sum"][k] += count * number(params.get(k, "0"))
    if groups:
        raise ValueError("MOS lines after the last .ends")
    return out


def write_groups(groups):
    for (model, d, g, s, b, rest), group in groups.items():
        m = group["m"]
        junctions = " ".join(f"{k}={group['sum'][k] / m:.6g}" for k in JUNCTIONS)
        others = " ".join(f"{k}={v}" for k, v in rest)
        yield f"{group['name']} {d} {g} {s} {b} {model} {junctions} {others} m={m}"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge.py MAGIC.spice OUT.spice")
    with open(argv[1]) as f:
        lines = f.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge.py: no .subckt in {argv[1]}")
    merged = merge(lines)
    with open(argv[2], "w") as f:
        f.write(f"* written by layout/merge.py from {argv[1]}: parallel MOS fingers as one instance with m\n")
        f.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if parse_mos(line))
    after = sum(1 for line in merged if parse_mos(line))
    print(f"merge.py: {argv[1]}: {before} MOS instances -> {after}")


if __name__ == "__main__":
    main(sys.argv)
