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


def test_gain_outer_offsets_give_the_fitted_slope():
    offsets = np.array(c.PUMP_OFFSETS)
    charge = 2e-16 + 118e-6 * offsets + 4e3 * offsets ** 2
    assert c.pulse_gain(offsets[[0, -1]], charge[[0, -1]]) == pytest.approx(
        c.pulse_gain(offsets, charge), rel=1e-12)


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


def test_pump_deck_cycles():
    # two warm-up cycles, then one cycle a charge, each in its own reference period
    offsets = ("offset1", "offset1", "offset1", "offset0", "offset2", "offset0", "offset3",
               "droop_low", "droop_high", "droop_low")
    params = deck_params("pump")
    for cycle, offset in enumerate(offsets):
        shift = {0: "", 1: "period+"}.get(cycle, f"{cycle}*period+")
        assert f"fb{cycle}={{first_edge+{shift}{offset}}}" in params
    windows = re.findall(r"(?:from|to)\d=\{first_edge\+(\S+)\*period\}", deck_csparams("pump"))
    assert sorted(float(value) for value in windows) == [k + 0.5 for k in range(1, len(offsets))]


def test_pump_deck_sets_its_tolerances():
    assert "reltol" in c.deck_options("pump") and "chgtol" in c.deck_options("pump")


def test_oscillator_stand_in_matches_the_oscillator():
    # the stand-in's devices keep the oscillator's names and sizes, gates on ibias
    cell = (c.DECKS.parent.parent / "ip" / "vco.spice").read_text()
    sizes = {name: rest for name, rest in re.findall(r"^(XM\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+ .*?)\s*(?:\$.*)?$",
                                                   cell, re.M)}
    stand_in = re.findall(r"^(XM\w+)\s+\S+\s+(\S+)\s+\S+\s+\S+\s+(\S+ .*?)\s*$",
                          (c.DECKS / "pump.spice").read_text(), re.M)
    assert [name for name, _, _ in stand_in] == ["XMB0", "XMB1", "XMB2", "XMB3", "XMB4", "XMB7", "XMQ10"]
    for name, gate, rest in stand_in:
        assert rest == sizes[name]
        assert gate == ("0" if name == "XMB1" else "ibias_vco")


def test_deck_options_needs_one_line(tmp_path, monkeypatch):
    (tmp_path / "twice.spice").write_text(".option reltol=1e-4\n.option chgtol=1e-17\n")
    monkeypatch.setattr(c, "DECKS", tmp_path)
    with pytest.raises(SimulationError):
        c.deck_options("twice")


def pump_log(gains, drift, aligned=-2e-15, droop=None, dn_share=0.8):
    """Pump deck log, one point a gain, cycles in deck order with a steady drift a cycle.

    The DN side beyond -40 ps has dn_share of the gain.
    """
    lines = []
    for k, gain in enumerate(gains):
        charges = {"charge1": aligned, "charge0": aligned - gain * 40e-12 + drift,
                   "charge2": aligned + gain * 40e-12 + 2 * drift,
                   "charge0_again": aligned - gain * 40e-12 + 3 * drift,
                   "charge3": aligned - gain * 40e-12 - dn_share * gain * 80e-12 + 4 * drift}
        lines += [f"up_dc_{k} = 9.6e-05", f"dn_dc_{k} = 9.59e-05"]
        lines += [f"{name}_{k} = {value:.9e}" for name, value in charges.items()]
        lines += [f"{kind}_width{index}_{k} = {6.2e-10 + 1e-12 * index:.6e}"
                  for kind in ("up", "dn") for index in range(3)]
    if droop is not None:
        (low, _, high) = droop
        lines += [f"droop_low = {low:.9e}", f"droop_high = {high:.9e}", f"droop_low_again = {low:.9e}"]
    return "\n".join(lines) + "\n"


def test_pump_point_cancels_a_steady_drift(monkeypatch):
    monkeypatch.setattr(c, "run_deck", lambda *args, **kwargs: pump_log([126e-6], 5e-17))
    found = c.pump_point(0.85, 32)
    assert found["pulse_gain_a"] == pytest.approx(126e-6, rel=1e-6)
    assert found["offset_c"] == pytest.approx(-2e-15, rel=1e-9)
    assert found["up_dc_a"] == pytest.approx(9.6e-5)
    assert found["up_width_s"] == pytest.approx(6.21e-10)


@pytest.mark.parametrize("dn_share", [0.8, 1.25])
def test_pump_point_side_gains(monkeypatch, dn_share):
    monkeypatch.setattr(c, "run_deck", lambda *args, **kwargs: pump_log([100e-6], 0.0,
                                                                         dn_share=dn_share))
    found = c.pump_point(0.85, 20)
    assert found["up_gain_a"] == pytest.approx(100e-6, rel=1e-6)
    assert found["dn_bend_gain_a"] == pytest.approx(100e-6, rel=1e-6)
    assert found["dn_gain_a"] == pytest.approx(dn_share * 100e-6, rel=1e-6)


