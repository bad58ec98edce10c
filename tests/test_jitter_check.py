# ----------------------------------------------------------------------------
# test_jitter_check.py   sequences and formulas of the jitter check
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from txpll import jitter_check as j
from txpll.jitter import JitterError
from txpll.measure import MeasureError

STEP = 1e-9


def periodogram(x, step):
    """One-sided PSD of x at the bins of its DFT, DC left out."""
    spectrum = np.fft.rfft(x)
    psd = 2 * step * np.abs(spectrum) ** 2 / x.size
    psd[-1] /= 2
    return np.arange(1, spectrum.size) / (x.size * step), psd[1:]


# ----------------------------------------------------------------------------
# Flicker sequence
# ----------------------------------------------------------------------------

def test_flicker_sequence_holds_one_over_f():
    x = j.flicker_sequence(4096, STEP, np.random.default_rng(7))
    f_hz, psd = periodogram(x, STEP)
    assert f_hz == pytest.approx(j.flicker_bins(4096, STEP))
    assert psd == pytest.approx(1 / f_hz, rel=1e-9)


def test_flicker_sequence_slope_over_decades():
    x = j.flicker_sequence(8192, STEP, np.random.default_rng(3))
    f_hz, psd = periodogram(x, STEP)
    for low in (1e5, 1e6, 1e7, 1e8):
        band = (f_hz >= low) & (f_hz < 3 * low)
        mean = np.mean(psd[band] * f_hz[band])
        assert mean == pytest.approx(1.0, rel=0.05)


def test_flicker_sequence_is_real_zero_mean_and_seeded():
    a = j.flicker_sequence(1024, STEP, np.random.default_rng(11))
    b = j.flicker_sequence(1024, STEP, np.random.default_rng(11))
    c = j.flicker_sequence(1024, STEP, np.random.default_rng(12))
    assert a.dtype.kind == "f" and a.size == 1024
    assert np.array_equal(a, b)
    assert not np.allclose(a, c)
    assert abs(a.mean()) < 1e-9 * np.std(a)


def test_flicker_sequence_variance_is_the_sum_of_its_bins():
    x = j.flicker_sequence(2048, STEP, np.random.default_rng(5))
    bins = j.flicker_bins(2048, STEP)
    width = 1 / (2048 * STEP)
    expected = np.sum(width / bins)
    assert np.var(x) == pytest.approx(expected, rel=1e-9)


def test_flicker_sequence_rejects_odd_or_short():
    rng = np.random.default_rng(1)
    with pytest.raises(ValueError):
        j.flicker_sequence(1001, STEP, rng)
    with pytest.raises(ValueError):
        j.flicker_sequence(2, STEP, rng)
    with pytest.raises(ValueError):
        j.flicker_sequence(64, 0.0, rng)


# ----------------------------------------------------------------------------
# Accumulated jitter
# ----------------------------------------------------------------------------

def test_accumulated_of_a_random_walk():
    rng = np.random.default_rng(2)
    sigma = 1e-13
    edges = np.cumsum(1e-9 + sigma * rng.standard_normal(200_000))
    for count in (1, 10, 100):
        assert j.accumulated(edges, count) == pytest.approx(sigma * np.sqrt(count), rel=0.05)


def test_accumulated_rejects_short_or_bad_counts():
    edges = 1e-9 * np.arange(10)
    with pytest.raises(MeasureError):
        j.accumulated(edges, 8)
    with pytest.raises(MeasureError):
        j.accumulated(edges, 0)


def test_white_frequency_noise_gives_the_random_walk():
    # S_f white: sigma^2(tau) = S_f tau / (2 f0^2)
    f0, white = 1e9, 1e3
    width = 1e3
    f_hz = (np.arange(int(f0 / 2 / width)) + 0.5) * width
    for span in (1e-7, 1e-6):
        variance = j.accumulated_variance(f_hz, white / f_hz ** 2, width, span, f0)
        assert variance == pytest.approx(white * span / (2 * f0 ** 2), rel=0.01)


