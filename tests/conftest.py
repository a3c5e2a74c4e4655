"""Shared by the bench-measurement tests: a signoff-like run folder, and the figures a post printed."""
import pytest


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return tmp_path


def figures(capsys):
    """NAME = VALUE lines of the captured output (not the '*' notes), as floats."""
    out = {}
    for line in capsys.readouterr().out.splitlines():
        if "=" in line and not line.startswith("*"):
            name, value = line.split("=")
            out[name.strip()] = float(value)
    return out
