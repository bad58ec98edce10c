# ----------------------------------------------------------------------------
# test_model.py   loop model against closed forms and known edges
# ----------------------------------------------------------------------------
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm

from txpll.model import (Filter, ModelError, Plant, PumpTable, RATIOS, TuningCurve,
                        check_params, load_params, lock_voltage, open_loop,
                        phase_errors, sampled_loop)

DESIGN = Path(__file__).parent / "cases" / "model_params_design.json"
TREF   = 20e-9
TARGET = 1e9
BAND   = 8         # nearest 1.0 GHz at the preset point
ICP    = 32
RATIO  = 2


@pytest.fixture(scope="module")
def design():
    return load_params(DESIGN)


@pytest.fixture(scope="module")
def lock(design):
    return lock_voltage(design, BAND, TARGET)


def quiet(params, fref=None):
    """Parameters with no control delay, lag or divider delay."""
    params = copy.deepcopy(params)
    params["vco"]["control_delay_s"] = 0.0
    params["vco"]["control_tau_s"] = 0.0
    params["divider"]["delay_s"] = 0.0
    if fref:
        params["fref_hz"] = fref
    return params


def positive_root(coefficients):
    roots = [r.real for r in np.roots(coefficients) if abs(r.imag) <= 1e-9 * abs(r) and r.real > 0]
    assert len(roots) == 1
    return roots[0]


def textbook(gain, kvco, divide, r, c1, c2):
    """Crossover (Hz), margin (deg) and -3 dB bandwidth (Hz) of the type-II third-order loop.

    L(s) = K (1 + s tz) / (s^2 (1 + s tp)) with K = Icp Kvco / (N (C1 + C2)).
    |L| = 1 and |L / (1 + L)|^2 = 1/2 are cubics in w^2 with one positive root.
    """
    total = c1 + c2
    tz, tp = r * c1, r * c1 * c2 / total
    k = gain * kvco / (divide * total)
    crossover = math.sqrt(positive_root([tp ** 2, 1, -(k * tz) ** 2, -k ** 2]))
    margin = math.degrees(math.atan(crossover * tz) - math.atan(crossover * tp))
    bandwidth = math.sqrt(positive_root([tp ** 2, 1 - 2 * k * tz * tp,
                                         -(k * k * tz * tz + 2 * k), -k * k]))
    return crossover / (2 * math.pi), margin, bandwidth / (2 * math.pi)


def warm_plant(params, vctrl, vc1, first_fb, first_ref=TREF, en=1, ratio=RATIO, cls=Plant):
    plant = cls(params)
    plant.set(band=BAND, icp=ICP, ratio=ratio)
    plant.warm(vctrl, vc1, first_fb, first_ref)
    plant.set(en=en)
    return plant


def settling(errors, tolerance=50e-12):
    """Reference cycles until every later phase error stays within tolerance of final."""
    final = errors[-5:].mean()
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    return (outside[-1] + 1 if outside.size else 0), final


# ----------------------------------------------------------------------------
# parameter file
# ----------------------------------------------------------------------------

def test_design_file_loads(design):
    assert design["fref_hz"] == 5e7
    assert design["vco"]["f_hz"].shape == (16, 7)
    assert "hand-written" in design["generated"]


