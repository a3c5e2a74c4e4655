"""Known answers, worst picks in both orders, and garbled input for Butrel's measurements."""
import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, enc, loop, npn, raw, recovery, threshold, walk, waves

CASES = Path(__file__).parent / "cases"


def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


# ---- waves ------------------------------------------------------------------------------------

def test_table_reads_named_columns(tmp_path):
    write_table(tmp_path / "t.txt", ["time", "d"], [[0, 1, 2], [0.5, 0.25, 0.125]])
    table = waves.read_table(tmp_path / "t.txt")
    assert list(table) == ["time", "d"]
    assert table["d"][1] == pytest.approx(0.25)


@pytest.mark.parametrize("name", ["garbled_table.txt", "ragged_table.txt", "missing.txt"])
def test_table_garbled_or_missing_fails(name):
    with pytest.raises(MeasureError):
        waves.read_table(CASES / name)


def test_pulses_times_and_widths():
    t = np.linspace(0, 100e-9, 10001)
    v = np.where((t > 10e-9) & (t < 17e-9), 3.3, 0.0) + np.where((t > 50e-9) & (t < 52e-9), 3.3, 0.0)
    found = waves.pulses(t, v, 1.0, 2.3)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(10e-9, abs=0.02e-9)
    assert found[0][1] - found[0][0] == pytest.approx(7e-9, abs=0.04e-9)
    assert found[1][1] - found[1][0] == pytest.approx(2e-9, abs=0.04e-9)


def test_pulses_ignore_a_falling_edge_first_and_keep_one_open_at_the_end():
    t = np.linspace(0, 10, 101)
    v = np.where(t < 2, 3.3, 0.0) + np.where(t > 8, 3.3, 0.0)
    found = waves.pulses(t, v, 1.0, 2.3)
    assert len(found) == 1 and found[0][1] is None and found[0][0] == pytest.approx(8.0, abs=0.1)


def test_pulses_levels_must_be_ordered():
    with pytest.raises(MeasureError):
        waves.pulses(np.arange(3.0), np.zeros(3), 2.0, 1.0)


def test_peak_and_mean():
    t = np.linspace(0, 10, 1001)
    v = np.exp(-((t - 6) ** 2))
    when, top = waves.peak(t, v, 0, 10)
    assert when == pytest.approx(6.0) and top == pytest.approx(1.0)
    assert waves.mean(t, np.full_like(t, 0.7), 1, 9) == pytest.approx(0.7)
    with pytest.raises(MeasureError):
        waves.peak(t, v, 20, 30)


# ---- enc --------------------------------------------------------------------------------------

def test_enc_white_noise_known_answer():
    f = np.linspace(0, 1e8, 1001)
    s = np.full_like(f, 10e-9)                   # 10 nV/rtHz over 100 MHz: 100 uV rms
    assert enc.rms(f, s) == pytest.approx(100e-6, rel=1e-9)
    assert enc.enc_fc(f, s, 0.02) == pytest.approx(100e-6 / 0.02)   # 20 mV/fC: 0.005 fC


def test_enc_log_grid_band_limited():
    f = np.logspace(3, 10, 4000)
    s = 10e-9 / np.sqrt(1 + (f / 1e7) ** 2)      # one pole at 10 MHz: noise bandwidth pi/2 x 10 MHz
    assert enc.rms(f, s) == pytest.approx(10e-9 * math.sqrt(math.pi / 2 * 1e7), rel=2e-3)


@pytest.mark.parametrize("f,s", [([1.0], [1.0]), ([2.0, 1.0], [1.0, 1.0]), ([1.0, 2.0], [1.0, -1.0]), ([1.0, 2.0], [1.0])])
def test_enc_garbled_spectrum_fails(f, s):
    with pytest.raises(MeasureError):
        enc.rms(f, s)


def test_enc_needs_positive_gain():
    with pytest.raises(MeasureError):
        enc.enc_fc([0, 1], [1, 1], -0.02)


# ---- recovery ---------------------------------------------------------------------------------

def shaped(t, t0, height, tail, undershoot):
    """A pulse of height at t0 + 7 ns, a slow tail of its own sign, and a late undershoot."""
    s = np.clip(t - t0, 0, None) * 1e9
    pulse = height * (s / 7) ** 2 * np.exp(2 - 2 * s / 7)
    return pulse + tail * (s > 0) * np.exp(-s / 100) - undershoot * np.exp(-(((s - 150) / 30) ** 2))


