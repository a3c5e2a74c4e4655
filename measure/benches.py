"""The figures of each row bench, from the tables its deck wrote in $SIGNOFF_DIR.

    python3 -m measure.benches BENCH      (signoff runs it as the bench's post, from the root)

Each deck and its function here share the pulse times of benches/stimulus.inc that the deck sets;
they are written in both places, next to each other's name. Every fC figure but the gain row is
divided by the gain of the bench's own 2 fC pulse (design review D10), printed beside it.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from . import charge, enc, jitter, loop, noisehits as rice, npn, raw, recovery
from .waves import column, mean, peak, pulses, read_table, window

NS = 1e-9


def folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise MeasureError("SIGNOFF_DIR is not set: run as a bench's post") from None


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def say(name, value):
    print(f"{name} = {value:.6g}")


def hits(table, start=-np.inf, stop=np.inf):
    """HIT pulses (rise, fall) between start and stop, at 30% and 70% of the supply."""
    return pulses(column(table, "time"), column(table, "v(hitp)"), 0.3 * vdd(), 0.7 * vdd(), start, stop)


def gain_of(table, t0, charge_fc, base_from=40 * NS):
    """(gain in V/fC, baseline, peak time) of the pulse of charge_fc starting at t0."""
    t, d = column(table, "time"), column(table, "d")
    base = mean(t, d, t0 - base_from, t0 - 2 * NS)
    when, top = peak(t, d, t0, t0 + 100 * NS)
    gain = (top - base) / charge_fc
    if not gain > 0:
        raise MeasureError(f"the {charge_fc:g} fC pulse at {t0 / NS:g} ns gives no positive peak at the comparator input")
    return gain, base, when


def gain2(table, t0=100 * NS):
    gain, _, _ = gain_of(table, t0, 2.0)
    say("gain2_mv_fc", gain * 1e3)
    return gain


def pulse20():
    table = read_table(folder() / "pulse20.txt")
    gain, _, when = gain_of(table, 100 * NS, 20.0)
    say("gain_mv_fc", gain * 1e3)
    say("peaking_ns", (when - 100 * NS) / NS)
    fires = hits(table, 100 * NS)
    if fires:
        say("fire_ns", (fires[0][0] - 100 * NS) / NS)


def noise():
    g = gain2(read_table(folder() / "noise_gain.txt"))
    spectrum = read_table(folder() / "noise.txt")
    say("vnoise_uv", enc.rms(column(spectrum, "frequency"), column(spectrum, "onoise_spectrum")) * 1e6)
    say("enc_fc", enc.enc_fc(column(spectrum, "frequency"), column(spectrum, "onoise_spectrum"), g))


def noisehits():
    # the ramp of benches/noisehits.sp starts at 400 ns; its idle level is read over 300 to 400 ns
    table = read_table(folder() / "noisehits_trip.txt")
    gain2(table)
    t = column(table, "time")
    trip = rice.static_trip(t, column(table, "dd"), column(table, "fire"), 400 * NS, 0.3 * vdd(), 0.7 * vdd(), 300 * NS)
    spectrum = read_table(folder() / "noisehits_noise.txt")
    freq, density = column(spectrum, "frequency"), column(spectrum, "onoise_spectrum")
    sigma = enc.rms(freq, density)
    say("sigma_mv", sigma * 1e3)
    say("f0_mhz", rice.rms_frequency(freq, density) / 1e6)
    say("trip_mv", trip * 1e3)
    say("trip_sigma", trip / sigma)
    say("rate_hz", rice.rate(freq, density, trip))


def recovery_bench():
    table = read_table(folder() / "recovery.txt")
    g = gain2(table)
    t, d = column(table, "time"), column(table, "d")
    t0 = 600 * NS
    base = mean(t, d, t0 - 40 * NS, t0 - 2 * NS)
    residual, undershoot = recovery.residual_and_undershoot(t, d, base, t0, g)
    say("residual_fc", residual)
    say("undershoot_fc", undershoot)


def double():
    table = read_table(folder() / "double.txt")
    t1, t2 = 100 * NS, 130 * NS
    say("first_fires", len(hits(table, t1, t2)))
    say("refires", len([p for p in hits(table, t1) if p[0] >= t2]))


def ripple():
    table = read_table(folder() / "ripple.txt")
    g = gain2(table)
    t, d = column(table, "time"), column(table, "d")
    # the squares of benches/ripple.sp: on VDD from 300 to 700 ns, on VSS from 850 to 1250 ns
    for pin, start in (("VDD", 300 * NS), ("VSS", 850 * NS)):
        stop = start + 400 * NS
        if t[-1] < stop:
            raise MeasureError(f"the ripple record ends before the square on {pin} has run")
        base = mean(t, d, start - 50 * NS, start - 2 * NS)
        _, dw = window(t, d, start + 20 * NS, stop)
        print(f"* ripple on {pin}")
        say("false_hits", len(hits(table, start, stop)))
        say("ripple_fc", float(np.max(np.abs(dw - base))) / g)


# benches/offset.sp: the probe's triangle from -isw at 500 ns up over 2 us and back over 2 us.
OFFSET_T0, OFFSET_SWEEP = 500 * NS, 2e-6


def offset():
    """The trip point's offset: the mean of d at the fire and at the release, less d's idle level
    before the 2 fC pulse, over that pulse's gain (trip_mv, hysteresis_mv, trip_fc)."""
    table = read_table(folder() / "offset.txt")
    g = gain2(table)
    t, d, fire = column(table, "time"), column(table, "d"), column(table, "fire")
    idle = mean(t, d, 60 * NS, 98 * NS)
    found = pulses(t, fire, 0.3 * vdd(), 0.7 * vdd(), OFFSET_T0, OFFSET_T0 + 2 * OFFSET_SWEEP)
    if len(found) != 1 or found[0][1] is None:
        raise MeasureError(f"{len(found)} trips in the sweep, not one that fires and releases")
    rise, fall = found[0]
    d_rise, d_fall = (float(np.interp(when, t, d)) for when in (rise, fall))
    trip = (d_rise + d_fall) / 2 - idle
    say("trip_mv", trip * 1e3)
    say("hysteresis_mv", (d_rise - d_fall) * 1e3)
    say("trip_fc", trip / g)


