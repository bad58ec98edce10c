# ----------------------------------------------------------------------------
# test_loop.py     loop bench measurements on signals with known answers
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from txpll import model, spice
from txpll.benches import loop
from txpll.benches.loop import (cycle_charges, zero_charge_offset, bin_means, counts_per_period, cycle_checks, errors_at_reference,
                                excursion, fit_loop_gain, high_times, model_error_pct,
                                output_stage_delays, step_responses,
                                tuning_table, window_mean, worst_period_miss,
                                wrong_corrections)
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


# ----------------------------------------------------------------------------
# count and correction of the check run
# ----------------------------------------------------------------------------

def test_counts_per_period_of_a_divide_by_20():
    osc = 0.3e-9 + 1e-9 * np.arange(205)
    fb = 1.8e-9 + 20e-9 * np.arange(10)
    assert list(counts_per_period(osc, fb)) == [20] * 9
    assert list(counts_per_period(0.35e-9 + 0.5e-9 * np.arange(410), fb)) == [40] * 9


def test_counts_per_period_see_a_missing_and_an_extra_edge():
    osc = np.delete(0.3e-9 + 1e-9 * np.arange(205), 47)
    osc = np.sort(np.append(osc, 119.8e-9))
    counts = counts_per_period(osc, 1.8e-9 + 20e-9 * np.arange(10))
    assert list(counts) == [20, 20, 19, 20, 20, 21, 20, 20, 20]


def test_counts_per_period_reject_short_or_garbled_edges():
    fb = 1.8e-9 + 20e-9 * np.arange(10)
    with pytest.raises(MeasureError):
        counts_per_period(0.3e-9 + 1e-9 * np.arange(100), fb)
    with pytest.raises(MeasureError):
        counts_per_period([np.nan] * 300, fb)
    with pytest.raises(MeasureError):
        counts_per_period(0.3e-9 + 1e-9 * np.arange(205), fb[::-1])


def pulses(starts, widths, stop=200e-9, edge=20e-12, points=200001):
    t = np.linspace(0, stop, points)
    v = np.zeros(t.size)
    for start, width in zip(starts, widths):
        v = np.maximum(v, np.clip(0.5 + np.minimum(t - start, start + width - t) / edge, 0, 1))
    return t, 1.8 * v


def test_high_times_of_known_pulses():
    ref = 10e-9 + 20e-9 * np.arange(5)
    widths = [0.5e-9, 0.6e-9, 0.62e-9, 0.3e-9, 1.1e-9]
    t, v = pulses(ref, widths)
    found = high_times(t, v, 0.9, ref - 8e-9, ref + 8e-9)
    assert found == pytest.approx(widths, abs=0.2e-12)
    t, v = pulses(ref, 2 * np.array(widths))
    assert high_times(t, v, 0.9, ref - 8e-9, ref + 8e-9) == pytest.approx(2 * np.array(widths),
                                                                           abs=0.2e-12)


def test_high_times_of_a_span_inside_a_pulse():
    t, v = pulses([10e-9], [10e-9])
    assert high_times(t, v, 0.9, [12e-9, 5e-9], [15e-9, 12e-9]) == pytest.approx([3e-9, 2e-9],
                                                                                  abs=0.1e-12)


def test_high_times_reject_spans_outside_or_garbled_records():
    t, v = pulses([10e-9], [1e-9])
    with pytest.raises(MeasureError):
        high_times(t, v, 0.9, [190e-9], [210e-9])
    with pytest.raises(MeasureError):
        high_times(t, v, 0.9, [20e-9], [10e-9])
    garbled = v.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        high_times(t, garbled, 0.9, [5e-9], [15e-9])


def test_wrong_corrections_count_each_sign_and_skip_the_floor():
    errors = np.array([80e-12, -60e-12, 5e-12, 120e-12, -30e-12])
    assert wrong_corrections(errors, errors + 3e-12) == (0, 4)
    assert wrong_corrections(errors, -errors) == (4, 4)
    net = errors.copy()
    net[1] = 40e-12
    assert wrong_corrections(errors, net) == (1, 4)
    assert wrong_corrections(errors[::-1], net[::-1]) == (1, 4)


