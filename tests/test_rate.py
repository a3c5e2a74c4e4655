"""Known answers and bad input for measure/rate.py."""
import numpy as np
import pytest

from measure import MeasureError, rate


def test_train_seeded_rate_and_truncated_spectrum():
    t1, q1 = rate.train(5e6, 20000, seed=7)
    t2, q2 = rate.train(5e6, 20000, seed=7)
    assert np.array_equal(t1, t2) and np.array_equal(q1, q2)
    assert 20000 / t1[-1] == pytest.approx(5e6, rel=0.03)
    assert q1.min() >= 4 and q1.max() <= 200
    # truncated exponential (redrawn, not clamped): no pile-up at the ends, mean 30 - 4 + shift
    assert np.mean(q1 < 4.001) < 1e-3
    lam = 1 / 30.0
    expected = 4 + 1 / lam - 196 * np.exp(-196 * lam) / (1 - np.exp(-196 * lam))
    assert q1.mean() == pytest.approx(expected, rel=0.03)


def test_pulse_carries_its_charge_in_8ns():
    t = np.linspace(0, 8e-9, 80001)
    charge = np.trapezoid(rate.pulse_current(t, 0.0, 20.0), t)
    assert charge == pytest.approx(20e-15, rel=1e-3)


def test_pwl_sum_matches_exact_current():
    times, charges = np.array([10e-9, 50e-9]), np.array([20.0, 100.0])
    grid, current = rate.pwl_points(times, charges, 400e-9)
    fine = np.linspace(0, 400e-9, 400001)
    exact = rate.pulse_current(fine, 10e-9, 20) + rate.pulse_current(fine, 50e-9, 100)
    q_pwl, q_exact = np.trapezoid(current, grid), np.trapezoid(exact, fine)
    assert q_pwl == pytest.approx(q_exact, rel=0.01)
    assert len(grid) < 400


def test_efficiency_known_counts():
    arrivals = [100e-9, 103e-9, 300e-9, 500e-9, 700e-9]
    # fires for 100 (103 inside it is lost), for 300; none for 500; one late for 700 (outside window)
    fires = [(105e-9, 113e-9), (305e-9, 313e-9), (760e-9, 768e-9)]
    assert rate.efficiency(arrivals, fires) == (2, 5, 0.4)


def test_efficiency_edge_belongs_to_one_pulse():
    # one fire after two pulses 3 ns apart, the fire starting after both: only the later counts
    arrivals = [100e-9, 103e-9]
    assert rate.efficiency(arrivals, [(106e-9, 114e-9)])[0] == 1


def test_efficiency_bad_input():
    with pytest.raises(MeasureError):
        rate.efficiency([], [])
    with pytest.raises(MeasureError):
        rate.efficiency([2e-9, 1e-9], [])


@pytest.mark.parametrize("level, sign", [(0.05, 1), (-0.05, -1)])
def test_shift_known_answer_both_signs(level, sign):
    t = np.linspace(0, 1e-6, 10001)
    v = np.full_like(t, 0.010 + level)
    magnitude, s = rate.baseline_shift(t, v, [200e-9, 600e-9], 0.010, 0.020)
    assert magnitude == pytest.approx(2.5) and s == sign


def test_shift_bad_input():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        rate.baseline_shift(t, np.zeros(11), [2e-6], 0, 0.02)
    with pytest.raises(MeasureError):
        rate.baseline_shift(t, np.full(11, np.nan), [0.5e-6], 0, 0.02)
    with pytest.raises(MeasureError):
        rate.baseline_shift(t, np.zeros(11), [0.5e-6], 0, 0.0)
