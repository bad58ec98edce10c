# ----------------------------------------------------------------------------
# test_jitter.py   jitter shaping and integration against closed forms
# ----------------------------------------------------------------------------
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from txpll import jitter
from txpll.jitter import JitterError, LockedLoop, Source
from txpll.model import load_params, lock_voltage

DESIGN = Path(__file__).parent / "cases" / "model_params_design.json"
F1, F2 = jitter.BAND
FOUT   = 1e9
FREF   = 50e6


class Flat:
    """A loop whose closed-loop phase transfer is the same at every offset."""

    def __init__(self, closed):
        self.value = closed

    def closed(self, f_hz):
        return np.full(np.shape(f_hz), self.value, dtype=complex)


def flat_loop(closed, **changes):
    values = dict(loop=Flat(closed), gain=100e-6, kvco=300e6, divide=20, fref=FREF,
                  r=5e3, c1=100e-12, c2=4.3e-12, tau=3e-9)
    values.update(changes)
    return LockedLoop(**values)


@pytest.fixture(scope="module")
def design():
    params = load_params(DESIGN)
    return params, jitter.locked_loop(params, 2, 8, 32, lock_voltage(params, 8, FOUT))


# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------

def test_white_frequency_noise_of_a_free_running_oscillator():
    h0 = 40.0                                        # Hz^2/Hz
    free = flat_loop(0.0)
    result = jitter.estimate(free, [Source("ring", "vco_frequency", h0, 0.0)])
    variance = h0 * (1 / F1 - 1 / F2)
    assert result.total_variance == pytest.approx(variance, rel=1e-5)
    assert result.jitter_s == pytest.approx(math.sqrt(variance) / (2 * math.pi * FOUT), rel=1e-5)
    assert result.spectra["ring"][0] == pytest.approx(h0 / F1 ** 2, rel=1e-9)


def test_output_phase_noise_sums_every_source():
    free = flat_loop(0.0)
    result = jitter.estimate(free, [Source("a", "vco_frequency", 40.0, 0.0),
                                    Source("b", "vco_frequency", 120.0, 0.0)])
    expected = 10 * math.log10(160.0 / 1e6 ** 2 / 2)
    assert jitter.phase_noise(result, 1e6) == pytest.approx(expected, abs=1e-3)


def test_flicker_frequency_noise_closed_form():
    h = 4e6                                          # Hz^2, S_f = h / f
    free = flat_loop(0.0)
    result = jitter.estimate(free, [Source("ring", "vco_frequency", 0.0, h)])
    assert result.total_variance == pytest.approx(h / 2 * (1 / F1 ** 2 - 1 / F2 ** 2), rel=1e-4)


def test_integrate_rejects_bad_spectra():
    f_hz = jitter.grid()
    with pytest.raises(JitterError):
        jitter.integrate(f_hz, -np.ones_like(f_hz))
    with pytest.raises(JitterError):
        jitter.integrate(f_hz, np.where(f_hz > 1e6, np.nan, 1.0))
    with pytest.raises(JitterError):
        jitter.integrate(f_hz[::-1], np.ones_like(f_hz))
    with pytest.raises(JitterError):
        jitter.integrate(f_hz, np.ones(3))


# ----------------------------------------------------------------------------
# Shaping
# ----------------------------------------------------------------------------

def test_white_input_time_through_unity_transfer():
    st = 1e-32                                       # s^2/Hz
    tracked = flat_loop(1.0)
    result = jitter.estimate(tracked, [Source("edges", "input_time", st, 0.0)])
    assert result.jitter_s == pytest.approx(math.sqrt(st * (F2 - F1)), rel=1e-6)
    assert result.at("edges") == pytest.approx((2 * math.pi * FOUT) ** 2 * st, rel=1e-6)


def test_input_time_is_independent_of_the_output_frequency_in_band():
    st = 1e-32
    slow = jitter.estimate(flat_loop(1.0, divide=16), [Source("edges", "input_time", st, 0.0)])
    fast = jitter.estimate(flat_loop(1.0, divide=20), [Source("edges", "input_time", st, 0.0)])
    assert slow.jitter_s == pytest.approx(fast.jitter_s, rel=1e-9)
    assert fast.total_variance / slow.total_variance == pytest.approx((20 / 16) ** 2, rel=1e-9)