# benches/stress.sp: the 120 fC pulse at 400 ns, the 1.2 pC pulse at 1.4 us, once under the supply
# square and once under the ground square (two records). Forward base-collector voltage is judged
# under pulses up to 120 fC, so over each record before the 1.2 pC pulse.
STRESS_OVERLOAD_T = 1.4e-6


def stress():
    for square, name in (("supply", "stress_vdd.raw"), ("ground", "stress_vss.raw")):
        print(f"* {square} square")
        bench_npn(folder() / name, vbc_stop=STRESS_OVERLOAD_T)


def startup():
    folder_ = folder()
    table = read_table(folder_ / "startup.txt")
    t1 = 110e-6
    say("fires", len(hits(table, t1 - 1e-6)))
    bench_npn(folder_ / "startup.raw")


def bench_npn(raw_path, vbc_stop=None):
    """vce_max and vbe_rev_max over the whole record; with vbc_stop, vbc_fwd_max (the largest
    forward base-collector voltage) over the record before vbc_stop."""
    deck = (folder() / "run.sp").read_text()
    cells = (folder() / "cells.spice").read_text()
    path, nets = npn.top_instance(deck, "butrel")
    devices = npn.instances(deck + "\n" + cells, "butrel", path, nets)
    waves = raw.read_raw(raw_path)
    vce, vce_at, vbe, vbe_at = npn.worst(devices, waves)
    print(f"* {len(devices)} npn13G2 instances; largest |VCE| at {vce_at}, largest reverse VBE at {vbe_at}")
    say("vce_max", vce)
    say("vbe_rev_max", vbe)
    if vbc_stop is not None:
        if "time" not in waves:
            raise MeasureError(f"{raw_path.name} has no time vector")
        vbc, vbc_at = npn.worst_vbc(devices, waves, waves["time"], vbc_stop)
        print(f"* largest forward VBC before {vbc_stop * 1e9:g} ns at {vbc_at}")
        say("vbc_fwd_max", vbc)