def test_recovery_known_residual_and_undershoot():
    t = np.linspace(0, 700e-9, 70001)
    d = 0.5 + shaped(t, 100e-9, 1.0, 0.04, 0.0)
    residual, under = recovery.residual_and_undershoot(t, d, 0.5, 100e-9, 0.02)
    # the largest distance from 40 ns on is at 40 ns: the tail 0.04 e^-0.4 = 0.0268 V plus what is
    # left of the pulse, (40/7)^2 e^(2 - 80/7) = 0.0026 V; over 20 mV/fC, 1.472 fC
    assert residual == pytest.approx((0.04 * math.exp(-0.4) + (40 / 7) ** 2 * math.exp(2 - 80 / 7)) / 0.02, rel=0.005)
    assert under == 0.0
    d = 0.5 + shaped(t, 100e-9, 1.0, 0.0, 0.01)
    residual, under = recovery.residual_and_undershoot(t, d, 0.5, 100e-9, 0.02)
    assert under == pytest.approx(0.5, rel=1e-3)          # 10 mV below baseline at 150 ns, over 20 mV/fC
    assert residual == pytest.approx(0.5, rel=1e-3)       # and it is the largest distance too


def test_recovery_sign_is_not_swapped():
    t = np.linspace(0, 700e-9, 70001)
    d = shaped(t, 100e-9, 1.0, 0.0, 0.0)          # a clean positive pulse: no undershoot at all
    _, under = recovery.residual_and_undershoot(t, d, 0.0, 100e-9, 0.02)
    assert under == 0.0
    _, under = recovery.residual_and_undershoot(t, -d, 0.0, 100e-9, 0.02)
    assert under == pytest.approx(1.0 / 0.02, rel=1e-3)


def test_recovery_residual_picks_the_worst_in_either_order():
    t = np.linspace(0, 700e-9, 70001)
    for first, second in ((0.03, 0.01), (0.01, 0.03)):
        d = np.where((t > 150e-9) & (t < 160e-9), first, 0.0) + np.where((t > 400e-9) & (t < 410e-9), -second, 0.0)
        residual, _ = recovery.residual_and_undershoot(t, d, 0.0, 100e-9, 0.01)
        assert residual == pytest.approx(3.0)


def test_recovery_short_record_fails():
    t = np.linspace(0, 300e-9, 301)
    with pytest.raises(MeasureError):
        recovery.residual_and_undershoot(t, np.zeros_like(t), 0.0, 100e-9, 0.02)


# ---- threshold --------------------------------------------------------------------------------

def test_bisection_known_threshold():
    asked = []

    def fires(q):
        asked.append(q)
        return q >= 2.137

    assert threshold.bisect(fires, 0.5, 8.0, 0.01) == pytest.approx(2.137, abs=0.01)
    assert len(asked) < 15


def test_bisection_bracket_must_hold():
    with pytest.raises(MeasureError):
        threshold.bisect(lambda q: True, 0.5, 8.0, 0.05)
    with pytest.raises(MeasureError):
        threshold.bisect(lambda q: False, 0.5, 8.0, 0.05)


# ---- walk -------------------------------------------------------------------------------------

@pytest.mark.parametrize("times", [{4.0: 9e-9, 120.0: 6e-9}, {4.0: 6e-9, 120.0: 9e-9}])
def test_walk_in_both_orders(times):
    assert walk.walk_ns(times) == pytest.approx(3.0)


def test_walk_missing_fire_fails():
    with pytest.raises(MeasureError):
        walk.walk_ns({4.0: None, 120.0: 6e-9})


# ---- loop -------------------------------------------------------------------------------------

def two_pole_loop(f, a0=100.0, p1=1e6, p2=100e6):
    s = 2j * np.pi * f
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_two_poles_known_answer():
    f = np.logspace(4, 10, 2401)
    margin, crossover = loop.phase_margin(f, two_pole_loop(f))
    # |T| = 1 at x = f / 1 MHz = 78.61 (100 = sqrt(1 + x^2) sqrt(1 + (x/100)^2)),
    # PM = 180 - atan(78.61) - atan(0.7861) = 52.56 degrees
    assert crossover == pytest.approx(78.61e6, rel=0.005)
    assert margin == pytest.approx(52.56, abs=0.2)


def test_tian_recovers_the_loop_gain_of_an_ideal_amplifier():
    # a loop of gain T: voltage injection sees T directly; with an ideal (zero-impedance) output
    # nearly all injected current goes into the amplifier, so i_x is tiny.
    f = np.logspace(4, 10, 601)
    t = two_pole_loop(f)
    v_f = 1 / (1 + t)
    v_o = -t * v_f
    i_x = np.full_like(t, 1e-9)
    assert np.allclose(loop.loop_gain(v_o, v_f, i_x), t, rtol=1e-6)