def test_pump_current_refers_through_gain_and_period():
    loop = flat_loop(1.0)
    st = 3e-32
    current = st * (loop.gain * loop.fref) ** 2      # i = gain t / Tref
    timing = jitter.estimate(loop, [Source("t", "input_time", st, 0.0)])
    pump = jitter.estimate(loop, [Source("i", "pump_current", current, 0.0)])
    assert pump.jitter_s == pytest.approx(timing.jitter_s, rel=1e-9)
    doubled = jitter.estimate(replace(loop, gain=2 * loop.gain),
                              [Source("i", "pump_current", current, 0.0)])
    assert doubled.total_variance == pytest.approx(pump.total_variance / 4, rel=1e-9)


def test_filter_voltage_through_the_filter_and_kvco():
    loop = flat_loop(0.0)
    sv = 8e-17
    f_hz = np.array([1e4, 1e6, 2e7])
    series = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    omega = 2 * np.pi * f_hz
    expected = (loop.kvco ** 2 * (loop.c1 / (loop.c1 + loop.c2)) ** 2 * sv / f_hz ** 2
                / (1 + (omega * loop.r * series) ** 2) / (1 + (omega * loop.tau) ** 2))
    shaped = jitter.output_noise(loop, Source("R", "filter_voltage", sv, 0.0), f_hz)
    assert shaped == pytest.approx(expected, rel=1e-9)


def test_sampled_loop_tracks_input_and_rejects_oscillator_in_band(design):
    _, loop = design
    low = np.array([F1])
    assert jitter.input_time(loop, low)[0] / (2 * np.pi * loop.output_hz) ** 2 \
        == pytest.approx(1.0, abs=0.01)
    assert jitter.vco_frequency(loop, low)[0] * F1 ** 2 < 1e-3

    # well above the bandwidth the roles swap
    high = np.array([F2])
    assert jitter.input_time(loop, high)[0] / (2 * np.pi * loop.output_hz) ** 2 < 0.1
    assert jitter.vco_frequency(loop, high)[0] * F2 ** 2 > 0.8


def test_transfers_at_crossover_follow_the_phase_margin(design):
    # |L| = 1 there, so |1 + L|^2 = 2 - 2 cos(margin); 1 - L would give 2 + 2 cos(margin)
    _, loop = design
    crossing = np.array([loop.loop.crossover()])
    expected = 1 / (2 - 2 * math.cos(math.radians(loop.loop.margin())))
    assert jitter.vco_frequency(loop, crossing)[0] * crossing[0] ** 2 \
        == pytest.approx(expected, rel=1e-4)
    assert jitter.input_time(loop, crossing)[0] / (2 * np.pi * loop.output_hz) ** 2 \
        == pytest.approx(expected, rel=1e-4)


def test_locked_loop_takes_the_model_figures(design):
    params, loop = design
    assert loop.divide == 20 and loop.fref == params["fref_hz"]
    assert loop.output_hz == pytest.approx(20 * params["fref_hz"])
    assert loop.r == params["filter"]["r_ohm"]
    assert loop.loop.bandwidth() == pytest.approx(2e6, rel=0.3)
    with pytest.raises(JitterError):
        jitter.locked_loop(params, 3, 8, 32, 0.85)


# ----------------------------------------------------------------------------
# Shares
# ----------------------------------------------------------------------------

def test_doubling_one_source_moves_its_share():
    loop = flat_loop(1.0)
    a = Source("a", "input_time", 1e-32, 0.0)
    b = Source("b", "input_time", 3e-32, 0.0)
    before = jitter.estimate(loop, [a, b])
    assert before.share("a") == pytest.approx(0.25, rel=1e-9)
    after = jitter.estimate(loop, [replace(a, white=2e-32), b])
    assert after.share("a") == pytest.approx(0.4, rel=1e-9)
    assert after.share("b") == pytest.approx(0.6, rel=1e-9)
    assert after.total_variance == pytest.approx(1.25 * before.total_variance, rel=1e-9)


