"""model/fit_comp.py on tables made by its own replicas from known parameters, and its refusal of
tables that are garbled, never trip or trip in the wrong order."""
import re

import numpy as np
import pytest

from model import fit_comp as fc
from model.fit import ROOT, FitError, read_table

VDD = 3.3
STEP = 5e-12         # the synthetic tables' step: finer than either replica's


def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def comp_table(p, keep=4):
    """comp.sp's table as the model would write it: a 60 mV/us ramp 20 -> 44 -> 20 mV, then steps
    of 0.2 ns to the static trip +5 mV and +100 mV, 150 ns each."""
    up = p["vth"] + fc.fold() * p["vhy"]
    t = np.arange(0, 1.4e-6, STEP)
    vb = pwl(t, [(0, 0), (20e-9, 0), (40e-9, 20e-3), (440e-9, 44e-3), (840e-9, 20e-3), (860e-9, 0),
                 (900e-9, 0), (900.2e-9, up + 5e-3), (1050e-9, up + 5e-3), (1050.2e-9, 0),
                 (1150e-9, 0), (1150.2e-9, up + 100e-3), (1300e-9, up + 100e-3), (1300.2e-9, 0),
                 (1.4e-6, 0)])
    hy = fc.comp_replica(vb, p, h=STEP)
    return {"time": t[::keep], "vb": vb[::keep], "v(fire)": VDD * hy[::keep], "v(vdd)": np.full(len(t[::keep]), VDD)}


def oneshot_table(p, keep=2):
    """oneshot.sp's table as the model would write it: fires of 2 ns at 20 ns and 30 ns at 100 ns
    (0.3 ns edges), IN as DRV, D3 as DRV inverted and delayed by td."""
    t = np.arange(0, 200e-9, STEP)
    shape = [(0, 0), (20e-9, 0), (20.3e-9, 1), (22e-9, 1), (22.3e-9, 0), (100e-9, 0), (100.3e-9, 1),
             (130e-9, 1), (130.3e-9, 0), (200e-9, 0)]
    drv = VDD * pwl(t, shape)
    d3 = VDD - VDD * pwl(t - p["td"], shape)
    hit = VDD * fc.oneshot_replica(drv / VDD, p, h=STEP)
    return {"time": t[::keep], "v(drv)": drv[::keep], "v(in)": drv[::keep], "v(hit)": hit[::keep],
            "v(xos.d3)": d3[::keep]}


TT = {"vth": 28.8e-3, "vhy": 9.8e-3, "tc": 2.0e-9, "th": 3.9e-9}
OTHER = {"vth": 40e-3, "vhy": 5e-3, "tc": 1.0e-9, "th": 1.5e-9}   # each a factor of 1.4 to 2.6 off TT


@pytest.mark.parametrize("true", [TT, OTHER], ids=["tt-like", "other"])
def test_comp_fit_recovers_known_parameters(true):
    true = dict(true, vw=fc.VW_RATIO * true["vhy"])
    p = fc.comp_params(comp_table(true))
    for name in ("vth", "vhy", "tc", "th"):
        assert p[name] == pytest.approx(true[name], rel=0.03), name
    assert p["vw"] == pytest.approx(fc.VW_RATIO * p["vhy"])


def test_fold_puts_the_static_trips_where_the_replica_trips():
    p = dict(TT, vw=fc.VW_RATIO * TT["vhy"], th=0.2e-9)
    t = np.arange(0, 4e-6, 20e-12)
    vb = pwl(t, [(0, 20e-3), (2e-6, 40e-3), (4e-6, 20e-3)])   # 10 mV/us
    hy = fc.comp_replica(vb, p)
    times, dirs = fc.crossings(t, hy, 0.5)
    assert list(dirs) == [1, -1]
    up, down = np.interp(times, t, vb)
    assert up == pytest.approx(p["vth"] + fc.fold() * p["vhy"], abs=0.1e-3)
    assert down == pytest.approx(p["vth"] - fc.fold() * p["vhy"], abs=0.1e-3)


