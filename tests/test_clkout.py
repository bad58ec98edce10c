# ----------------------------------------------------------------------------
# test_clkout.py   band choice, duty and power of the output-clock bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from txpll.benches import clkout, nearest_band
from txpll.measure import MeasureError
from txpll.spice import SimulationError

VDD = 1.8


def curve(lowest, step):
    """Frequency of each band, rising by a fixed ratio a band."""
    return {band: lowest * step ** band for band in range(clkout.BANDS)}


# ----------------------------------------------------------------------------
# Band choice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lowest", np.geomspace(0.3e9, 1.2e9, 23))
@pytest.mark.parametrize("target", clkout.TARGETS)
def test_same_band_as_the_binary_search(lowest, target):
    frequencies = curve(lowest, 1.07)
    expected = nearest_band(lambda band: frequencies[band], target)
    assert clkout.nearest(frequencies, target) == expected


def test_nearer_band_below_and_above():
    # 0.96 is nearer 1.0 than 1.06 on a log scale, 0.93 is not
    assert clkout.nearest({11: 0.96e9, 12: 1.06e9}, 1.0e9) == 11
    assert clkout.nearest({11: 0.93e9, 12: 1.06e9}, 1.0e9) == 12


def test_only_the_straddling_pair_is_needed():
    assert clkout.nearest({9: 0.88e9, 10: 0.95e9}, 0.9e9) == 9


def test_end_bands():
    assert clkout.nearest({0: 1.05e9, 1: 1.12e9}, 1.0e9) == 0
    assert clkout.nearest({14: 0.85e9, 15: 0.91e9}, 1.0e9) == 15


@pytest.mark.parametrize("found", [
    {11: 0.95e9, 13: 1.1e9},
    {11: 0.95e9, 12: 0.98e9},
    {},
    {11: 0.95e9, 12: -1.0e9},
    {11: 0.95e9, 12: float("nan")},
    {11: 0.95e9, 12: "fast"},
])
def test_bands_without_an_answer_fail(found):
    with pytest.raises(MeasureError):
        clkout.nearest(found, 1.0e9)


def test_picks_from_the_log():
    log = "x\npicked target 0 band 12\npicked target 1 band 10\npicked target 2 band 8\n"
    assert clkout.picks(log, 3) == [12, 10, 8]


@pytest.mark.parametrize("log", [
    "picked target 0 band 12\npicked target 1 band 10\n",
    "picked target 0 band 12\npicked target 1 band x\npicked target 2 band 8\n",
    "",
])
def test_missing_or_garbled_picks_fail(log):
    with pytest.raises(SimulationError):
        clkout.picks(log, 3)


# ----------------------------------------------------------------------------
# Duty and power
# ----------------------------------------------------------------------------

def test_worst_is_the_farthest_from_50_in_either_order():
    assert clkout.worst([49.0, 51.5, 50.2]) == 51.5
    assert clkout.worst([51.5, 49.0, 50.2]) == 51.5
    assert clkout.worst([50.5, 47.9]) == 47.9
    assert clkout.worst([47.9, 50.5]) == 47.9


@pytest.mark.parametrize("duties", [[], [50.0, float("nan")], "garbled"])
def test_worst_of_nothing_fails(duties):
    with pytest.raises(MeasureError):
        clkout.worst(duties)


def square(duty, freq=1e9, stop=8e-9, step=1e-12):
    """A clipped cosine, above VDD / 2 for the given share of each period."""
    t = np.arange(0, stop, step)
    v = VDD / 2 + VDD * (np.cos(2 * np.pi * freq * t) - np.cos(np.pi * duty))
    return t, np.clip(v, 0.0, VDD)


def test_duty_of_a_known_square():
    t, v = square(0.3)
    waves = {"clk_out": (t, v), "osc": square(0.6)}
    duty, duty_osc, freq = clkout.duty_figures(waves, VDD / 2, 2e-9)
    assert duty == pytest.approx(30.0, abs=0.01)
    assert duty_osc == pytest.approx(60.0, abs=0.01)
    assert freq == pytest.approx(1e9, rel=1e-4)


def test_power_of_a_constant_current():
    t, v = square(0.5)
    waves = {"clk_out": (t, v), "supply": (t, np.full_like(t, -0.4e-3))}
    assert clkout.supply_power(waves, VDD, 2e-9) == pytest.approx(0.72e-3, rel=1e-6)


def test_power_of_a_current_peaking_at_the_edges():
    # the peaks add nothing to the mean of 0.5 mA over whole periods
    t, v = square(0.5)
    current = -0.5e-3 * (1 + np.cos(2 * np.pi * 1e9 * t))
    waves = {"clk_out": (t, v), "supply": (t, current)}
    assert clkout.supply_power(waves, VDD, 2e-9) == pytest.approx(0.9e-3, rel=1e-4)


def test_power_on_other_time_points_fails():
    t, v = square(0.5)
    waves = {"clk_out": (t, v), "supply": (t[:-1], np.zeros(t.size - 1))}
    with pytest.raises(MeasureError):
        clkout.supply_power(waves, VDD, 2e-9)


def test_power_of_a_flat_clock_fails():
    t = np.arange(0, 8e-9, 1e-12)
    waves = {"clk_out": (t, np.zeros_like(t)), "supply": (t, np.zeros_like(t))}
    with pytest.raises(MeasureError):
        clkout.supply_power(waves, VDD, 2e-9)
