"""The compiled channel model (model/butrel.va, OpenVAF) in charge mode: HIT's width rises linearly
with charge, a pulse inside a run-down is lost, and in counting mode HIT is the one-shot's alone.
The front end's parameters are one model bench run's at tt (tests/cases/model/params_tt.json), the
stretcher's those of the synthetic stretcher of tests/test_model_stretch.py without the couplers'
high-pass, and for the late pulse those of the stretcher bench at tt with it."""
import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.deck import model_lines
from model.fit import ROOT, read_table
from model.fit_comp import pulses

CASE = Path(__file__).parent / "cases" / "model" / "params_tt.json"
STRETCH = {"kq": 200.0, "thp": 1e-3, "tl": 80e-9, "tg": 30e-9, "tped": 40e-9}   # no high-pass
# the late pulse's stretcher: the stretcher bench's fit at tt with the couplers' high-pass (signoff
# sim signoff/butrel.toml model --corner tt, uncommitted on top of d0cdfed)
COUPLED = {"kq": 248.5, "thp": 124.7e-9, "tl": 27.60e-9, "tg": 22.13e-9, "tped": 27.22e-9}
VDD = 3.3
CHARGES = ((10, 1e-6), (50, 2.5e-6), (100, 4e-6), (200, 5.5e-6))
LOST = (20, 5.8e-6)     # 300 ns into the 200 fC pulse's run-down

DECK = """* the channel model in {title}
.param vdd=3.3
.func tubei(q, t0) {{q / (ln(7.5) + 1 - 5 * ln(1.2)) * (time > t0 && time < t0 + 200u ? min((time - t0) / 0.2n, 1) / (time - t0 + 1n) : 0)}}
btube tube 0 i = {tube}
vbrk brk 0 pwl({brk})
rbrk brk 0 1meg
ctube tube 0 10p
rtube tube inp 24
cin inp 0 12p
vmode modes 0 pwl(0 0 100n 0 102n {mode})
rmode modes modep 1k
{lines}chit hitp 0 100f
.control
pre_osdi {osdi}
set wr_vecnames
set wr_singlescale
tran 0.1n {stop} 0 0.5n
wrdata {table} v(hitp)
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed: the model can't be compiled")
    out = tmp_path_factory.mktemp("osdi") / "butrel.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "butrel.va"), "-o", str(out)], capture_output=True, text=True)
    assert done.returncode == 0 and out.is_file(), done.stdout + done.stderr
    return out


def run(folder, osdi, mode, pulses_=CHARGES + (LOST,), stretch=STRETCH, stop=6.6e-6):
    p = json.loads(CASE.read_text())
    p.pop("_generated_by")
    p.update(stretch)
    tube = " + ".join(f"tubei({q}f, {t:.9g})" for q, t in pulses_)
    brk = " ".join(f"{t:.9g} {0 if i % 2 == 0 else 1e-3:g} {t + 0.2e-9:.9g} {1e-3 if i % 2 == 0 else 0:g}"
                   for i, (_, t) in enumerate(pulses_))
    table = folder / f"mode{mode}.txt"
    deck = folder / f"mode{mode}.sp"
    deck.write_text(DECK.format(title=f"mode {mode}", tube=tube, brk="0 0 " + brk, mode=mode * VDD, osdi=osdi, stop=stop,
                                table=table, lines=model_lines(p, node_in="inp", node_cmp="cmpm", node_hit="hitp",
                                                               node_mode="modep")))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and table.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    data = read_table(table)
    return pulses(data["time"], data["v(hitp)"], 0.5 * VDD)


@pytest.fixture(scope="module")
def charge_mode(osdi, tmp_path_factory):
    return run(tmp_path_factory.mktemp("qwidth"), osdi, 1)


def test_width_rises_linearly_with_charge(charge_mode):
    assert len(charge_mode) == len(CHARGES), charge_mode   # the pulse in the run-down makes no HIT
    widths = np.array([b - a for a, b in charge_mode])
    rises = np.array([a for a, _ in charge_mode])
    assert np.all((rises > [t for _, t in CHARGES]) & (rises < [t + 30e-9 for _, t in CHARGES]))
    q = np.array([c for c, _ in CHARGES], dtype=float)
    k, t0 = np.polyfit(q, widths, 1)
    # linear within 1% of the 200 fC width (the earlier pulses' ion tails add a few ns)
    assert np.max(np.abs(widths - (t0 + k * q))) < 0.01 * widths[-1]
    # k by hand: kq rt times the tube's charge to the gate's end (fire about 7 ns after the start)
    # over its first 8 ns; T0 the gate and the pedestal
    p = json.loads(CASE.read_text())
    norm = math.log(7.5) + 1 - 5 * math.log(1.2)
    gated = (1 - 5 * math.log(1.2) + math.log((7.0 + 30 + 1) / 1.2)) / norm
    assert k == pytest.approx(STRETCH["kq"] * p["rt"] * 1e-15 * gated, rel=0.1)
    assert t0 == pytest.approx(STRETCH["tg"] + STRETCH["tped"], abs=5e-9)


def test_the_pulse_in_the_run_down_is_lost_and_adds_nothing(charge_mode):
    """The 200 fC width stays on the line of the three before it: the 20 fC pulse 300 ns into its
    run-down neither re-arms nor adds its charge."""
    widths = np.array([b - a for a, b in charge_mode])
    q = np.array([c for c, _ in CHARGES], dtype=float)
    k, t0 = np.polyfit(q[:3], widths[:3], 1)
    assert widths[3] == pytest.approx(t0 + k * 200, rel=0.02)
    assert widths[3] < t0 + k * 200 + k * 10


def test_counting_mode_is_the_one_shot_alone(osdi, tmp_path):
    found = run(tmp_path, osdi, 0)
    assert len(found) == len(CHARGES) + 1
    assert all(b - a < 40e-9 for a, b in found)


LATE = ((20, 1e-6), (200, 2.5e-6), (20, 3.5e-6))   # the second 20 fC pulse 1 us after 200 fC


def late_shift(folder, osdi, stretch):
    """The 20 fC width 1 us after 200 fC less its width alone."""
    found = run(folder, osdi, 1, LATE, stretch, stop=4e-6)
    assert len(found) == len(LATE), found
    return (found[2][1] - found[2][0]) - (found[0][1] - found[0][0])


def test_the_couplers_keep_the_ion_tail_out_of_a_late_pulse(osdi, tmp_path):
    """Through the couplers' high-pass the 200 fC pulse's ion tail moves the 20 fC width 1 us later
    by under one 5 ns clock cycle (the transistors: -1.6 ns at tt, the stretcher's record); the
    same stretcher without it, by more than one."""
    assert abs(late_shift(tmp_path, osdi, COUPLED)) < 5e-9
    assert late_shift(tmp_path, osdi, dict(COUPLED, thp=1e-3)) > 5e-9
