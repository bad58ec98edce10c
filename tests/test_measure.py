# ----------------------------------------------------------------------------
# test_measure.py   measurements against signals with known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from txpll.measure import (LockVerdict, MeasureError, band_overlap_pct, crossings,
                           duty_cycle, frequency, kvco_ratio, lock_verdict, periods,
                           phase_errors, ripple_spur_dbc, current_spur_dbc)

FREF = 50e6
TREF = 1 / FREF


def pulse_train(period, duty, cycles, edge=50e-12, low=0.0, high=1.8, delay=0.2e-9):
    """Corner points of a trapezoid pulse train, high for duty of each period."""
    times, values = [0.0], [low]
    for k in range(cycles):
        start = delay + k * period
        times += [start, start + edge, start + duty * period, start + duty * period + edge]
        values += [low, high, high, low]
    times.append(delay + cycles * period)
    values.append(low)
    return np.array(times), np.array(values)


def phase_modulated_edges(f0, beta, fm, count, delay=0.0):
    """Edges of an oscillator with phase 2*pi*f0*(t-delay) + beta*sin(2*pi*fm*(t-delay))."""
    target = np.arange(count, dtype=float)
    time = target / f0
    for _ in range(8):
        phase = f0 * time + beta / (2 * np.pi) * np.sin(2 * np.pi * fm * time)
        slope = f0 + beta * fm * np.cos(2 * np.pi * fm * time)
        time -= (phase - target) / slope
    return delay + time


def spur_deviation(dbc, fm):
    """Peak frequency deviation of narrow-band FM giving a spur of dbc at fm."""
    return 2 * 10 ** (dbc / 20) * fm


# ----------------------------------------------------------------------------
# crossings and periods
# ----------------------------------------------------------------------------

def test_crossings_interpolate_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 3.5])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_of_a_sine():
    f = 123.4e6
    t = np.linspace(0, 10 / f, 2001)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * f * t + 0.3)
    rising = crossings(t, v, 0.9, "rise")
    falling = crossings(t, v, 0.9, "fall")
    expected_rise = (np.arange(1, 11) - 0.3 / (2 * np.pi)) / f
    expected_fall = (np.arange(0, 10) + 0.5 - 0.3 / (2 * np.pi)) / f
    assert rising == pytest.approx(expected_rise, abs=1e-14)
    assert falling == pytest.approx(expected_fall, abs=1e-14)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, np.nan], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.inf, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    (["0", "x", "2"], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
])
def test_crossings_reject_bad_waveforms(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5)


def test_crossings_fail_without_crossing_or_direction():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        crossings(t, np.full(11, 0.2), 0.5)
    with pytest.raises(MeasureError):
        crossings(t, t, 0.5, "up")


def test_periods():
    assert periods([1.0, 3.0, 4.5]) == pytest.approx([2.0, 1.5])
    for edges in ([], [1.0], [1.0, 3.0, 2.0], [1.0, np.nan, 3.0]):
        with pytest.raises(MeasureError):
            periods(edges)


# ----------------------------------------------------------------------------
# frequency and duty cycle
# ----------------------------------------------------------------------------

def test_frequency_of_a_sine():
    f = 987.6e6
    t = np.linspace(0, 40 / f, 40 * 64 + 1)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f * t + 1.0)
    assert frequency(t, v, 0.9) == pytest.approx(f, rel=1e-6)


def test_frequency_after_settle():
    # 10 cycles at 2 GHz, then 1 GHz
    fast_t = np.arange(0, 10 * 64) / (64 * 2e9)
    slow_t = 5e-9 + np.arange(0, 20 * 64 + 1) / (64 * 1e9)
    t = np.concatenate((fast_t, slow_t))
    v = np.concatenate((np.sin(2 * np.pi * 2e9 * fast_t), np.sin(2 * np.pi * 1e9 * (slow_t - 5e-9))))
    assert frequency(t, v, 0.0, settle=5.5e-9) == pytest.approx(1e9, rel=1e-6)
    assert frequency(t, v, 0.0) < 1.4e9


def test_frequency_needs_two_edges_after_settle():
    t, v = pulse_train(1e-9, 0.5, 10)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.9, settle=9.5e-9)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle(duty):
    t, v = pulse_train(1e-9, duty, 20)
    assert duty_cycle(t, v, 0.9) == pytest.approx(100 * duty, abs=1e-6)


