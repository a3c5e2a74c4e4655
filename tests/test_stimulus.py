"""The tube of benches/stimulus.inc carries exactly its labelled charge in its first 8 ns (review
of the first cut, C5): ngspice runs the stimulus alone and its current is integrated here."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9


@pytest.fixture(scope="module")
def tube(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the stimulus can't be checked")
    folder = tmp_path_factory.mktemp("stimulus")
    deck = (ROOT / "tests/cases/stimulus_charge.sp").read_text().replace("@ROOT@", str(ROOT))
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    table = np.loadtxt(folder / "tube.txt")
    return table[:, 0], table[:, 1]


def charge(t, i, start, stop):
    inside = (t >= start) & (t <= stop)
    return np.trapezoid(i[inside], t[inside])


@pytest.mark.parametrize("t0, q", [(100 * NS, 2e-15), (600 * NS, 20e-15)])
def test_first_8ns_carry_the_labelled_charge(tube, t0, q):
    t, i = tube
    assert charge(t, i, t0, t0 + 8 * NS) == pytest.approx(q, rel=2e-3)


def test_the_tail_goes_on_as_one_over_t(tube):
    # A/(t + 1 ns): 9 ns and 19 ns after the start the current is in the ratio 20/10
    t, i = tube
    at = lambda x: np.interp(100 * NS + x, t, i)
    assert at(9 * NS) / at(19 * NS) == pytest.approx(2.0, rel=1e-3)
    assert charge(t, i, 90 * NS, 99.9 * NS) == 0
