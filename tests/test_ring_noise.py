# ----------------------------------------------------------------------------
# test_ring_noise.py   reductions of the oscillator noise estimate
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from txpll import ring_noise as r
from txpll.measure import MeasureError
from txpll.spice import SimulationError

PERIOD = 1.25e-9


def kicked_edges(starts, delays, count=200, period=PERIOD, offset=0.1e-9):
    """Rising edges of an oscillator whose edges move by delays[k] after starts[k]."""
    edges = offset + period * np.arange(count)
    for start, delay in zip(starts, delays):
        edges[edges > start] += delay
    return edges


# ----------------------------------------------------------------------------
# Phase shift from crossing times
# ----------------------------------------------------------------------------

def test_kick_shifts_known_delays():
    starts = 2e-9 + (3 + 1 / 8) * PERIOD * np.arange(8)
    delays = np.array([1.0, -0.5, 0.2, 0.0, -1.3, 0.7, 0.05, -0.02]) * 1e-12
    phases, found = r.kick_shifts(kicked_edges(starts, delays), starts, PERIOD)
    assert found == pytest.approx(delays, abs=1e-18)
    expected = ((starts - 0.1e-9) / PERIOD) % 1.0
    assert phases == pytest.approx(expected, abs=2e-3)


def test_kick_shifts_of_a_bench_train():
    # the bench's spacing and settling, each delay read before the next kick
    assert r.KICK_SETTLE < r.KICK_CYCLES
    starts = 2e-9 + (r.KICK_CYCLES + 1 / r.KICKS) * PERIOD * np.arange(r.KICKS)
    delays = 1e-12 * np.sin(np.arange(r.KICKS))
    _, found = r.kick_shifts(kicked_edges(starts, delays), starts, PERIOD, r.KICK_SETTLE)
    assert found == pytest.approx(delays, abs=1e-18)


def test_kick_shifts_phase_read_after_earlier_kicks():
    starts = np.array([2e-9, 6e-9])
    delays = np.array([100e-12, 0.0])
    phases, _ = r.kick_shifts(kicked_edges(starts, delays), starts, PERIOD)
    assert phases[1] == pytest.approx(((6e-9 - 0.1e-9 - 100e-12) / PERIOD) % 1.0, abs=1e-9)


def test_kick_shifts_reject_missing_edges():
    edges = 0.1e-9 + PERIOD * np.arange(10)
    with pytest.raises(MeasureError):
        r.kick_shifts(edges, [edges[-1] - 0.5 * PERIOD], PERIOD)
    with pytest.raises(MeasureError):
        r.kick_shifts(edges, [0.05e-9], PERIOD)
    with pytest.raises(MeasureError):
        r.kick_shifts(edges[::-1], [3e-9], PERIOD)
    with pytest.raises(MeasureError):
        r.kick_shifts(edges, [3e-9], 0.0)


def test_kick_shifts_reject_a_jump():
    starts = np.array([2e-9])
    with pytest.raises(MeasureError):
        r.kick_shifts(kicked_edges(starts, [0.4 * PERIOD]), starts, PERIOD)


def test_sensitivity_sign_and_scale():
    delays = np.array([1e-12, -2e-12])
    h = r.sensitivity(delays, PERIOD, 2e-15)
    assert h[0] == pytest.approx(-2 * np.pi * 1e-12 / (PERIOD * 2e-15))
    assert h[1] == pytest.approx(-2 * h[0])
    assert r.sensitivity(delays, PERIOD, 4e-15) == pytest.approx(h / 2)
    assert r.sensitivity(delays, PERIOD, -2e-15) == pytest.approx(-h)
    with pytest.raises(MeasureError):
        r.sensitivity(delays, PERIOD, 0.0)


def test_periodic_wraps():
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 4.0, 9.0])
    assert r.periodic(phases, values, [0.0])[0] == pytest.approx(5.0)
    assert r.periodic(phases, values, [1.25])[0] == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        r.periodic([0.1, 1.1], [1.0, 2.0], [0.3])
    with pytest.raises(MeasureError):
        r.periodic([0.1, 0.2], [1.0], [0.3])


# ----------------------------------------------------------------------------
# White and flicker fit
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(3, 8, 51)


def test_fit_spectrum_known_parts():
    white, flicker = r.fit_spectrum(FREQUENCY, 3e-22 + 4e-16 / FREQUENCY)
    assert white == pytest.approx(3e-22, rel=1e-6)
    assert flicker == pytest.approx(4e-16, rel=1e-6)


def test_fit_spectrum_doubles():
    once = r.fit_spectrum(FREQUENCY, 3e-22 + 4e-16 / FREQUENCY)
    twice = r.fit_spectrum(FREQUENCY, 2 * (3e-22 + 4e-16 / FREQUENCY))
    assert twice == pytest.approx(tuple(2 * value for value in once), rel=1e-6)


