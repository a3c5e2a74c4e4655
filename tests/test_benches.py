"""The bench figures of measure.benches on tables with known answers, and on missing input."""
import numpy as np
import pytest

from measure import benches

from conftest import figures

NS = 1e-9


def table(path, t, d, hit, extra=None):
    names, columns = ["time", "d", "v(hitp)"], [t, d, hit]
    for name, column in (extra or {}).items():
        names.append(name)
        columns.append(column)
    rows = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def logic(t, spans):
    return sum(np.where((t > a * NS) & (t < b * NS), 3.3, 0.0) for a, b in spans) + 0 * t


# fires of the chain plan: the near-threshold pulses fire or not as they like; 1 fC must not fire
CHAIN_OK = [(602, 610), (1103, 1111), (1604, 1612), (2105, 2113), (2606, 2628), (2634, 2642),
            (3604, 3612), (4104, 4124), (4603, 4640)]


def test_chain_counts_only_the_judged_pulses_and_keeps_the_narrowest(run, capsys):
    t = np.arange(0, 5100, 0.05) * NS
    table(run / "chain.txt", t, 0 * t, logic(t, CHAIN_OK))
    assert benches.main(["x", "chain"]) == 0
    got = figures(capsys)
    assert got["fire_errors"] == 0 and got["fires_total"] == 9
    assert got["width_min_ns"] == pytest.approx(8.0, abs=0.1)


@pytest.mark.parametrize("narrow", [0, -1])
def test_chain_width_minimum_in_either_place_and_a_fire_at_1fc(run, capsys, narrow):
    spans = list(CHAIN_OK) + [(3105, 3108)]            # 1 fC fires: one error
    spans[narrow] = (spans[narrow][0], spans[narrow][0] + 2)
    t = np.arange(0, 5100, 0.05) * NS
    table(run / "chain.txt", t, 0 * t, logic(t, spans))
    assert benches.main(["x", "chain"]) == 0
    got = figures(capsys)
    assert got["fire_errors"] == 1
    assert got["width_min_ns"] == pytest.approx(2.0, abs=0.1)


def offset_d(t):
    """d of benches/offset.sp: idle 1 mV, a 2 fC pulse of 10 mV/fC at 100 ns, then the probe's
    triangle from -20 mV at 500 ns up to +20 mV at 2.5 us and back to -20 mV at 4.5 us (on top of
    the idle level)."""
    pulse = 0.02 * np.exp(-(((t - 107 * NS) / (3 * NS)) ** 2))
    tri = np.interp(t, [0, 300 * NS, 500 * NS, 2500 * NS, 4500 * NS], [0, 0, -0.02, 0.02, -0.02])
    return 0.001 + pulse + tri


def test_offset_trip_is_the_mean_of_the_two_sweeps(run, capsys):
    # d crosses idle + 5 mV going up at 500 + 1250 ns (fire) and idle - 1 mV going down at
    # 2500 + 1050 ns (release): the trip's midpoint is 2 mV above idle, 0.2 fC at 10 mV/fC
    t = np.arange(0, 4500, 0.5) * NS
    fire = logic(t, [(1750, 3550)])
    table(run / "offset.txt", t, offset_d(t), 0 * t, {"fire": fire})
    assert benches.main(["x", "offset"]) == 0
    got = figures(capsys)
    assert got["trip_mv"] == pytest.approx(2.0, abs=0.02)
    assert got["hysteresis_mv"] == pytest.approx(6.0, abs=0.02)
    assert got["gain2_mv_fc"] == pytest.approx(10.0, rel=1e-3)
    assert got["trip_fc"] == pytest.approx(0.2, rel=0.01)


def test_offset_below_idle_is_negative(run, capsys):
    # fire at idle - 2 mV going up (500 + 900 ns), release at idle - 8 mV going down (2500 + 1400 ns)
    t = np.arange(0, 4500, 0.5) * NS
    table(run / "offset.txt", t, offset_d(t), 0 * t, {"fire": logic(t, [(1400, 3900)])})
    assert benches.main(["x", "offset"]) == 0
    assert figures(capsys)["trip_fc"] == pytest.approx(-0.5, rel=0.01)


def test_offset_without_a_release_fails(run, capsys):
    t = np.arange(0, 4500, 0.5) * NS
    table(run / "offset.txt", t, offset_d(t), 0 * t, {"fire": logic(t, [(1750, 4600)])})
    assert benches.main(["x", "offset"]) == 1


def test_a_missing_table_fails(run):
    assert benches.main(["x", "pulse20"]) == 1
    assert benches.main(["x", "nosuchbench"]) == 2


# ---- overload: 1.2 pC at 200 ns, 4 fC at 500 ns (benches/overload.sp) ---------------------------

def overload_table(run, spans, end=2400):
    t = np.arange(0, end, 0.1) * NS
    d = np.where(t > 500 * NS, 0.002, 0.0)                     # a 2 mV shift after the overload
    table(run / "overload.txt", t, d, logic(t, spans))


def test_overload_one_fire_each(run, capsys):
    overload_table(run, [(203, 260), (507, 515)])
    assert benches.main(["x", "overload"]) == 0
    got = figures(capsys)
    assert (got["first_fires"], got["refires"], got["fire_errors"]) == (1, 1, 0)
    assert got["shift_mv"] == pytest.approx(0.0, abs=1e-6)       # the shift starts after 498 ns


@pytest.mark.parametrize("spans, refires, errors", [
    ([(203, 260)], 0, 0),                                      # the 4 fC pulse is missed
    ([(203, 260), (507, 515), (900, 906)], 1, 1),              # a late fire from the baseline
    ([(203, 260), (300, 306), (507, 515)], 1, 1),              # the 1.2 pC pulse fires twice
    ([(120, 126), (203, 260), (507, 515)], 1, 1),              # a fire before the overload
    ([(507, 515)], 1, 1),                                      # the 1.2 pC pulse does not fire
    ([(203, 260), (507, 515), (2350, 2400)], 1, 1),            # HIT still high at the end counts
])
def test_overload_wrong_counts(run, capsys, spans, refires, errors):
    overload_table(run, spans)
    assert benches.main(["x", "overload"]) == 0
    got = figures(capsys)
    assert (got["refires"], got["fire_errors"]) == (refires, errors)


def test_overload_short_or_missing_record_fails(run, capsys):
    assert benches.main(["x", "overload"]) == 1                # no table
    overload_table(run, [(203, 260), (507, 515)], end=700)
    assert benches.main(["x", "overload"]) == 1                # ends 200 ns after the 4 fC pulse
    (run / "overload.txt").write_text("time d v(hitp)\n0 0 0\n1e-9 x 0\n2e-9 0 0\n")
    assert benches.main(["x", "overload"]) == 1                # garbled