def test_wrong_corrections_reject_mismatched_or_garbled_input():
    with pytest.raises(MeasureError):
        wrong_corrections([1e-10, 2e-10], [1e-10])
    with pytest.raises(MeasureError):
        wrong_corrections([np.nan], [1e-10])
    with pytest.raises(MeasureError):
        wrong_corrections([], [])


def test_cycle_checks_of_a_locked_and_a_miswired_detector():
    ref = 10e-9 + 20e-9 * np.arange(8)
    errors = np.array([80, 60, 40, 30, -20, -40, 70, 50]) * 1e-12
    fb = ref + errors
    reset = 0.5e-9

    # UP runs from ref to the reset after the later edge, DN from fb to it
    later = np.maximum(ref, fb) + reset
    waves = {"up": pulses(ref, later - ref, stop=180e-9), "dn": pulses(fb, later - fb, stop=180e-9)}
    osc = 9.5e-9 + 1e-9 * np.arange(170)
    clocks = (ref + 70e-12, fb + 70e-12)
    found = cycle_checks(waves, ref, fb, osc, 1.8, clocks)
    assert found["miscounted"] == 0 and found["wrong"] == 0 and found["judged"] == 8
    assert found["net"] == pytest.approx(errors, abs=0.5e-12)
    assert found["seen"] == pytest.approx(errors, abs=1e-15)
    swapped = cycle_checks({"up": waves["dn"], "dn": waves["up"]}, ref, fb, osc, 1.8, clocks)
    assert swapped["wrong"] == 8


def test_corrections_are_judged_at_the_detector_clocks():
    # fb's pin crosses half the supply 12 ps before the detector's clock sees it
    ref = 10e-9 + 20e-9 * np.arange(6)
    seen = np.array([-15, 1.5, -30, 25, -40, 18]) * 1e-12
    fb = ref + seen - 12e-12
    reset = 0.5e-9
    clock_fb = ref + seen
    later = np.maximum(ref, clock_fb) + reset
    waves = {"up": pulses(ref, later - ref, stop=140e-9),
             "dn": pulses(clock_fb, later - clock_fb, stop=140e-9)}
    osc = 9.5e-9 + 1e-9 * np.arange(130)
    found = cycle_checks(waves, ref, fb, osc, 1.8, (ref + 60e-12, clock_fb + 60e-12))
    assert found["wrong"] == 0 and found["judged"] == 5
    # the same pulses judged at the pins would read the 1.5 ps cycle as wrong
    assert wrong_corrections(found["errors"], found["net"]) == (1, 5)
    # a detector whose outputs are swapped is wrong in every judged cycle
    swapped = cycle_checks({"up": waves["dn"], "dn": waves["up"]}, ref, fb, osc, 1.8,
                           (ref + 60e-12, clock_fb + 60e-12))
    assert swapped["wrong"] == 5


def test_nearest_edges_either_side():
    from txpll.benches.loop import nearest

    edges = np.array([1.0, 2.0, 4.0])
    assert list(nearest(edges, [0.2, 1.4, 1.6, 3.2, 9.0])) == [1.0, 1.0, 2.0, 4.0, 4.0]
    with pytest.raises(MeasureError):
        nearest([2.0, 1.0], [1.5])


# ----------------------------------------------------------------------------
# fitted blocks
# ----------------------------------------------------------------------------

def test_output_stage_delays_after_the_latest_fall():
    rqb = 1e-9 + 20e-9 * np.arange(6)
    assert output_stage_delays(rqb, rqb[1:] + 31e-12) == pytest.approx([31e-12] * 5)
    assert output_stage_delays(rqb, rqb[1:] + 62e-12) == pytest.approx([62e-12] * 5)
    with pytest.raises(MeasureError):
        output_stage_delays(rqb, [0.5e-9])
    with pytest.raises(MeasureError):
        output_stage_delays([np.nan], [2e-9])


