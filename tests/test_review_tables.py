"""doc/review_tables.py: the input npn13G2 that benches/blocks/review.sp sums into ic_in_s must be
those on IN in dualpre's extraction (tests/cases/review/, a cut-down extraction and the same drawing
numbered anew)."""
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases/review/extracted"
_spec = importlib.util.spec_from_file_location("review_tables", ROOT / "doc/review_tables.py")
review_tables = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(review_tables)


def project(tmp_path, monkeypatch, extraction):
    (tmp_path / "build/extracted").mkdir(parents=True)
    if extraction:
        shutil.copy(CASE / extraction, tmp_path / "build/extracted/dualpre.merged.spice")
    monkeypatch.setattr(review_tables, "ROOT", tmp_path)
    monkeypatch.setattr(review_tables, "BENCH", ROOT / "benches/blocks/review.sp")


def test_the_bench_sums_the_extractions_input_devices(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, "dualpre.merged.spice")
    review_tables.input_npn()


def test_an_extraction_numbered_anew_stops_the_run(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, "dualpre.renumbered.spice")
    with pytest.raises(SystemExit) as stop:
        review_tables.input_npn()
    assert "x671" in str(stop.value) and "x663" in str(stop.value)


def test_a_missing_extraction_stops_the_run(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, None)
    with pytest.raises(SystemExit) as stop:
        review_tables.input_npn()
    assert "make extract" in str(stop.value)