def tian(name):
    """(frequency, loop gain T) from a table of Tian's two injections (v_o, v_f and i_x, real and
    imaginary parts) that a loop deck wrote."""
    table = read_table(folder() / name)
    v_o = column(table, "vo_re") + 1j * column(table, "vo_im")
    v_f = column(table, "vf_re") + 1j * column(table, "vf_im")
    i_x = column(table, "ix_re") + 1j * column(table, "ix_im")
    return column(table, "frequency"), loop.loop_gain(v_o, v_f, i_x)


def loop_bench():
    margins = []
    for side in ("signal", "dummy"):
        freq, gain = tian(f"loop_{side}.txt")
        margin, crossover = loop.phase_margin(freq, gain)
        margins.append(margin)
        say(f"pm_{side}_deg", margin)
        say(f"fc_{side}_mhz", crossover / 1e6)
        nearest, where = loop.vector_margin(freq, gain)
        say(f"vm_{side}", nearest)
        say(f"vm_{side}_ghz", where / 1e9)
    say("pm_min_deg", min(margins))


def blr_cmloop():
    """The restorer's common-mode loop (benches/blr_cmloop.sp): phase margin, its crossover, the
    loop gain at the sweep's low end (1 Hz, DC for this loop), and the least |1 + T| over the sweep."""
    freq, gain = tian("blr_cmloop.txt")
    margin, crossover = loop.phase_margin(freq, gain)
    say("pm_deg", margin)
    say("fc_mhz", crossover / 1e6)
    say("gain_dc", abs(gain[0]))
    nearest, where = loop.vector_margin(freq, gain)
    say("vm", nearest)
    say("vm_mhz", where / 1e6)


def ptat_loop():
    """The PTAT cell's positive-feedback loop (benches/ptat_loop.sp): its gain at the sweep's low end
    (1 Hz, where it is the operating point's: the cell's first pole is near 1 MHz), the largest |T|
    over the sweep, and the least |1 + T|."""
    freq, gain = tian("ptat_loop.txt")
    returned, _ = loop.positive_feedback_gain(freq, gain)
    say("gain_dc", returned)
    largest, where = loop.largest_gain(freq, gain)
    say("gain_max", largest)
    say("gain_max_mhz", where / 1e6)
    nearest, where = loop.vector_margin(freq, gain)
    say("vm", nearest)
    say("vm_mhz", where / 1e6)


def chain():
    table = read_table(folder() / "chain.txt")
    # pulses of benches/chain.sp: (charge, start, expected fires; None where it is not judged)
    plan = [(1.5, 100, None), (2.0, 600, None), (2.5, 1100, None), (3.0, 1600, None), (3.5, 2100, None),
            (20.0, 2600, 1), (2.5, 2630, None), (1.0, 3100, 0), (4.0, 3600, 1), (20.0, 4100, 1), (120.0, 4600, 1)]
    errors, widths = 0, []
    starts = [start for _, start, _ in plan] + [5100]
    for (charge, start, expected), stop in zip(plan, starts[1:]):
        found = hits(table, start * NS, stop * NS)
        print(f"* {charge:g} fC at {start} ns: {len(found)} fire(s)")
        if expected is not None:
            errors += abs(len(found) - expected)
    everything = hits(table, 0)
    for rise, fall in everything:
        if fall is None:
            raise MeasureError(f"HIT is still high at the end of the record (rose at {rise / NS:.1f} ns)")
        widths.append((fall - rise) / NS)
    say("fire_errors", errors)
    if not widths:
        raise MeasureError("no fire at all in the chain bench")
    say("width_min_ns", min(widths))
    say("fires_total", len(widths))


