"""benches/blocks/run.py: the deck's header on the schematics and on the drawn core's extraction
(tests/cases/blockrun/, a project of two cells of which b is drawn)."""
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases/blockrun"
CORNER = {"name": "ss_cold", "process": "ss", "vdd": 3.0, "temp": -40, "res": "wcs", "cap": "wcs",
          "hbt": "wcs", "params": {"vddd": 1.08}}


def runner(root, monkeypatch):
    spec = importlib.util.spec_from_file_location("blockrun", ROOT / "benches/blocks/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "ROOT", root)
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    return module


def includes(header):
    return [line.split('"')[1] for line in header.splitlines() if line.startswith(".include \"")]


def test_schematic_header_includes_every_cell(monkeypatch):
    header = runner(CASE, monkeypatch).header(CORNER, 0)
    assert includes(header) == [str(CASE / "cells/a.sp"), str(CASE / "cells/b.sp")]
    assert ".option seed=1" in header.splitlines()


def test_extracted_header_takes_the_drawn_cell_from_its_extraction(monkeypatch):
    header = runner(CASE, monkeypatch).header(CORNER, 0, extracted=True)
    assert includes(header) == [str(CASE / "cells/a.sp"), str(CASE / "extracted/b.merged.spice")]
    lines = header.splitlines()
    # as signoff's run header: bondpad library, the [spice] options, the corner's params
    assert ".include /nokit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib" in lines
    assert ".option seed=1 reltol=1e-4" in lines
    assert ".param vddd=1.08" in lines
    assert ".lib /nokit/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs" in lines


def test_a_missing_extraction_stops_the_run(tmp_path, monkeypatch):
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    (root / "extracted/b.merged.spice").unlink()
    with pytest.raises(SystemExit) as stop:
        runner(root, monkeypatch).header(CORNER, 0, extracted=True)
    assert "extracted/b.merged.spice" in str(stop.value) and "not falling back" in str(stop.value)
