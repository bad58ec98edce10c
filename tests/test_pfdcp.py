# ----------------------------------------------------------------------------
# test_pfdcp.py   fb source and charge-run script of the pump bench
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

from txpll.benches import pfdcp

VDD = 1.8


def pairs(wave):
    values = np.array([float(value) for value in wave.split()])
    return values[0::2], values[1::2]


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


# ----------------------------------------------------------------------------
# fb source
# ----------------------------------------------------------------------------

def test_fb_edges_sit_at_their_offsets():
    offsets = (-40e-12, -40e-12, 40e-12, 230e-12)
    _, wave = pfdcp.fb_wave(VDD, offsets)
    times, levels = pairs(wave)
    assert np.all(np.diff(times) > 0)
    rises = times[1:][np.diff(levels) > 0] - pfdcp.EDGE
    expected = pfdcp.FIRST_EDGE + pfdcp.PERIOD * np.arange(4) + offsets
    assert rises == pytest.approx(expected, abs=1e-15)


def test_fb_falls_half_a_period_after_it_rises():
    _, wave = pfdcp.fb_wave(VDD, (0.0, 1e-9))
    times, levels = pairs(wave)
    falls = times[:-1][np.diff(levels) < 0]
    rises = times[:-1][np.diff(levels) > 0]
    assert falls - rises == pytest.approx([pfdcp.PERIOD / 2] * 2, abs=1e-15)


def test_fb_edge_from_a_control_variable():
    lets, wave = pfdcp.fb_wave(VDD, (0.0, "guess"))
    assert re.search(r"^let guess_1_0 = 2\.2e-08 \+ guess \+ 0$", lets, re.M)
    assert "$&guess_1_0 0 $&guess_1_1 1.8 $&guess_1_2 1.8 $&guess_1_3 0" in wave


# ----------------------------------------------------------------------------
# Charge runs
# ----------------------------------------------------------------------------

def test_charge_run_script(run_folder):
    points = [0.48, 0.85, 1.34]
    tables = [run_folder / f"current{k}.txt" for k in range(3)]
    deck = pfdcp.pump_deck(tables, points)
    control = deck[deck.index(".control"):]

    # one paused transient a point, then one ac run a point
    assert control.count("\ntran ") == 3 and control.count("\nresume\n") == 3
    assert control.count("\nac lin 1 5e+07 5e+07\n") == 3
    assert control.rindex("\nresume\n") < control.index("alter Rhold")
    assert f".option {pfdcp.PUMP_OPTIONS}" in deck
    for index, point in enumerate(points[1:], 1):
        assert f"alter Vhold dc={point:g}" in control
        assert f"print impedance_{index}" in control

    # the first charges sit in the periods of the gain deck's cycles, the last
    # in the period of the paused cycle
    windows = re.findall(r"meas tran q_0_\d integ i\(Vhold\) from=(\S+) to=(\S+)", control)
    middles = [pfdcp.FIRST_EDGE + k * pfdcp.PERIOD for k in (1, 2, 3)]
    found = [float(value) for window in windows for value in window]
    assert found == pytest.approx([m + s * pfdcp.PERIOD / 2 for m in middles for s in (-1, 1)], abs=1e-15)
    pause = float(re.search(r"stop when time > (\S+)", control).group(1))
    assert middles[1] + pfdcp.PERIOD / 2 < pause < middles[2] - pfdcp.PERIOD / 4


def test_charge_runs_share_the_oscillator_stand_in(run_folder):
    deck = pfdcp.pump_deck([run_folder / "current0.txt"], [0.85])
    stand_in = re.findall(r"^XM\w+ +.*$", deck, re.M)
    gain = (pfdcp.characterise.DECKS / "gain.spice").read_text()
    assert stand_in and stand_in == re.findall(r"^XM\w+ +.*$", gain, re.M)
    assert not re.search(r"^xvco ", deck, re.M)
    assert re.search(r"^Cvin +vctrl 0 4\.2e-14$", deck, re.M)


PAUSE = """3 : condition met: stop  when time > 5.3e-08
doAnalyses: {message}

tran simulation interrupted
"""


@pytest.mark.parametrize("message", ["pause requested", "Too many iterations without convergence"])
def test_pauses_counted(message):
    pfdcp.check_pauses(PAUSE.format(message=message) * 5, 5)


@pytest.mark.parametrize("log", [
    PAUSE.format(message="pause requested") * 4,                                  # a run never paused
    PAUSE.format(message="pause requested") * 5 + "doAnalyses: Timestep too small\n",   # a failed run
])
def test_pauses_reject(log):
    with pytest.raises(pfdcp.spice.SimulationError):
        pfdcp.check_pauses(log, 5)