def test_duty_cycle_after_settle():
    first_t, first_v = pulse_train(1e-9, 0.5, 10)
    later_t, later_v = pulse_train(1e-9, 0.3, 10)
    t = np.concatenate((first_t[:-1], 10e-9 + later_t[1:]))
    v = np.concatenate((first_v[:-1], later_v[1:]))
    assert duty_cycle(t, v, 0.9, settle=9.9e-9) == pytest.approx(30.0, abs=1e-6)
    assert 38.0 < duty_cycle(t, v, 0.9) < 42.0


def test_duty_cycle_needs_whole_periods():
    t, v = pulse_train(1e-9, 0.3, 10)
    with pytest.raises(MeasureError):
        duty_cycle(t, v, 0.9, settle=9.1e-9)
    with pytest.raises(MeasureError):
        duty_cycle(t, v, 2.0)
    with pytest.raises(MeasureError):
        duty_cycle(t, v[:-1], 0.9)


# ----------------------------------------------------------------------------
# phase errors
# ----------------------------------------------------------------------------

def test_phase_errors_sign_and_nearest():
    ref = np.arange(10) * TREF
    assert phase_errors(ref, ref[2:8] + 100e-12) == pytest.approx(np.full(6, 100e-12), abs=1e-18)
    assert phase_errors(ref, ref[2:8] - 100e-12) == pytest.approx(np.full(6, -100e-12), abs=1e-18)
    # 12 ns after a ref edge is nearer to the next one
    assert phase_errors(ref, [ref[3] + 12e-9])[0] == pytest.approx(-8e-9)
    # beyond either end of the reference record
    assert phase_errors(ref, [ref[0] - 1e-9, ref[-1] + 3e-9]) == pytest.approx([-1e-9, 3e-9])


def test_phase_errors_reject_bad_edges():
    ref = np.arange(10) * TREF
    for fb in ([], [1e-9, np.nan], [5e-9, 1e-9]):
        with pytest.raises(MeasureError):
            phase_errors(ref, fb)
    with pytest.raises(MeasureError):
        phase_errors([], ref)


# ----------------------------------------------------------------------------
# lock rule
# ----------------------------------------------------------------------------

def fm_loop_edges(offset=0.0, static=100e-12, dbc=-34.0, cycles=60):
    """ref, fb and oscillator edges of a 1.0 GHz oscillator divided by 20.

    The oscillator is phase-modulated at 50 MHz with the deviation of a dbc
    spur and runs offset (relative) away from 20 times fref.
    """
    f0 = 20 * FREF * (1 + offset)
    beta = spur_deviation(dbc, FREF) / FREF
    osc = phase_modulated_edges(f0, beta, FREF, 20 * cycles + 1, delay=static)
    ref = np.arange(cycles + 1) * TREF
    return ref, osc[::20], osc


def test_lock_fm_spur_reads_locked():
    ref, fb, osc = fm_loop_edges()
    verdict = lock_verdict(ref, fb, osc)
    assert isinstance(verdict, LockVerdict)
    assert verdict.locked, verdict.reason
    assert verdict.static_phase_error == pytest.approx(100e-12, abs=0.1e-12)
    assert verdict.fb_period_spread < 0.1e-12
    # 2.0 MHz peak deviation moves single oscillator periods by about 4 ps,
    # which a per-cycle 0.1% rule would read as unlocked
    assert 3.7e-12 < verdict.osc_period_spread < 4.1e-12


def test_lock_fm_spur_with_edge_noise_reads_locked():
    ref, fb, osc = fm_loop_edges()
    fb = fb + np.random.default_rng(3).normal(0, 2e-12, fb.size)
    verdict = lock_verdict(ref, fb, osc)
    assert verdict.locked, verdict.reason
    assert verdict.static_phase_error == pytest.approx(100e-12, abs=4e-12)
    assert 2e-12 < verdict.fb_period_spread < 20e-12