def write(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    return path


def edited(change):
    params = json.loads(DESIGN.read_text())
    change(params)
    return json.dumps(params)


@pytest.mark.parametrize("text", [
    "{\"fref_hz\": 5e7,",                                                     # garbled
    "[1, 2, 3]",                                                              # not an object
    edited(lambda p: p.pop("fref_hz")),                                      # missing key
    edited(lambda p: p["filter"].pop("c2_f")),                               # missing key
    edited(lambda p: p.pop("vco")),                                           # missing section
    edited(lambda p: p["vco"]["f_hz"].pop()),                                # 15 bands
    edited(lambda p: p["pump"]["pulse_gain_a"][1].pop()),                    # ragged row
    edited(lambda p: p["vco"]["vctrl_v"].reverse()),                         # descending axis
    edited(lambda p: p["filter"].update(r_ohm="5k")),                        # text for a number
    edited(lambda p: p["filter"].update(c1_f=0.0)),                          # zero capacitor
    edited(lambda p: p["vco"]["f_hz"][3].__setitem__(2, float("nan"))),      # non-finite
    edited(lambda p: p["detector"].update(reset_delay_s=float("inf"))),      # non-finite
    edited(lambda p: p["vco"]["f_hz"][5].reverse()),                         # falling curve
    edited(lambda p: p["pump"].pop("droop_s")),                              # missing droop
    edited(lambda p: p["pump"].update(droop_s=-1e-10)),                      # negative droop
    edited(lambda p: p["pump"].update(droop_s="0.5n")),                      # text for a number
    edited(lambda p: p["pump"].update(droop_s=[1e-10])),                     # list for a number
    edited(lambda p: p["pump"].pop("dn_bend_gain_a")),                       # missing bend slope
    edited(lambda p: p["pump"].pop("bend_s")),                               # missing bend width
    edited(lambda p: p["pump"].update(bend_s=0.0)),                          # zero bend width
    edited(lambda p: p["pump"].update(bend_s=-4e-11)),                       # negative bend width
])
def test_bad_parameter_file_raises(tmp_path, text):
    with pytest.raises(ModelError):
        load_params(write(tmp_path, text))


def test_missing_parameter_file_raises(tmp_path):
    with pytest.raises(ModelError):
        load_params(tmp_path / "absent.json")


# ----------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------

def test_pulse_gain_linear_in_code_and_never_negative(design):
    pump = design["pump"]
    assert PumpTable(pump, 32).gain == pytest.approx([100e-6] * 3, rel=1e-12, abs=0)
    assert PumpTable(pump, 24).gain == pytest.approx([75e-6] * 3, rel=1e-12, abs=0)
    assert PumpTable(pump, 63).gain == pytest.approx([196.875e-6] * 3, rel=1e-12, abs=0)
    assert PumpTable(pump, 0).gain == pytest.approx([0.0] * 3, abs=1e-18)

    steep = copy.deepcopy(pump)
    steep["pulse_gain_a"] = np.array([[40e-6] * 3, [100e-6] * 3, [160e-6] * 3])
    assert PumpTable(steep, 4).gain == pytest.approx([0.0] * 3, abs=1e-18)
    assert PumpTable(steep, 8).gain == pytest.approx([10e-6] * 3, rel=1e-9, abs=0)


def test_tuning_curve_interpolates_and_extends_linearly():
    vctrl = [0.45, 0.6, 0.75, 0.85, 0.95, 1.1, 1.25]
    f_hz = [0.80e9, 0.86e9, 0.91e9, 0.94e9, 0.965e9, 1.0e9, 1.03e9]
    curve = TuningCurve(vctrl, f_hz)
    assert [curve(v) for v in vctrl] == pytest.approx(f_hz, rel=1e-12)

    fine = np.linspace(0.45, 1.25, 801)
    assert np.all(np.diff([curve(v) for v in fine]) > 0)
    low, high = curve.gain(0.45), curve.gain(1.25)
    assert curve(0.25) == pytest.approx(0.80e9 - 0.2 * low, rel=1e-12)
    assert curve(1.45) == pytest.approx(1.03e9 + 0.2 * high, rel=1e-12)

    reference = PchipInterpolator(vctrl, f_hz)
    assert [curve(v) for v in fine] == pytest.approx(reference(fine), rel=1e-12)
    assert [curve.gain(v) for v in fine] == pytest.approx(reference.derivative()(fine), rel=1e-9)


def test_lock_voltage_on_linear_curve(design):
    f0 = 0.55e9 * 3 ** (BAND / 15)
    expected = 0.85 + (TARGET / f0 - 1) / 0.375
    assert lock_voltage(design, BAND, TARGET) == pytest.approx(expected, abs=2e-6)
    assert lock_voltage(design, 0, 0.3e9) < 0.45


# ----------------------------------------------------------------------------
# filter
# ----------------------------------------------------------------------------

def test_filter_step_against_closed_form(design):
    section = design["filter"]
    lpf = Filter(section)
    r, c1, c2 = section["r_ohm"], section["c1_f"], section["c2_f"]
    total = c1 + c2
    tau = r * c1 * c2 / total
    current = 100e-6
    for h in (1e-9, 7e-9, 60e-9):
        # textbook step response of the impedance from rest
        v = current * h / total + current * r * (c1 / total) ** 2 * (1 - math.exp(-h / tau))
        v1 = current * h / total - current * r * c1 * c2 / total ** 2 * (1 - math.exp(-h / tau))
        assert lpf.step(0.0, 0.0, current, 0, h) == pytest.approx((v, v1), rel=1e-9)


def test_filter_preset_against_matrix_exponential(design):
    section = design["filter"]
    lpf = Filter(section)
    r, c1, c2 = section["r_ohm"], section["c1_f"], section["c2_f"]
    source, rp = section["preset_v"], section["preset_r_ohm"]
    current = -50e-6
    matrix = np.array([[-1 / (r * c2), 1 / (r * c2), 0],
                       [1 / (r * c1), -1 / (r * c1) - 1 / (rp * c1), source / (rp * c1)],
                       [0, 0, 0]])
    matrix[0, 2] = current / c2
    for h in (2e-9, 30e-9, 400e-9):
        expected = expm(matrix * h) @ np.array([1.2, 0.3, 1.0])
        assert lpf.step(1.2, 0.3, current, 1, h) == pytest.approx(expected[:2], rel=1e-9)
    # settles at the preset, offset by the current through both resistors
    assert lpf.step(1.2, 0.3, current, 1, 1e-5) == pytest.approx(
        (source + current * (rp + r), source + current * rp), rel=1e-9)


def test_forced_pump_uses_dc_current(design):
    params = copy.deepcopy(design)
    params["pump"]["up_dc_a"] = params["pump"]["up_dc_a"] * 1.3
    plant = Plant(params)
    plant.set(test_up=1)
    events = plant.advance(100e-9)
    charge = plant.vctrl * 4.3e-12 + plant.vc1 * 1e-10
    assert charge == pytest.approx(130e-6 * 100e-9, rel=1e-9, abs=0)
    assert events["up"] == [(0.0, 1)] and events["dn"] == [] and events["fb"] == []


# ----------------------------------------------------------------------------
# detector and pump
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first_fb, up, dn", [
    (18e-9, [(20e-9, 1), (20.6e-9, 0)], [(18e-9, 1), (20.6e-9, 0)]),     # fb first
    (21e-9, [(20e-9, 1), (21.6e-9, 0)], [(21e-9, 1), (21.6e-9, 0)]),     # ref first
])
def test_detector_pulse_widths(design, lock, first_fb, up, dn):
    plant = warm_plant(design, lock, lock, first_fb)
    events = plant.advance(30e-9)
    assert events["fb"] == pytest.approx([first_fb], abs=1e-18)
    assert [t for t, _ in events["up"]] == pytest.approx([t for t, _ in up], abs=1e-18)
    assert [t for t, _ in events["dn"]] == pytest.approx([t for t, _ in dn], abs=1e-18)
    assert [level for _, level in events["up"]] == [1, 0]
    assert [level for _, level in events["dn"]] == [1, 0]


