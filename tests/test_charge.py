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
    assert p["mode"] == 1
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

# fires of benches/qmode.sp's four pulses as a working stretcher gives them: the first cut short by
# MODE falling in its gate, the second a counting-mode one-shot, the third cut short in its run-down
QMODE_OK = [(2006, 2040), (2607, 2615), (5506, 5712), (8707, 8810)]


def test_qmode_clean(run, capsys):
    hit_table(run / "qmode.txt", QMODE_OK, 9300)
    assert benches.main(["x", "qmode"]) == 0
    got = figures(capsys)
    assert (got["stuck_hit"], got["false_hits"], got["missed_hits"]) == (0, 0, 0)


@pytest.mark.parametrize("spans, stuck, false, missed", [
    (QMODE_OK + [(6510, 6700)], 0, 1, 0),                           # stale charge at MODE's rise
    (QMODE_OK[:2] + [(5506, None)], 1, 0, 1),                       # locked high after the run-down
    (QMODE_OK[:2] + [(5506, 6250)] + QMODE_OK[3:], 1, 0, 0),        # longer than 600 ns
    ([QMODE_OK[0]] + QMODE_OK[2:], 0, 0, 1),                        # counting mode lost
    ([(1500, 1520)] + QMODE_OK, 0, 1, 0),                           # a hit during the bias's settling
])
def test_qmode_faults(run, capsys, spans, stuck, false, missed):
    hit_table(run / "qmode.txt", spans, 9300)
    assert benches.main(["x", "qmode"]) == 0
    got = figures(capsys)
    assert (got["stuck_hit"], got["false_hits"], got["missed_hits"]) == (stuck, false, missed)


def test_qmode_high_from_the_start_is_stuck(run, capsys):
    hit_table(run / "qmode.txt", [(-1, None)], 9300)
    assert benches.main(["x", "qmode"]) == 0
    assert figures(capsys)["stuck_hit"] == 1


def test_qmode_missing_or_garbled_fails(run):
    assert benches.main(["x", "qmode"]) == 1
    (run / "qmode.txt").write_text("time v(hitp)\n0 0\n1e-9 nan\n2e-9 0\n")
    assert benches.main(["x", "qmode"]) == 1
    (run / "qmode.txt").write_text("time v(modep)\n0 0\n1e-9 0\n2e-9 0\n")
    assert benches.main(["x", "qmode"]) == 1                        # no HIT column


def test_qmode_times_are_the_decks():
    p = deck_params("qmode.sp")
    assert p["mode"] == 1
    for slot, (q, start) in enumerate(benches.QMODE_PULSES, 1):
        assert p[f"q{slot}"] == pytest.approx(q * 1e-15) and p[f"t{slot}"] == pytest.approx(start * NS)
    for slot, turn in enumerate(benches.QMODE_TURNS, 1):
        assert p[f"tmode{slot}"] == pytest.approx(turn * NS)


def test_qpile_times_are_the_decks():
    text = (ROOT / "benches/qpile.sp").read_text()
    p = deck_params("qpile.sp")
    assert p["mode"] == 1 and p["t1"] == pytest.approx(benches.QPILE_T0)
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