def test_lock_fb_early_gives_negative_static_error():
    ref, fb, osc = fm_loop_edges(static=-150e-12)
    verdict = lock_verdict(ref, fb)
    assert verdict.locked, verdict.reason
    assert verdict.static_phase_error == pytest.approx(-150e-12, abs=0.1e-12)
    assert verdict.osc_period_spread is None


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_lock_mean_offset_reads_unlocked(offset):
    ref, fb, osc = fm_loop_edges(offset=offset)
    verdict = lock_verdict(ref, fb, osc)
    assert not verdict.locked
    assert "fb period" in verdict.reason
    # 0.2% of 20 ns on every period
    assert verdict.fb_period_spread < 1e-12


def exact_edges(cycles=60, static=80e-12):
    ref = np.arange(cycles + 1) * TREF
    return ref, ref + static


@pytest.mark.parametrize("edge", [-25, -3, -1])
def test_lock_one_bad_period_early_or_late(edge):
    ref, fb = exact_edges()
    fb[edge] += 30e-12
    verdict = lock_verdict(ref, fb)
    assert not verdict.locked
    assert "fb period" in verdict.reason
    assert verdict.fb_period_spread == pytest.approx(60e-12 if edge != -1 else 30e-12, abs=1e-15)


def test_lock_window_boundary():
    # the window holds the last 26 fb edges, so 25 periods
    ref, fb = exact_edges()
    fb[-27] += 30e-12
    assert lock_verdict(ref, fb).locked
    ref, fb = exact_edges()
    fb[-26] += 30e-12
    assert not lock_verdict(ref, fb).locked


def test_lock_period_just_inside_tolerance():
    ref = np.arange(61) * TREF
    fb = ref + 19e-12 * (np.arange(61) % 2)
    verdict = lock_verdict(ref, fb)
    assert verdict.locked, verdict.reason
    assert verdict.fb_period_spread == pytest.approx(38e-12, abs=1e-15)
    fb = ref + 21e-12 * (np.arange(61) % 2)
    assert not lock_verdict(ref, fb).locked


@pytest.mark.parametrize("drift", [3e-12, -3e-12])
def test_lock_phase_drift_reads_unlocked(drift):
    # every period within 20 ps, yet the phase moves 75 ps over the window
    ref = np.arange(61) * TREF
    fb = ref + 100e-12 + drift * np.arange(61)
    verdict = lock_verdict(ref, fb)
    assert not verdict.locked
    assert "phase error" in verdict.reason
    assert verdict.static_phase_error == pytest.approx(100e-12 + drift * 58, abs=1e-15)


@pytest.mark.parametrize("fb", [
    [],
    np.arange(10) * TREF,
    np.arange(61)[[*range(50), 51, 50, *range(52, 61)]] * TREF,
    np.where(np.arange(61) == 40, np.nan, np.arange(61) * TREF),
    ["garbled"] * 61,
    np.arange(45) * TREF,
])
def test_lock_bad_fb_edges_fail(fb):
    ref = np.arange(61) * TREF
    with pytest.raises(MeasureError):
        lock_verdict(ref, fb)


def test_lock_extra_fb_edge_reads_unlocked():
    ref, fb = exact_edges()
    fb = np.sort(np.append(fb, fb[50] + 10e-9))
    verdict = lock_verdict(ref, fb)
    assert not verdict.locked
    assert "fb period" in verdict.reason


def test_lock_bad_reference_or_settings_fail():
    ref, fb = exact_edges()
    with pytest.raises(MeasureError):
        lock_verdict(ref[:20], fb)
    with pytest.raises(MeasureError):
        lock_verdict(ref, fb, period=25e-9)
    with pytest.raises(MeasureError):
        lock_verdict(ref, fb, window=2.5)
    with pytest.raises(MeasureError):
        lock_verdict(ref, fb, osc_edges=[1e-9])


# ----------------------------------------------------------------------------
# spur
# ----------------------------------------------------------------------------

def ripple_waveform(amplitude, seed=7):
    """vctrl with a ramp, a fref ripple and a larger second harmonic on uneven steps."""
    steps = np.random.default_rng(seed).uniform(10e-12, 30e-12, 52000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= 1.013e-6]
    v = (0.85 + 0.05 * t / 1e-6 + amplitude * np.sin(2 * np.pi * FREF * t + 0.7)
         + 3e-3 * np.cos(2 * np.pi * 2 * FREF * t))
    return t, v