@pytest.mark.parametrize("first_fb", [18e-9, 21e-9])
def test_pulse_pair_charge_uses_pulse_gain(design, lock, first_fb):
    params = copy.deepcopy(design)
    params["pump"]["up_dc_a"] = params["pump"]["up_dc_a"] * 2
    params["pump"]["dn_dc_a"] = params["pump"]["dn_dc_a"] * 0.5
    params["pump"]["offset_c"] = np.full((3, 3), 7e-15)
    plant = warm_plant(params, lock, lock, first_fb)
    before = lock * (4.3e-12 + 1e-10)
    plant.advance(30e-9)
    charge = plant.vctrl * 4.3e-12 + plant.vc1 * 1e-10 - before
    assert charge == pytest.approx(100e-6 * (first_fb - TREF) + 7e-15, rel=1e-9, abs=0)


def drooping(params, droop=0.8e-9):
    params = copy.deepcopy(params)
    params["pump"]["up_dc_a"] = params["pump"]["up_dc_a"] * 0.8
    params["pump"]["dn_dc_a"] = params["pump"]["dn_dc_a"] * 0.7
    params["pump"]["offset_c"] = np.full((3, 3), 7e-15)
    params["pump"]["droop_s"] = droop
    return params


@pytest.mark.parametrize("offset", [-2e-9, -1e-9, -0.3e-9, 0.0, 0.5e-9, 1e-9, 3e-9])
def test_droop_charge_closed_form(design, offset):
    table = PumpTable(drooping(design)["pump"], ICP)
    dc = 80e-6 if offset > 0 else 70e-6
    width = abs(offset)
    tau, bend = 0.8e-9, 40e-12
    if offset >= 0:
        side = dc * width + (100e-6 - dc) * tau * (1 - math.exp(-width / tau))
    else:
        # the bend's slope up to 40 ps, then the droop law from there on
        side = (100e-6 * bend + dc * (width - bend)
                + (100e-6 - dc) * tau * (math.exp(-bend / tau) - math.exp(-width / tau)))
    expected = 7e-15 + math.copysign(side, offset)
    assert table.charge(offset, 0.85) == pytest.approx(expected, rel=1e-12, abs=1e-24)