def test_chords_known_slopes():
    offsets = np.array((c.PUMP_DN_OFFSET,) + c.PUMP_OFFSETS)
    slopes = [78e-6, 90e-6, 104e-6]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(offsets) * slopes))) - 5e-15
    assert c.chords(offsets, charge) == pytest.approx(slopes, rel=1e-9)


@pytest.mark.parametrize("offset, charge", [
    ((-120e-12, -40e-12, 0.0, 40e-12), (-9e-15, -1e-15, -3e-15, 4e-15)),   # falls within the bend
    ((-120e-12, -40e-12, 0.0, 40e-12), (-9e-15, -3e-15, 0.0, -1e-15)),    # UP side falls
    ((40e-12, 0.0, -40e-12, -120e-12), (4e-15, 0.0, -3e-15, -9e-15)),     # offsets fall
    ((-40e-12, -40e-12), (-3e-15, 0.0)),                                  # repeated offset
    ((-40e-12, 0.0, 40e-12), (-3e-15, 0.0)),                              # ragged
    ((-40e-12,), (-3e-15,)),                                              # one run
    ((-40e-12, 0.0), (-3e-15, float("nan"))),                             # non-finite
])
def test_chords_reject(offset, charge):
    with pytest.raises(MeasureError):
        c.chords(offset, charge)


def test_pump_code_reads_each_hold_in_order(monkeypatch):
    gains = [84e-6, 86e-6, 87e-6]
    monkeypatch.setattr(c, "run_deck", lambda *args, **kwargs: pump_log(gains, 5e-17))
    code, found, droop_s = c.pump_code(16)
    assert code == 16 and droop_s is None
    assert [point["pulse_gain_a"] for point in found] == pytest.approx(gains, rel=1e-6)


def test_pump_code_droop_from_its_session(monkeypatch):
    offsets, charges = droop_charges(900e-12)
    aligned = charges[1]
    gains = [124e-6, DROOP_GAIN, 128e-6]
    monkeypatch.setattr(c, "DROOP_OFFSETS", tuple(offsets))
    seen = {}

    def deck(deck, name, values, header=None, allowed=(), lines=()):
        seen["lines"] = lines
        log = pump_log(gains, 0.0, aligned, droop=charges)
        return re.sub(r"^([ud][pn]_dc_1) = \S+", lambda m: m.group(1) + (
            f" = {DROOP_UP:.9e}" if m.group(1).startswith("up") else f" = {DROOP_DN:.9e}"), log, flags=re.M)

    monkeypatch.setattr(c, "run_deck", deck)
    code, found, droop_s = c.pump_code(c.DROOP_POINT[0])
    assert droop_s == pytest.approx(900e-12, rel=1e-4)
    assert any("droop=1" in line for line in seen["lines"])


def test_pump_session_missing_value_fails(monkeypatch):
    log = pump_log([84e-6, 86e-6], 0.0).replace("charge2_1", "charge9_1")
    monkeypatch.setattr(c, "run_deck", lambda *args, **kwargs: log)
    with pytest.raises(SimulationError):
        c.pump_session(16, (0.65, 0.85), "garbled")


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


# ----------------------------------------------------------------------------
# Digests of the files measured
# ----------------------------------------------------------------------------

def source_tree(root):
    (root / "ip").mkdir()
    (root / "layout").mkdir()
    (root / "ip" / "pfd.spice").write_text("* pfd\n")
    (root / "ip" / "cp.spice").write_text("* cp\n")
    (root / "layout" / "cp.tcl").write_text("# cp\n")
    return ("ip/*.spice", "layout/cp.tcl")


def test_digests_known_values(tmp_path):
    patterns = source_tree(tmp_path)
    found = c.digests(tmp_path, patterns)
    assert list(found) == ["ip/cp.spice", "ip/pfd.spice", "layout/cp.tcl"]
    # sha256sum of the text "* pfd" and a newline
    assert found["ip/pfd.spice"] == "f574409a0c73e3b4d2a407b982dde36579227fd721ea7a13c2c3ac156d2e44ce"
    assert c.stale(found, tmp_path, patterns) == []


def test_stale_names_changed_added_and_removed_files(tmp_path):
    patterns = source_tree(tmp_path)
    recorded = c.digests(tmp_path, patterns)
    (tmp_path / "ip" / "pfd.spice").write_text("* pfd, one device wider\n")
    (tmp_path / "ip" / "vco.spice").write_text("* vco\n")
    (tmp_path / "layout" / "cp.tcl").unlink()
    (tmp_path / "layout" / "cp.tcl").write_text("# cp\n")
    (tmp_path / "ip" / "cp.spice").unlink()
    assert c.stale(recorded, tmp_path, patterns) == ["ip/cp.spice", "ip/pfd.spice", "ip/vco.spice"]