def finite_break(f, gain=100.0, r_out=1e3, r_load=1e3, p1=1e6, p2=10e6):
    """Tian's three readings at a break with finite impedances on both sides, from the circuit's own
    nodal equations: an amplifier e = -gain H(s) v_f behind r_out drives o; f is loaded by r_load
    to ground; H has poles at p1 and p2. The loop's return ratio is gain H r_load / (r_out + r_load)."""
    h = two_pole_loop(f, a0=1.0, p1=p1, p2=p2)
    # voltage injection, v_z = 1: (e - v_o) / r_out = v_f / r_load, v_o = v_f - 1
    v_f = 1 / (1 + r_out / r_load + gain * h)
    v_o = v_f - 1
    # current injection, i_z = 1 into o, v_o = v_f = v: 1 = v / r_load + (v - e) / r_out
    v = 1 / (1 / r_load + (1 + gain * h) / r_out)
    i_x = v / r_load
    return v_o, v_f, i_x, gain * h * r_load / (r_out + r_load)


def test_tian_known_answer_with_finite_output_and_load():
    # -100 into 1 kOhm with a 1 kOhm load, poles at 1 and 10 MHz: T = 50 at DC; an unequal pair
    # too, so that a swapped sign or a factor of 2 in the current injection's ratio fails
    f = np.logspace(3, 9, 241)
    for r_out, r_load, t_dc in ((1e3, 1e3, 50.0), (2e3, 500.0, 20.0), (100.0, 10e3, 99.0099)):
        v_o, v_f, i_x, t = finite_break(f, r_out=r_out, r_load=r_load)
        gain = loop.loop_gain(v_o, v_f, i_x)
        assert np.allclose(gain, t, rtol=1e-8, atol=0)
        assert gain[0].real == pytest.approx(t_dc, rel=1e-4)
    # the ratio with its sign swapped gives |T| = 5101 at DC for the equal pair
    v_o, v_f, i_x, t = finite_break(f)
    t_v, t_i = -v_o / v_f, -(1 - i_x) / i_x
    assert abs((t_v * t_i - 1) / (t_v + t_i + 2))[0] == pytest.approx(5101, rel=1e-3)


def test_phase_margin_refuses_positive_feedback_and_no_crossover():
    f = np.logspace(4, 10, 601)
    with pytest.raises(MeasureError):
        loop.phase_margin(f, -two_pole_loop(f))
    with pytest.raises(MeasureError):
        loop.phase_margin(f, two_pole_loop(f, a0=0.5))
    with pytest.raises(MeasureError):
        loop.phase_margin(f[:2], two_pole_loop(f[:2]))


def test_vector_margin_known_answer_and_the_nearest_point_in_either_order():
    f = np.logspace(6, 10, 5)
    near = 0.8 * np.exp(1j * np.radians(170))          # |1 + T| = 0.2536
    far = 0.8 * np.exp(1j * np.radians(90))            # |1 + T| = 1.2806
    for order in ([far, far, near, far, far], [near, far, far, far, far], [far, far, far, far, near]):
        margin, where = loop.vector_margin(f, np.array(order))
        assert margin == pytest.approx(0.25363, abs=1e-4)
        assert where == f[[k for k, x in enumerate(order) if x is near][0]]


def test_vector_margin_sees_a_return_above_one_after_the_crossover():
    # a two-pole loop (nearest -1 by 0.686, just past its crossover) with a return at 5 GHz,
    # |T| = 1.6 at 170 degrees: |1 + T| = 0.639, nearer
    f = np.logspace(4, 10, 2401)
    t = two_pole_loop(f)
    k = int(np.argmin(np.abs(f - 5e9)))
    t[k] = 1.6 * np.exp(1j * np.radians(170))
    margin, where = loop.vector_margin(f, t)
    assert margin == pytest.approx(0.6392, abs=1e-3) and where == f[k]
    assert loop.phase_margin(f, two_pole_loop(f))[0] == pytest.approx(52.56, abs=0.2)


def test_vector_margin_garbled_fails():
    f = np.logspace(4, 10, 601)
    t = two_pole_loop(f)
    t[10] = np.nan
    with pytest.raises(MeasureError):
        loop.vector_margin(f, t)
    with pytest.raises(MeasureError):
        loop.vector_margin(f[::-1], two_pole_loop(f))


# ---- npn and raw ------------------------------------------------------------------------------

def test_npn_instances_through_two_levels():
    text = (CASES / "two_level.sp").read_text()
    path, nets = npn.top_instance(text, "butrel")
    found = dict(npn.instances(text, "butrel", path, nets))
    assert found == {
        "xdut.xp.xq1": {"c": "xdut.n1", "b": "top_a", "e": "top_c"},
        "xdut.xp.xq2": {"c": "xdut.n2", "b": "top_b", "e": "top_c"},
        "xdut.xd": {"c": "xdut.n1", "b": "xdut.n1", "e": "top_c"},
    }


