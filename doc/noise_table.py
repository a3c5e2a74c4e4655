#!/usr/bin/env python3
"""Writes doc/noise_table.md: where the noise at the comparator input and at the comparator's
decision node comes from, by contributor.

Each corner's tables come from ONE run of benches/noisetable.sp (the noise bench with ngspice's
noise summary of every source, at the comparator input cmp_p - cmp_n and at the decision node
xcmp.bp - xcmp.bn behind the comparator's input filter, where noisehits reads the noise), made at
that corner with the kit's corner models, the drawn core from its extraction (the netlists that
signoff/butrel.toml names in its [[cell]] extracted keys, written by `make extract`; a missing one
fails) and the other cells of cells/ in front, as the block runner makes its decks:

    python3 doc/noise_table.py tt ff_hot              run each corner (one after the other), then write
    python3 doc/noise_table.py --no-run tt ff_hot     write from the runs already in build/noisetable/

A contributor's share is its part of the output noise power (ngspice's noise2 plot: every source
integrated over the bench's band, 10 kHz to 5 GHz); its ENC alone is the ENC of the whole run times
the square root of that share, the ENC being the noise row's (measure.enc: the spectrum's rms over
the gain of the run's own 2 fC pulse). Sources are independent in ngspice's .noise, so the shares
add to 100%. For devices compiled through OSDI (the kit's PSP MOS and r3_cmc resistors) the
summary's per-device line is not a total, so every device's power is the sum of its own sources.
The extraction names its devices by number, so dualpre's are put in groups by their nets (the
signal side's IN, FBS, SOS, POS, VRS and xs_* nets, the dummy's IND, FBD, SOD, POD, VRD, xd_*).
At the decision node the table also gives the spectrum's rms frequency f0 (Rice's formula), its
median frequency and its share of power above 80 MHz, and the 2 fC gain there.
"""
import argparse
import datetime
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, enc  # noqa: E402
from measure.benches import gain_of  # noqa: E402
from measure.noisehits import rms_frequency  # noqa: E402
from measure.waves import column, read_table  # noqa: E402

DECK = ROOT / "benches/noisetable.sp"
OUT = ROOT / "doc/noise_table.md"
NS = 1e-9

# Contributors, first match wins; a device's path is its instance path without ngspice's leading
# device letter (e.g. xdut.xpre.xs.xqa1.qnpn13g2).
GROUPS = [
    ("signal input npn13G2 (XQa1..XQb4)", r"xdut\.xpre\.xs\.xq"),
    ("dummy input npn13G2 (XQa1..XQb4)", r"xdut\.xpre\.xd\.xq"),
    ("signal Rf", r"xdut\.xpre\.xs\.xrf\d*\."),
    ("dummy Rf (XRf, XRf2)", r"xdut\.xpre\.xd\.xrf\d*\."),
    ("dummy XRc (in series with its Cf)", r"xdut\.xpre\.xd\.xrc\."),
    ("dummy ripple injector (XRX, XCX)", r"xdut\.xpre\.xd\.x(rx|cx[ab]?)\."),
    ("rail bypasses (XMby, its diode and feed, both preamps)", r"xdut\.xpre\.x[sd]\.x(mby|mbd|mbn\d*|cpb)\."),
    ("signal load PMOS source (XMp, its diode and feed)", r"xdut\.xpre\.xs\.xm(p|pd|nd\d*)\."),
    ("dummy load PMOS source (XMp, its diode and feed)", r"xdut\.xpre\.xd\.xm(p|pd|nd\d*)\."),
    ("signal level shifter (XMpf, XRps)", r"xdut\.xpre\.xs\.x(mpf|rps)\."),
    ("dummy level shifter (XMpf, XRps)", r"xdut\.xpre\.xd\.x(mpf|rps)\."),
    ("signal preamp, rest (cascode, bleed, load, follower, capacitors)", r"xdut\.xpre\.xs\."),
    ("dummy preamp, rest (cascode, bleed, load, follower, capacitors)", r"xdut\.xpre\.xd\."),
    ("dualpre, at its own level (the first cut's balance capacitor)", r"xdut\.xpre\."),
    ("rail filters (both)", r"xdut\.xrf[sd]\."),
    ("tube's 24 Ohm (bench)", r"rtube$"),
    ("shaper: pole-zero ladder (R1, R2, R3 shunts, their capacitors)", r"xdut\.xshp\.x(r[123]|c[12]|ca)[pn]\."),
    ("shaper: pairs, loads, couplings, followers", r"xdut\.xshp\."),
    ("diffstage", r"xdut\.xdiff\."),
    ("restorer (bridge, steering, common-mode loop)", r"xdut\.xblr\."),
    ("comparator: input filter (XRIP, XRIN, XRIP2, XRIN2)", r"xdut\.xcmp\.xri[pn]2?\."),
    ("comparator: threshold path (pin filters, ITHP mirror)", r"xdut\.xcmp\.x(rt[pn]?\d|mt\d)\."),
    ("comparator, rest (input pair, degeneration, loads, later stages)", r"xdut\.xcmp\."),
    ("bias", r"xdut\.xbias\."),
    ("one-shot", r"xdut\.xos\."),
    ("bench: pins, sources", r".*"),
]

