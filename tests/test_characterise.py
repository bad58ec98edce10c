# ----------------------------------------------------------------------------
# test_characterise.py   fits and reductions of the block measurements
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from txpll import characterise as c
from txpll.measure import MeasureError
from txpll.spice import SimulationError

# ----------------------------------------------------------------------------
# Pulse gain
# ----------------------------------------------------------------------------

def test_pulse_gain_known_slope():
    offset = np.array([-40e-12, 0.0, 40e-12])
    assert c.pulse_gain(offset, 1e-15 + 120e-6 * offset) == pytest.approx(120e-6, rel=1e-9)


def test_pulse_gain_doubles_with_charge():
    offset = np.array([-80e-12, 2e-12, 81e-12])
    charge = 3e-16 + 110e-6 * offset
    assert c.pulse_gain(offset, 2 * charge) == pytest.approx(2 * c.pulse_gain(offset, charge), rel=1e-9)


@pytest.mark.parametrize("offset, charge", [
    ([1e-12], [1e-15]),
    ([1e-12, 1e-12], [1e-15, 2e-15]),
    ([1e-12, 2e-12], [1e-15]),
    ([0.0, float("nan")], [0.0, 1e-15]),
    ([-1e-12, 1e-12], [1e-15, -1e-15]),
    (["a", "b"], [1e-15, 2e-15]),
])
def test_pulse_gain_rejects(offset, charge):
    with pytest.raises(MeasureError):
        c.pulse_gain(offset, charge)


# ----------------------------------------------------------------------------
# Gain deck log
# ----------------------------------------------------------------------------

def gain_log(gain, skip=None, drift=0.0):
    low, high = c.PUMP_OFFSETS[0], c.PUMP_OFFSETS[-1]
    lines = [f"up_dc = {0.8 * gain:.10e}", f"dn_dc = {-0.79 * gain:.10e}",
             f"charge_low          =  {3e-16 + drift + gain * low:.6e} from=  3.3e-08 to=  5.3e-08",
             f"charge_high         =  {3e-16 + 2 * drift + gain * high:.6e} from=  5.3e-08 to=  7.3e-08",
             f"charge_low_again    =  {3e-16 + 3 * drift + gain * low:.6e} from=  7.3e-08 to=  9.3e-08"]
    return "\n".join(line for line in lines if skip is None or not line.startswith(skip)) + "\n"


@pytest.mark.parametrize("gain", [60e-6, 125e-6, 170e-6])
def test_gain_known_values(gain):
    found = c.gain_results(gain_log(gain), 32, 0.85)
    assert found["pulse_gain_a"] == pytest.approx(gain, rel=1e-5)
    assert found["up_dc_a"] == pytest.approx(0.8 * gain, rel=1e-9)
    assert found["dn_dc_a"] == pytest.approx(0.79 * gain, rel=1e-9)


def test_gain_cancels_a_steady_drift():
    found = c.gain_results(gain_log(86e-6, drift=5e-17), 16, 0.85)
    assert found["pulse_gain_a"] == pytest.approx(86e-6, rel=1e-5)


def test_gain_outer_offsets_give_the_fitted_slope():
    offsets = np.array(c.PUMP_OFFSETS)
    charge = 2e-16 + 118e-6 * offsets + 4e3 * offsets ** 2
    assert c.pulse_gain(offsets[[0, -1]], charge[[0, -1]]) == pytest.approx(
        c.pulse_gain(offsets, charge), rel=1e-12)


@pytest.mark.parametrize("log", [
    gain_log(125e-6, skip="charge_high"),       # missing charge
    gain_log(125e-6, skip="charge_low_again"),  # missing second low cycle
    gain_log(125e-6, skip="up_dc"),             # missing current
    gain_log(-125e-6),                          # falling charge
    "",                                         # empty log
])
def test_gain_rejects(log):
    with pytest.raises(SimulationError):
        c.gain_results(log, 32, 0.85)


# ----------------------------------------------------------------------------
# Pump decks
# ----------------------------------------------------------------------------

def deck_csparams(deck):
    """.csparam lines of a deck of bench/model as text."""
    text = (c.DECKS / f"{deck}.spice").read_text()
    return " ".join(line for line in text.splitlines() if line.startswith(".csparam"))


def deck_params(deck):
    """.param assignments of a deck of bench/model as text, continuation lines joined."""
    text = (c.DECKS / f"{deck}.spice").read_text().replace("\n+", " ")
    return " ".join(line[len(".param"):] for line in text.splitlines() if line.startswith(".param"))


