"""model/fit_stretch.py on stretcher tables written by a time-stepped stretcher of known parameters
(known T0 and k), and its refusal of tables that are garbled, lose a fire or hold HIT high."""
import re

import numpy as np
import pytest

from model import fit_stretch as fs
from model.fit import ROOT, FitError, tube

VDD = 3.3
STEP = 0.05e-9
RT = 6400.0          # the stand-in's transimpedance, V/A (6.6 kOhm less its poles' loss)


def template_events():
    """The fires' rises and the tube pulses' charges as benches/model/stretch.sp writes them."""
    text = (ROOT / "benches" / "model" / "stretch.sp").read_text()
    drv = re.search(r"^VDRV drv 0 pwl\((.*?)\)\n", text, re.S | re.M).group(1).replace("\n+", " ")
    words = drv.split()
    points = [(float(a.rstrip("u")) * 1e-6, b) for a, b in zip(words[0::2], words[1::2])]
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == "0" and w == "{vdd}"]
    pulses = re.findall(r"tubei\((\d+)f, ([\d.]+)u\)", re.search(r"^bst .*$", text, re.M).group(0))
    return rises, [(float(q), float(t) * 1e-6) for q, t in pulses]


def flat_points():
    """The template's flat inputs (VRL's pwl) as times and levels."""
    text = (ROOT / "benches" / "model" / "stretch.sp").read_text()
    words = re.search(r"^VRL rl 0 pwl\((.*?)\)\n", text, re.S | re.M).group(1).replace("\n+", " ").split()
    unit = {"u": 1e-6, "m": 1e-3}
    value = [float(w[:-1]) * unit[w[-1]] if w[-1] in unit else float(w) for w in words]
    return value[0::2], value[1::2]


def bench_tap(t):
    """The template's tap: its five tube pulses (ideal transimpedance) and its flat inputs."""
    _, charged = template_events()
    tap = sum(RT * tube(t, q * 1e-15, t0) for q, t0 in charged)
    times, levels = flat_points()
    return tap + np.interp(t, times + [20e-6], levels + [0.0])


def stretcher_table(p, t0_tap=0.0):
    """The bench's table from a stretcher that steps its equations in time: the couplers'
    high-pass, idle leak, gate, a constant run-down; HIT is the 10 ns fire OR busy; t0_tap is an
    idle offset of the tap."""
    t = np.arange(0, 8.9e-6, STEP)
    tap = bench_tap(t) + t0_tap
    low, a, x = 0.0, np.exp(-STEP / p["thp"]), np.zeros_like(t)
    for i in range(1, len(t)):
        low = a * low + (1 - a) * 0.5 * (tap[i] + tap[i - 1] - 2 * t0_tap)
        x[i] = tap[i] - t0_tap - low
    rises = [f for f, _ in fs.EVENTS]
    fire = np.zeros_like(t)
    for f in rises:
        fire[(t >= f) & (t < f + 10e-9)] = 1.0
    hit = np.zeros_like(t)
    vq, busy, armed_at = 0.0, False, 0.0
    for i in range(1, len(t)):
        if not busy and fire[i] and not fire[i - 1]:
            busy, armed_at = True, t[i]
        if not busy:
            vq += STEP * (p["kq"] * x[i] - vq / p["tl"])
        elif t[i] - armed_at < p["tg"]:
            vq += STEP * (p["kq"] * x[i] + p["tped"] / p["tg"])
        else:
            vq -= STEP
            if vq <= 2 * fs.VE:
                busy, vq = False, 0.0
        hit[i] = VDD if (busy or fire[i]) else 0.0
    return {"time": t, "tap": tap, "v(fire)": VDD * fire, "v(hit)": hit, "v(vdd)": np.full_like(t, VDD)}


TT = {"kq": 200.0, "thp": 100e-9, "tl": 25e-9, "tg": 20e-9, "tped": 40e-9}
OTHER = {"kq": 330.0, "thp": 250e-9, "tl": 50e-9, "tg": 30e-9, "tped": 50e-9}
NONE = {"kq": 200.0, "thp": 1e-3, "tl": 80e-9, "tg": 30e-9, "tped": 40e-9}    # no high-pass