# The kind of each source of an npn13G2 (the kit's HICUM model), by the suffix ngspice gives it.
NPN_SOURCES = [("collector shot (ic)", {"ic"}), ("base resistances (rb, rbi, rbp)", {"rb", "rbi", "rbp", "rbx"}),
               ("emitter resistance (re)", {"re"}), ("base shot (ib, ibep)", {"ib", "ibep"})]

LINE = re.compile(r"^\s*onoise_total(?:_(?P<name>.+?))?\s*=\s*(?P<value>\S+)\s*$")
OTHER = re.compile(r"^\s*inoise_total(?:_.+?)?\s*=\s*\S+\s*$")


def read_totals(path):
    """(onoise_total in V rms, {source or device name: [V rms, ...]}) from ngspice's
    `print all` of the noise2 plot. Every non-blank line must be an inoise_total or onoise_total
    line with a number; anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no noise summary")
    total, names = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or OTHER.match(line):
            continue
        found = LINE.match(line)
        if not found:
            raise MeasureError(f"{path}:{number}: not a noise summary line: {line.strip()[:80]}")
        try:
            value = float(found["value"])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {found['value']}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}:{number}: a noise total must be finite and not negative")
        if found["name"] is None:
            total = value
        else:
            names.setdefault(found["name"], []).append(value)
    if total is None or not names:
        raise MeasureError(f"{path}: no onoise_total, or no source in it")
    return total, names


def device_powers(names):
    """{device: (power in V^2, {source suffix: power})}. A device is a name that is no other name
    plus '_' and a suffix; its power is the sum of its sources' (or its own line's, if it has none)."""
    devices = [n for n in names if not any(n != o and n.startswith(o + "_") for o in names)]
    out = {}
    for device in devices:
        sources = {}
        for name, values in names.items():
            if name.startswith(device + "_"):
                suffix = name[len(device) + 1:]
                sources[suffix] = sources.get(suffix, 0.0) + sum(v * v for v in values)
        power = sum(sources.values()) if sources else sum(v * v for v in names[device])
        out[device] = (power, sources)
    return out


def path_of(device):
    return device[2:] if re.match(r"^[a-z]\.", device) else device


SIGNAL_NETS = {"in", "fbs", "sos", "pos", "vrs"}
DUMMY_NETS = {"ind", "fbd", "sod", "pod", "vrd"}


def drawn_role(model, nets):
    """The group of one device of dualpre's extraction, from its model and nets."""
    n = [x.lower() for x in nets]
    ends = set(n[:2])
    if model == "npn13g2" and n[1] in ("in", "ind"):
        return "signal input npn13G2 (XQa1..XQb4)" if n[1] == "in" else "dummy input npn13G2 (XQa1..XQb4)"
    if model == "rppd" and ends == {"fbs", "in"}:
        return "signal Rf"
    if model == "rppd" and ends & {"fbd", "xd_fm"} and ends <= {"fbd", "xd_fm", "ind"}:
        return "dummy Rf (XRf, XRf2)"
    if model == "rppd" and ends == {"xd_fc", "ind"}:
        return "dummy XRc (in series with its Cf)"
    if "xd_xx" in n:
        return "dummy ripple injector (XRX, XCX)"
    if "xs_pb" in n or "xd_pb" in n:
        return "rail bypasses (XMby, its diode and feed, both preamps)"
    if "xs_pg" in n:
        return "signal load PMOS source (XMp, its diode and feed)"
    if "xd_pg" in n:
        return "dummy load PMOS source (XMp, its diode and feed)"
    if model in ("sg13_hv_pmos", "rppd") and "pos" in n:
        return "signal level shifter (XMpf, XRps)"
    if model in ("sg13_hv_pmos", "rppd") and "pod" in n:
        return "dummy level shifter (XMpf, XRps)"
    if any(x in SIGNAL_NETS or x.startswith("xs_") for x in n):
        return "signal preamp, rest (cascode, bleed, load, follower, capacitors)"
    if any(x in DUMMY_NETS or x.startswith("xd_") for x in n):
        return "dummy preamp, rest (cascode, bleed, load, follower, capacitors)"
    return "dualpre, at its own level (the first cut's balance capacitor)"