def test_droop_zero_is_linear_pump(design):
    table = PumpTable(drooping(design, droop=0.0)["pump"], ICP)
    for offset in (-3e-9, -1e-9, -40e-12, 40e-12, 1e-9, 3e-9):
        assert table.charge(offset, 0.85) == pytest.approx(7e-15 + 100e-6 * offset, rel=1e-12)


@pytest.mark.parametrize("sign", [-1, 1])
def test_droop_slope_from_gain_to_dc(design, sign):
    table = PumpTable(drooping(design)["pump"], ICP)
    dc = 80e-6 if sign > 0 else 70e-6

    def slope(at, step):
        return (table.charge(at + step, 0.85) - table.charge(at - step, 0.85)) / (2 * step)

    # small offsets see g, long ones the DC current
    assert slope(sign * 1e-12, 0.5e-12) == pytest.approx(100e-6, rel=2e-3)
    assert slope(sign * 20e-9, 1e-12) == pytest.approx(dc, rel=1e-9)
    assert slope(sign * 0.8e-9, 1e-12) == pytest.approx(dc + (100e-6 - dc) / math.e, rel=1e-6)
    assert table.gain == [100e-6] * 3


@pytest.mark.parametrize("first_fb", [17e-9, 18.5e-9, 19.96e-9, 20.04e-9, 21e-9, 22.5e-9])
def test_plant_delivers_droop_charge(design, lock, first_fb):
    params = drooping(design)
    plant = warm_plant(params, lock, lock, first_fb)
    before = lock * (4.3e-12 + 1e-10)
    plant.advance(30e-9)
    charge = plant.vctrl * 4.3e-12 + plant.vc1 * 1e-10 - before
    expected = PumpTable(check_params(params)["pump"], ICP).charge(first_fb - TREF, lock)
    assert charge == pytest.approx(expected, rel=1e-9, abs=0)


def sided(params, up, bend, dn, aligned):
    params = copy.deepcopy(params)
    params["pump"]["up_gain_a"] = params["pump"]["up_gain_a"] * up
    params["pump"]["dn_bend_gain_a"] = params["pump"]["dn_bend_gain_a"] * bend
    params["pump"]["dn_gain_a"] = params["pump"]["dn_gain_a"] * dn
    params["pump"]["offset_c"] = np.full((3, 3), aligned)
    return params