@pytest.mark.parametrize("deck, offsets", [
    ("pump", ("offset1", "offset1", "offset1", "offset0", "offset2", "offset0")),
    ("gain", ("offset_low", "offset_low", "offset_low", "offset_high", "offset_low")),
])
def test_pump_deck_cycles(deck, offsets):
    # two warm-up cycles, then one cycle a charge, each in its own reference period
    params = deck_params(deck)
    for cycle, offset in enumerate(offsets):
        shift = {0: "", 1: "period+"}.get(cycle, f"{cycle}*period+")
        assert f"fb{cycle}={{first_edge+{shift}{offset}}}" in params
    windows = re.findall(r"(?:from|to)\d=\{first_edge\+(\S+)\*period\}", deck_csparams(deck))
    assert sorted(float(value) for value in windows) == [k + 0.5 for k in range(1, len(offsets))]


def test_pump_decks_share_options():
    assert c.deck_options("pump") == c.deck_options("gain")
    assert "reltol" in c.deck_options("gain") and "chgtol" in c.deck_options("gain")


@pytest.mark.parametrize("deck", ["pump", "gain"])
def test_oscillator_stand_in_matches_the_oscillator(deck):
    # the stand-in's devices keep the oscillator's names and sizes, gates on ibias
    cell = (c.DECKS.parent.parent / "ip" / "vco.spice").read_text()
    sizes = {name: rest for name, rest in re.findall(r"^(XM\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+ .*?)\s*(?:\$.*)?$",
                                                   cell, re.M)}
    stand_in = re.findall(r"^(XM\w+)\s+\S+\s+(\S+)\s+\S+\s+\S+\s+(\S+ .*?)\s*$",
                          (c.DECKS / f"{deck}.spice").read_text(), re.M)
    assert [name for name, _, _ in stand_in] == ["XMB0", "XMB1", "XMB2", "XMB3", "XMB4", "XMB7", "XMQ10"]
    for name, gate, rest in stand_in:
        assert rest == sizes[name]
        assert gate == ("0" if name == "XMB1" else "ibias_vco")


def test_deck_options_needs_one_line(tmp_path, monkeypatch):
    (tmp_path / "twice.spice").write_text(".option reltol=1e-4\n.option chgtol=1e-17\n")
    monkeypatch.setattr(c, "DECKS", tmp_path)
    with pytest.raises(SimulationError):
        c.deck_options("twice")


def pump_log(gain, drift, aligned=-2e-15):
    """Pump deck log with the cycles in deck order and a steady drift a cycle."""
    charges = {"charge1": aligned, "charge0": aligned - gain * 40e-12 + drift,
               "charge2": aligned + gain * 40e-12 + 2 * drift,
               "charge0_again": aligned - gain * 40e-12 + 3 * drift}
    lines = ["up_dc = 9.6e-05", "dn_dc = -9.59e-05"]
    lines += [f"{name} = {value:.9e}" for name, value in charges.items()]
    lines += [f"{kind}_width{k} = 6.2e-10" for kind in ("up", "dn") for k in range(3)]
    return "\n".join(lines) + "\n"


def test_pump_point_cancels_a_steady_drift(monkeypatch):
    monkeypatch.setattr(c, "run_deck", lambda *args, **kwargs: pump_log(126e-6, 5e-17))
    found = c.pump_point(0.85, 32)
    assert found["pulse_gain_a"] == pytest.approx(126e-6, rel=1e-6)
    assert found["offset_c"] == pytest.approx(-2e-15, rel=1e-9)
    assert found["up_dc_a"] == pytest.approx(9.6e-5)


def test_charge_runs_take_three_offsets():
    with pytest.raises(ValueError):
        c._charge_runs(0.85, 32, (-40e-12, 40e-12), "two", None)


# ----------------------------------------------------------------------------
# Pump droop
# ----------------------------------------------------------------------------

DROOP_GAIN = 125e-6
DROOP_UP   = 98.8e-6
DROOP_DN   = 101.5e-6


def droop_charges(tau, offsets=(-1e-9, 0.0, 1e-9)):
    charges = []
    for offset in offsets:
        dc = DROOP_UP if offset > 0 else DROOP_DN
        width = abs(offset)
        excess = (DROOP_GAIN - dc) * tau * (1 - np.exp(-width / tau))
        charges.append(2e-15 + np.sign(offset) * (dc * width + excess))
    return offsets, charges


@pytest.mark.parametrize("tau", [0.2e-9, 0.7e-9, 3e-9])
def test_droop_known_time(tau):
    offsets, charges = droop_charges(tau)
    found = c.droop_time(offsets, charges, DROOP_GAIN, DROOP_UP, DROOP_DN)
    assert found == pytest.approx(tau, rel=1e-6)


