"""Charge-mode measurements (measure.charge) and the charge-mode bench posts of measure.benches on
tables with known answers, and on missing or garbled input."""
import re
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, benches, charge

from conftest import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NS = 1e-9


def hit_table(path, spans, end, step=0.5, extra=None):
    """A wrdata table of time and v(hitp): HIT at 3.3 V over each (rise, fall) span in ns (fall None:
    high to the end)."""
    t = np.arange(0, end, step) * NS
    v = 0 * t
    for rise, fall in spans:
        v = np.where((t > rise * NS) & (t < (end + 1 if fall is None else fall) * NS), 3.3, v)
    names, columns = ["time", "v(hitp)"], [t, v]
    for name, col in (extra or {}).items():
        names.append(name)
        columns.append(col(t))
    rows = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


# ---- the width line ---------------------------------------------------------------------------

Q = [4.0, 10.0, 20.0, 50.0, 100.0, 200.0]


def test_line_known_answer():
    w = [60 + 2.2 * q for q in Q]
    k, t0, inl, mono = charge.line(Q, w)
    assert k == pytest.approx(2.2) and t0 == pytest.approx(60.0)
    assert inl == pytest.approx(0.0, abs=1e-9) and mono == 0


@pytest.mark.parametrize("w", [[0.0, 2.0, 2.0], [0.0, 0.0, 2.0]])
def test_line_inl_by_hand_with_the_bend_at_either_end(w):
    # q = 0, 1, 2 fC: slope 1 ns/fC; residuals -1/3, 2/3, -1/3 (or 1/3, -2/3, 1/3) ns;
    # the largest, 2/3 ns, over the full scale 1 ns/fC x 2 fC is 33.3%; one flat step
    k, t0, inl, mono = charge.line([0.0, 1.0, 2.0], w)
    assert k == pytest.approx(1.0)
    assert t0 == pytest.approx(1 / 3 if w[1] == 2.0 else -1 / 3)
    assert inl == pytest.approx(100 / 3) and mono == 1


@pytest.mark.parametrize("w, errors", [
    ([70, 80, 80, 170, 280, 500], 1),           # two equal widths: a step that does not rise
    ([70, 80, 75, 170, 280, 500], 1),
    ([70, 80, 100, 170, 160, 150], 2),          # the top clipped and falling: two steps
])
def test_line_counts_every_step_that_does_not_rise(w, errors):
    assert charge.line(Q, w)[3] == errors


@pytest.mark.parametrize("q, w", [
    ([4, 10], [70, 80]),                          # too few
    ([4, 10, 20], [70, 80]),                      # unequal counts
    ([4, 20, 10], [70, 80, 90]),                  # charges not in order
    ([4, 10, 20], [70, np.nan, 90]),
    ([4, 10, 20], [90, 80, 70]),                  # falling: no line to read k from
])
def test_line_garbled_fails(q, w):
    with pytest.raises(MeasureError):
        charge.line(q, w)


def test_width_of_picks_the_pulse_after_its_start_and_refuses_none_two_or_open():
    found = [(2006 * NS, 2150 * NS), (3508 * NS, 3700 * NS)]
    assert charge.width_of(found, 3500 * NS) == pytest.approx(192 * NS)
    for bad, start in (([], 2000), (found + [(3530 * NS, 3540 * NS)], 3500), ([(2006 * NS, None)], 2000)):
        with pytest.raises(MeasureError):
            charge.width_of(bad, start * NS)


def test_unexplained_and_stuck():
    rises = [2007 * NS, 2030 * NS, 6502 * NS]
    assert charge.unexplained(rises, [2000 * NS, 5500 * NS]) == [2030 * NS, 6502 * NS]
    assert charge.stuck([(1 * NS, 500 * NS)], False) == 0
    assert charge.stuck([(1 * NS, 650 * NS)], False) == 1           # longer than 600 ns
    assert charge.stuck([(1 * NS, None)], False) == 1
    assert charge.stuck([], True) == 1                              # high from the record's start


# ---- qwidth -------------------------------------------------------------------------------------

