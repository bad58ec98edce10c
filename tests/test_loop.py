# ----------------------------------------------------------------------------
# test_loop.py     loop bench measurements on signals with known answers
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from txpll import model
from txpll.benches.loop import (bin_means, errors_at_reference, excursion, fit_loop_gain,
                                model_error_pct, step_responses, window_mean)
from txpll.measure import MeasureError

FREF = 50e6
TREF = 1 / FREF

# design values of the loop at 1.0 GHz
GAIN  = 125e-6
KVCO  = 400e6
R     = 5e3
C1    = 100e-12
C2    = 4.3e-12
DELAY = 1.5e-9
TAU   = 3e-9


def loop_at(scale):
    return model.SampledLoop(gain=scale * GAIN, kvco=KVCO, divide=20, fref=FREF, r=R,
                             c1=C1, c2=C2, delay=DELAY, tau=TAU)


@pytest.fixture
def design_params():
    return model.load_params(Path(__file__).parent / "cases" / "model_params_design.json")


def synthetic_errors(scale, cycles=100, step=-2e-9, offset=40e-12, static=25e-12):
    phase, drift = step_responses(loop_at(scale), cycles)
    return static + (step - static) * phase + offset * drift


# ----------------------------------------------------------------------------
# excursion and window mean
# ----------------------------------------------------------------------------

def test_excursion_of_a_dip():
    t = np.linspace(0, 200e-9, 20001)
    v = 0.85 - 0.046 * np.exp(-((t - 20e-9) / 5e-9) ** 2) + 0.2 * (t > 60e-9)
    assert excursion(t, v, 50e-9) == pytest.approx(0.046, rel=1e-6)


def test_excursion_doubles_with_the_dip():
    t = np.linspace(0, 100e-9, 5001)
    dip = -np.sin(np.pi * np.clip(t / 30e-9, 0, 1))
    assert excursion(t, 0.85 + 0.06 * dip, 50e-9) == pytest.approx(
        2 * excursion(t, 0.85 + 0.03 * dip, 50e-9), rel=1e-9)


def test_excursion_rejects_short_or_garbled_records():
    t = np.linspace(0, 40e-9, 101)
    with pytest.raises(MeasureError):
        excursion(t, np.full(t.size, 0.85), 50e-9)
    garbled = np.full(t.size, 0.85)
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        excursion(t, garbled, 10e-9)
    with pytest.raises(MeasureError):
        excursion(t[::-1], np.full(t.size, 0.85), 10e-9)


def test_window_mean_of_whole_ripple_cycles():
    t = np.linspace(0, 1e-6, 100001)
    i = -6.1e-3 + 2e-3 * np.sin(2 * np.pi * FREF * t) + 1e-3 * np.cos(4 * np.pi * FREF * t)
    assert window_mean(t, i, 10 * TREF, 35 * TREF) == pytest.approx(-6.1e-3, rel=1e-6)
    assert window_mean(t, 2 * i, 10 * TREF, 35 * TREF) == pytest.approx(-12.2e-3, rel=1e-6)