def test_droop_double_time():
    once = c.droop_time(*droop_charges(0.6e-9), DROOP_GAIN, DROOP_UP, DROOP_DN)
    twice = c.droop_time(*droop_charges(1.2e-9), DROOP_GAIN, DROOP_UP, DROOP_DN)
    assert twice == pytest.approx(2 * once, rel=1e-6)


def test_droop_uneven_offsets():
    offsets, charges = droop_charges(0.9e-9, (-2e-9, -0.5e-9, 0.0, 1e-9))
    found = c.droop_time(offsets, charges, DROOP_GAIN, DROOP_UP, DROOP_DN)
    assert found == pytest.approx(0.9e-9, rel=1e-6)


@pytest.mark.parametrize("offsets, charges, gain", [
    ((-1e-9, 1e-9), (-1e-13, 1e-13), DROOP_GAIN),                      # no aligned run
    ((0.0, 0.0), (0.0, 0.0), DROOP_GAIN),                              # no offset run
    ((-1e-9, 0.0, 1e-9), (-1e-13, 0.0, float("nan")), DROOP_GAIN),     # non-finite
    ((-1e-9, 0.0, 1e-9), (-1e-13, 0.0), DROOP_GAIN),                   # ragged
    ((-1e-9, 0.0, 1e-9), (-1.3e-13, 0.0, 1.3e-13), DROOP_GAIN),        # above the gain line
    ((-1e-9, 0.0, 1e-9), (-0.9e-13, 0.0, 0.9e-13), DROOP_GAIN),        # below the DC line
    ((-1e-9, 0.0, 1e-9), (1.1e-13, 0.0, -1.1e-13), DROOP_GAIN),        # wrong sign
    ((-1e-9, 0.0, 1e-9), (-1.1e-13, 0.0, 1.1e-13), 90e-6),             # gain under DC
    ((-1e-9, 0.0, 1e-9), (-1.1e-13, 0.0, 1.1e-13), float("inf")),      # garbled gain
    (("a", 0.0, 1e-9), (-1.1e-13, 0.0, 1.1e-13), DROOP_GAIN),          # text
])
def test_droop_rejects(offsets, charges, gain):
    with pytest.raises(MeasureError):
        c.droop_time(offsets, charges, gain, DROOP_UP, DROOP_DN)


# ----------------------------------------------------------------------------
# Preset source
# ----------------------------------------------------------------------------

def test_thevenin_known_source():
    volts, ohms = 0.85, 640.0
    low, high = -9e-6, 9e-6
    assert c.thevenin(low, volts + low * ohms, high, volts + high * ohms) == \
        pytest.approx((volts, ohms), rel=1e-12)


def test_thevenin_doubles_resistance():
    _, once = c.thevenin(-1e-5, 0.8, 1e-5, 0.9)
    _, twice = c.thevenin(-0.5e-5, 0.8, 0.5e-5, 0.9)
    assert twice == pytest.approx(2 * once)


@pytest.mark.parametrize("values", [
    (1e-5, 0.8, 1e-5, 0.9),
    (-1e-5, 0.9, 1e-5, 0.8),
    (None, 0.8, 1e-5, 0.9),
    (-1e-5, float("inf"), 1e-5, 0.9),
])
def test_thevenin_rejects(values):
    with pytest.raises(MeasureError):
        c.thevenin(*values)


# ----------------------------------------------------------------------------
# Filter fit
# ----------------------------------------------------------------------------

def _admittance(frequency, resistance, c1, c2, conductance=1e-9):
    omega = 2 * np.pi * frequency
    return conductance + 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * resistance * c1)


FREQUENCY = np.logspace(4, 8.5, 46)


def test_filter_known_values():
    found = c.fit_filter(FREQUENCY, _admittance(FREQUENCY, 5e3, 100e-12, 4.3e-12))
    assert found == pytest.approx((5e3, 100e-12, 4.3e-12), rel=1e-4)


def test_filter_half_c1():
    whole = c.fit_filter(FREQUENCY, _admittance(FREQUENCY, 5e3, 100e-12, 4.3e-12))
    half = c.fit_filter(FREQUENCY, _admittance(FREQUENCY, 5e3, 50e-12, 4.3e-12))
    assert half[1] == pytest.approx(whole[1] / 2, rel=1e-4)
    assert half[0] == pytest.approx(whole[0], rel=1e-4)


def test_filter_rejects_garbled():
    admittance = _admittance(FREQUENCY, 5e3, 100e-12, 4.3e-12)
    with pytest.raises(MeasureError):
        c.fit_filter(FREQUENCY[:5], admittance[:5])
    with pytest.raises(MeasureError):
        c.fit_filter(FREQUENCY, admittance[:-1])
    with pytest.raises(MeasureError):
        c.fit_filter(FREQUENCY, -admittance)
    with pytest.raises(MeasureError):
        c.fit_filter(FREQUENCY, admittance * (1 + 0.2 * np.sin(np.arange(FREQUENCY.size))))


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------