def test_fit_spectrum_white_only_and_flicker_only():
    white, flicker = r.fit_spectrum(FREQUENCY, np.full(51, 5e-20))
    assert white == pytest.approx(5e-20, rel=1e-6)
    assert flicker / r.FIT_LOW == pytest.approx(0.0, abs=1e-9 * 5e-20)
    white, flicker = r.fit_spectrum(FREQUENCY, 7e-14 / FREQUENCY)
    assert white == pytest.approx(0.0, abs=1e-30)
    assert flicker == pytest.approx(7e-14, rel=1e-6)


def test_fit_spectrum_uses_the_band_only():
    psd = 3e-22 + 4e-16 / FREQUENCY
    psd[FREQUENCY > 1e7] = 1.0
    white, flicker = r.fit_spectrum(FREQUENCY, psd, high=1e7)
    assert (white, flicker) == pytest.approx((3e-22, 4e-16), rel=1e-6)


@pytest.mark.parametrize("frequency, psd", [
    (FREQUENCY[:3], np.ones(3)),
    (FREQUENCY, np.ones(50)),
    (FREQUENCY[::-1], np.ones(51)),
    (FREQUENCY, -np.ones(51)),
    (FREQUENCY, np.full(51, np.nan)),
    (np.logspace(9, 10, 11), np.ones(11)),
])
def test_fit_spectrum_rejects(frequency, psd):
    with pytest.raises(MeasureError):
        r.fit_spectrum(frequency, psd)


# ----------------------------------------------------------------------------
# Combination over the cycle
# ----------------------------------------------------------------------------

def test_combine_constant():
    h, white, flicker = 3e12, 2e-23, 5e-17
    found = r.combine(np.full(16, h), np.full(16, white), np.full(16, flicker))
    assert found[0] == pytest.approx(h ** 2 * white / (2 * np.pi) ** 2)
    assert found[1] == pytest.approx(h ** 2 * flicker / (2 * np.pi) ** 2)


def test_combine_doubles_with_noise_and_quadruples_with_sensitivity():
    h = np.sin(2 * np.pi * np.arange(16) / 16) + 0.3
    white = np.linspace(1e-23, 3e-23, 16)
    flicker = np.linspace(1e-17, 2e-17, 16)
    base = r.combine(h, white, flicker)
    assert r.combine(h, 2 * white, 2 * flicker) == pytest.approx(tuple(2 * x for x in base))
    assert r.combine(2 * h, white, flicker) == pytest.approx(tuple(4 * x for x in base))


def test_combine_swapped_sign():
    h = np.full(16, 2e12)
    white = np.full(16, 1e-23)
    flicker = np.full(16, 1e-17)
    assert r.combine(-h, white, flicker) == pytest.approx(r.combine(h, white, flicker))

    # a sensitivity that changes sign halfway cancels the slow noise only
    h[8:] *= -1
    swapped = r.combine(h, white, flicker)
    assert swapped[0] == pytest.approx(4e24 * 1e-23 / (2 * np.pi) ** 2)
    assert swapped[1] == pytest.approx(0.0, abs=1e-20)


@pytest.mark.parametrize("h, white, flicker", [
    (np.ones(4), np.ones(3), np.ones(4)),
    (np.ones(4), -np.ones(4), np.ones(4)),
    (np.ones(4), np.ones(4), np.full(4, np.nan)),
    ([], [], []),
    (["x"], [1.0], [1.0]),
])
def test_combine_rejects(h, white, flicker):
    with pytest.raises(MeasureError):
        r.combine(h, white, flicker)


# ----------------------------------------------------------------------------
# Gains and phase noise
# ----------------------------------------------------------------------------

def test_node_gains_known():
    gain_p, gain_n = -1.8e9, 0.95e9
    base = (8e8, 0.75, 0.98)
    moves = [(-1.8e-3, 1.6e-3), (0.0, -2.0e-3)]
    runs = [base] + [(base[0] + gain_p * dp + gain_n * dn, base[1] + dp, base[2] + dn) for dp, dn in moves]
    assert r.node_gains(runs) == pytest.approx((gain_p, gain_n), rel=1e-6)


@pytest.mark.parametrize("runs", [
    [(1.0, 0.5, 0.5), (1.1, 0.6, 0.6), (1.2, 0.7, 0.7)],
    [(1.0, 0.5, 0.5), (1.1, 0.6, 0.6)],
    [(1.0, 0.5, 0.5), (1.1, 0.6, "x"), (1.2, 0.7, 0.8)],
    [(1.0, 0.5, 0.5), (1.0, 0.5, 0.5), (1.0, 0.5, 0.5)],
])
def test_node_gains_rejects(runs):
    with pytest.raises(MeasureError):
        r.node_gains(runs)


def test_phase_noise_known():
    # 2e4 Hz^2/Hz at 1 MHz is 2e-8 rad^2/Hz of phase, -80 dBc/Hz
    assert r.phase_noise(2e4, 0.0) == pytest.approx(-80.0, abs=1e-9)
    assert r.phase_noise(1e4, 1e10) == pytest.approx(-80.0, abs=1e-9)
    with pytest.raises(MeasureError):
        r.phase_noise(0.0, 0.0)