@pytest.mark.parametrize("up, bend, dn, aligned, expected", [
    (1.3, 0.9, 0.8, 6e-15, 80e-6),      # DN side beyond the bend (75 ps)
    (1.3, 0.9, 0.8, 2e-15, 90e-6),      # DN side within the bend (22 ps)
    (0.8, 1.2, 1.3, 6e-15, 130e-6),
    (1.3, 0.9, 0.8, -6e-15, 130e-6),    # UP side
    (0.8, 1.2, 1.3, -6e-15, 80e-6),
    (1.3, 0.9, 0.8, 0.0, 110e-6)])      # on the bend, the mean of the sides
def test_lock_gain_takes_the_slope_that_holds_the_zero(design, up, bend, dn, aligned, expected):
    table = PumpTable(check_params(sided(design, up, bend, dn, aligned))["pump"], ICP)
    assert table.lock_gain(0.85) == pytest.approx(expected, rel=1e-9)
    # the zero of the net charge lies on that slope
    width = None
    for offset in np.linspace(-300e-12, 300e-12, 60001):
        if table.charge(offset, 0.85) >= 0:
            width = offset
            break
    step = 1e-13
    slope = (table.charge(width + step, 0.85) - table.charge(width - step, 0.85)) / (2 * step)
    if aligned != 0:
        assert slope == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("width", [100e-12, 0.8e-9, 3e-9])
def test_lock_gain_on_the_droop(design, width):
    # beyond the bend the DN side follows dc + (g - dc) exp(-w / tau) from the bend on
    params = drooping(design)
    table = PumpTable(check_params(params)["pump"], ICP)
    g, dc, tau, bend = 100e-6, 70e-6, 0.8e-9, 40e-12
    charge = g * bend + dc * (width - bend) + (g - dc) * tau * (math.exp(-bend / tau)
                                                             - math.exp(-width / tau))
    assert table.side_charge(False, width, 0.85) == pytest.approx(charge, rel=1e-9)
    params["pump"]["offset_c"] = np.full((3, 3), charge)
    table = PumpTable(check_params(params)["pump"], ICP)
    assert table.lock_gain(0.85) == pytest.approx(dc + (g - dc) * math.exp(-width / tau), rel=1e-6)


def test_sampled_loop_takes_the_slope_at_lock(design, lock):
    low = sided(design, 1.3, 0.9, 0.8, 6e-15)
    scaled = sided(design, 0.8, 0.8, 0.8, 0.0)
    assert sampled_loop(low, RATIO, BAND, ICP, lock) == pytest.approx(
        sampled_loop(scaled, RATIO, BAND, ICP, lock), rel=1e-9)
    assert sampled_loop(low, RATIO, BAND, ICP, lock)[0] < 0.85 * sampled_loop(
        design, RATIO, BAND, ICP, lock)[0]


def test_detector_held_in_reset(design, lock):
    plant = warm_plant(design, lock, lock, 18e-9, en=0)
    events = plant.advance(100e-9)
    assert events["up"] == [] and events["dn"] == []
    assert len(events["fb"]) == 5
    assert plant.vctrl == pytest.approx(lock, abs=1e-12)


def test_fast_fb_widens_dn(design, lock):
    # two fb edges in one reference period, DN from the first
    plant = warm_plant(design, lock, lock, 2e-9, ratio=0)
    events = plant.advance(21e-9)
    assert len(events["fb"]) == 2 and events["fb"][1] < TREF
    assert events["dn"] == [pytest.approx((2e-9, 1), abs=1e-18),
                            pytest.approx((20.6e-9, 0), abs=1e-18)]
    assert events["up"] == [pytest.approx((20e-9, 1), abs=1e-18),
                            pytest.approx((20.6e-9, 0), abs=1e-18)]


# ----------------------------------------------------------------------------
# oscillator and divider
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vctrl", [0.6, 0.85, 1.2])
def test_divider_counts_n_cycles(design, vctrl):
    f_osc = TuningCurve(design["vco"]["vctrl_v"], design["vco"]["f_hz"][BAND])(vctrl)
    for code, divide in RATIOS.items():
        plant = warm_plant(design, vctrl, vctrl, 3e-9, en=0, ratio=code)
        fb = np.array(plant.advance(1e-6)["fb"])
        assert fb[0] == pytest.approx(3e-9, abs=1e-18)
        assert np.diff(fb) == pytest.approx(divide / f_osc, abs=1e-16)


