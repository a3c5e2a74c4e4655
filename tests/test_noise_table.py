"""doc/noise_table.py: a noise summary with known shares, and a garbled one that must fail."""
import importlib.util
import math
from pathlib import Path

import pytest

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
_spec = importlib.util.spec_from_file_location("noise_table", ROOT / "doc/noise_table.py")
noise_table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise_table)


def test_sources_add_by_device_and_an_osdi_line_is_not_taken_as_its_total():
    total, names = noise_table.read_totals(CASES / "noise_totals.txt")
    assert total == pytest.approx(4.7958315233e-3)
    devices = noise_table.device_powers(names)
    # npn: 2.4 and 1.8 mV make 3 mV; the r3_cmc resistor's own line (0.99 V) is not its total
    assert math.sqrt(devices["q.xdut.xpre.xs.xqa1.qnpn13g2"][0]) == pytest.approx(3e-3)
    assert math.sqrt(devices["n.xdut.xpre.xd.xrf.nr1"][0]) == pytest.approx(3e-3)
    assert sum(p for p, _ in devices.values()) == pytest.approx(total ** 2, rel=1e-6)
    assert noise_table.group_of("q.xdut.xpre.xs.xqa1.qnpn13g2").startswith("signal input npn13G2")
    assert noise_table.group_of("n.xdut.xpre.xd.xrf.nr1").startswith("dummy Rf")
    assert noise_table.group_of("rtube") == "tube's 24 Ohm (bench)"


def test_a_line_that_is_not_a_total_fails(tmp_path):
    bad = tmp_path / "totals.txt"
    bad.write_text((CASES / "noise_totals.txt").read_text() + "Error: no such vector\n")
    with pytest.raises(MeasureError):
        noise_table.read_totals(bad)


def test_a_missing_summary_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise_table.read_totals(tmp_path / "none.txt")


def test_the_extraction_s_dualpre_devices_are_grouped_by_their_nets():
    role = noise_table.drawn_role
    assert role("npn13g2", ["xs_c", "IN", "VSS", "VSS"]).startswith("signal input npn13G2")
    assert role("npn13g2", ["xd_c", "IND", "VSS", "VSS"]).startswith("dummy input npn13G2")
    assert role("rppd", ["FBS", "IN", "VSS"]) == "signal Rf"
    assert role("rppd", ["FBD", "xd_fm", "VSS"]).startswith("dummy Rf")
    assert role("rppd", ["xd_fm", "IND", "VSS"]).startswith("dummy Rf")
    assert role("rppd", ["xd_fc", "IND", "VSS"]).startswith("dummy XRc")
    assert role("rppd", ["xd_xx", "VRD", "VSS"]).startswith("dummy ripple injector")
    assert role("sg13_hv_pmos", ["VDD", "xs_pb", "VRS", "VDD"]).startswith("rail bypasses")
    assert role("sg13_hv_pmos", ["VRS", "xs_pg", "xs_l", "VRS"]).startswith("signal load PMOS")
    assert role("sg13_hv_pmos", ["POD", "SOD", "VSS", "POD"]).startswith("dummy level shifter")
    assert role("sg13_hv_nmos", ["SOS", "xs_l", "VRS", "VSS"]).startswith("signal preamp, rest")
    assert role("sg13_hv_nmos", ["xd_c", "VCP", "xd_l", "VSS"]).startswith("dummy preamp, rest")