# ----------------------------------------------------------------------------
# Noise tables and netlist
# ----------------------------------------------------------------------------

def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_noise_table_groups_devices(tmp_path):
    frequency = np.logspace(3, 4, 5)
    mos, body, head = 3e-9, 4e-9, 1e-9
    total = np.sqrt(mos ** 2 + body ** 2 + head ** 2)
    names = ["frequency", "inoise_spectrum",
             "onoise.m.xvco.xms1.msky130_fd_pr__nfet_01v8",
             "onoise.m.xvco.xms1.msky130_fd_pr__nfet_01v8.id",
             "onoise_r.xvco.xrv.x0.rbody", "onoise_r.xvco.xrv.x0.rhead",
             "onoise_r.xvco.xrv.x0.rbody_thermal", "onoise_spectrum"]
    rows = [(f, total / 3e8, mos, mos, body, head, body, total) for f in frequency]
    write_table(tmp_path / "noise.txt", names, rows)
    found, devices = r.noise_table(tmp_path / "noise.txt")
    assert found == pytest.approx(frequency, rel=1e-6)
    assert devices["xvco.xms1"] == pytest.approx(np.full(5, mos), rel=1e-6)
    assert devices["xvco.xrv"] == pytest.approx(np.full(5, np.hypot(body, head)), rel=1e-6)
    assert devices["total"] / devices["input"] == pytest.approx(np.full(5, 3e8), rel=1e-5)


def test_noise_table_rejects_missing_contribution(tmp_path):
    names = ["frequency", "onoise.m.xvco.xms1.msky130_fd_pr__nfet_01v8", "onoise_spectrum"]
    write_table(tmp_path / "noise.txt", names, [(f, 1e-9, 2e-9) for f in np.logspace(3, 4, 5)])
    with pytest.raises(SimulationError):
        r.noise_table(tmp_path / "noise.txt")


def test_noise_table_rejects_garbled(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum\n1e3 oops\n")
    with pytest.raises(SimulationError):
        r.noise_table(tmp_path / "noise.txt")
    (tmp_path / "short.txt").write_text("frequency onoise_spectrum\n1e3 1e-9 2\n")
    with pytest.raises(SimulationError):
        r.noise_table(tmp_path / "short.txt")
    with pytest.raises(SimulationError):
        r.noise_table(tmp_path / "absent.txt")


NETLIST = """* cells
.subckt vco vdd vss
XMP1  n1 n3 vp1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ note w=99
XMN1  n1 n3 vn1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
.ends vco
"""


def test_device_sizes(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    sizes = r.device_sizes(tmp_path / "cells.spice", ["XMP1"])
    assert sizes["XMP1"] == {"w": 10.0, "l": 0.15, "ad": 2.9, "as": 2.9, "pd": 20.58, "ps": 20.58}
    with pytest.raises(SimulationError):
        r.device_sizes(tmp_path / "cells.spice", ["XMN1"])
    with pytest.raises(SimulationError):
        r.device_sizes(tmp_path / "cells.spice", ["XMH1"])


# ----------------------------------------------------------------------------
# Run sizing
# ----------------------------------------------------------------------------

class Planned(Exception):
    pass


@pytest.fixture
def planned(monkeypatch):
    """Values handed to each deck, the run stopped before ngspice."""
    found = []

    def run(deck, name, values, header=None):
        found.append(values)
        raise Planned

    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(r, "_run", run)
    return found


def test_gain_runs_sized_from_the_measured_frequency(planned):
    with pytest.raises(Planned):
        r.gain_runs(8, 0.92, frequency=0.8e9)
    values = planned[0]
    assert 1 / (values["step"] * 0.8e9 * (1 + 1e-3)) >= r.STEPS
    assert values["stop"] * 0.8e9 * (1 - 1e-3) >= r.SETTLE + r.GAIN_CYCLES + 1
    assert values["stop"] / values["step"] < 0.75 * (r.SETTLE + r.GAIN_CYCLES + 1) * r.STEPS \
        * r.GUESS_HIGH / r.GUESS_LOW


def test_kick_run_without_checks_leaves_out_the_n3_train(planned):
    for checks in (True, False):
        with pytest.raises(Planned):
            r.kick_run(8, 0.92, PERIOD, checks=checks)
    full, short = planned
    for key in ("first_n1", "first_vp1", "first_vn1", "spacing", "step"):
        assert short[key] == full[key]
    assert full["first_n3"] < full["double_n1"] < full["stop"]
    assert short["double_n1"] == pytest.approx(full["first_n3"], rel=1e-12)
    assert short["first_n3"] > short["stop"]
    assert full["stop"] - short["stop"] == pytest.approx(
        r.CHECKS * (r.KICK_CYCLES + 1 / r.CHECKS) * PERIOD + PERIOD / 2, rel=1e-9)