@pytest.mark.parametrize("tw", [7e-9, 14e-9])
def test_oneshot_fit_recovers_known_width(tw):
    true = {"tw": tw, "td": 0.6e-9, "tr": fc.TR}
    table = oneshot_table(true)
    p = fc.oneshot_params(table, VDD)
    assert p["tw"] == pytest.approx(tw, rel=0.01)
    assert p["td"] == pytest.approx(0.6e-9, rel=0.02)
    assert p["tr"] == fc.TR
    fig = fc.oneshot_figures(table, VDD)
    assert fig["short"]["hit_width"] > tw and fig["long"]["hit_width"] == pytest.approx(30e-9, rel=0.02)


@pytest.fixture(scope="module")
def good_comp():
    return comp_table(dict(TT, vw=fc.VW_RATIO * TT["vhy"]))


def test_comp_fire_that_never_trips_fails(good_comp):
    table = dict(good_comp, **{"v(fire)": np.zeros_like(good_comp["vb"])})
    with pytest.raises(FitError, match="never"):
        fc.comp_params(table)


def test_comp_fire_upside_down_fails(good_comp):
    table = dict(good_comp, **{"v(fire)": VDD - good_comp["v(fire)"]})
    with pytest.raises(FitError, match="wrong order"):
        fc.comp_params(table)


def test_comp_trips_in_the_wrong_order_fail(good_comp):
    """A FIRE that rises at 30 mV going up and falls at 35 mV coming down: no hysteresis, reversed."""
    vb, fire = good_comp["vb"], np.zeros_like(good_comp["vb"])
    state = False
    for i in range(1, len(vb)):
        rising = vb[i] >= vb[i - 1]
        if rising and vb[i] > 30e-3:
            state = True
        if not rising and vb[i] < 35e-3:
            state = False
        fire[i] = VDD if state else 0.0
    with pytest.raises(FitError, match="wrong order"):
        fc.comp_params(dict(good_comp, **{"v(fire)": fire}))


def test_comp_missing_or_garbled_column_fails(good_comp):
    with pytest.raises(FitError, match="no column"):
        fc.comp_params({k: v for k, v in good_comp.items() if k != "v(fire)"})
    bad = dict(good_comp, vb=good_comp["vb"].copy())
    bad["vb"][100] = np.nan
    with pytest.raises(FitError, match="not finite"):
        fc.comp_params(bad)


def test_oneshot_bad_tables_fail(tmp_path):
    table = oneshot_table({"tw": 7e-9, "td": 0.6e-9, "tr": fc.TR})
    with pytest.raises(FitError, match="no column"):
        fc.oneshot_params({k: v for k, v in table.items() if k != "v(xos.d3)"}, VDD)
    with pytest.raises(FitError):
        fc.oneshot_params(dict(table, **{"v(hit)": np.zeros_like(table["time"])}), VDD)
    with pytest.raises(FitError, match="supply"):
        fc.oneshot_params(table, 1.2)
    garbled = tmp_path / "oneshot.txt"
    garbled.write_text("time v(drv) v(in) v(hit) v(xos.d3)\n0 0 0 0 3.3\n1e-9 0 0 x 3.3\n")
    with pytest.raises(FitError):
        fc.oneshot_params(read_table(garbled), VDD)


def test_templates_carry_only_run_benchs_keys():
    keys = {"@HEADER@", "@NETLIST@", "@ROOT@", "@Q@", "@TABLE@", "@ACTABLE@", "@ITH@"}
    for name in ("comp.sp", "oneshot.sp", "stretch.sp"):
        found = set(re.findall(r"@[A-Z]+@", (ROOT / "benches" / "model" / name).read_text()))
        assert {"@HEADER@", "@NETLIST@", "@TABLE@"} <= found <= keys, name