def drawn_cells():
    """{cell: extracted netlist} of the drawn core, as signoff/butrel.toml names them."""
    config = tomllib.loads((ROOT / "signoff/butrel.toml").read_text())
    return {c["name"]: ROOT / c["extracted"] for c in config.get("cell", []) if "extracted" in c}


def extracted_roles():
    """{instance name: group} for every device of dualpre's extraction (instance names lower case)."""
    path = drawn_cells().get("dualpre")
    if path is None or not path.is_file():
        raise MeasureError(f"no extracted dualpre ({path}): run make extract")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    roles = {}
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "xX":
            continue
        plain = [w for w in words[1:] if "=" not in w]
        if len(plain) < 2:
            raise MeasureError(f"{path}: an instance line with no nets: {line[:80]}")
        roles[words[0].lower()] = drawn_role(plain[-1].lower(), plain[:-1])
    return roles


ROLES = {}


def group_of(device):
    path = path_of(device)
    found = re.match(r"xdut\.xpre\.(x[^.]+)\.", path)
    if found and found.group(1) in ROLES:
        return ROLES[found.group(1)]
    for label, pattern in GROUPS:
        if re.search(pattern, path):
            return label
    raise MeasureError(f"no group for {device}")


NODES = {"input": ("", "d", "the comparator input (cmp_p - cmp_n)"),
         "decision": ("_dec", "dd", "the comparator's decision node (xcmp.bp - xcmp.bn, behind its input filter)")}


def analyse(folder, node="input"):
    """Figures of one run folder at one node: gain, rms, ENC, shares by group, the largest devices,
    the signal input npn13G2's sources, and the spectrum's f0, median and share above 80 MHz."""
    folder = Path(folder)
    suffix, column_name, _ = NODES[node]
    table = read_table(folder / "noisetable_gain.txt")
    gain, _, _ = gain_of({"time": column(table, "time"), "d": column(table, column_name)}, 100 * NS, 2.0)
    spectrum = read_table(folder / f"noisetable_spectrum{suffix}.txt")
    freq, density = column(spectrum, "frequency"), column(spectrum, "onoise_spectrum")
    vrms = enc.rms(freq, density)
    power = np.concatenate([[0.0], np.cumsum(np.diff(freq) * (density[1:] ** 2 + density[:-1] ** 2) / 2)])
    median = float(np.interp(power[-1] / 2, power, freq))
    above80 = 1 - float(np.interp(80e6, freq, power)) / power[-1]
    total, names = read_totals(folder / f"noisetable_totals{suffix}.txt")
    devices = device_powers(names)
    power = sum(p for p, _ in devices.values())
    if abs(math.sqrt(power) / total - 1) > 0.005:
        raise MeasureError(f"{folder}: the sources add to {math.sqrt(power):.4g} V rms, ngspice's total is {total:.4g}")
    enc_fc = vrms / gain
    groups = {label: 0.0 for label, _ in GROUPS}
    for device, (p, _) in devices.items():
        groups[group_of(device)] += p
    npn = {label: 0.0 for label, _ in NPN_SOURCES}
    npn_total = 0.0
    for device, (p, sources) in devices.items():
        if group_of(device) == "signal input npn13G2 (XQa1..XQb4)":
            npn_total += p
            for label, suffixes in NPN_SOURCES:
                npn[label] += sum(v for s, v in sources.items() if s in suffixes)
    return {"gain_mv_fc": gain * 1e3, "vrms_uv": vrms * 1e6, "total_uv": total * 1e6, "enc_fc": enc_fc,
            "f0_mhz": rms_frequency(freq, density) / 1e6, "median_mhz": median / 1e6, "above80": above80,
            "groups": {k: v / power for k, v in groups.items()},
            "devices": sorted(((path_of(d), p / power) for d, (p, _) in devices.items()), key=lambda x: -x[1]),
            "npn": {k: v / npn_total for k, v in npn.items()} if npn_total > 0 else {},
            "run": json.loads((folder / "run.json").read_text()) if (folder / "run.json").is_file() else None}