def test_ratio_change_at_next_fb_edge(design, lock):
    plant = warm_plant(design, lock, lock, 3e-9, en=0, ratio=2)
    fb = plant.advance(30e-9)["fb"]
    assert len(fb) == 2
    plant.set(ratio=0)
    fb += plant.advance(100e-9)["fb"]
    assert np.diff(fb) == pytest.approx([20e-9, 20e-9, 16e-9, 16e-9, 16e-9], abs=1e-16)


def test_power_down_and_start(design):
    plant = Plant(design)
    assert plant.advance(200e-9)["fb"] == []
    plant.set(pd=0, preset=1, ratio=0)
    plant.advance(2e-6)

    # settled at the preset on band 8
    f_osc = TuningCurve(design["vco"]["vctrl_v"], design["vco"]["f_hz"][BAND])(0.85)
    fb = np.array(plant.advance(3e-6)["fb"])
    assert plant.vc1 == pytest.approx(0.85, abs=1e-9)
    assert np.diff(fb) == pytest.approx(16 / f_osc, rel=1e-9, abs=0)

    plant.set(pd=1)
    assert plant.advance(3.1e-6)["fb"] == []


def test_substep_does_not_move_fb_edges(design, lock):
    class Fine(Plant):
        substep = Plant.substep / 10

    coarse = warm_plant(design, lock, lock - 0.02, 18e-9).advance(2e-6)["fb"]
    fine = warm_plant(design, lock, lock - 0.02, 18e-9, cls=Fine).advance(2e-6)["fb"]
    assert len(coarse) == len(fine) > 90
    assert np.max(np.abs(np.array(coarse) - fine)) < 0.05e-12


# ----------------------------------------------------------------------------
# sampled loop
# ----------------------------------------------------------------------------

def test_continuous_limit_matches_textbook(design, lock):
    params = quiet(design, fref=5e9)
    kvco = TuningCurve(design["vco"]["vctrl_v"], design["vco"]["f_hz"][BAND]).gain(lock)
    crossover, margin, bandwidth = textbook(100e-6, kvco, 20, 5e3, 1e-10, 4.3e-12)
    loop = open_loop(params, RATIO, BAND, ICP, lock)
    assert loop.crossover() == pytest.approx(crossover, rel=0.02)
    assert loop.margin() == pytest.approx(margin, rel=0.02)
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=0.02)


def test_pump_gain_moves_bandwidth_as_textbook(design, lock):
    params = quiet(design, fref=5e9)
    doubled = copy.deepcopy(params)
    for key in ("up_gain_a", "dn_bend_gain_a", "dn_gain_a"):
        doubled["pump"][key] = doubled["pump"][key] * 2
    kvco = TuningCurve(design["vco"]["vctrl_v"], design["vco"]["f_hz"][BAND]).gain(lock)
    expected = (textbook(200e-6, kvco, 20, 5e3, 1e-10, 4.3e-12)[2]
                / textbook(100e-6, kvco, 20, 5e3, 1e-10, 4.3e-12)[2])
    found = (sampled_loop(doubled, RATIO, BAND, ICP, lock)[0]
             / sampled_loop(params, RATIO, BAND, ICP, lock)[0])
    assert found == pytest.approx(expected, rel=0.02)
    assert found > 1.4


def test_design_sampled_loop(design, lock):
    bandwidth, margin = sampled_loop(design, RATIO, BAND, ICP, lock)
    print(f"model, design file, ratio 20, band {BAND}, code {ICP}, vctrl {lock:.4f} V: "
          f"bandwidth {bandwidth / 1e6:.3f} MHz, phase margin {margin:.1f} deg")
    assert 1.6e6 < bandwidth < 2.6e6
    assert 60 < margin < 70