# benches/overload.sp: the 1.2 pC pulse at 200 ns, the 4 fC pulse at 500 ns; the 4 fC pulse's fire must
# start within 100 ns of it.
OVERLOAD_T1, OVERLOAD_T2, REFIRE_WINDOW = 200 * NS, 500 * NS, 100 * NS


def overload():
    """refires: fires of the 4 fC pulse 300 ns after 1.2 pC (one expected); fire_errors: every other
    wrong count (a fire before the 1.2 pC pulse, the 1.2 pC pulse firing other than once, any fire
    after the 4 fC pulse's window)."""
    table = read_table(folder() / "overload.txt")
    t, d = column(table, "time"), column(table, "d")
    if t[-1] < OVERLOAD_T2 + 4 * REFIRE_WINDOW:
        raise MeasureError("the overload record ends too soon after the 4 fC pulse")
    fires = hits(table, 0)
    before = [rise for rise, _ in fires if rise < OVERLOAD_T1]
    first = [rise for rise, _ in fires if OVERLOAD_T1 <= rise < OVERLOAD_T2]
    refire = [rise for rise, _ in fires if OVERLOAD_T2 <= rise < OVERLOAD_T2 + REFIRE_WINDOW]
    late = [rise for rise, _ in fires if rise >= OVERLOAD_T2 + REFIRE_WINDOW]
    for rise in late:
        print(f"* a late fire at {rise / NS:.1f} ns")
    base = mean(t, d, OVERLOAD_T1 - 80 * NS, OVERLOAD_T1 - 2 * NS)
    say("shift_mv", (mean(t, d, OVERLOAD_T2 - 20 * NS, OVERLOAD_T2 - 2 * NS) - base) * 1e3)
    say("first_fires", len(first))
    say("refires", len(refire))
    say("fire_errors", len(before) + abs(len(first) - 1) + len(late))


def walk():
    from .walk import walk_ns
    table = read_table(folder() / "walk.txt")
    times = {}
    for charge, start in ((4.0, 100), (20.0, 600), (120.0, 1100)):
        found = hits(table, start * NS, (start + 400) * NS)
        times[charge] = found[0][0] - start * NS if found else None
    say("walk_ns", walk_ns(times))


# ---- charge mode (architecture, "Time-over-threshold mode") ------------------------------------

def hit_record(name):
    """(table, HIT pulses over the whole record, HIT high at the record's end)."""
    table = read_table(folder() / name)
    v = column(table, "v(hitp)")
    return table, hits(table), bool(v[-1] > 0.5 * vdd())


# benches/qwidth.sp: (charge in fC, start in ns), 1.5 us apart, charge mode from t = 0
QWIDTH_PLAN = [(4.0, 2000), (10.0, 3500), (20.0, 5000), (50.0, 6500), (100.0, 8000), (200.0, 9500)]


def qwidth():
    """k_ns_fc and t0_ns by least squares of HIT width against charge, inl_pct (largest deviation
    from that line, in % of k x 200 fC), mono_errors and the six widths."""
    _, found, _ = hit_record("qwidth.txt")
    widths = []
    for q, start in QWIDTH_PLAN:
        width = charge.width_of(found, start * NS) / NS
        widths.append(width)
        say(f"w{q:g}_ns", width)
    k, t0, inl, mono = charge.line([q for q, _ in QWIDTH_PLAN], widths)
    say("k_ns_fc", k)
    say("t0_ns", t0)
    say("inl_pct", inl)
    say("mono_errors", mono)


# benches/qpile.sp: three transients, each from its own operating point, charge mode from t = 0
# (start times in ns): qpile_alone.txt 20 fC at 2000; qpile_late.txt 200 fC at 2000 (its width is
# the 200 fC width alone: it ends before the next pulse) and 20 fC at 3000; qpile_near.txt 200 fC
# at 2000 and 20 fC at 2300.
QPILE_T0, QPILE_LATE, QPILE_NEAR = 2000 * NS, 3000 * NS, 2300 * NS


