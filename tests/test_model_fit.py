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


TRUE = dict(fit.FIXED, rin=20.0, rt=6000.0, tp1=0.5e-9, tp2=0.4e-9, tpz=8.5e-9, tpp=8e-9, gsh=20.0, ti=1.2e-9, tf=0.6e-9,
            tq1=4e-9, tz1=6e-9, tq2=30e-9, tz2=50e-9, thp1=600e-9, thp2=300e-9, thp3=1.2e-6, vlim=0.8,
            nl=8.0, g0=0.7e-3, cl=0.3e-12, rlo=0.05, rhi=1.6, vsg=0.045)


def test_fit_preamp_recovers_known_transimpedance():
    t = np.arange(0, 220e-9, DT)
    i = network(tube(t, 2e-15), TRUE["rin"])
    table = {"time": t, "iin": -i, "v(inp)": -i * TRUE["rin"], "pre": fit.preamp(i, TRUE)}
    q = fit.fit_preamp(table)
    # not a factor of 2 off, not the wrong sign; the pulse's peak within 3% (the search stops 2% off)
    assert q["rt"] == pytest.approx(6000, rel=0.1)
    grid = np.arange(fit.WINDOW[0], fit.WINDOW[1], DT)
    want = fit.preamp(network(tube(grid, 2e-15), TRUE["rin"]), TRUE).max()
    assert fit.preamp(network(tube(grid, 2e-15), q["rin"]), q).max() == pytest.approx(want, rel=0.03)


def shaper_tables():
    f = np.geomspace(1e5, 5e9, 95)
    t = np.arange(0, 1010e-9, DT)
    x = 6000 * sum(fit.lowpass(fit.lowpass(tube(t, q, t0), 0.5e-9), 0.5e-9)
                   for q, t0 in ((2e-15, 100e-9), (20e-15, 400e-9), (120e-15, 700e-9)))
    return (f, fit.shaper_ac(TRUE, f)), {"time": t, "din": x, "shd": fit.shaper(x, TRUE)}


def test_fit_shaper_recovers_gain_shape_and_limit():
    ac, table = shaper_tables()
    q = fit.fit_shaper(ac, table)
    assert q["gsh"] == pytest.approx(20.0, rel=0.05)
    assert q["vlim"] == pytest.approx(0.8, rel=0.1)
    f = np.geomspace(1e6, 1e8, 20)
    assert np.abs(fit.shaper_ac(q, f) / fit.shaper_ac(TRUE, f)) == pytest.approx(np.ones(20), rel=0.05)


def test_fit_shaper_refuses_a_short_bench_or_a_negative_pulse():
    ac, table = shaper_tables()
    short = {k: v[: len(v) // 2] for k, v in table.items()}
    with pytest.raises(FitError):
        fit.fit_shaper(ac, short)
    with pytest.raises(FitError):
        fit.fit_shaper(ac, dict(table, din=-table["din"], shd=-table["shd"]))


def test_fit_bridge_recovers_baseline_and_steering():
    t = np.arange(0, 1300e-9, DT)
    sg = lambda t0: np.where(t > t0, ((t - t0) / 7e-9) ** 4 * np.exp(4 - 4 * (t - t0) / 7e-9), 0.0)
    vs = np.where(t > 100.2e-9, 4e-3, 0.0) + 60e-3 * sg(300e-9) + 0.55 * sg(550e-9) - 0.3 * sg(800e-9) + sg(1050e-9)
    q = fit.fit_bridge({"time": t, "vin": vs, "vout": fit.bridge(vs, TRUE)}, TRUE["cc"])
    assert q["g0"] == pytest.approx(0.7e-3, rel=0.1)
    assert q["rlo"] < 0.2 and q["rhi"] > 1.2


def test_missing_column_fails():
    t = np.arange(0, 220e-9, DT)
    with pytest.raises(FitError):
        fit.fit_preamp({"time": t, "iin": t, "v(inp)": t})
    with pytest.raises(FitError):
        fit.fit_bridge({"time": t, "vin": t}, 4e-12)


def test_garbled_ac_table_fails(tmp_path):
    with pytest.raises(FitError):
        fit.read_ac(tmp_path / "none.ac.txt")
    bad = tmp_path / "bad.ac.txt"
    bad.write_text("frequency h h\n" + "1e5 1 x\n" * 12)
    with pytest.raises(FitError):
        fit.read_ac(bad)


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