def test_table_lists_largest_share_first_in_either_order():
    loop = flat_loop(1.0)
    small = Source("small", "input_time", 1e-32, 0.0)
    large = Source("large", "input_time", 5e-32, 0.0)
    for order in ([small, large], [large, small]):
        lines = jitter.table(jitter.estimate(loop, order))
        assert lines[1].startswith("large") and lines[2].startswith("small")
        assert "83.33" in lines[1] and "16.67" in lines[2]


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [
    Source("neg", "vco_frequency", -1.0, 0.0),
    Source("neg flicker", "vco_frequency", 1.0, -1e3),
    Source("nan", "input_time", float("nan"), 0.0),
    Source("inf", "input_time", 0.0, float("inf")),
    Source("where", "vco_phase", 1.0, 0.0),
    Source("", "input_time", 1e-32, 0.0),
    Source("text", "input_time", "1e-32", 0.0),
])
def test_garbled_source_raises(bad):
    with pytest.raises(JitterError):
        jitter.estimate(flat_loop(1.0), [Source("good", "input_time", 1e-32, 0.0), bad])


def test_missing_or_repeated_sources_raise():
    with pytest.raises(JitterError):
        jitter.estimate(flat_loop(1.0), [])
    with pytest.raises(JitterError):
        jitter.estimate(flat_loop(1.0), [("ring", "vco_frequency", 1.0, 0.0)])
    twice = Source("ring", "vco_frequency", 1.0, 0.0)
    with pytest.raises(JitterError):
        jitter.estimate(flat_loop(0.0), [twice, twice])


def test_all_silent_sources_raise():
    with pytest.raises(JitterError):
        jitter.estimate(flat_loop(1.0), [Source("quiet", "input_time", 0.0, 0.0)])


# ----------------------------------------------------------------------------
# Fits of the block runs
# ----------------------------------------------------------------------------

def test_white_flicker_fit_recovers_known_spectrum():
    f_hz = np.geomspace(1e3, 1e9, 61)
    white, flicker = jitter.white_flicker(f_hz, 2e-23 + 4e-18 / f_hz)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(4e-18, rel=1e-6)


def test_white_flicker_fit_rejects_garbled_spectra():
    f_hz = np.geomspace(1e3, 1e9, 61)
    with pytest.raises(JitterError):
        jitter.white_flicker(f_hz, np.where(f_hz > 1e6, np.nan, 1e-20))
    with pytest.raises(JitterError):
        jitter.white_flicker(f_hz, -np.ones_like(f_hz))
    with pytest.raises(JitterError):
        jitter.white_flicker(f_hz[:3], np.ones(3))


def test_stage_timing_of_a_capacitive_node():
    f_hz = np.geomspace(1e3, 1e11, 161)
    plateau = 1e5                                    # S_i / C^2 (V^2/s^2 per Hz)
    output = plateau / (2 * np.pi * f_hz) ** 2
    referred = 1e-16 + 4e-9 / f_hz
    variance, flicker = jitter.stage_timing(f_hz, output, referred, 1.8, [2e10, 2e10])
    assert variance == pytest.approx(plateau * 1.8 / (2 * 2e10 ** 3), rel=1e-6)
    assert flicker == pytest.approx(4e-9 / 2e10 ** 2, rel=1e-3)

    # the slower edge counts more, whichever comes first
    one, _ = jitter.stage_timing(f_hz, output, referred, 1.8, [1e10, 2e10])
    other, _ = jitter.stage_timing(f_hz, output, referred, 1.8, [2e10, 1e10])
    assert one == other == pytest.approx(plateau * 1.8 / 4 * (1e-30 + 1 / 8e30), rel=1e-6)


def test_stage_timing_rejects_a_node_without_plateau():
    f_hz = np.geomspace(1e3, 1e11, 161)
    resistive = np.full_like(f_hz, 1e-16)
    with pytest.raises(JitterError):
        jitter.stage_timing(f_hz, resistive, resistive, 1.8, [2e10, 2e10])
    with pytest.raises(JitterError):
        jitter.stage_timing(f_hz, 1e5 / (2 * np.pi * f_hz) ** 2, resistive, 1.8, [2e10, -1])


def test_gated_pump_noise_scales_white_by_duty_and_flicker_by_its_square():
    white, flicker = jitter.gated(8e-23, 2e-16, 0.03)
    assert white == pytest.approx(2.4e-24, rel=1e-12)
    assert flicker == pytest.approx(1.8e-19, rel=1e-12)
    for duty in (0.0, 1.0, -0.1, float("nan")):
        with pytest.raises(JitterError):
            jitter.gated(8e-23, 2e-16, duty)