def qpile():
    _, alone, _ = hit_record("qpile_alone.txt")
    _, late, _ = hit_record("qpile_late.txt")
    _, near, near_end = hit_record("qpile_near.txt")
    w20 = charge.width_of(alone, QPILE_T0) / NS
    w200 = charge.width_of(late, QPILE_T0) / NS
    w20_late = charge.width_of(late, QPILE_LATE) / NS
    w200_near = charge.width_of(near, QPILE_T0) / NS
    say("w20_alone_ns", w20)
    say("w200_alone_ns", w200)
    say("w20_late_ns", w20_late)
    say("w200_near_ns", w200_near)
    say("late_err_ns", abs(w20_late - w20))
    say("first_err_ns", abs(w200_near - w200))
    # every rising edge of the near case's record, a HIT still high at its end included
    say("pile_hits", len(near))
    say("pile_stuck", charge.stuck(near, near_end))


# benches/qmode.sp: two transients with the same tube pulses (fC, ns); MODE (2 ns edges) rises at
# 100 ns in both, then falls and rises again at the turns (ns) of each record
QMODE_PULSES = [(200.0, 2000), (20.0, 2600), (20.0, 5200)]
QMODE_RUNS = [("qmode_gate.txt", (100, 2025, 3200)), ("qmode_run.txt", (100, 2200, 3000))]


def qmode():
    """stuck_hit: 1 if HIT is high at the end or longer than the longest legal width in either
    record; false_hits: HIT rising edges with no pulse start in the 20 ns before them; missed_hits:
    pulses with no HIT rising edge in the 20 ns after their start (both records)."""
    starts = [start * NS for _, start in QMODE_PULSES]
    stuck, false, missed = 0, 0, 0
    for name, turns in QMODE_RUNS:
        _, found, end_high = hit_record(name)
        print(f"* {name}: MODE turns at {', '.join(f'{turn} ns' for turn in turns)}")
        for rise, fall in found:
            print(f"* HIT {rise / NS:.1f} ns to {'the end' if fall is None else f'{fall / NS:.1f} ns'}")
        rises = [rise for rise, _ in found]
        stuck = max(stuck, charge.stuck(found, end_high))
        false += len(charge.unexplained(rises, starts))
        missed += len([start for start in starts if not any(start <= rise <= start + 20 * NS for rise in rises)])
    say("stuck_hit", stuck)
    say("false_hits", false)
    say("missed_hits", missed)


# benches/qstress.sp: the stress bench in charge mode, the 120 fC pulse at 2 us and the 1.2 pC pulse
# at 3 us, under the supply square and under the ground square
QSTRESS_OVERLOAD_T = 3e-6


def qstress():
    for square, name in (("supply", "qstress_vdd.raw"), ("ground", "qstress_vss.raw")):
        print(f"* {square} square, charge mode")
        bench_npn(folder() / name, vbc_stop=QSTRESS_OVERLOAD_T)


# benches/qjitter.sp: a 20 fC pulse at 2 us, charge mode from t = 0
QJITTER_T1 = 2000 * NS