def test_tuning_table_puts_the_points_near_lock_in_place():
    volts = [0.45, 0.60, 0.75, 0.85, 0.95, 1.10, 1.25]
    frequencies = [0.84e9, 0.91e9, 0.97e9, 1.01e9, 1.05e9, 1.10e9, 1.15e9]
    near = {0.768: 0.976e9, 0.818: 0.995e9, 0.868: 1.013e9}
    table_volts, table_frequencies = tuning_table(volts, frequencies, near)
    assert table_volts == pytest.approx([0.45, 0.60, 0.768, 0.818, 0.868, 0.95, 1.10, 1.25])
    assert table_frequencies[2:5] == pytest.approx([0.976e9, 0.995e9, 1.013e9])
    assert table_frequencies[5] == pytest.approx(1.05e9)


def test_tuning_table_rejects_a_falling_or_garbled_curve():
    volts = [0.45, 0.60, 0.75, 0.85, 0.95, 1.10, 1.25]
    near = {0.768: 0.976e9, 0.818: 0.995e9, 0.868: 1.013e9}
    with pytest.raises(MeasureError):
        tuning_table(volts, [0.84e9, 0.91e9, 0.97e9, 1.01e9, 1.05e9, 1.00e9, 1.15e9], near)
    with pytest.raises(MeasureError):
        tuning_table(volts, [0.84e9, np.nan, 0.97e9, 1.01e9, 1.05e9, 1.10e9, 1.15e9], near)
    with pytest.raises(MeasureError):
        tuning_table(volts[:-1], [0.84e9, 0.91e9, 0.97e9, 1.01e9, 1.05e9, 1.10e9, 1.15e9], near)


def test_worst_period_miss_in_both_orders():
    fb = np.cumsum([10e-9, 20e-9, 20.012e-9, 19.975e-9, 20.004e-9])
    assert worst_period_miss(fb) == (pytest.approx(25e-12), 2)
    back = np.cumsum([10e-9, 20.004e-9, 19.975e-9, 20.012e-9, 20e-9])
    assert worst_period_miss(back) == (pytest.approx(25e-12), 1)
    assert worst_period_miss(np.cumsum([1e-9, 20.05e-9, 20e-9]))[0] == pytest.approx(50e-12)
    with pytest.raises(MeasureError):
        worst_period_miss([5e-9])
    with pytest.raises(MeasureError):
        worst_period_miss([5e-9, np.nan, 45e-9])



# ----------------------------------------------------------------------------
# Check run's zero of charge
# ----------------------------------------------------------------------------

def _filter_record(charges, ref, c1_f=100e-12, c2_f=4e-12):
    """vctrl and C1 stepping by each cycle's charge at its reference edge."""
    t = np.linspace(0, ref[-1] + 20e-9, 20001)
    stored = np.zeros_like(t)
    for edge, charge in zip(ref, charges):
        stored += charge * (t >= edge)
    volts = 0.8 + stored / (c1_f + c2_f)
    return (t, volts), (t, volts)


def test_cycle_charges_recover_each_cycle():
    ref = 10e-9 + 20e-9 * np.arange(6)
    charges = np.array([1e-15, -2e-15, 3e-15, 0.5e-15, -1e-15, 2e-15])
    vctrl, c1 = _filter_record(charges, ref)
    found = cycle_charges(vctrl, c1, 100e-12, 4e-12, ref)
    assert np.allclose(found, charges, rtol=1e-9, atol=1e-21)


def test_cycle_charges_scale_with_the_capacitors():
    ref = 10e-9 + 20e-9 * np.arange(4)
    charges = np.full(4, 1e-15)
    vctrl, c1 = _filter_record(charges, ref)
    found = cycle_charges(vctrl, c1, 200e-12, 8e-12, ref)
    assert np.allclose(found, 2 * charges, rtol=1e-9)