def test_edge_source_from_independent_edges():
    source = jitter.edge_source("divider edges", 9, (100e-15) ** 2, 1e-29, FREF)
    assert source.name == "divider edges (9 stages)" and source.point == "input_time"
    assert source.white == pytest.approx(2 * 9 * 1e-26 / FREF, rel=1e-12)
    assert source.flicker == pytest.approx(9e-29, rel=1e-12)

    # white timing noise of variance sigma^2 an edge, sampled at fref, integrates back to it
    tracked = jitter.estimate(flat_loop(1.0), [source], band=(1.0, FREF / 2))
    assert tracked.total_variance / (2 * np.pi * 1e9) ** 2 \
        == pytest.approx(9 * 1e-26 + 9e-29 * np.log(FREF / 2), rel=1e-4)


def test_filter_source_is_4ktr(design):
    params, _ = design
    source = jitter.filter_source(params)
    kelvin = params["temp_c"] + 273.15
    assert source.white == pytest.approx(4 * 1.380649e-23 * kelvin * params["filter"]["r_ohm"])
    assert source.point == "filter_voltage" and source.flicker == 0


# ----------------------------------------------------------------------------
# Spectrum file
# ----------------------------------------------------------------------------

def test_spectra_file_round_trip(tmp_path):
    loop = flat_loop(1.0)
    result = jitter.estimate(loop, [Source("a, with comma", "input_time", 1e-32, 0.0),
                                    Source("b", "input_time", 3e-32, 1e-28)])
    path = tmp_path / "phase_noise.csv"
    jitter.write_spectra(result, path)
    f_hz, columns = jitter.read_spectra(path)
    assert f_hz == pytest.approx(result.f_hz, rel=1e-5)
    assert columns["a, with comma"] == pytest.approx(result.spectra["a, with comma"], rel=1e-5)
    assert columns["total"] == pytest.approx(result.spectra["a, with comma"] + result.spectra["b"],
                                             rel=1e-5)


def test_garbled_spectra_file_raises(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("frequency_hz,a,total\n1e4,1e-10,1e-10\n2e4,oops,1e-10\n")
    with pytest.raises(JitterError):
        jitter.read_spectra(path)
    path.write_text("")
    with pytest.raises(JitterError):
        jitter.read_spectra(path)


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

def test_model_bench_takes_the_worst_ratio_in_either_order():
    from types import SimpleNamespace

    from txpll.benches.model import worst

    low, high = SimpleNamespace(jitter_s=13e-12), SimpleNamespace(jitter_s=15.5e-12)
    assert worst({0: low, 1: high, 2: low}) == 1
    assert worst({0: high, 1: low, 2: low}) == 0
    assert worst({0: low, 1: low, 2: high}) == 2
    assert worst({0: high, 1: low, 2: high}) == 0


def test_model_bench_cold_starts_in_one_logic_run(monkeypatch, tmp_path):
    from txpll import logic
    from txpll.benches import model

    runs = []

    def run_cases(cases, params, build_dir, name="bench", trace=None, parameters=None):
        runs.append(cases)
        return {case: {"passed": True, "figures": {"band": int(case[-1]) + 8}} for case in cases}

    monkeypatch.setattr(logic, "run_cases", run_cases)
    found = model._cold_starts(tmp_path / "params.json", tmp_path / "logic")
    assert runs == [["cold_start_0", "cold_start_1", "cold_start_2"]]
    assert {ratio: figures["band"] for ratio, figures in found.items()} == {0: 8, 1: 9, 2: 10}


def test_model_bench_cold_start_without_figures_fails(monkeypatch, tmp_path):
    from txpll import logic
    from txpll.benches import model
    from txpll.spice import SimulationError

    monkeypatch.setattr(logic, "run_cases", lambda cases, *args, **kwargs:
                        {case: {"passed": False, "figures": None} for case in cases[:2]})
    with pytest.raises(SimulationError, match="ratio 0 reported no figures"):
        model._cold_starts(tmp_path / "params.json", tmp_path / "logic")