def qjitter():
    """jitter_ns: the rms voltage at the gate's end (idle noise held plus the gate's integral) and
    the threshold's noise, over the run-down slope; the idle-only figure beside it."""
    table = read_table(folder() / "qjitter.txt")
    t = column(table, "time")
    xc = column(table, "v(xdut.xstr.xc)")
    found = hits(table, QJITTER_T1)
    charge.width_of(found, QJITTER_T1)
    rise, fall = found[0]
    latch = pulses(t, column(table, "v(xdut.xstr.l)"), 0.3 * vdd(), 0.7 * vdd(), QJITTER_T1)
    run = pulses(t, column(table, "v(xdut.xstr.run)"), 0.3 * vdd(), 0.7 * vdd(), QJITTER_T1)
    if len(latch) != 1 or len(run) != 1 or run[0][1] is None:
        raise MeasureError(f"{len(latch)} busy pulses and {len(run)} run-downs after the pulse, not one each")
    gate = run[0][0] - latch[0][0]
    if not gate > 0:
        raise MeasureError("the run-down starts before the busy latch is set")
    start, stop = run[0]
    rate = jitter.slope(t, xc, start + 0.2 * (stop - start), stop - 0.2 * (stop - start))
    spectrum = read_table(folder() / "qjitter_xc.txt")
    freq, density = column(spectrum, "frequency"), column(spectrum, "onoise_spectrum")
    threshold = read_table(folder() / "qjitter_vth.txt")
    impedance = read_table(folder() / "qjitter_z.txt")
    # ngspice's .ac and .noise grids of one dec sweep differ near its end: Z (smooth) is
    # interpolated onto the noise grid, which its sweep must span
    fz = column(impedance, "frequency")
    if not (fz[0] <= freq[0] * (1 + 1e-9) and fz[-1] >= freq[-1] * (1 - 1e-9)) or np.any(np.diff(fz) <= 0):
        raise MeasureError("the impedance sweep does not span the noise sweep")
    z_own = column(impedance, "z_re") + 1j * column(impedance, "z_im")
    c = jitter.capacitance(fz, z_own, 150e6)
    z = np.interp(np.log(freq), np.log(fz), z_own.real) + 1j * np.interp(np.log(freq), np.log(fz), z_own.imag)
    vth_freq = column(threshold, "frequency")
    if vth_freq.shape != freq.shape or not np.allclose(vth_freq, freq, rtol=1e-9, atol=0):
        raise MeasureError("the two noise sweeps differ in frequency")
    idle = enc.rms(freq, density)
    end = jitter.end_of_gate_rms(freq, density, z, c, gate)
    vth = enc.rms(freq, column(threshold, "onoise_spectrum"))
    say("width_ns", (fall - rise) / NS)
    say("gate_ns", gate / NS)
    say("slope_mv_ns", rate * 1e-6)
    say("c_pf", c * 1e12)
    say("sigma_idle_uv", idle * 1e6)
    say("sigma_end_uv", end * 1e6)
    say("sigma_vth_uv", vth * 1e6)
    say("jitter_idle_ns", np.hypot(idle, vth) / rate / NS)
    say("jitter_ns", np.hypot(end, vth) / rate / NS)


# benches/qstartup.sp: the startup ramp (0 to vdd in 100 us) with MODE high, a 20 fC pulse at 110 us
QSTARTUP_T1 = 110e-6


def qstartup():
    """fires: HIT rising edges from 1 us before the pulse; stuck_hit: HIT high 1 us before the
    pulse (9 us after the supply is up) or at the end, or longer than the longest legal width;
    ramp_hits: HIT rising edges before that (printed, not judged); vce_max, vbe_rev_max."""
    table, found, end_high = hit_record("qstartup.txt")
    t, v = column(table, "time"), column(table, "v(hitp)")
    judged = QSTARTUP_T1 - 1e-6
    if t[-1] < QSTARTUP_T1 + 600 * NS:
        raise MeasureError("the record ends less than 600 ns after the pulse")
    high_before = bool(np.interp(judged, t, v) > 0.5 * vdd())
    say("fires", len([rise for rise, _ in found if rise >= judged]))
    say("ramp_hits", len([rise for rise, _ in found if rise < judged]))
    say("stuck_hit", max(charge.stuck(found, end_high), int(high_before)))
    bench_npn(folder() / "qstartup.raw")


BENCHES = {"pulse20": pulse20, "noise": noise, "noisehits": noisehits, "recovery": recovery_bench, "double": double,
           "ripple": ripple, "offset": offset, "stress": stress, "startup": startup, "loop": loop_bench, "chain": chain,
           "blr_cmloop": blr_cmloop, "ptat_loop": ptat_loop,
           "walk": walk, "overload": overload,
           "qwidth": qwidth, "qpile": qpile, "qmode": qmode, "qstartup": qstartup,
           "qstress": qstress, "qjitter": qjitter}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m measure.benches {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