def test_stale_rejects_missing_digests_and_files(tmp_path):
    patterns = source_tree(tmp_path)
    for recorded in (None, {}, "abc"):
        with pytest.raises(ValueError):
            c.stale(recorded, tmp_path, patterns)
    with pytest.raises(SimulationError):
        c.digests(tmp_path, patterns + ("bench/model/*.spice",))


def test_pump_tasks_take_a_subset_of_codes():
    tasks = c.pump_tasks(codes=(16, 32))
    assert [args[0] for _, _, args in tasks] == [c.DROOP_POINT[0], 16]
    with pytest.raises(ValueError):
        c.pump_tasks(codes=(16, 48))


def test_check_codes_inside_the_measured_ones_pass():
    c.check_codes({0: 16, 1: 19, 2: 32}, "tt", (16, 32))
    c.check_codes({2: 48}, "tt", (48, 16, 32))


@pytest.mark.parametrize("code", [15, 33, 48])
def test_check_codes_name_a_code_outside_the_measured_ones(code):
    with pytest.raises(SimulationError, match=f"{{2: {code}}} at ss lie outside the measured "
                                              f"pump codes 16 to 32"):
        c.check_codes({0: 19, 2: code}, "ss", (16, 32))


# ----------------------------------------------------------------------------
# Tuning sweep
# ----------------------------------------------------------------------------

@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


def ring_frequency(band, volts, celsius):
    return 0.6e9 * (1 + 0.06 * band) * (1 + 0.4 * (volts - 0.85)) * (1 - 5e-4 * (celsius - 27))


def fake_tuning(folder, runs, slow=()):
    """run_deck stand-in: an op guess, and a sine on n3 at ring_frequency for each planned point."""

    def run(deck, name, values, header=None, allowed=(), lines=()):
        runs.append((deck, name))
        if deck == "guess":
            (folder / "tuning_guess.raw").write_text(
                "Title: guess\nVariables:\n\t0\tv(vdd)\tvoltage\n\t1\tv(xvco.n1)\tvoltage\n"
                "\t2\tv(xvco.pbias)\tvoltage\nValues:\n 0\t1.8\n\t0.9\n\t0.7\n")
            return ""
        plan = dict(re.findall(r"(\w+_\d+)=(\S+)", " ".join(lines)))
        for index in range(int(re.search(r"points=(\d+)", lines[0]).group(1))):
            key = lambda name: float(plan[f"{name}_{index}"])
            frequency = ring_frequency(int(key("band")), key("vctrl"), key("celsius"))
            if (int(key("band")), key("vctrl")) in slow:
                frequency *= 0.3
            t = np.arange(0, key("stop"), key("step"))
            wave = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t)
            np.savetxt(folder / f"tuning_{index}.txt", np.column_stack([t, wave]))
        return ""

    return run


def test_tuning_reads_each_band_and_point(run_folder, monkeypatch):
    runs = []
    monkeypatch.setattr(c, "run_deck", fake_tuning(run_folder, runs))
    curves = c.tuning((3, 11))
    assert [deck for deck, _ in runs] == ["guess", "vco"]
    for band in (3, 11):
        expected = [ring_frequency(band, volts, 27) for volts in c.VCTRL]
        assert curves[band] == pytest.approx(expected, rel=1e-4)
    assert not (run_folder / "tuning_guess.raw").exists()


def test_tuning_at_another_temperature(run_folder, monkeypatch):
    monkeypatch.setattr(c, "run_deck", fake_tuning(run_folder, []))
    curves = c.tuning((8,), celsius=125)
    assert curves[8][3] == pytest.approx(ring_frequency(8, c.VCTRL[3], 125), rel=1e-4)


def test_tuning_runs_a_short_point_again(run_folder, monkeypatch):
    runs = []
    monkeypatch.setattr(c, "run_deck", fake_tuning(run_folder, runs, slow={(5, 0.45)}))
    curves = c.tuning((5,))
    assert [name for _, name in runs] == ["model_guess", "model_tuning", "model_tuning_again"]
    assert curves[5][0] == pytest.approx(0.3 * ring_frequency(5, 0.45, 27), rel=1e-4)
    assert curves[5][1] == pytest.approx(ring_frequency(5, 0.60, 27), rel=1e-4)


def test_tuning_without_a_waveform_fails(run_folder, monkeypatch):
    runs = []
    tuning = fake_tuning(run_folder, runs)

    def lose_one(deck, name, values, header=None, allowed=(), lines=()):
        tuning(deck, name, values, header, allowed, lines)
        if deck == "vco":
            (run_folder / "tuning_2.txt").unlink()
        return ""

    monkeypatch.setattr(c, "run_deck", lose_one)
    with pytest.raises(SimulationError):
        c.tuning((0,))