def runner():
    spec = importlib.util.spec_from_file_location("blockrun", ROOT / "benches/blocks/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(corner):
    """One .noise run of benches/noisetable.sp at a corner, in build/noisetable/CORNER/."""
    blocks = runner()
    folder = ROOT / "build/noisetable" / corner
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("noisetable_*.txt"):
        old.unlink()
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
                                                 + [f"osdi {p}" for p in osdi]) + "\n")
    title, _, body = DECK.read_text().partition("\n")
    body = re.sub(r"^\.include\s+(\S+)", lambda m: f'.include "{ROOT / m.group(1)}"', body, flags=re.M)
    drawn = drawn_cells()
    for cell, path in drawn.items():
        if not path.is_file():
            raise MeasureError(f"no extracted {cell} ({path}): run make extract")
    header = "".join(line + "\n" for line in blocks.header(blocks.corner(corner), 0).splitlines()
                     if not any(line.endswith(f'/cells/{cell}.sp"') for cell in drawn))
    header += "".join(f'.include "{path}"\n' for path in drawn.values())
    (folder / "deck.sp").write_text(title + "\n" + header + body)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed at {corner} (exit {done.returncode}): see {folder / 'run.log'}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "layout"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    (folder / "run.json").write_text(json.dumps({
        "corner": corner, "commit": commit, "cells_changed_since_commit": bool(dirty),
        "date": datetime.date.today().isoformat(), "deck": "benches/noisetable.sp", "drawn": sorted(drawn)}))


def markdown(results):
    lines = ["# Noise by contributor at the comparator input and its decision node", "",
             "Generated by doc/noise_table.py (do not edit): for each corner, one run of benches/noisetable.sp "
             "(the noise bench with ngspice's summary of every noise source, at two nodes), at that corner's "
             "models, with the drawn core (railfilt, dualpre, diffstage) from its extraction "
             "(build/extracted/*.merged.spice, `make extract`) and the other blocks as schematics. Share: part "
             "of the output noise power at the node over 10 kHz to 5 GHz; ENC alone: the node's ENC (rms over "
             "the gain of the run's own 2 fC pulse at that node) times the square root of the share (shares "
             "add in power, ENCs do not add). The decision node is where noisehits reads the noise (Rice's "
             "formula, with the spectrum's rms frequency f0).", ""]
    for corner, nodes in results.items():
        for node, r in nodes.items():
            info = r["run"]
            where = (f"run of {info['date']} on commit {info['commit']}"
                     + (" with uncommitted changes to cells/, benches/ or layout/" if info["cells_changed_since_commit"]
                        else "") if info else "run folder without a record")
            lines += [f"## {corner}, {NODES[node][2]}", "",
                      f"From build/noisetable/{corner} ({where}): 2 fC gain {r['gain_mv_fc']:.3f} mV/fC, output noise "
                      f"{r['vrms_uv']:.0f} uV rms (ngspice's own integral {r['total_uv']:.0f} uV), "
                      f"**ENC {r['enc_fc']:.3f} fC**; spectrum's rms frequency f0 {r['f0_mhz']:.1f} MHz, median "
                      f"{r['median_mhz']:.1f} MHz, {100 * r['above80']:.0f}% of the power above 80 MHz.", "",
                      "| Contributor | Share of output noise power | ENC alone (fC) |", "|---|---|---|"]
            for label, share in sorted(r["groups"].items(), key=lambda x: -x[1]):
                lines.append(f"| {label} | {100 * share:.1f}% | {r['enc_fc'] * math.sqrt(share):.3f} |")
            if r["npn"]:
                parts = ", ".join(f"{k} {100 * v:.0f}%" for k, v in r["npn"].items())
                lines += ["", f"Signal input npn13G2, by its sources: {parts}."]
            lines += ["", "Largest single devices (the extraction's instance numbers in dualpre):", "",
                      "| Device | Share | ENC alone (fC) |", "|---|---|---|"]
            for path, share in r["devices"][:12]:
                lines.append(f"| {path} | {100 * share:.1f}% | {r['enc_fc'] * math.sqrt(share):.3f} |")
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--no-run", action="store_true", help="read the runs already in build/noisetable/")
    args = parser.parse_args(argv)
    try:
        ROLES.update(extracted_roles())
        if not args.no_run:
            for corner in args.corners:
                run(corner)
        results = {corner: {node: analyse(ROOT / "build/noisetable" / corner, node) for node in NODES}
                   for corner in args.corners}
    except MeasureError as error:
        sys.exit(f"noise_table: {error}")
    OUT.write_text(markdown(results))
    for corner, nodes in results.items():
        for node, r in nodes.items():
            print(f"{corner} {node}: ENC {r['enc_fc']:.4f} fC, gain2 {r['gain_mv_fc']:.3f} mV/fC, {r['vrms_uv']:.0f} uV rms, "
                  f"f0 {r['f0_mhz']:.1f} MHz, above 80 MHz {100 * r['above80']:.0f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