@pytest.mark.parametrize("order", [1, -1])
def test_npn_worst_picks_the_largest_in_either_order(order):
    devices = [("xa", {"c": "c1", "b": "b1", "e": "e"}), ("xb", {"c": "c2", "b": "b2", "e": "e"})][::order]
    waves_ = {"c1": np.array([1.0, 1.2]), "c2": np.array([0.4, -1.4]), "b1": np.array([0.8, 0.8]),
              "b2": np.array([0.0, -0.3]), "e": np.array([0.0, 0.0])}
    vce, vce_at, vbe, vbe_at = npn.worst(devices, waves_)
    assert (vce, vce_at) == (pytest.approx(1.4), "xb")     # a magnitude: -1.4 V counts
    assert (vbe, vbe_at) == (pytest.approx(0.3), "xb")     # emitter 0.3 V above base


def test_npn_reads_inline_comments():
    # a '$' or ';' comment after an instance must not hide it (the comparator's pair is written so)
    text = (CASES / "inline_comments.sp").read_text()
    path, nets = npn.top_instance(text, "butrel")
    found = dict(npn.instances(text, "butrel", path, nets))
    assert found == {"xdut.xc.xq1": {"c": "xdut.n1", "b": "top_a", "e": "xdut.tail"},
                     "xdut.xc.xq2": {"c": "xdut.n2", "b": "top_b", "e": "xdut.tail"}}


def vbc_record():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    return t, {"time": t, "b1": np.array([1.6, 1.9, 1.6, 2.4]), "c1": np.full(4, 1.6),
               "b2": np.array([1.5, 1.5, 1.8, 1.5]), "c2": np.array([1.5, 1.5, 1.45, 2.0]),
               "d": np.array([0.7, 0.8, 0.9, 0.7])}


@pytest.mark.parametrize("order", [1, -1])
def test_npn_forward_vbc_known_answer_in_either_order(order):
    t, waves_ = vbc_record()
    devices = [("xa", {"c": "c1", "b": "b1", "e": "0"}), ("xb", {"c": "c2", "b": "b2", "e": "0"}),
               ("xdiode", {"c": "d", "b": "d", "e": "0"})][::order]
    # over the whole record xa's base is 0.8 V above its collector at 3 ns
    assert npn.worst_vbc(devices, waves_) == (pytest.approx(0.8), "xa")
    # before 2.5 ns: xa 0.3 V at 1 ns, xb 0.35 V at 2 ns
    assert npn.worst_vbc(devices, waves_, t, 2.5e-9) == (pytest.approx(0.35), "xb")


def test_npn_forward_vbc_never_below_zero_and_a_diode_reads_zero():
    t, waves_ = vbc_record()
    assert npn.worst_vbc([("xdiode", {"c": "d", "b": "d", "e": "0"})], waves_) == (0.0, "xdiode")
    reverse = {"time": t, "b": np.zeros(4), "c": np.ones(4)}
    assert npn.worst_vbc([("xr", {"c": "c", "b": "b", "e": "0"})], reverse) == (0.0, "xr")


def test_npn_forward_vbc_garbled_or_missing_input_fails():
    t, waves_ = vbc_record()
    devices = [("xa", {"c": "c1", "b": "b1", "e": "0"})]
    with pytest.raises(MeasureError):
        npn.worst_vbc([("xa", {"c": "nothere", "b": "b1", "e": "0"})], waves_)
    with pytest.raises(MeasureError):
        npn.worst_vbc(devices, waves_, t, -1.0)                  # no sample before the stop
    with pytest.raises(MeasureError):
        npn.worst_vbc(devices, waves_, None, 1e-9)               # a stop without the time
    with pytest.raises(MeasureError):
        npn.worst_vbc(devices, dict(waves_, b1=np.array([1.6, np.nan, 1.6, 1.6])))
    with pytest.raises(MeasureError):
        npn.worst_vbc([], waves_)


def test_npn_missing_net_fails():
    with pytest.raises(MeasureError):
        npn.worst([("xa", {"c": "c1", "b": "b1", "e": "e"})], {"c1": np.zeros(2)})


def test_npn_undefined_cell_fails():
    with pytest.raises(MeasureError):
        npn.instances("xdut a b nothere\n", "nothere", "xdut", ["a", "b"])


def test_raw_reads_binary(tmp_path):
    names = ["time", "v(a)", "xdut.b"]
    data = np.array([[0.0, 1.0, 2.0], [1e-9, 1.5, 2.5]])
    header = "Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\nVariables:\n"
    header += "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n"
    (tmp_path / "r.raw").write_bytes(header.encode() + data.astype("<f8").tobytes())
    got = raw.read_raw(tmp_path / "r.raw")
    assert set(got) == {"time", "a", "xdut.b"} and got["a"][1] == 1.5
    (tmp_path / "cut.raw").write_bytes(header.encode() + data.astype("<f8").tobytes()[:-8])
    with pytest.raises(MeasureError):
        raw.read_raw(tmp_path / "cut.raw")
