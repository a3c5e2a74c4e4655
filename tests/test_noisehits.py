"""Rice's formula for noise hits (measure.noisehits) and the noisehits bench's post, on spectra and
tables with known answers, and on garbled or missing input."""
import math

import numpy as np
import pytest

from measure import MeasureError, benches, noisehits

from conftest import figures  # pytest puts tests/ on the path; the run fixture is conftest's
from test_benches import table

NS = 1e-9


def flat(density, top, points=20001):
    """A flat density up to top: sigma = density sqrt(top), f0 = top / sqrt(3)."""
    freq = np.linspace(0.0, top, points)
    return freq, np.full(points, density)


def test_flat_spectrum_gives_its_known_f0_and_sigma():
    freq, s = flat(1e-6, 300e6)
    assert noisehits.rms_frequency(freq, s) == pytest.approx(300e6 / math.sqrt(3), rel=1e-4)
    sigma = 1e-6 * math.sqrt(300e6)
    assert noisehits.rate(freq, s, 3 * sigma) == pytest.approx(300e6 / math.sqrt(3) * math.exp(-4.5), rel=1e-4)


def test_a_factor_of_two_in_density_or_band_is_seen():
    freq, s = flat(1e-6, 300e6)
    sigma = 1e-6 * math.sqrt(300e6)
    base = noisehits.rate(freq, s, 4 * sigma)
    assert noisehits.rate(freq, 2 * s, 4 * sigma) / base == pytest.approx(math.exp(8 - 2), rel=1e-3)
    wide, sw = flat(1e-6 / math.sqrt(2), 600e6)                # same sigma, twice the band
    assert noisehits.rate(wide, sw, 4 * sigma) / base == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("freq, density", [
    ([1e6, 1e6, 2e6], [1e-6, 1e-6, 1e-6]),         # frequency does not rise
    ([1e6, 2e6, 3e6], [1e-6, -1e-6, 1e-6]),        # negative density
    ([1e6, 2e6, 3e6], [1e-6, float("nan"), 1e-6]),  # not a number
    ([1e6], [1e-6]),                                # one point
    ([1e6, 2e6, 3e6], [0.0, 0.0, 0.0]),            # no power
])
def test_garbled_spectra_fail(freq, density):
    with pytest.raises(MeasureError):
        noisehits.rate(np.array(freq), np.array(density), 0.01)


def test_a_trip_that_is_not_positive_fails():
    freq, s = flat(1e-6, 300e6)
    for bad in (0.0, -0.01, float("nan")):
        with pytest.raises(MeasureError):
            noisehits.rate(freq, s, bad)


def ramp_table(path, fire_at_ns, pulse_fires=True):
    """The noisehits bench's table: a 2 fC pulse of 10 mV/fC at 100 ns (which fires), then from
    400 ns a decision-node ramp of 5 mV/us on an idle level of 2 mV; fire rises at fire_at_ns."""
    t = np.arange(0, 4500, 0.5) * NS
    d = 0.02 * np.exp(-(((t - 107 * NS) / (3 * NS)) ** 2))
    dd = 0.002 + np.where(t > 400 * NS, (t - 400 * NS) * 5e3, 0.0)
    spans = [(107, 115)] if pulse_fires else []
    if fire_at_ns is not None:
        spans.append((fire_at_ns, 4600))
    fire = sum(np.where((t > a * NS) & (t < b * NS), 3.3, 0.0) for a, b in spans) + 0 * t
    table(path, t, d, 0 * t, {"dd": dd, "fire": fire})


def spectrum_file(path, density=1e-6, top=300e6):
    freq, s = flat(density, top, 2001)
    rows = ["frequency onoise_spectrum"] + [f"{f:.9e} {x:.9e}" for f, x in zip(freq, s)]
    path.write_text("\n".join(rows) + "\n")


def test_bench_reads_the_trip_above_idle_and_the_rate(run, capsys):
    ramp_table(run / "noisehits_trip.txt", 2400)                  # 2 us into the ramp: 10 mV
    spectrum_file(run / "noisehits_noise.txt")
    assert benches.main(["x", "noisehits"]) == 0
    got = figures(capsys)
    sigma = 1e-6 * math.sqrt(300e6)
    assert got["gain2_mv_fc"] == pytest.approx(10.0, rel=1e-3)
    assert got["trip_mv"] == pytest.approx(10.0, rel=1e-3)
    assert got["sigma_mv"] == pytest.approx(sigma * 1e3, rel=1e-3)
    assert got["rate_hz"] == pytest.approx(300e6 / math.sqrt(3) * math.exp(-0.01 ** 2 / (2 * sigma ** 2)), rel=1e-2)


def test_bench_without_a_trip_on_the_ramp_fails(run):
    ramp_table(run / "noisehits_trip.txt", None)
    spectrum_file(run / "noisehits_noise.txt")
    assert benches.main(["x", "noisehits"]) == 1


def test_bench_already_firing_at_the_ramp_fails(run):
    ramp_table(run / "noisehits_trip.txt", 350)
    spectrum_file(run / "noisehits_noise.txt")
    assert benches.main(["x", "noisehits"]) == 1


def test_bench_without_its_spectrum_fails(run):
    ramp_table(run / "noisehits_trip.txt", 2400)
    assert benches.main(["x", "noisehits"]) == 1