def test_single_tone_gives_its_sine_law():
    # one bin of S_phi: 4 sin^2(pi f tau) S df / (2 pi f0)^2
    f0, f_hz, power = 1e9, np.array([1e6]), np.array([1e-6])
    for span in (1e-7, 2.5e-7, 5e-7):
        variance = j.accumulated_variance(f_hz, power, 1.0, span, f0)
        assert variance == pytest.approx(4 * np.sin(np.pi * 1e6 * span) ** 2 * 1e-6 / (2 * np.pi * f0) ** 2)


def test_record_removes_the_slow_part():
    # a tone far below the record's inverse is taken out with the mean period
    span, record = 1e-7, 1e-5
    assert j.record_kernel(np.array([1e3]), span, record)[0] < 1e-3 * j.record_kernel(np.array([1e3]), span)[0]
    assert j.record_kernel(np.array([1e8 + 5e5]), span, record)[0] == pytest.approx(
        j.record_kernel(np.array([1e8 + 5e5]), span)[0], rel=1e-3)
    with pytest.raises(JitterError):
        j.record_kernel([1e6], 1e-5, 1e-5)


def test_prediction_of_white_noise_with_a_long_record():
    f0, white = 9e8, 2e3
    spans = [1e-7, 1e-6]
    found = j.predicted(white, 0.0, spans, f0, 1e-3, 1024, STEP)
    assert found == pytest.approx(np.sqrt(white * np.array(spans) / (2 * f0 ** 2)), rel=0.01)


def test_prediction_of_flicker_grows_faster_than_white():
    found = j.predicted(0.0, 1e9, [1e-7, 1e-6], 9e8, 1e-5, 10_000, STEP)
    assert found[1] / found[0] > np.sqrt(10) * 1.5


# ----------------------------------------------------------------------------
# Netlist and sources
# ----------------------------------------------------------------------------

CELL = """
.subckt osc vdd vss ctrl
XMA  n1  ctrl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58   $ tail
XR   n1  vdd  vss sky130_fd_pr__res_high_po_0p35 l=6
.ends osc
"""


def test_device_terminals_on_top_nets():
    cells = j.subcircuits(CELL)
    top = j.top_instances("xosc  vdd 0 vc osc\n")
    mos = j.device("xosc.xma", cells, top)
    assert mos.nets == ("xosc.n1", "vc", "0", "0")
    assert mos.channel == ("xosc.n1", "0")
    assert mos.params == "w=2 l=0.5 ad=0.58 as=0.58"
    res = j.device("xosc.xr", cells, top)
    assert res.channel == ("xosc.n1", "vdd")
    with pytest.raises(Exception):
        j.device("xosc.xmb", cells, top)


def test_modulation_follows_the_phase():
    phases = np.arange(16) / 16
    values = 1 + np.sin(2 * np.pi * phases)
    period, start = 1e-9, 0.3e-9
    for lag in (0.0, 1 / 3):
        times, found = j.modulation(phases, values, period, start, lag)
        assert times[0] == 0 and times[-1] == period and np.all(np.diff(times) > 0)
        at = np.interp(start + (0.25 + lag) * period, times, found)
        assert at == pytest.approx(2.0)


def test_selection_reaches_the_coverage():
    chosen, covered = j.select({"a": 0.5, "b": 0.3, "c": 0.15, "d": 0.05})
    assert chosen == ["a", "b", "c"] and covered == pytest.approx(0.95)
    with pytest.raises(JitterError):
        j.select({"a": 0.5, "b": 0.3}, 0.9)


def test_scatter_falls_with_seeds_and_shorter_spans():
    args = (2e3, 1.8e9)
    long = j.scatter(*args, 1e-6, 9e8, 3e-6, 3400, STEP, 1)
    short = j.scatter(*args, 1e-7, 9e8, 3e-6, 3400, STEP, 1)
    assert 0 < short < long < 0.5
    assert j.scatter(*args, 1e-6, 9e8, 3e-6, 3400, STEP, 4) == pytest.approx(long / 2)
