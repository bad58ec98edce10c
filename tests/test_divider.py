# ----------------------------------------------------------------------------
# test_divider.py   fb period count of the divider bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from txpll.benches import divider
from txpll.benches.divider import DriverError, miscounts, run_length, search
from txpll.measure import MeasureError
from txpll.spice import SimulationError

PERIOD = 1e-9


def edges(count, period=PERIOD):
    return 0.2e-9 + period * np.arange(count)


def fb_edges(ratio, delay, count, period=PERIOD):
    return 0.2e-9 + delay + ratio * period * np.arange(1, count + 1)


def test_exact_division_counts_nothing():
    assert miscounts(edges(200), fb_edges(16, 0.3e-9, 10), 16, 0.0, 6) == 0


def test_delay_of_a_whole_period_counts_nothing():
    fb = fb_edges(20, PERIOD, 8) + 1e-15 * (-1) ** np.arange(8)
    assert miscounts(edges(200), fb, 20, 0.0, 6) == 0


def test_factor_of_two_counts_every_period():
    assert miscounts(edges(400), fb_edges(32, 0.3e-9, 10), 16, 0.0, 6) == 6


def test_wrong_ratio_counts_every_period():
    assert miscounts(edges(200), fb_edges(18, 0.3e-9, 10), 20, 0.0, 6) == 6


def test_one_long_period_counts_once():
    fb = fb_edges(16, 0.3e-9, 10)
    fb[5:] += PERIOD
    assert miscounts(edges(200), fb, 16, 0.0, 6) == 1


def test_missing_fb_periods_count():
    assert miscounts(edges(200), fb_edges(16, 0.3e-9, 3), 16, 0.0, 6) == 4


def test_settle_drops_early_periods():
    fb = np.concatenate([[0.5e-9, 3.1e-9], fb_edges(16, 0.3e-9, 10)])
    assert miscounts(edges(200), fb, 16, 10e-9, 6) == 0


@pytest.mark.parametrize("inputs, fb", [
    ([], fb_edges(16, 0.3e-9, 10)),
    (edges(200)[::-1], fb_edges(16, 0.3e-9, 10)),
    (np.where(np.arange(200) == 7, np.nan, edges(200)), fb_edges(16, 0.3e-9, 10)),
    (edges(200), ["x"] * 5),
    (edges(200), []),
])
def test_garbled_input_fails(inputs, fb):
    with pytest.raises(MeasureError):
        miscounts(inputs, fb, 16, 0.0, 6)


@pytest.mark.parametrize("ratio", list(divider.RATIOS))
@pytest.mark.parametrize("freq", divider.SPAN)
@pytest.mark.parametrize("lead", [0.0, 0.5, 1.0])
@pytest.mark.parametrize("delay", [0.1e-9, 1.0e-9])
def test_run_holds_the_counted_periods(ratio, freq, lead, delay):
    # the first fb edge at any place in the first fb period after the guard
    period = 1 / freq
    stop = run_length(ratio, freq)
    inputs = divider.START + period * np.arange(int((stop - divider.START) * freq))
    first = divider.GUARD + int(lead * ratio)
    fb = inputs[first::ratio] + delay
    fb = fb[fb < stop]
    settle = divider.START + divider.GUARD * period
    assert miscounts(inputs, fb, ratio, settle, divider.COUNTED) == 0


def test_run_one_period_short_misses_a_count():
    ratio, freq = 16, 2.0e9
    period = 1 / freq
    stop = run_length(ratio, freq) - ratio * period
    inputs = divider.START + period * np.arange(int((stop - divider.START) * freq))
    fb = inputs[divider.GUARD + ratio::ratio] + 0.5e-9
    fb = fb[fb < stop]
    settle = divider.START + divider.GUARD * period
    assert miscounts(inputs, fb, ratio, settle, divider.COUNTED) > 0


def probe_with(divides_to, driver_to=None):
    def probe(ratio, freq):
        if driver_to is not None and freq > driver_to + 1e6:
            raise DriverError(f"driver at {freq / 1e9:.2f} GHz misses edges")
        return 0 if freq <= divides_to + 1e6 else 4
    return probe


def test_search_finds_the_divider_limit():
    assert search(16, 2.0e9, probe=probe_with(3.0e9)) == (pytest.approx(3.0e9), None)


def test_search_stops_at_the_driver_limit():
    highest, limit = search(16, 2.0e9, probe=probe_with(4.4e9, driver_to=3.4e9))
    assert highest == pytest.approx(3.4e9)
    assert limit == pytest.approx(3.6e9)


def test_search_from_a_guess_stops_at_the_driver_limit():
    highest, limit = search(18, 2.0e9, 3.4e9, probe=probe_with(4.4e9, driver_to=3.4e9))
    assert highest == pytest.approx(3.4e9)
    assert limit == pytest.approx(3.6e9)


def test_search_below_the_driver_limit_is_the_divider_limit():
    assert search(20, 2.0e9, probe=probe_with(2.6e9, driver_to=3.4e9)) == (pytest.approx(2.6e9), None)


@pytest.mark.parametrize("guess", [None, 2.2e9, 3.0e9, 3.6e9, 4.2e9, 4.8e9])
@pytest.mark.parametrize("limit", [2.0e9, 2.4e9, 3.6e9, 3.8e9, 4.8e9])
def test_search_result_does_not_depend_on_the_guess(guess, limit):
    assert search(16, 2.0e9, guess, probe=probe_with(limit)) == (pytest.approx(limit), None)


def test_search_from_the_right_guess_takes_two_runs():
    probes = []

    def probe(ratio, freq):
        probes.append(freq)
        return probe_with(3.6e9)(ratio, freq)

    assert search(16, 2.0e9, 3.6e9, probe=probe) == (pytest.approx(3.6e9), None)
    assert probes == [pytest.approx(3.6e9), pytest.approx(3.8e9)]


def test_driver_error_is_a_simulation_error():
    with pytest.raises(SimulationError):
        probe_with(4.4e9, driver_to=3.4e9)(16, 3.6e9)
