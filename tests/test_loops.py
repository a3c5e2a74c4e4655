"""The loop benches' measurements (the restorer's common-mode loop, the PTAT cell's positive-feedback
loop) on the tables of tests/cases/loops/ (written by its make_cases.py), and the loop cells that
benches/loop_cells.py writes from cells/."""
import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, benches, loop

from conftest import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "loops"


def load_loop_cells():
    # by its path: benches/ on sys.path would hide the model package behind benches/model.py
    spec = importlib.util.spec_from_file_location("loop_cells", ROOT / "benches/loop_cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop_cells = load_loop_cells()


# ---- the measurements --------------------------------------------------------------------------

def test_cm_loop_phase_margin_known_answer(run, capsys):
    # T = 3 / ((1 + jx)(1 + jx/10)), x = f / 100 kHz: |T| = 1 where u = x^2 solves
    # u^2 + 101 u - 800 = 0; PM = 180 - atan(x) - atan(x/10)
    x = math.sqrt((-101 + math.sqrt(101 ** 2 + 3200)) / 2)
    shutil.copy(CASES / "blr_cmloop.txt", run)
    assert benches.main(["x", "blr_cmloop"]) == 0
    got = figures(capsys)
    assert got["fc_mhz"] == pytest.approx(x * 0.1, rel=0.01)
    assert got["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(x) + math.atan(x / 10)), abs=0.3)
    assert got["gain_dc"] == pytest.approx(3.0, rel=1e-4)
    assert 0 < got["vm"] <= 1


def test_ptat_loop_positive_feedback_known_answer(run, capsys):
    shutil.copy(CASES / "ptat_loop.txt", run)
    assert benches.main(["x", "ptat_loop"]) == 0
    got = figures(capsys)
    assert got["gain_dc"] == pytest.approx(0.5, rel=1e-6)
    assert got["gain_max"] == pytest.approx(0.5, rel=1e-6) and got["gain_max_mhz"] == pytest.approx(1e-6)
    assert got["vm"] == pytest.approx(0.5, rel=1e-6) and got["vm_mhz"] == pytest.approx(1e-6)


@pytest.mark.parametrize("case,bench", [("blr_cmloop.txt", "ptat_loop"), ("ptat_loop.txt", "blr_cmloop")])
def test_each_loop_refuses_the_other_sense(run, case, bench):
    # a negative-feedback table has no in-phase gain; a positive-feedback one has no phase margin
    shutil.copy(CASES / case, run / f"{bench}.txt")
    assert benches.main(["x", bench]) == 1


@pytest.mark.parametrize("bench", ["blr_cmloop", "ptat_loop"])
def test_missing_or_garbled_table_fails(run, bench):
    assert benches.main(["x", bench]) == 1
    lines = (CASES / f"{bench}.txt").read_text().splitlines()
    (run / f"{bench}.txt").write_text("\n".join(lines[:50] + ["1e6 nan 0 1 0 1e-9 0"] + lines[50:]) + "\n")
    assert benches.main(["x", bench]) == 1


def test_positive_feedback_gain_and_largest_gain_in_either_place():
    f = np.logspace(0, 9, 5)
    t = np.array([-0.6, -0.3, 0.2j, 0.9, 0.1])
    assert loop.positive_feedback_gain(f, t) == pytest.approx((0.6, 1.0))
    assert loop.largest_gain(f, t) == pytest.approx((0.9, f[3]))
    assert loop.largest_gain(f, t[::-1]) == pytest.approx((0.9, f[1]))
    with pytest.raises(MeasureError):
        loop.positive_feedback_gain(f, -t)                       # returned inverted: negative feedback
    with pytest.raises(MeasureError):
        loop.positive_feedback_gain(f, 0.6 * np.exp(1j * np.radians(150)) + 0 * t)   # 30 deg off
    with pytest.raises(MeasureError):
        loop.largest_gain(f[::-1], t)
    with pytest.raises(MeasureError):
        loop.largest_gain(f[:2], t[:2])


# ---- the loop cells ----------------------------------------------------------------------------

def test_loop_cells_include_is_written_from_the_cells_as_they_are():
    assert (ROOT / "benches/loop_cells.inc").read_text() == loop_cells.build(ROOT), \
        "benches/loop_cells.inc differs from the cells: run make loop-cells"


def test_loop_cells_moves_only_the_named_gate():
    text = (CASES / "cell.sp").read_text()
    out = loop_cells.rewire(text, "amp", "amp_break", ["G"], {"XA": [(2, "IN", "G")]})
    assert out[0] == ".subckt amp_break IN OUT VDD VSS G"
    assert out[1] == "XL OUT OUT VDD VDD sg13_hv_pmos w=2u l=1u $ diode load"
    assert out[2] == "XA OUT G VSS VSS sg13_hv_nmos w=2u l=1u"
    assert out[-1] == ".ends amp_break" and len(out) == 4


def test_loop_cells_appends_ports_before_the_model():
    text = ".subckt top A B\nx1 A B amp\n.ends top\n"
    out = loop_cells.rewire(text, "top", "top_break", ["g"], {"x1": [(3, "amp", "amp_break"), ("+", None, "g")]})
    assert out[1] == "x1 A B g amp_break"


@pytest.mark.parametrize("edits", [{"XB": [(2, "IN", "G")]}, {"XA": [(2, "OUT", "G")]}, {"XA": [(12, "IN", "G")]}])
def test_loop_cells_refuses_a_missing_instance_or_node(edits):
    with pytest.raises(loop_cells.EditError):
        loop_cells.rewire((CASES / "cell.sp").read_text(), "amp", "amp_break", ["G"], edits)


def test_loop_cells_refuses_a_missing_subckt():
    with pytest.raises(loop_cells.EditError):
        loop_cells.rewire((CASES / "cell.sp").read_text(), "absent", "x", [], {})