@pytest.mark.parametrize("amplitude, kvco, expected", [
    (1e-3, 375e6, -48.52),
    (3.4e-3, 375e6, -37.89),
    (1e-3, 750e6, -42.50),
])
def test_ripple_spur_closed_form(amplitude, kvco, expected):
    t, v = ripple_waveform(amplitude)
    closed_form = 20 * np.log10(kvco * amplitude / (2 * FREF))
    assert closed_form == pytest.approx(expected, abs=0.01)
    assert ripple_spur_dbc(t, v, FREF, kvco) == pytest.approx(closed_form, abs=0.05)


def test_ripple_spur_matches_the_lock_fixture():
    # the deviation used for the FM edges gives back its own spur
    deviation = spur_deviation(-34.0, FREF)
    t = np.linspace(0, 1e-6, 50001)
    v = 0.85 + deviation / 375e6 * np.sin(2 * np.pi * FREF * t)
    assert ripple_spur_dbc(t, v, FREF, 375e6) == pytest.approx(-34.0, abs=0.01)


def test_ripple_spur_rejects_bad_input():
    t, v = ripple_waveform(1e-3)
    with pytest.raises(MeasureError):
        ripple_spur_dbc(t[:500], v[:500], FREF, 375e6)
    with pytest.raises(MeasureError):
        ripple_spur_dbc(t, v[:-1], FREF, 375e6)
    with pytest.raises(MeasureError):
        ripple_spur_dbc(t, v, 0.0, 375e6)
    with pytest.raises(MeasureError):
        ripple_spur_dbc(t, v, FREF, -375e6)
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(MeasureError):
        ripple_spur_dbc(t, v, FREF, 375e6)


def pump_current(amplitude, leak=2e-9, seed=3):
    """Pump current over one reference cycle on uneven steps: a leak and a fref tone."""
    steps = np.random.default_rng(seed).uniform(2e-12, 40e-12, 2000)
    t = 1e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < 1e-9 + TREF]
    t = np.append(t, 1e-9 + TREF)
    return t, leak + amplitude * np.cos(2 * np.pi * FREF * t + 0.4)


@pytest.mark.parametrize("amplitude, impedance", [(1e-6, 1e3), (3e-7, 2.5e3)])
def test_current_spur_is_the_ripple_of_its_fundamental(amplitude, impedance):
    t, current = pump_current(amplitude)
    closed_form = 20 * np.log10(375e6 * amplitude * impedance / (2 * FREF))
    assert current_spur_dbc(t, current, impedance, FREF, 375e6) == pytest.approx(closed_form, abs=0.01)

    # the same ripple on vctrl, read by ripple_spur_dbc; a cosine over whole
    # cycles is left whole by the straight-line detrend
    time = np.linspace(0, 4 * TREF, 8001)
    v = 0.85 + amplitude * impedance * np.cos(2 * np.pi * FREF * time)
    assert ripple_spur_dbc(time, v, FREF, 375e6) == pytest.approx(closed_form, abs=0.01)


def test_current_spur_of_a_pulse_pair():
    # UP for 300 ps, then DN for 300 ps, against the closed-form fundamental
    t = np.linspace(0, TREF, 20001)
    pulse = 100e-6 * (((t >= 5e-9) & (t < 5.3e-9)).astype(float) - ((t >= 5.3e-9) & (t < 5.6e-9)))
    omega = 2 * np.pi * FREF
    up = (np.exp(-1j * omega * 5.3e-9) - np.exp(-1j * omega * 5e-9)) / (-1j * omega)
    dn = (np.exp(-1j * omega * 5.6e-9) - np.exp(-1j * omega * 5.3e-9)) / (-1j * omega)
    amplitude = 2 * FREF * 100e-6 * abs(up - dn)
    closed_form = 20 * np.log10(375e6 * amplitude * 1e3 / (2 * FREF))
    assert current_spur_dbc(t, pulse, 1e3, FREF, 375e6) == pytest.approx(closed_form, abs=0.05)


def test_current_spur_rejects_bad_input():
    t, current = pump_current(1e-6)
    with pytest.raises(MeasureError):
        current_spur_dbc(t[:400], current[:400], 1e3, FREF, 375e6)
    with pytest.raises(MeasureError):
        current_spur_dbc(t, current, 0.0, FREF, 375e6)
    with pytest.raises(MeasureError):
        current_spur_dbc(t, current, 1e3, FREF, -375e6)
    with pytest.raises(MeasureError):
        current_spur_dbc(t, np.zeros_like(t), 1e3, FREF, 375e6)