def _divider_edges(frequency, delay, ratio=20, cycles=45):
    inputs = 0.2e-9 + np.arange(cycles) / frequency
    return inputs, inputs[ratio - 3::ratio] + delay


@pytest.mark.parametrize("delay", [0.476e-9, 1.3e-9, 2.7e-9])
def test_divider_known_delay(delay):
    fast = _divider_edges(1.0e9, delay)
    slow = _divider_edges(0.8e9, delay)
    assert c.divider_delay(*fast, *slow, 1.0e9, 0.8e9) == pytest.approx(delay, abs=1e-15)


def test_divider_double_delay():
    once = c.divider_delay(*_divider_edges(1.0e9, 0.6e9 ** -1 / 2),
                           *_divider_edges(0.8e9, 0.6e9 ** -1 / 2), 1.0e9, 0.8e9)
    twice = c.divider_delay(*_divider_edges(1.0e9, 0.6e9 ** -1),
                            *_divider_edges(0.8e9, 0.6e9 ** -1), 1.0e9, 0.8e9)
    assert twice == pytest.approx(2 * once)


def test_divider_rejects():
    fast = _divider_edges(1.0e9, 0.5e-9)
    slow = _divider_edges(0.8e9, 0.6e-9)
    with pytest.raises(MeasureError):
        c.divider_delay(*fast, *slow, 1.0e9, 0.8e9)
    with pytest.raises(MeasureError):
        c.divider_delay(fast[0], [], *slow, 1.0e9, 0.8e9)
    with pytest.raises(MeasureError):
        c.divider_delay(fast[0][::-1], fast[1], *slow, 1.0e9, 0.8e9)


# ----------------------------------------------------------------------------
# Control step
# ----------------------------------------------------------------------------

def _step_edges(frequency, shift, delay, tau, at=10e-9, stop=60e-9):
    t = np.linspace(0, stop, 600001)
    late = np.maximum(t - at - delay, 0)
    phase = frequency * t + shift * (late - tau * (1 - np.exp(-late / tau)))
    turns = np.arange(1, int(phase[-1]))
    return np.interp(turns, phase, t)


def test_step_known_response():
    delay, tau, shift = c.fit_step(_step_edges(1.0e9, 15e6, 2e-9, 3e-9), 10e-9, 3e-9)
    assert delay == pytest.approx(2e-9, abs=0.05e-9)
    assert tau == pytest.approx(3e-9, abs=0.05e-9)
    assert shift == pytest.approx(15e6, rel=0.01)


def test_step_double_lag():
    _, once, _ = c.fit_step(_step_edges(1.0e9, 15e6, 1e-9, 2e-9), 10e-9, 3e-9)
    _, twice, _ = c.fit_step(_step_edges(1.0e9, 15e6, 1e-9, 4e-9), 10e-9, 3e-9)
    assert twice == pytest.approx(2 * once, rel=0.05)


def test_step_rejects():
    edges = _step_edges(1.0e9, 15e6, 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        c.fit_step(edges[:6], 10e-9)
    with pytest.raises(MeasureError):
        c.fit_step(edges, 100e-9)
    with pytest.raises(MeasureError):
        c.fit_step(np.sort(np.append(edges, edges[20])), 10e-9)
    with pytest.raises(MeasureError):
        c.fit_step(1e-9 * np.arange(60), 10e-9, 3e-9)


# ----------------------------------------------------------------------------
# Start-up ratio
# ----------------------------------------------------------------------------

def test_start_ratio_known():
    t = np.linspace(0, 40e-6, 4001)
    current = 400e-6 * (1 - np.exp(-t / 2e-6))
    ratio = c.start_ratio(t, current, [2e-6, 40e-6])
    assert ratio == pytest.approx([(1 - np.exp(-1)) / (1 - np.exp(-20)), 1.0], rel=1e-6)


def test_start_ratio_scale_free():
    t = np.linspace(0, 10e-6, 101)
    current = 1e-4 * (1 + t / 10e-6)
    assert c.start_ratio(t, 2 * current, [0, 5e-6]) == pytest.approx(
        c.start_ratio(t, current, [0, 5e-6]))


def test_start_ratio_rejects():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        c.start_ratio(t, -np.ones_like(t), [1e-6])
    with pytest.raises(MeasureError):
        c.start_ratio(t, np.ones_like(t), [20e-6])
    with pytest.raises(MeasureError):
        c.start_ratio(t[:-1], np.ones_like(t), [1e-6])
    with pytest.raises(MeasureError):
        c.start_ratio(t, np.ones_like(t), [])