def deck_params(name):
    """The .param values of a deck, with SPICE suffixes f, n, u read."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    out = {}
    for line in (ROOT / "benches" / name).read_text().splitlines():
        if line.startswith(".param") or line.startswith("+"):
            for key, value in re.findall(r"(\w+)=([0-9.]+[fpnu]?)\b", line):
                out[key] = float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
    return out


def test_qwidth_plan_is_the_decks():
    deck = ROOT / "benches/qwidth.sp"
    if not deck.is_file():
        pytest.xfail("benches/qwidth.sp is the stretcher's bench and not merged yet")
    p = deck_params("qwidth.sp")
    assert p["mode"] == 0 and p["tmode1"] == pytest.approx(100 * NS)
    for slot, (q, start) in enumerate(benches.QWIDTH_PLAN, 1):
        assert p[f"q{slot}"] == pytest.approx(q * 1e-15) and p[f"t{slot}"] == pytest.approx(start * NS)


def qwidth_spans(widths):
    return [(start + 7, start + 7 + w) for (_, start), w in zip(benches.QWIDTH_PLAN, widths)]


def test_qwidth_known_line(run, capsys):
    widths = [60 + 2.25 * q for q, _ in benches.QWIDTH_PLAN]
    hit_table(run / "qwidth.txt", qwidth_spans(widths), 10500)
    assert benches.main(["x", "qwidth"]) == 0
    got = figures(capsys)
    assert got["k_ns_fc"] == pytest.approx(2.25, abs=0.01)
    assert got["t0_ns"] == pytest.approx(60, abs=0.5)
    assert got["inl_pct"] < 0.1 and got["mono_errors"] == 0
    assert got["w200_ns"] == pytest.approx(510, abs=0.5)


def test_qwidth_non_monotonic_top(run, capsys):
    widths = [70, 85, 110, 180, 300, 290]
    hit_table(run / "qwidth.txt", qwidth_spans(widths), 10500)
    assert benches.main(["x", "qwidth"]) == 0
    assert figures(capsys)["mono_errors"] == 1


@pytest.mark.parametrize("case", ["missing", "no hit", "one pulse lost", "stuck at the end", "garbled"])
def test_qwidth_fails_without_every_width(run, capsys, case):
    widths = [60 + 2.25 * q for q, _ in benches.QWIDTH_PLAN]
    spans = qwidth_spans(widths)
    if case == "missing":
        pass
    elif case == "garbled":
        (run / "qwidth.txt").write_text((CASES / "garbled_table.txt").read_text())
    else:
        spans = {"no hit": [], "one pulse lost": spans[:2] + spans[3:],
                 "stuck at the end": spans[:5] + [(spans[5][0], None)]}[case]
        hit_table(run / "qwidth.txt", spans, 10500)
    assert benches.main(["x", "qwidth"]) == 1


# ---- qpile ----------------------------------------------------------------------------------------

def pile_tables(run, w20=95, w200=510, w20_late=97, w200_near=512, near_extra=()):
    hit_table(run / "qpile_alone.txt", [(2007, 2007 + w20)], 2600)
    hit_table(run / "qpile_late.txt", [(2006, 2006 + w200), (3007, 3007 + w20_late)], 3600)
    hit_table(run / "qpile_near.txt", [(2006, 2006 + w200_near)] + list(near_extra), 3200)


def test_qpile_known_errors_and_one_hit(run, capsys):
    pile_tables(run)
    assert benches.main(["x", "qpile"]) == 0
    got = figures(capsys)
    assert got["late_err_ns"] == pytest.approx(2.0, abs=0.01)
    assert got["first_err_ns"] == pytest.approx(2.0, abs=0.01)
    assert got["pile_hits"] == 1 and got["pile_stuck"] == 0


def test_qpile_errors_are_magnitudes_in_either_order(run, capsys):
    pile_tables(run, w20_late=90, w200_near=500)
    assert benches.main(["x", "qpile"]) == 0
    got = figures(capsys)
    assert got["late_err_ns"] == pytest.approx(5.0, abs=0.01)
    assert got["first_err_ns"] == pytest.approx(10.0, abs=0.01)


def test_qpile_counts_a_second_hit_after_the_run_down(run, capsys):
    # the 20 fC pulse comes back as a hit of its own once the 200 fC run-down ends
    pile_tables(run, near_extra=[(2530, 2620)])
    assert benches.main(["x", "qpile"]) == 0
    assert figures(capsys)["pile_hits"] == 2


@pytest.mark.parametrize("drop", ["qpile_alone.txt", "qpile_late.txt", "qpile_near.txt"])
def test_qpile_missing_table_fails(run, drop):
    pile_tables(run)
    (run / drop).unlink()
    assert benches.main(["x", "qpile"]) == 1


def test_qpile_late_pulse_lost_fails(run):
    pile_tables(run)
    hit_table(run / "qpile_late.txt", [(2006, 2516)], 3600)
    assert benches.main(["x", "qpile"]) == 1


# ---- qmode ----------------------------------------------------------------------------------------

# fires of benches/qmode.sp's three pulses as a working stretcher gives them, in each record: the
# 200 fC cut short by MODE falling in its gate (gate record) or in its run-down (run record), the
# 20 fC a counting-mode one-shot, the last 20 fC a charge-mode width
QMODE_GATE = [(2006, 2033), (2607, 2628), (5207, 5290)]
QMODE_RUN = [(2006, 2205), (2607, 2628), (5207, 5290)]


def qmode_tables(run, gate=QMODE_GATE, rundown=QMODE_RUN):
    hit_table(run / "qmode_gate.txt", gate, 5500)
    hit_table(run / "qmode_run.txt", rundown, 5500)


def test_qmode_clean(run, capsys):
    qmode_tables(run)
    assert benches.main(["x", "qmode"]) == 0
    got = figures(capsys)
    assert (got["stuck_hit"], got["false_hits"], got["missed_hits"]) == (0, 0, 0)


@pytest.mark.parametrize("gate, rundown, stuck, false, missed", [
    (QMODE_GATE, QMODE_RUN + [(3010, 3200)], 0, 1, 0),                    # stale charge at MODE's rise
    (QMODE_GATE, [(2006, 2205), (2607, None)], 1, 0, 1),                  # locked high from the counting pulse
    (QMODE_GATE, [(2006, 2700)] + QMODE_RUN[2:], 1, 0, 1),                # run-down never cut: 694 ns
    (QMODE_GATE[:1] + QMODE_GATE[2:], QMODE_RUN, 0, 0, 1),                # counting mode lost
    ([(1500, 1520)] + QMODE_GATE, QMODE_RUN, 0, 1, 0),                    # a hit during the bias's settling
])
def test_qmode_faults_in_either_record(run, capsys, gate, rundown, stuck, false, missed):
    qmode_tables(run, gate, rundown)
    assert benches.main(["x", "qmode"]) == 0
    got = figures(capsys)
    assert (got["stuck_hit"], got["false_hits"], got["missed_hits"]) == (stuck, false, missed)


def test_qmode_high_from_the_start_is_stuck(run, capsys):
    qmode_tables(run, gate=[(-1, None)])
    assert benches.main(["x", "qmode"]) == 0
    assert figures(capsys)["stuck_hit"] == 1


@pytest.mark.parametrize("record", ["qmode_gate.txt", "qmode_run.txt"])
def test_qmode_missing_or_garbled_fails(run, record):
    qmode_tables(run)
    (run / record).unlink()
    assert benches.main(["x", "qmode"]) == 1
    (run / record).write_text("time v(hitp)\n0 0\n1e-9 nan\n2e-9 0\n")
    assert benches.main(["x", "qmode"]) == 1
    (run / record).write_text("time v(modep)\n0 0\n1e-9 0\n2e-9 0\n")
    assert benches.main(["x", "qmode"]) == 1                        # no HIT column


def test_qmode_times_are_the_decks():
    text = (ROOT / "benches/qmode.sp").read_text()
    p = deck_params("qmode.sp")
    assert p["mode"] == 0
    for slot, (q, start) in enumerate(benches.QMODE_PULSES, 1):
        assert p[f"q{slot}"] == pytest.approx(q * 1e-15) and p[f"t{slot}"] == pytest.approx(start * NS)
    (_, first), (_, second) = benches.QMODE_RUNS
    for slot, turn in enumerate(first, 1):
        assert p[f"tmode{slot}"] == pytest.approx(turn * NS)
    assert f"alterparam tmode2={second[1]}n" in text and f"alterparam tmode3={second[2] / 1000:g}u" in text


def test_qpile_times_are_the_decks():
    text = (ROOT / "benches/qpile.sp").read_text()
    p = deck_params("qpile.sp")
    assert p["mode"] == 0 and p["tmode1"] == pytest.approx(100 * NS) and p["t1"] == pytest.approx(benches.QPILE_T0)
    assert p["t2"] == pytest.approx(benches.QPILE_LATE)
    assert "alterparam t2=2.3u" in text and benches.QPILE_NEAR == pytest.approx(2300 * NS)


# ---- qstartup: its npn part on tests/cases/two_level.sp (three npn13G2 under xdut) ---------------

def npn_folder(run, vce=1.2):
    """run.sp and cells.spice from the two-level case, and a raw record in which xq2's collector
    (xdut.n2) stands vce above the common emitter (top_c) at the second sample."""
    text = (CASES / "two_level.sp").read_text()
    cells, top = text.split(".ends butrel")
    (run / "cells.spice").write_text(cells + ".ends butrel\n")
    (run / "run.sp").write_text("* run\n" + top)
    names = ["time", "top_a", "top_b", "top_c", "xdut.n1", "xdut.n2"]
    data = np.array([[0.0, 0.8, 0.8, 0.0, 0.8, 0.8], [1e-6, 0.8, 0.8, 0.0, 0.8, vce]])
    header = "Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 6\nNo. Points: 2\nVariables:\n"
    header += "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n"
    (run / "qstartup.raw").write_bytes(header.encode() + data.astype("<f8").tobytes())


def test_qstartup_one_fire_and_the_npn_figures(run, capsys):
    npn_folder(run)
    hit_table(run / "qstartup.txt", [(60000, 60050), (110007, 110150)], 110800, step=10)
    assert benches.main(["x", "qstartup"]) == 0
    got = figures(capsys)
    assert (got["fires"], got["ramp_hits"], got["stuck_hit"]) == (1, 1, 0)
    assert got["vce_max"] == pytest.approx(1.2) and got["vbe_rev_max"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("spans, fires, stuck", [
    ([(50000, 109500), (110007, 110150)], 1, 1),      # high from the ramp into the judged window
    ([(110007, None)], 1, 1),                         # still high at the end
    ([(110007, 110150), (110300, 110400)], 2, 0),     # a second hit
    ([], 0, 0),                                       # the pulse lost
])
def test_qstartup_wrong_counts(run, capsys, spans, fires, stuck):
    npn_folder(run)
    hit_table(run / "qstartup.txt", spans, 110800, step=10)
    assert benches.main(["x", "qstartup"]) == 0
    got = figures(capsys)
    assert (got["fires"], got["stuck_hit"]) == (fires, stuck)


def test_qstartup_short_record_or_missing_raw_fails(run):
    npn_folder(run)
    hit_table(run / "qstartup.txt", [(110007, 110100)], 110300, step=10)
    assert benches.main(["x", "qstartup"]) == 1                    # ends 300 ns after the pulse
    hit_table(run / "qstartup.txt", [(110007, 110100)], 110800, step=10)
    (run / "qstartup.raw").unlink()
    assert benches.main(["x", "qstartup"]) == 1


# ---- jitter ---------------------------------------------------------------------------------------

from measure import jitter  # noqa: E402

R_LEAK, C_NODE, S_I = 23e3, 0.8e-12, 1e-24          # Ohm, F, A^2/Hz of a white Norton current


def idle_node(freq):
    return R_LEAK / (1 + 2j * np.pi * freq * R_LEAK * C_NODE)


def test_jitter_capacitance_from_the_admittance():
    f = np.geomspace(1e3, 5e9, 300)
    assert jitter.capacitance(f, idle_node(f), 1e6) == pytest.approx(C_NODE, rel=1e-6)
    with pytest.raises(MeasureError):
        jitter.capacitance(f, idle_node(f), 1e10)
    with pytest.raises(MeasureError):
        jitter.capacitance(f, np.full(f.shape, 1e3 + 0j), 1e6)    # a resistor: no capacitance


def test_jitter_idle_part_alone_is_kt_over_c_like():
    # a gate of (almost) zero length leaves the idle node's own noise: S_i R / (4 C)
    f = np.geomspace(1e3, 1e12, 400)
    z = idle_node(f)
    density = np.sqrt(S_I) * np.abs(z)
    got = jitter.end_of_gate_rms(f, density, z, C_NODE, 1e-15)
    assert got == pytest.approx(np.sqrt(S_I * R_LEAK / (4 * C_NODE)), rel=0.01)


@pytest.mark.parametrize("gate", [10e-9, 20e-9, 40e-9])
def test_jitter_gate_part_alone_is_the_integral_of_white_noise(gate):
    # with a node of (almost) no idle impedance, the gate integrates S_i: S_i T / (2 C^2)
    f = np.geomspace(1e3, 5e9, 400)
    z = np.full(f.shape, 1e-6 + 0j)
    density = np.sqrt(S_I) * np.abs(z)
    got = jitter.end_of_gate_rms(f, density, z, C_NODE, gate)
    # the band ends at 5 GHz: the tail above it carries S_i / (C^2 pi^2 f_max) x 1/2 of the variance
    exact = S_I * gate / (2 * C_NODE ** 2) - S_I / (2 * np.pi ** 2 * C_NODE ** 2 * 5e9)
    assert got == pytest.approx(np.sqrt(exact), rel=0.01)


def test_jitter_idle_and_gate_add_with_their_correlation():
    # the leak's exponential memory and the gate's integral see the same low frequencies: for a
    # white current the cross term is S_i tau R / C x (1/2 ... ): check against a direct sum in time
    f = np.geomspace(1e3, 1e11, 600)
    z = idle_node(f)
    gate = 20e-9
    got = jitter.end_of_gate_rms(f, np.sqrt(S_I) * np.abs(z), z, C_NODE, gate)
    # in time: v = int w(s) i(s) ds, w = exp(s / tau) / C before 0 and 1 / C over the gate; for
    # white noise of two-sided density S_I / 2, var = S_I / 2 x int w^2 ds
    tau = R_LEAK * C_NODE
    var = S_I / 2 * (tau / 2 + gate) / C_NODE ** 2
    assert got == pytest.approx(np.sqrt(var), rel=0.01)


def test_jitter_garbled_input_fails():
    f = np.geomspace(1e3, 5e9, 50)
    z = idle_node(f)
    d = np.abs(z) * 1e-12
    for bad in ((f[::-1], d, z, C_NODE, 20e-9), (f, d[:-1], z, C_NODE, 20e-9), (f, -d, z, C_NODE, 20e-9),
                (f, d, z * 0, C_NODE, 20e-9), (f, d, z, C_NODE, 0.0), (f, d, z, -1.0, 20e-9)):
        with pytest.raises(MeasureError):
            jitter.end_of_gate_rms(*bad)


def test_jitter_slope_known_and_flat_fails():
    t = np.linspace(0, 100e-9, 201)
    v = 2.1 - 1.2e6 * t                                               # 1.2 mV/ns down
    assert jitter.slope(t, v, 20e-9, 80e-9) == pytest.approx(1.2e6)
    with pytest.raises(MeasureError):
        jitter.slope(t, 0 * t + 2.0, 20e-9, 80e-9)
    with pytest.raises(MeasureError):
        jitter.slope(t, v, 200e-9, 300e-9)


def jitter_folder(run, gate_ns=20.0, white=1e-24, lose_run=False):
    """qjitter's four tables: a 20 fC HIT from 2007 to 2100 ns, the busy latch from 2007.5 ns, the
    run-down from 2007.5 + gate_ns to 2098 ns with xc falling 1.2 mV/ns, and an idle node of 23 kOhm
    || 0.8 pF fed by a white Norton current; the threshold node 100 uV rms of white noise over the sweep."""
    step = 0.25
    t = np.arange(0, 2400, step) * NS
    run_start = 2007.5 + gate_ns
    xc = np.where(t < run_start * NS, 2.05, 2.05 + 0.05 - 1.2e6 * (t - run_start * NS))
    xc = np.where(t > 2098 * NS, 2.05, xc)
    logic_ = lambda a, b: np.where((t > a * NS) & (t < b * NS), 3.3, 0.0)
    cols = {"v(xdut.xstr.xc)": lambda _: xc, "v(xdut.xstr.l)": lambda _: logic_(2007.5, 2098),
            "v(xdut.xstr.run)": lambda _: 0 * t if lose_run else logic_(run_start, 2098)}
    hit_table(run / "qjitter.txt", [(2007, 2100)], 2400, step=step, extra=cols)
    f = np.geomspace(1e3, 5e9, 135)
    z = idle_node(f)
    write = lambda name, names, columns: (run / name).write_text(
        "\n".join([" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in zip(*columns)]) + "\n")
    write("qjitter_xc.txt", ["frequency", "onoise_spectrum"], [f, np.sqrt(white) * np.abs(z)])
    write("qjitter_vth.txt", ["frequency", "onoise_spectrum"], [f, np.full(f.shape, 100e-6 / np.sqrt(5e9 - 1e3))])
    # the .ac grid of ngspice differs from the .noise grid near the sweep's end: another grid here
    fz = np.geomspace(1e3, 5e9, 101)
    zz = idle_node(fz)
    write("qjitter_z.txt", ["frequency", "z_re", "z_im"], [fz, zz.real, zz.imag])


def test_qjitter_known_answer(run, capsys):
    jitter_folder(run)
    assert benches.main(["x", "qjitter"]) == 0
    got = figures(capsys)
    tau = R_LEAK * C_NODE
    end = np.sqrt(1e-24 / 2 * (tau / 2 + 20e-9) / C_NODE ** 2)
    assert got["gate_ns"] == pytest.approx(20.0, abs=0.3)
    assert got["slope_mv_ns"] == pytest.approx(1.2, rel=1e-3)
    assert got["c_pf"] == pytest.approx(0.8, rel=1e-3)
    assert got["sigma_vth_uv"] == pytest.approx(100, rel=0.02)
    assert got["sigma_end_uv"] == pytest.approx(end * 1e6, rel=0.02)
    assert got["jitter_ns"] == pytest.approx(np.hypot(end, 100e-6) / 1.2e6 / NS, rel=0.02)
    assert got["jitter_idle_ns"] < got["jitter_ns"]


@pytest.mark.parametrize("case", ["missing noise", "no run-down", "no hit", "impedance short", "noise sweeps differ"])
def test_qjitter_fails(run, case):
    jitter_folder(run, lose_run=(case == "no run-down"))
    if case == "missing noise":
        (run / "qjitter_vth.txt").unlink()
    elif case == "no hit":
        text = (run / "qjitter.txt").read_text().splitlines()
        rows = [text[0]] + [" ".join([r.split()[0], "0"] + r.split()[2:]) for r in text[1:]]
        (run / "qjitter.txt").write_text("\n".join(rows) + "\n")
    elif case == "impedance short":
        text = (run / "qjitter_z.txt").read_text().splitlines()
        (run / "qjitter_z.txt").write_text("\n".join(text[:-1]) + "\n")
    elif case == "noise sweeps differ":
        text = (run / "qjitter_vth.txt").read_text().splitlines()
        (run / "qjitter_vth.txt").write_text("\n".join(text[:1] + text[2:]) + "\n")
    assert benches.main(["x", "qjitter"]) == 1
