"""doc/datasheet.py's reading of a run's values.csv (tests/cases/datasheet/)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/datasheet"
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
ds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ds)


def test_known_answer():
    v = ds.read_values(CASES / "values.csv")
    assert v["undershoot"] == [("tt", 0.9), ("ss_hot", 1.6), ("ff_cold", 0.5)]
    assert ds.typical(v["undershoot"]) == 0.9
    assert ds.worst(v["undershoot"], hi=3) == (1.6, "ss_hot")
    assert ds.worst(v["undershoot"], lo=0) == (0.5, "ff_cold")


@pytest.mark.parametrize("figs", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]])
def test_worst_both_orders(figs):
    assert ds.worst(figs, hi=3) == (2.0, "b")
    assert ds.worst(figs, lo=0) == (1.0, "a")
    assert ds.worst(figs, lo=0.9, hi=3) == (1.0, "a")


def test_garbled_fails():
    with pytest.raises(ValueError):
        ds.read_values(CASES / "garbled.csv")


def test_missing_fails():
    with pytest.raises(FileNotFoundError):
        ds.read_values(CASES / "none.csv")


def test_missing_row_prints_not_run():
    lines = ds.table([{"name": "enc", "max": 0.5, "unit": "fC"}], {}, "schematic")
    assert "not run" in lines[2]