def test_plant_follows_sampled_loop(design, lock):
    loop = open_loop(design, RATIO, BAND, ICP, lock)
    for step in (20e-12, -2e-9):
        errors = phase_errors(design, RATIO, BAND, ICP, lock, lock, TREF + step, TREF, 150)

        # linear recursion of the sampled loop
        state = np.zeros(loop.input.size)
        linear = []
        for _ in range(150):
            error = step - loop.output @ state
            linear.append(error)
            state = loop.transition @ state + loop.input * error
        assert np.max(np.abs(errors - linear)) < 0.01 * abs(step)


def test_unstable_loop_raises(design, lock):
    params = copy.deepcopy(design)
    params["filter"]["r_ohm"] = 1.0
    with pytest.raises(ModelError):
        sampled_loop(params, RATIO, BAND, ICP, lock)


# ----------------------------------------------------------------------------
# closed loop
# ----------------------------------------------------------------------------

def test_design_settles_from_two_ns(design, lock):
    errors = phase_errors(design, RATIO, BAND, ICP, lock, lock, TREF - 2e-9, TREF, 250)
    cycles, final = settling(errors)
    print(f"model, design file, 2 ns step: within 50 ps of final after {cycles} cycles "
          f"({cycles * TREF * 1e6:.2f} us), overshoot {errors.max() * 1e12:.0f} ps, "
          f"final {final * 1e12:.3f} ps")
    assert errors[0] == pytest.approx(-2e-9, abs=1e-15)
    assert 20 < cycles < 150
    assert abs(final) < 1e-12


def test_swapped_pump_sign_never_locks(design, lock, monkeypatch):
    def swapped_current(self, h):
        # Deliberate test bug: the pump's current has the wrong sign.
        return -correct_current(self, h)

    correct_current = Plant._current
    errors = phase_errors(design, RATIO, BAND, ICP, lock, lock, TREF - 100e-12, TREF, 100)
    assert np.all(np.abs(errors[-25:]) < 1e-12)

    monkeypatch.setattr(Plant, "_current", swapped_current)
    plant = warm_plant(design, lock, lock, TREF - 100e-12)
    fb = np.array(plant.advance(4e-6)["fb"])
    assert abs(plant.vctrl - lock) > 0.3
    assert np.max(np.abs(np.diff(fb[-25:]) - TREF)) > 1e-9


def test_cold_start_sequence_locks(design):
    # pd release, band windows with the preset, forced trim windows, acquisition
    plant = Plant(design)
    plant.set(pd=0, preset=1)
    fb = plant.advance(1.28e-6)["fb"]
    counts = {}
    for band in (0, 15, 8):
        plant.set(band=band)
        start = plant.time
        fb = plant.advance(start + 32 * TREF)["fb"]
        counts[band] = len(fb)
    for band, count in counts.items():
        expected = 32 * TREF * 0.55e9 * 3 ** (band / 15) / 20
        assert abs(count - expected) < 1

    plant.set(test_up=1, icp=16)
    plant.advance(plant.time + 192 * TREF)
    high = plant.vctrl
    plant.set(test_up=0, test_dn=1)
    plant.advance(plant.time + 192 * TREF)
    low = plant.vctrl
    assert high == pytest.approx(0.85 + 50e-6 * (625 + 5e3), abs=1e-3)
    assert low == pytest.approx(0.85 - 50e-6 * (625 + 5e3), abs=1e-3)

    plant.set(test_dn=0, preset=0, en=1, icp=ICP)
    fb = np.array(plant.advance(30e-6)["fb"])
    assert np.max(np.abs(np.diff(fb[-26:]) - TREF)) < 20e-12
    assert plant.vctrl == pytest.approx(lock_voltage(design, 8, TARGET), abs=2e-3)


def test_bad_controls_raise(design):
    plant = Plant(design)
    for control in ({"ratio": 3}, {"band": 16}, {"icp": 64}, {"pd": 2}, {"bypass": 1}):
        with pytest.raises(ModelError):
            plant.set(**control)
    plant.advance(10e-9)
    with pytest.raises(ModelError):
        plant.advance(5e-9)
