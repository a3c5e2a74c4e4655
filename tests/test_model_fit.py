"""model/fit.py's arithmetic on signals with known answers, and its refusal of garbled input."""
import math

import numpy as np
import pytest

from model import fit
from model.fit import DT, FitError, gain_fit, lowpass, network, read_table, tube


def test_lowpass_step_reaches_63_percent_at_tau():
    x = np.ones(2000)
    x[0] = 0.0
    y = lowpass(x, 2e-9)
    # 2 ns is 100 steps of 20 ps: 1 - 1/e there, within a step's worth
    assert y[100] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert y[-1] == pytest.approx(1.0, abs=1e-6)


def test_gain_fit_known_factor_and_sign():
    x = np.sin(np.linspace(0, 6, 500))
    k, rms = gain_fit(x, -2.5 * x)
    assert k == pytest.approx(-2.5) and rms == pytest.approx(0, abs=1e-12)
    with pytest.raises(FitError):
        gain_fit(np.zeros(10), np.ones(10))


def test_tube_carries_its_charge_in_8_ns():
    t = np.arange(0, 120e-9, 1e-12)
    i = tube(t, 20e-15, t0=100e-9)
    first = (t >= 100e-9) & (t <= 108e-9)
    assert np.trapezoid(i[first], t[first]) == pytest.approx(20e-15, rel=0.01)


def test_network_passes_the_charge_into_in():
    t = np.arange(0, 400e-9, DT)
    source = tube(t, 2e-15, t0=10e-9)
    i = network(source, 50.0)
    # what enters the network leaves through IN, but for the little left on 22 pF at the end
    assert np.trapezoid(i, t) == pytest.approx(np.trapezoid(source, t), rel=0.01)
    # and it leaves later: the current into IN peaks below the tube's, after it
    assert i.max() < source.max() and np.argmax(i) > np.argmax(source)


def test_fit_recovers_known_preamp_and_bridge():
    """Tables made by the fit's own equations from known parameters: the fit finds the 20 fC peak
    and the preamp's transimpedance (not a factor of 2 off, not the wrong sign)."""
    true = dict(fit.FIXED, rin=40.0, rt=5000.0, tp1=0.5e-9, tp2=0.3e-9, gsh=15.0, ti=2e-9, tq1=3e-9,
                tz1=6e-9, tq2=20e-9, tz2=60e-9, vlim=5.0, cl=0.2e-12, g0=0.6e-3, rlo=0.2, vsg=0.04)
    t = np.arange(0, 210e-9, DT)
    tables = []
    for q in (20e-15, 2e-15):
        i = network(tube(t, q), true["rin"])
        pre = fit.preamp(i, true)
        shd = fit.shaper(pre, true)
        tables.append({"time": t, "iin": -i, "v(inp)": -i * true["rin"], "pre": pre, "shd": shd,
                       "cmpd": fit.bridge(shd, true)})
    vs = np.where(t > 100.2e-9, 4e-3, 0.0)
    step = {"time": t, "vin": vs, "vout": fit.bridge(vs, dict(true, rlo=0.999, rhi=1.001, vsg=1.0))}
    p = fit.fit_tables(tables[0], tables[1], step)
    assert p["rt"] == pytest.approx(5000, rel=0.15)
    assert p["g0"] == pytest.approx(0.6e-3, rel=0.1)
    grid = np.arange(fit.WINDOW[0], fit.WINDOW[1], DT)
    for q, table in zip((20e-15, 2e-15), tables):
        peak = fit.simulate(network(tube(grid, q), p["rin"]), p).max()
        assert peak == pytest.approx(table["cmpd"].max(), rel=0.03)


def test_missing_column_fails():
    t = np.arange(0, 200e-9, DT)
    table = {"time": t, "iin": t, "v(inp)": t, "pre": t, "shd": t}
    with pytest.raises(FitError):
        fit.fit_tables(table, table, {"time": t, "vin": t, "vout": t})


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(FitError):
        read_table(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time vin vout\n0 1 2\n1e-9 x 3\n")
    with pytest.raises(FitError):
        read_table(bad)
    short = tmp_path / "short.txt"
    short.write_text("time vin vout\n0 1\n1e-9 2\n")
    with pytest.raises(FitError):
        read_table(short)
