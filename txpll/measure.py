# ----------------------------------------------------------------------------
# measure.py   edge, lock, spur and tuning measurements on waveforms
# ----------------------------------------------------------------------------
"""Measurements the benches take from ngspice waveforms and edge lists.

Every function checks its input and raises MeasureError when a waveform or
an edge list is empty, garbled or too short to give the figure.
"""

from dataclasses import dataclass

import numpy as np

# phase errors averaged into the static phase error
FINAL_EDGES = 5

# farthest sweep point used for the local slope at the centre (V)
NEIGHBOUR_SPAN = 0.1


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# input checks
# ----------------------------------------------------------------------------

def _vector(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} is not a flat list of numbers")
    if array.size < minimum:
        raise MeasureError(f"{name} holds {array.size} values, needs {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds non-finite values")
    return array


def _increasing(values, name, minimum=1):
    array = _vector(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _waveform(t, v):
    t = _increasing(t, "time", 2)
    v = _vector(v, "waveform", 2)
    if t.size != v.size:
        raise MeasureError(f"{t.size} time points against {v.size} values")
    return t, v


def _number(value, name, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number") from None
    if not np.isfinite(value) or (positive and value <= 0):
        raise MeasureError(f"{name} = {value} is out of range")
    return value


# ----------------------------------------------------------------------------
# edges and periods
# ----------------------------------------------------------------------------

def crossings(t, v, level, direction="rise"):
    """Times where v crosses level ("rise" or "fall"), linearly interpolated.

    A waveform that never crosses raises MeasureError.
    """
    t, v = _waveform(t, v)
    level = _number(level, "level")
    if direction == "rise":
        index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif direction == "fall":
        index = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise MeasureError(f"direction {direction!r} is neither 'rise' nor 'fall'")
    if index.size == 0:
        raise MeasureError(f"no {direction} crossing of {level:g}")

    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def periods(edges):
    """Differences of successive edge times."""
    return np.diff(_increasing(edges, "edges", 2))


def _rising_after(t, v, level, settle):
    settle = _number(settle, "settle")
    rising = crossings(t, v, level, "rise")
    rising = rising[rising >= settle]
    if rising.size < 2:
        raise MeasureError(f"fewer than two rising edges after {settle:g} s")
    return rising


def frequency(t, v, level, settle=0.0):
    """Mean frequency (Hz) over whole periods between rising edges after settle."""
    rising = _rising_after(t, v, level, settle)
    return (rising.size - 1) / (rising[-1] - rising[0])


def duty_cycle(t, v, level, settle=0.0):
    """High time over period (%) over whole periods after settle.

    Rising and falling crossings alternate, so each whole period holds one
    falling edge.  High times and periods are summed over the periods.
    """
    rising = _rising_after(t, v, level, settle)
    falling = crossings(t, v, level, "fall")
    high = falling[np.searchsorted(falling, rising[:-1])] - rising[:-1]
    return 100.0 * high.sum() / (rising[-1] - rising[0])


def phase_errors(ref_edges, fb_edges):
    """For each fb edge, fb minus the nearest ref edge (s); positive = fb late."""
    ref = _increasing(ref_edges, "ref edges")
    fb = _increasing(fb_edges, "fb edges")

    after = np.clip(np.searchsorted(ref, fb), 0, ref.size - 1)
    before = np.clip(after - 1, 0, ref.size - 1)
    nearest = np.where(np.abs(fb - ref[before]) <= np.abs(fb - ref[after]),
                       ref[before], ref[after])
    return fb - nearest


# ----------------------------------------------------------------------------
# lock rule
# ----------------------------------------------------------------------------

@dataclass
class LockVerdict:
    locked: bool
    static_phase_error: float
    fb_period_spread: float
    osc_period_spread: float | None
    reason: str


def lock_verdict(ref_edges, fb_edges, osc_edges=None, period=20e-9,
                 period_tol=20e-12, phase_tol=50e-12, window=25):
    """Lock over the last window reference cycles.

    Locked when every fb period lies within period_tol of period and every
    phase error lies within phase_tol of the static phase error, the mean of
    the last FINAL_EDGES phase errors (positive = fb late).  The spread of
    the oscillator periods is information only.
    """
    period = _number(period, "period", positive=True)
    period_tol = _number(period_tol, "period_tol", positive=True)
    phase_tol = _number(phase_tol, "phase_tol", positive=True)
    if int(window) != window or window < FINAL_EDGES:
        raise MeasureError(f"window {window} is not a whole number of at least {FINAL_EDGES}")
    window = int(window)

    ref = _increasing(ref_edges, "ref edges", window + 1)
    fb = _increasing(fb_edges, "fb edges", window + 1)
    reference = np.diff(ref[-window - 1:])
    if np.any(np.abs(reference - period) > 0.01 * period):
        raise MeasureError(f"reference periods are not {period:g} s")

    # last window+1 fb edges of the last reference cycles
    # The start has a whole period of slack so that a slightly slow fb still
    # fills the window; the end has half a period so that no fb edge is paired
    # with a reference edge the record does not hold.
    start, end = ref[-window - 1] - period, ref[-1] + period / 2
    fb = fb[fb <= end][-window - 1:]
    if fb.size < window + 1 or fb[0] < start:
        raise MeasureError(f"fewer than {window + 1} fb edges in the last {window} reference cycles")

    fb_periods = np.diff(fb)
    errors = phase_errors(ref, fb)
    static = errors[-FINAL_EDGES:].mean()
    period_miss = np.abs(fb_periods - period)
    phase_miss = np.abs(errors - static)

    osc_spread = None
    if osc_edges is not None:
        osc = _increasing(osc_edges, "oscillator edges", 2)
        osc = osc[(osc >= fb[0]) & (osc <= fb[-1])]
        if osc.size < 2:
            raise MeasureError("fewer than two oscillator edges in the window")
        osc_periods = np.diff(osc)
        osc_spread = osc_periods.max() - osc_periods.min()

    worst_period = int(np.argmax(period_miss))
    worst_phase = int(np.argmax(phase_miss))
    if period_miss[worst_period] > period_tol:
        reason = (f"fb period {worst_period + 1} of {window} is {fb_periods[worst_period] * 1e9:.4f} ns, "
                  f"{period_miss[worst_period] * 1e12:.1f} ps off {period * 1e9:g} ns")
    elif phase_miss[worst_phase] > phase_tol:
        reason = (f"phase error at fb edge {worst_phase + 1} of {window + 1} is "
                  f"{phase_miss[worst_phase] * 1e12:.1f} ps from its final value")
    else:
        reason = "every fb period and phase error within tolerance"

    locked = period_miss[worst_period] <= period_tol and phase_miss[worst_phase] <= phase_tol
    return LockVerdict(locked=bool(locked),
                       static_phase_error=float(static),
                       fb_period_spread=float(fb_periods.max() - fb_periods.min()),
                       osc_period_spread=None if osc_spread is None else float(osc_spread),
                       reason=reason)


# ----------------------------------------------------------------------------
# spur, bands and tuning
# ----------------------------------------------------------------------------

def _last_cycles(t, v, fref):
    """The last whole number of reference cycles of a waveform, start interpolated."""
    cycles = int(np.floor((t[-1] - t[0]) * fref * (1 + 1e-9)))
    if cycles < 1:
        raise MeasureError("waveform is shorter than one reference cycle")
    begin = t[-1] - cycles / fref
    inside = t > begin
    time = np.concatenate(([begin], t[inside]))
    value = np.concatenate(([np.interp(begin, t, v)], v[inside]))
    return time, value


def _fundamental(time, value, fref):
    """Amplitude of the fref component over whole cycles, single bin."""
    span = time[-1] - time[0]
    phase = 2 * np.pi * fref * time
    cosine = 2 / span * np.trapezoid(value * np.cos(phase), time)
    sine = 2 / span * np.trapezoid(value * np.sin(phase), time)
    return np.hypot(cosine, sine)


def _spur_dbc(amplitude, fref, kvco):
    # A ripple of amplitude A gives a peak deviation kvco*A, narrow-band FM.
    if amplitude == 0:
        raise MeasureError("vctrl holds no ripple at fref")
    return 20 * np.log10(kvco * amplitude / (2 * fref))


def ripple_spur_dbc(t, vctrl, fref, kvco):
    """Reference spur (dBc) from the fref fundamental of vctrl, narrow-band FM.

    The last whole number of reference cycles is detrended by a straight line
    and projected on the fref fundamental.  A ripple of amplitude A gives a
    peak deviation kvco*A, so the spur is 20*log10(kvco*A/(2*fref)).  kvco is
    in Hz/V.
    """
    t, vctrl = _waveform(t, vctrl)
    fref = _number(fref, "fref", positive=True)
    kvco = _number(kvco, "kvco", positive=True)
    time, value = _last_cycles(t, vctrl, fref)

    # detrend, weighted by the time each sample covers
    weight = np.zeros_like(time)
    weight[:-1] += np.diff(time) / 2
    weight[1:] += np.diff(time) / 2
    slope, offset = np.polyfit(time - time[0], value, 1, w=np.sqrt(weight))
    ripple = value - (offset + slope * (time - time[0]))

    return _spur_dbc(_fundamental(time, ripple, fref), fref, kvco)


def current_spur_dbc(t, current, impedance, fref, kvco):
    """Reference spur (dBc) from the pump current with vctrl held.

    The fref fundamental of the current over its last whole reference cycles,
    times the impedance magnitude (Ohm) at vctrl at fref, is the ripple that
    ripple_spur_dbc converts.  The current is not detrended, because a DC
    current adds nothing to the fundamental over whole cycles.
    """
    t, current = _waveform(t, current)
    fref = _number(fref, "fref", positive=True)
    kvco = _number(kvco, "kvco", positive=True)
    impedance = _number(impedance, "impedance", positive=True)
    time, value = _last_cycles(t, current, fref)
    return _spur_dbc(impedance * _fundamental(time, value, fref), fref, kvco)


def band_overlap_pct(bands):
    """Least overlap of adjacent bands (%) of the smaller span; a gap is negative.

    bands is [(fmin, fmax), ...] in band order.  Bands k and k+1 overlap by
    min(fmax) - max(fmin) of the two, as a share of the smaller of their two
    spans, and a gap between them gives the same share with a minus sign.
    """
    try:
        table = np.asarray(bands, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("bands are not pairs of numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
        raise MeasureError(f"bands have shape {table.shape}, need at least two (fmin, fmax) pairs")
    if not np.all(np.isfinite(table)):
        raise MeasureError("bands hold non-finite values")
    low, high = table[:, 0], table[:, 1]
    if np.any(high <= low):
        raise MeasureError("a band has fmax not above fmin")

    span = high - low
    overlap = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return float(np.min(100 * overlap / np.minimum(span[:-1], span[1:])))


def kvco_ratio(v, f, trim=(0.60, 1.10), centre=0.85):
    """Slope between the trim points over the local slope at centre.

    The local slope is the central difference between the nearest sweep
    points below and above centre (a point at centre itself is skipped),
    each within NEIGHBOUR_SPAN of it.  v must hold both trim points.
    """
    v = _increasing(v, "control voltage", 3)
    f = _vector(f, "frequency", 3)
    if v.size != f.size:
        raise MeasureError(f"{v.size} control voltages against {f.size} frequencies")
    low, high = (_number(point, "trim point") for point in trim)
    centre = _number(centre, "centre")
    if not low < centre < high:
        raise MeasureError(f"centre {centre:g} V is not between the trim points")

    # trim points
    tolerance = 1e-6
    found = []
    for point in (low, high):
        match = np.flatnonzero(np.abs(v - point) <= tolerance)
        if match.size != 1:
            raise MeasureError(f"sweep has no point at {point:g} V")
        found.append(f[match[0]])
    trim_slope = (found[1] - found[0]) / (high - low)

    # centre neighbours
    below = np.flatnonzero(v < centre - tolerance)
    above = np.flatnonzero(v > centre + tolerance)
    if below.size == 0 or above.size == 0:
        raise MeasureError(f"sweep has no points on both sides of {centre:g} V")
    lower, upper = below[-1], above[0]
    if centre - v[lower] > NEIGHBOUR_SPAN or v[upper] - centre > NEIGHBOUR_SPAN:
        raise MeasureError(f"sweep points around {centre:g} V are more than {NEIGHBOUR_SPAN:g} V away")
    local_slope = (f[upper] - f[lower]) / (v[upper] - v[lower])
    if local_slope == 0:
        raise MeasureError(f"frequency is flat at {centre:g} V")

    return float(trim_slope / local_slope)