def test_cycle_charges_reject_a_cycle_past_the_record_or_garbled_input():
    ref = 10e-9 + 20e-9 * np.arange(4)
    vctrl, c1 = _filter_record(np.zeros(4), ref)
    with pytest.raises(MeasureError):
        cycle_charges(vctrl, c1, 100e-12, 4e-12, np.append(ref, ref[-1] + 40e-9))
    with pytest.raises(MeasureError):
        cycle_charges(vctrl, c1, 100e-12, 4e-12, ref[::-1])
    with pytest.raises(MeasureError):
        cycle_charges((vctrl[0], vctrl[1][:-1]), c1, 100e-12, 4e-12, ref)
    with pytest.raises(MeasureError):
        cycle_charges(vctrl, c1, -100e-12, 4e-12, ref)


def test_zero_charge_offset_of_a_known_line():
    errors = np.array([-94, -90, -85, -80, -74, -67]) * 1e-12
    gain = 60e-6
    zero, slope = zero_charge_offset(errors, gain * (errors - -105e-12), 90e-6)
    assert zero == pytest.approx(-105e-12, abs=1e-15)
    assert slope == pytest.approx(gain, rel=1e-9)
    zero, _ = zero_charge_offset(errors[::-1], (gain * (errors - 40e-12))[::-1], 90e-6)
    assert zero == pytest.approx(40e-12, abs=1e-15)


def test_zero_charge_offset_of_a_held_phase_takes_the_pulse_gain():
    errors = np.array([-122.0, -121.2, -121.0, -121.4, -122.0]) * 1e-12
    gain = 110e-6
    charges = gain * (errors - -121.5e-12) + np.array([0.3, -0.2, 0.1, -0.1, 0.2]) * 1e-17
    zero, slope = zero_charge_offset(errors, charges, gain)
    assert slope == gain
    assert zero == pytest.approx(-121.5e-12, abs=0.1e-12)


def test_zero_charge_offset_rejects_a_falling_line_or_garbled_input():
    errors = np.array([-30, -20, -10]) * 1e-12
    with pytest.raises(MeasureError):
        zero_charge_offset(errors, -60e-6 * errors, 90e-6)
    with pytest.raises(MeasureError):
        zero_charge_offset(np.full(3, -20e-12), [1e-15, 2e-15, 3e-15], 0.0)
    with pytest.raises(MeasureError):
        zero_charge_offset(errors[:2], [1e-15, 2e-15], 90e-6)
    with pytest.raises(MeasureError):
        zero_charge_offset(errors, [1e-15, 2e-15], 90e-6)
    with pytest.raises(MeasureError):
        zero_charge_offset(errors, ["a", "b", "c"], 90e-6)


# ----------------------------------------------------------------------------
# Handover
# ----------------------------------------------------------------------------

class LockVoltage(Exception):
    pass


def fake_handover(monkeypatch, tmp_path, code):
    """calibrate against a cold start that sets code, stopped where it takes the lock voltage."""
    def lock_voltage(*args):
        raise LockVoltage

    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(loop.spice, "environment", lambda: (None, None, tmp_path))
    monkeypatch.setattr(loop.model, "load_params", lambda source: {})
    monkeypatch.setattr(loop.model, "lock_voltage", lock_voltage)
    monkeypatch.setattr(loop, "cold_start", lambda *args: {"locked": True, "band": 12, "icp": code})


@pytest.mark.parametrize("code", [15, 33, 48])
def test_calibration_fails_on_a_code_outside_the_measured_ones(monkeypatch, tmp_path, code):
    fake_handover(monkeypatch, tmp_path, code)
    with pytest.raises(spice.SimulationError, match=f"{{2: {code}}} at tt lie outside"):
        loop.calibrate(tmp_path / "params.json")


@pytest.mark.parametrize("code", [16, 19, 32])
def test_calibration_goes_on_with_a_code_inside_the_measured_ones(monkeypatch, tmp_path, code):
    fake_handover(monkeypatch, tmp_path, code)
    with pytest.raises(LockVoltage):
        loop.calibrate(tmp_path / "params.json")
