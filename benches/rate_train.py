#!/usr/bin/env python3
"""rate_train: the whole channel as transistors on the seeded 5 MHz train that the rate bench's
model is judged against (architecture, "Model").

    python3 benches/rate_train.py [PULSE20_RUN]       (make rate-train)

The train is measure.rate's: SEED, COUNT pulses at RATE from START (20 pulses at 5 MHz span about
4 us), charges from the truncated exponential spectrum. The tube current goes in as PWL points in
the deck (ngspice 45 rejects pwl(file=...) on an I source) through benches/stimulus.inc's
24 Ohm / 10 pF / 22 pF network, with every B-source pulse left out (all q = 0).

The kit header, the netlist of the cells (the core from its extraction) and the .spiceinit come
from a run folder of `signoff sim signoff/butrel.toml pulse20 --corner tt` (default
build/signoff/butrel.sim.pulse20), whose pulse20.txt also gives the transistors' 20 fC gain. The
run writes build/rate_train/ (deck, log, table of cmp_p - cmp_n and HIT, result.json) and prints
efficiency, shift_fc and shift_sign; it exits non-zero when the simulation or a measure fails.
"""
import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, rate  # noqa: E402
from measure.waves import column, mean, peak, pulses, read_table  # noqa: E402

RATE = 5e6
COUNT = 20
SEED = 1
START = 1e-6          # the first arrival comes after 1 us of idle channel: the baseline window
TAIL = 300e-9         # the record runs this long after the last arrival
IDLE = (0.5e-6, 0.95e-6)
OUT = ROOT / "build" / "rate_train"

DECK = """* rate_train: the channel as transistors on a seeded {rate_mhz:g} MHz train of {count} pulses (seed {seed})
{header}
.include {netlist}
.include {root}/benches/stimulus.inc
.include {root}/cells/butrel.sp
.include {root}/benches/nodeset.inc
* the train's tube current, in the same place and direction as stimulus.inc's btube
itrain tube vss pwl(
{points})
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
chit hitp vss 100f
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save xdut.cmp_p xdut.cmp_n hitp
tran 0.1n {stop:.6g} 0 0.2n
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata {table} d v(hitp)
.endc
.end
"""


def the_train():
    """(arrivals in s, charges in fC, stop in s) of the train that the model is compared on."""
    times, charges = rate.train(RATE, COUNT, SEED, START)
    return times, charges, float(times[-1] + TAIL)


def pwl_text(times, charges, stop):
    grid, current = rate.pwl_points(times, charges, stop)
    return "\n".join(f"+ {t:.12e} {i:.9e}" for t, i in zip(grid, current))


def header_of(run_sp):
    """The kit lines of a signoff deck: everything before its `.include cells.spice`."""
    lines = []
    for line in Path(run_sp).read_text().splitlines():
        if line.strip().lower() == ".include cells.spice":
            return "\n".join(lines)
        lines.append(line)
    raise MeasureError(f"{run_sp} has no '.include cells.spice' line")


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "butrel.sim.pulse20"
    tt = run / "spec" / "pulse20" / "tt"
    try:
        for need in (tt / "run.sp", tt / "cells.spice", tt / "pulse20.txt", run / "spice" / ".spiceinit"):
            if not need.is_file():
                raise MeasureError(f"{need} is missing: run `signoff sim signoff/butrel.toml pulse20 --corner tt`")
        vdd = 3.3
        gain20, _, _ = gain_of(read_table(tt / "pulse20.txt"))
        OUT.mkdir(parents=True, exist_ok=True)
        shutil.copy(run / "spice" / ".spiceinit", OUT / ".spiceinit")
        shutil.copy(tt / "cells.spice", OUT / "cells.spice")
        times, charges, stop = the_train()
        table = OUT / "train.txt"
        table.unlink(missing_ok=True)
        (OUT / "train.sp").write_text(DECK.format(
            rate_mhz=RATE / 1e6, count=COUNT, seed=SEED, header=header_of(tt / "run.sp"),
            netlist=OUT / "cells.spice", root=ROOT, points=pwl_text(times, charges, stop), stop=stop,
            table=table))
        done = subprocess.run(["ngspice", "-b", "train.sp"], cwd=OUT, capture_output=True, text=True, timeout=7200)
        (OUT / "train.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or not table.is_file():
            raise MeasureError(f"ngspice failed (exit {done.returncode}, see {OUT / 'train.log'})")
        data = read_table(table)
        t, d, hit = column(data, "time"), column(data, "d"), column(data, "v(hitp)")
        fires = pulses(t, hit, 0.3 * vdd, 0.7 * vdd)
        counted, sent, eff = rate.efficiency(times, fires)
        base = mean(t, d, *IDLE)
        shift, sign = rate.baseline_shift(t, d, times, base, gain20)
        widths = [f - r for r, f in fires if f is not None]
        result = {"rate_hz": RATE, "count": COUNT, "seed": SEED, "start_s": START, "stop_s": stop,
                  "gain_mv_fc": gain20 * 1e3, "baseline_v": base, "pulses": sent, "counted": counted,
                  "efficiency": eff, "shift_fc": shift, "shift_sign": sign, "fires": len(fires),
                  "mean_fire_ns": sum(widths) / len(widths) * 1e9 if widths else None,
                  "pulse20_run": str(run), "commit": commit()}
    except (MeasureError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: rate_train: {error}", file=sys.stderr)
        return 1
    (OUT / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    for key in ("gain_mv_fc", "pulses", "counted", "efficiency", "shift_fc", "shift_sign", "mean_fire_ns"):
        print(f"{key} = {result[key]}")
    return 0


def commit():
    """The project's commit, marked when the tree has uncommitted changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0:
        raise MeasureError("git rev-parse failed: the run's commit is unknown")
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def gain_of(table, t0=100e-9, charge_fc=20.0):
    """(gain in V/fC, baseline, peak time) of pulse20's 20 fC pulse at 100 ns, as its bench takes it."""
    t, d = column(table, "time"), column(table, "d")
    base = mean(t, d, t0 - 40e-9, t0 - 2e-9)
    when, top = peak(t, d, t0, t0 + 100e-9)
    gain = (top - base) / charge_fc
    if not gain > 0:
        raise MeasureError("pulse20 gives no positive peak at the comparator input")
    return gain, base, when


if __name__ == "__main__":
    sys.exit(main(sys.argv))
