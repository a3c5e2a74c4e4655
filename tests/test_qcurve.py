"""doc/qcurve.py's reading of a run folder: the qwidth figures at each corner and the model's
charge-mode widths; a missing log or figure stops it."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("qcurve", ROOT / "doc/qcurve.py")
qcurve = importlib.util.module_from_spec(spec)
spec.loader.exec_module(qcurve)


def write_run(folder, drop=None):
    for c in qcurve.CORNERS:
        d = folder / "spec/qwidth" / c
        d.mkdir(parents=True)
        lines = [f"w{q}_ns = {40 + 2.2 * q:.3f}" for q in qcurve.CHARGES_FC]
        lines += ["k_ns_fc = 2.2", "t0_ns = 40", "inl_pct = 0.1", "mono_errors = 0"]
        (d / "post.log").write_text("\n".join(x for x in lines if not (drop and x.startswith(drop))) + "\n")
    m = folder / "spec/model/tt"
    m.mkdir(parents=True)
    (m / "command.log").write_text("model_qwidth20_ns = 85\nmodel_qwidth200_ns = 480\n")


def test_resolution_per_code_is_the_cycle_over_the_local_slope():
    q, w = [4, 10, 20], [50, 62, 92]
    assert qcurve.per_code(q, w, 5) == pytest.approx(5 / 2.0)
    assert qcurve.per_code(q, w, 15) == pytest.approx(5 / 3.0)
    assert qcurve.per_code(q, w, 40) == pytest.approx(5 / 3.0)


def test_figures_read_only_name_value_lines(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("* a comment\nk_ns_fc = 2.5\nnot a figure\n")
    assert qcurve.figures(log) == {"k_ns_fc": 2.5}


def test_a_missing_width_stops_it(tmp_path):
    write_run(tmp_path, drop="w50_ns")
    with pytest.raises(ValueError, match="w50_ns"):
        qcurve.curve(tmp_path, "tt")


def test_a_missing_log_stops_it(tmp_path):
    with pytest.raises(FileNotFoundError):
        qcurve.curve(tmp_path, "tt")


def test_a_whole_run_gives_the_table(tmp_path, monkeypatch):
    write_run(tmp_path)
    out = tmp_path / "out"
    (out / "doc/plots").mkdir(parents=True)
    monkeypatch.setattr(qcurve, "ROOT", out)
    qcurve.main(tmp_path, "a test run")
    text = (out / "doc/qcurve.md").read_text()
    assert "| tt | 48.8 |" in text and "2.27" in text and (out / "doc/plots/qtransfer.png").exists()
