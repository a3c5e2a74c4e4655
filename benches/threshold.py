#!/usr/bin/env python3
"""threshold: the channel's threshold by charge bisection at the nominal threshold current.

A command bench: each step is one ngspice run of the whole channel (the cells that signoff hands
over in $SIGNOFF_NETLIST, under the corner's $SIGNOFF_HEADER) with one tube pulse of charge q;
it fires when HIT rises within 120 ns of the pulse's start. The bracket is 1 to 4 fC (the chain
bench holds 1 fC silent and 4 fC firing at every corner; a threshold outside it fails the bench) and
the resolution 0.05 fC: eight runs, two fewer than from 0.5 to 8 fC. Steps of 0.1 ns at most: the
same eight decisions at tt as with 50 ps (2.008 fC), 152 s against 251 s (signoff sim threshold,
tt, on 97ad967). Prints threshold_fc; exits non-zero when any run fails.
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.threshold import bisect  # noqa: E402
from measure.waves import column, pulses, read_table  # noqa: E402

T1 = 100e-9

DECK = """* threshold step: one {q:g} fC pulse
.include {header}
.include {netlist}
.include {root}/benches/stimulus.inc
.include {root}/cells/butrel.sp
.include {root}/benches/nodeset.inc
.param q1={q:g}f t1=100n
{ith_line}xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
chit hitp vss 100f
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save hitp
tran 50p 220n 0 0.1n
wrdata {table} v(hitp)
.endc
.end
"""


def ith_line():
    """The threshold current that signoff passes (--at ith=..., as SIGNOFF_ITH: signoff names each
    parameter's variable in capitals), else stimulus.inc's nominal: an empty line, so that the deck
    is the one without --at. The line comes after stimulus.inc's .param ith, and ngspice keeps the
    later one."""
    ith = os.environ.get("SIGNOFF_ITH", "")
    return f".param ith={ith}\n" if ith else ""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs = []

    def fires(q):
        name = f"step{len(runs):02d}"
        deck = folder / f"{name}.sp"
        table = folder / f"{name}.txt"
        deck.write_text(DECK.format(q=q, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                    root=ROOT, table=table, ith_line=ith_line()))
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or not table.is_file():
            raise MeasureError(f"ngspice failed at {q:g} fC (see {name}.log)")
        data = read_table(table)
        fired = bool(pulses(column(data, "time"), column(data, "v(hitp)"), 0.3 * vdd, 0.7 * vdd, T1))
        runs.append((q, fired))
        print(f"* {q:.4g} fC: {'fires' if fired else 'silent'}")
        return fired

    try:
        threshold = bisect(fires, 1.0, 4.0, 0.05)
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"error: threshold: {error}", file=sys.stderr)
        return 1
    print(f"threshold_fc = {threshold:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