def line(p):
    """T0 and k (s, s/fC) of p by its own definition: widths of the template's tube pulses."""
    table = stretcher_table(p)
    fig = fs.stretch_figures(table, VDD)
    charged = [i for i, (_, q) in enumerate(fs.EVENTS) if q is not None]
    k, t0 = np.polyfit([fs.EVENTS[i][1] for i in charged], fig["widths"][charged], 1)
    return t0, k


def test_the_template_is_the_fits():
    rises, charged = template_events()
    assert rises == pytest.approx([f for f, _ in fs.EVENTS], abs=1e-12)
    assert [q for q, _ in charged] == [q for _, q in fs.EVENTS if q is not None]


@pytest.mark.parametrize("true", [TT, OTHER], ids=["tt-like", "other"])
def test_fit_recovers_known_parameters_and_t0_k(true):
    p, figures = fs.stretch_params(stretcher_table(true), VDD)
    assert p["kq"] == pytest.approx(true["kq"], rel=0.02)
    assert p["thp"] == pytest.approx(true["thp"], rel=0.1)
    assert p["tg"] == pytest.approx(true["tg"], rel=0.03)
    assert p["tl"] == pytest.approx(true["tl"], rel=0.1)
    assert p["tped"] == pytest.approx(true["tped"], abs=0.5e-9)
    t0, k = line(true)
    assert figures["stretch_t0_ns"] == pytest.approx(t0 * 1e9, abs=0.2)
    assert figures["stretch_k_ns_fc"] == pytest.approx(k * 1e9, rel=0.005)
    assert figures["stretch_fit_max_ns"] < 0.5


def test_known_k_is_the_gain_times_the_gated_charge():
    """k by hand without the high-pass: kq RT times the tube's charge up to the gate's end over
    its first 8 ns, at the 20 fC pulse's fire delay of 7.0 ns (the leak takes under 5% of the
    first 7 ns)."""
    t0, k = line(NONE)
    norm = np.log(7.5) + 1 - 5 * np.log(1.2)
    gated = (1 - 5 * np.log(1.2) + np.log((7.0 + 30 + 1) / 1.2)) / norm
    assert k == pytest.approx(NONE["kq"] * RT * 1e-15 * gated, rel=0.05)
    assert t0 == pytest.approx(NONE["tg"] + NONE["tped"], abs=3e-9)


def test_an_idle_offset_of_the_tap_is_taken_off():
    p, _ = fs.stretch_params(stretcher_table(TT, t0_tap=2e-3), VDD)
    assert p["kq"] == pytest.approx(TT["kq"], rel=0.02)


@pytest.fixture(scope="module")
def good():
    return stretcher_table(TT)


def test_missing_or_garbled_column_fails(good):
    with pytest.raises(FitError, match="no column"):
        fs.stretch_params({k: v for k, v in good.items() if k != "tap"}, VDD)
    bad = dict(good, tap=good["tap"].copy())
    bad["tap"][1000] = np.nan
    with pytest.raises(FitError, match="not finite"):
        fs.stretch_params(bad, VDD)


def test_hit_stuck_high_fails(good):
    hit = good["v(hit)"].copy()
    hit[good["time"] > 6.0e-6] = VDD
    hit[-1] = 0.0
    with pytest.raises(FitError, match="HIT pulses"):
        fs.stretch_params(dict(good, **{"v(hit)": hit}), VDD)


def test_a_lost_fire_fails(good):
    fire = good["v(fire)"].copy()
    fire[(good["time"] > 2.9e-6) & (good["time"] < 3.1e-6)] = 0.0
    with pytest.raises(FitError, match="fires"):
        fs.stretch_params(dict(good, **{"v(fire)": fire}), VDD)


def test_widths_that_do_not_follow_the_tap_fail(good):
    """Every HIT 100 ns long, whatever the charge."""
    t = good["time"]
    hit = np.zeros_like(t)
    for f, _ in fs.EVENTS:
        hit[(t >= f) & (t < f + 100e-9)] = VDD
    with pytest.raises(FitError, match="do not rise"):
        fs.stretch_params(dict(good, **{"v(hit)": hit}), VDD)


def test_a_short_bench_or_a_wrong_supply_fails(good):
    with pytest.raises(FitError, match="short"):
        fs.stretch_params({k: v[: len(v) // 2] for k, v in good.items()}, VDD)
    with pytest.raises(FitError, match="supply"):
        fs.stretch_params(good, 1.2)