def test_window_mean_rejects_a_span_outside_or_a_garbled_record():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        window_mean(t, np.ones(t.size), 0.5e-6, 1.5e-6)
    with pytest.raises(MeasureError):
        window_mean(t, np.ones(t.size - 1), 0.1e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        window_mean([], [], 0.0, 1e-9)


def test_bin_means_of_a_ramp_and_a_ripple():
    t = np.linspace(0, 100e-9, 100001)
    ramp = 0.8 + 1e6 * t + 0.01 * np.sin(2 * np.pi * FREF * 20 * t)
    middle, mean = bin_means(t, ramp, TREF / 20)
    assert middle.size == 100
    assert middle[:2] == pytest.approx([0.5e-9, 1.5e-9])
    assert mean == pytest.approx(0.8 + 1e6 * middle, abs=1e-9)
    _, double = bin_means(t, 2 * ramp, TREF / 20)
    assert double == pytest.approx(2 * mean)


def test_bin_means_reject_a_short_or_garbled_record():
    t = np.linspace(0, 0.5e-9, 11)
    with pytest.raises(MeasureError):
        bin_means(t, np.ones(t.size), 1e-9)
    with pytest.raises(MeasureError):
        bin_means(np.linspace(0, 10e-9, 11), np.full(11, np.nan), 1e-9)


# ----------------------------------------------------------------------------
# phase errors and the model error
# ----------------------------------------------------------------------------

def test_errors_at_reference_pair_each_reference_edge():
    ref = 12e-9 + TREF * np.arange(10)
    shift = np.linspace(-2e-9, 0.1e-9, 10)
    fb = np.concatenate(([ref[0] - 15e-9], ref + shift))
    assert errors_at_reference(ref, fb) == pytest.approx(shift, abs=1e-18)


def test_errors_at_reference_reject_empty_or_disordered_edges():
    with pytest.raises(MeasureError):
        errors_at_reference([], [1e-9])
    with pytest.raises(MeasureError):
        errors_at_reference([1e-9, 2e-9], [3e-9, 1e-9])


def test_model_error_share_of_the_step():
    transistors = synthetic_errors(1.0)
    model_errors = transistors + 0.3e-9 * np.exp(-np.arange(transistors.size) / 10)
    assert model_error_pct(model_errors, transistors, -2e-9) == pytest.approx(15.0)
    twice = transistors + 0.6e-9 * np.exp(-np.arange(transistors.size) / 10)
    assert model_error_pct(twice, transistors, -2e-9) == pytest.approx(30.0)


def test_model_error_rejects_mismatched_or_garbled_input():
    with pytest.raises(MeasureError):
        model_error_pct(np.zeros(10), np.zeros(9), 2e-9)
    with pytest.raises(MeasureError):
        model_error_pct(np.zeros(10), np.zeros(10), 0.0)
    with pytest.raises(MeasureError):
        model_error_pct(np.full(10, np.nan), np.zeros(10), 2e-9)


# ----------------------------------------------------------------------------
# loop gain fit
# ----------------------------------------------------------------------------

def test_step_responses_start_at_one_and_settle():
    phase, drift = step_responses(loop_at(1.0), 400)
    assert phase[0] == pytest.approx(1.0)
    assert drift[0] > 0
    assert abs(phase[-1]) < 1e-3 and abs(drift[-1]) < 1e-3


def test_fit_recovers_a_known_gain():
    scale, misfit = fit_loop_gain(synthetic_errors(1.3), loop_at)
    assert scale == pytest.approx(1.3, rel=1e-4)
    assert misfit < 1e-15


def test_fit_follows_a_gain_twice_as_large():
    low, _ = fit_loop_gain(synthetic_errors(0.7), loop_at)
    high, _ = fit_loop_gain(synthetic_errors(1.4), loop_at)
    assert high / low == pytest.approx(2.0, rel=1e-4)
    assert loop_at(high).bandwidth() > 1.5 * loop_at(low).bandwidth()


def test_fit_recovers_the_gain_of_the_time_domain_model(design_params):
    band = min(range(16), key=lambda b: abs(np.log(
        model.TuningCurve(design_params["vco"]["vctrl_v"], design_params["vco"]["f_hz"][b])(0.85)
        / 1e9)))
    lock = model.lock_voltage(design_params, band, 1e9)
    errors = model.phase_errors(design_params, 2, band, 32, lock + 0.005, lock + 0.005,
                                10e-9, 12e-9, 100)
    table = model.PumpTable(design_params["pump"], 32)
    curve = model.TuningCurve(design_params["vco"]["vctrl_v"], design_params["vco"]["f_hz"][band])
    lpf, vco = design_params["filter"], design_params["vco"]

    def design_loop(scale):
        return model.SampledLoop(gain=scale * float(np.interp(lock, table.vctrl, table.gain)),
                                 kvco=curve.gain(lock), divide=20, fref=FREF, r=lpf["r_ohm"],
                                 c1=lpf["c1_f"], c2=lpf["c2_f"],
                                 delay=vco["control_delay_s"] + design_params["divider"]["delay_s"],
                                 tau=vco["control_tau_s"])

    scale, _ = fit_loop_gain(errors, design_loop)
    assert scale == pytest.approx(1.0, abs=0.02)


def test_fit_rejects_garbled_or_short_errors():
    errors = synthetic_errors(1.0)
    errors[7] = np.nan
    with pytest.raises(MeasureError):
        fit_loop_gain(errors, loop_at)
    with pytest.raises(MeasureError):
        fit_loop_gain(synthetic_errors(1.0)[:5], loop_at)


def test_fit_rejects_a_gain_outside_its_range():
    with pytest.raises(MeasureError):
        fit_loop_gain(synthetic_errors(6.0), loop_at)
