# ----------------------------------------------------------------------------
# test_startup.py   window frequencies of the start-up bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from txpll.benches import startup
from txpll.benches.startup import (check_pauses, complete, last_fall, micro, window_end, window_frequencies,
                                   windows_held)
from txpll.measure import MeasureError
from txpll.spice import SimulationError

STEP = 1e-12


def ring(freq, stop=200e-9, hold=()):
    """A 0 to 1.8 V sine at freq, flat at 0 V inside the hold spans."""
    t = np.arange(0, stop, STEP)
    v = 0.9 - 0.9 * np.cos(2 * np.pi * freq * t)
    for start, end in hold:
        v[(t >= start) & (t < end)] = 0.0
    return t, v


def test_known_frequency():
    t, v = ring(1.0e9)
    found = window_frequencies(t, v, 0.9, [20e-9, 100e-9], 6e-9, 16e-9)
    assert found == pytest.approx([1.0e9, 1.0e9], rel=1e-4)


def test_twice_the_frequency_reads_twice():
    t, v = ring(0.8e9)
    slow = window_frequencies(t, v, 0.9, [50e-9], 6e-9, 16e-9)
    t, v = ring(1.6e9)
    fast = window_frequencies(t, v, 0.9, [50e-9], 6e-9, 16e-9)
    assert fast / slow == pytest.approx([2.0], rel=1e-4)


def test_held_window_reads_zero():
    t, v = ring(1.0e9, hold=[(90e-9, 130e-9)])
    found = window_frequencies(t, v, 0.9, [20e-9, 100e-9], 6e-9, 16e-9)
    assert found[0] == pytest.approx(1.0e9, rel=1e-4)
    assert found[1] == 0.0


def test_flat_waveform_reads_zero():
    t = np.arange(0, 50e-9, STEP)
    found = window_frequencies(t, np.zeros_like(t), 0.9, [10e-9], 6e-9, 16e-9)
    assert list(found) == [0.0]


@pytest.mark.parametrize("t, v, starts, skip", [
    (np.array([0.0, 2e-9, 1e-9]), np.array([0.0, 1.8, 0.0]), [0.0], 1e-9),
    (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, np.nan, 0.0]), [0.0], 1e-9),
    (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 1.8]), [0.0], 1e-9),
    (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 1.8, 0.0]), [], 1e-9),
    (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 1.8, 0.0]), [0.0], 20e-9),
    (np.array([0.0, 1e-9, 2e-9]), "garbled", [0.0], 1e-9),
])
def test_garbled_input_fails(t, v, starts, skip):
    with pytest.raises(MeasureError):
        window_frequencies(t, v, 0.9, starts, skip, 16e-9)


def test_last_fall():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9])
    v = np.array([0.0, 1.8, 0.0, 1.8, 0.0, 0.0])
    assert last_fall(t, v, 0.9, 0.0) == pytest.approx(3.5e-9)
    assert last_fall(t, v, 0.9, 4e-9) is None
    assert last_fall(t, np.zeros(6), 0.9, 0.0) is None


def test_micro_names():
    assert [micro(x) for x in (0.3e-6, 1e-6, 10e-6, 100e-6)] == ["0u3", "1u", "10u", "100u"]


def test_complete_needs_a_window_after_the_close():
    offsets = 1.28e-6 + 0.25e-6 * np.arange(5)
    assert complete((None, offsets, None, 1.95e-6))
    assert not complete((None, offsets, None, 2.30e-6))
    assert not complete((None, offsets, None, None))


def test_window_end_holds_the_last_window():
    first = 2.0e-6
    assert window_end(first, 1) == pytest.approx(first + startup.WINDOW + 1e-9)
    assert window_end(first, 5) - window_end(first, 3) == pytest.approx(2 * startup.SPACING)


def test_windows_held_by_a_paused_or_a_whole_run():
    first = 2.0e-6
    assert windows_held(window_end(first, 4) + 2e-12, first, 4) == 4
    assert windows_held(window_end(first, startup.WINDOWS), first, 4) == startup.WINDOWS


@pytest.mark.parametrize("end", [2.0e-6, 2.6e-6, float("nan")])
def test_a_run_ended_elsewhere_fails(end):
    with pytest.raises(SimulationError):
        windows_held(end, 2.0e-6, 4)


def test_pause_after_its_stop_condition_passes():
    check_pauses("x\n5 : condition met: stop  when time > 2.6e-06\ndoAnalyses: pause requested\n")
    check_pauses("5 : condition met: stop  when time > 2.6e-06\n"
                 "doAnalyses: Too many iterations without convergence\n")


@pytest.mark.parametrize("log", [
    "doAnalyses: Too many iterations without convergence\n",
    "5 : condition met: stop  when time > 2.6e-06\nx\ndoAnalyses: pause requested\n",
])
def test_pause_without_a_stop_condition_fails(log):
    with pytest.raises(SimulationError):
        check_pauses(log)