# ----------------------------------------------------------------------------
# bands and tuning
# ----------------------------------------------------------------------------

BANDS = [(0.50e9, 0.70e9), (0.60e9, 0.80e9), (0.65e9, 0.90e9)]


def test_band_overlap_worst_pair_first_or_last():
    # pair 0-1 overlaps 0.10 of 0.20, pair 1-2 0.15 of 0.20
    assert band_overlap_pct(BANDS) == pytest.approx(50.0)
    shifted = [(0.50e9, 0.70e9), (0.55e9, 0.75e9), (0.70e9, 0.95e9)]
    # pair 0-1 overlaps 0.15 of 0.20, pair 1-2 0.05 of 0.20
    assert band_overlap_pct(shifted) == pytest.approx(25.0)


def test_band_overlap_order_and_gap():
    assert band_overlap_pct(BANDS[::-1]) == pytest.approx(50.0)
    # 0.05 GHz gap against a 0.10 GHz span
    assert band_overlap_pct([(0.50e9, 0.60e9), (0.65e9, 0.80e9)]) == pytest.approx(-50.0)
    assert band_overlap_pct([(0.50e9, 0.60e9), (0.60e9, 0.80e9)]) == pytest.approx(0.0)
    # band 1 inside band 0
    assert band_overlap_pct([(0.50e9, 0.90e9), (0.60e9, 0.80e9)]) == pytest.approx(100.0)


@pytest.mark.parametrize("bands", [
    [],
    [(0.5e9, 0.7e9)],
    [(0.5e9, 0.7e9), (0.8e9, 0.6e9)],
    [(0.5e9, 0.7e9), (0.6e9, np.nan)],
    [(0.5e9, 0.7e9), (0.6e9,)],
    [(0.5e9, 0.7e9, 0.9e9), (0.6e9, 0.8e9, 1.0e9)],
    "garbled",
])
def test_band_overlap_rejects_bad_bands(bands):
    with pytest.raises(MeasureError):
        band_overlap_pct(bands)


def cubic_tuning(v, k=375e6, c=1e9):
    return 1e9 + k * (v - 0.85) + c * (v - 0.85) ** 3


def test_kvco_ratio_closed_form():
    v = np.round(np.arange(0.45, 1.2501, 0.05), 3)
    # trim slope k + c*0.0625, central difference k + c*0.05**2
    assert kvco_ratio(v, cubic_tuning(v)) == pytest.approx(437.5 / 377.5, rel=1e-9)
    falling = -cubic_tuning(v)
    assert kvco_ratio(v, falling) == pytest.approx(437.5 / 377.5, rel=1e-9)


def test_kvco_ratio_without_centre_point():
    v = np.array([0.45, 0.60, 0.80, 0.90, 1.10, 1.25])
    assert kvco_ratio(v, cubic_tuning(v)) == pytest.approx(437.5 / 377.5, rel=1e-9)


def test_kvco_ratio_uneven_neighbours():
    # neighbours at 0.82 and 0.90 give the chord between them
    v = np.array([0.60, 0.82, 0.85, 0.90, 1.10])
    f = cubic_tuning(v)
    chord = (f[3] - f[1]) / 0.08
    assert kvco_ratio(v, f) == pytest.approx(437.5e6 / chord, rel=1e-9)


@pytest.mark.parametrize("v, f", [
    ([0.45, 0.85, 1.10, 1.25], [1.0, 2.0, 3.0, 4.0]),
    ([0.60, 0.80, 0.90, 1.25], [1.0, 2.0, 3.0, 4.0]),
    ([0.60, 0.70, 1.00, 1.10], [1.0, 2.0, 3.0, 4.0]),
    ([0.60, 0.80, 0.90, 1.10], [1.0, 2.0, 3.0]),
    ([0.60, 0.80, 0.90, 1.10], [1.0, np.nan, 3.0, 4.0]),
    ([0.60, 0.90, 0.80, 1.10], [1.0, 2.0, 3.0, 4.0]),
    ([0.60, 0.80, 0.90, 1.10], [1.0, 2.0, 2.0, 4.0]),
    ([], []),
])
def test_kvco_ratio_rejects_bad_sweeps(v, f):
    with pytest.raises(MeasureError):
        kvco_ratio(v, f)
