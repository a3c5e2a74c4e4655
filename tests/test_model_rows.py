"""The model's judged figures against the transistors' (rows model_peak, model_peaking, model_gain2:
each within 10%) move past their limits when a block parameter is put wrong by a factor of 2
(review of the core, E3). The model's equations are model/fit.py's replica of model/butrel.va; the
parameters and the transistors' figures are those of one model bench run at tt
(tests/cases/model/params_tt.json says which)."""
import json
from pathlib import Path

import numpy as np
import pytest

from model import fit

CASE = Path(__file__).parent / "cases" / "model" / "params_tt.json"
CHANNEL = {"gain20": 26.83e-3, "peaking": 7.689e-9, "gain2": 21.76e-3}   # the same run's transistors
LIMIT = 10.0


def params():
    p = json.loads(CASE.read_text())
    p.pop("_generated_by")
    return p


def errors(p):
    """(peak, peaking, 2 fC gain) errors against the transistors, %."""
    grid = np.arange(95e-9, 300e-9, fit.DT)
    out = {}
    for q in (20, 2):
        v = fit.simulate(fit.network(fit.tube(grid, q * 1e-15), p["rin"]), p)
        i = int(np.argmax(v))
        out[q] = (v[i] / q, grid[i] - fit.T0)   # V/fC, s
    return (abs(out[20][0] / CHANNEL["gain20"] - 1) * 100, abs(out[20][1] / CHANNEL["peaking"] - 1) * 100,
            abs(out[2][0] / CHANNEL["gain2"] - 1) * 100)


def test_the_fitted_model_meets_the_rows():
    assert max(errors(params())) < LIMIT


CAUGHT = [(n, f) for n in ("rt", "gsh", "ti", "tq1", "tz1", "tq2", "tz2", "g0") for f in (2.0, 0.5)
          if (n, f) != ("g0", 0.5)]   # g0 / 2: test_g0_halved_fails_the_2fc_row


@pytest.mark.parametrize("name,factor", CAUGHT)
def test_a_parameter_off_by_two_fails_a_row(name, factor):
    p = params()
    p[name] *= factor
    assert max(errors(p)) > LIMIT


# Listed misses: these factor-of-2 errors stay inside every row (the figures they move, in %, at
# the time of writing: tp1 x 2 9.3 / 5.6 / 9.4, tp2 x 2 9.1 / 5.6 / 9.2, rlo / 2 0.8 / 0.7 / 2.6, vsg x 2 5.9 / 0.9 / 9.3). The
# preamp's 0.5 ns poles are short against 7 ns of shaping; the bridge's steering acts mostly on
# the tail.
@pytest.mark.parametrize("name,factor", [("tp1", 2.0), ("tp2", 2.0), ("rlo", 0.5), ("vsg", 2.0)])
@pytest.mark.xfail(reason="a listed miss: the rows do not see this parameter off by 2", strict=True)
def test_listed_misses(name, factor):
    p = params()
    p[name] *= factor
    assert max(errors(p)) > LIMIT


def test_g0_halved_fails_the_2fc_row():
    p = params()
    p["g0"] *= 0.5
    assert errors(p)[2] > LIMIT
