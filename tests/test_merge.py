"""layout/merge.py: parallel MOS fingers of Magic's netlist become one instance with m."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def mos_lines(lines):
    return [merge.parse_mos(line) for line in lines if merge.parse_mos(line)]


def test_four_fingers_either_way_round_are_one_instance_with_their_junction_sums():
    out = merge.merge(CASE.read_text().splitlines(True))
    mos = mos_lines(out)
    assert len(mos) == 4  # the PMOS, and three NMOS that differ in gate or length
    pmos = [m for m in mos if m[5] == "sg13_hv_pmos"]
    assert len(pmos) == 1
    name, d, g, s, b, model, params = pmos[0]
    assert (d, g, s, b) == ("A", "G", "VDD", "VDD")
    assert params["m"] == "4"
    # each sum is Magic's: the junctions on A are 1.36 + 0.76 + 0.76 + 1.36 um2, whichever way round
    assert merge.number(params["ad"]) * 4 == pytest.approx((1.36 + 0.76 + 0.76 + 1.36) * 1e-12)
    assert merge.number(params["as"]) * 4 == pytest.approx(4 * 0.76e-12)
    assert merge.number(params["pd"]) * 4 == pytest.approx((8.68 + 4.38 + 4.38 + 8.68) * 1e-6)
    assert (params["w"], params["l"]) == ("4u", "2u")


def test_other_lines_are_kept_unchanged():
    out = merge.merge(CASE.read_text().splitlines(True))
    for kept in ("X7 A B VSS VSS npn13g2 Nx=10", "X8 A B VSS VSS npn13g2 Nx=10",
                 "X9 A VSS cap_cmim l=8.6u w=8.6u", "C0 A VSS 1.5f", ".ends blk"):
        assert kept in out
    assert out[-1] == ".ends blk"


def test_a_mos_parameter_without_a_value_fails():
    with pytest.raises(ValueError):
        merge.merge([".subckt x A\n", "X0 A A A A sg13_hv_nmos w=2u l\n", ".ends x\n"])


def test_a_file_with_no_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(empty), str(tmp_path / "o")],
                         capture_output=True, text=True)
    assert run.returncode != 0
