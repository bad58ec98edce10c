# ----------------------------------------------------------------------------
# startup.py   oscillator frequency after supply ramps and power-down
# ----------------------------------------------------------------------------
"""Start of the bias and oscillator at band 8 and the lpf preset.

Each case is one run: a pd pulse from the settled state, or a supply ramp
with pd low or with pd high until the ramp ends.  The ring is held and runs
only in short windows, from 1.28 us after pd falls (or after the ramp ends)
every 0.25 us.  Each window gives the mean frequency over its last 10 ns,
against the settled frequency read the same way before the pulse.  The error
of a case is the largest over the windows from 1.28 us to the first window
after the fast-start window closes.  start_error_pct is the worst over the pd
pulses and the ramps with pd held, start_error_pd_low_pct over the ramps with
pd low.

A run pauses after the windows that its error needs, sized from the close
expected at the corner, and goes on to every window in the same session when
the fast-start window closes later or never opens.  The ramps with pd low
always run every window, since a window without a ring there clears started.
"""

import re
import sys

import numpy as np

from txpll import measure, spice

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
RAMPS    = (1e-6, 100e-6)
PULSES   = (0.3e-6, 1e-6, 3e-6, 10e-6)
SEARCH   = 1.28e-6         # first band-search window after pd falls
SETTLE   = 20e-9           # settled window, before the pulse
PD_RISE  = 50e-9
SPACING  = 0.25e-6
WINDOW   = 16e-9
SKIP     = 6e-9            # start of the ring in each window
WINDOWS  = 10              # windows from SEARCH on
MIN_EDGES = 3             # a ring under about 0.2 GHz reads 0
LIMIT    = 1.0             # percent

# Close of the fast-start window after pd falls at each corner, which sizes
# the first try of a run.  The run holds the windows up to the first one that
# starts at least CLOSE_MARGIN after it.
CLOSE        = {"tt": 1.95e-6, "ss": 2.77e-6, "ff": 1.41e-6}
CLOSE_MARGIN = 0.1e-6

DECK     = spice.ROOT / "bench" / "startup.spice"

# ngspice ends a paused run with one of these lines, straight after the
# line that names the stop condition, even when the run was sound
PAUSED   = r"doAnalyses: (pause requested|Too many iterations without convergence)"
STOPPED  = "condition met: stop"


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

def window_frequencies(t, v, level, starts, skip, window, min_edges=MIN_EDGES):
    """Mean frequency (Hz) over [start + skip, start + window] for each start.

    A window with fewer than min_edges rising crossings reads 0 Hz, since
    the ring did not run there.  A garbled waveform raises MeasureError.
    """
    t, v = measure._waveform(t, v)
    starts = measure._increasing(starts, "window starts")
    skip = measure._number(skip, "skip")
    window = measure._number(window, "window", positive=True)
    if skip >= window:
        raise measure.MeasureError(f"skip {skip:g} s leaves nothing of a {window:g} s window")
    try:
        edges = measure.crossings(t, v, level, "rise")
    except measure.MeasureError:
        edges = np.array([])

    found = []
    for start in starts:
        inside = edges[(edges >= start + skip) & (edges <= start + window)]
        if inside.size < min_edges:
            found.append(0.0)
        else:
            found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(found)


def last_fall(t, v, level, after):
    """Time of the last falling crossing after a time, or None."""
    try:
        falls = measure.crossings(t, v, level, "fall")
    except measure.MeasureError:
        return None
    falls = falls[falls > after]
    return falls[-1] if falls.size else None


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_case(name, ramp, width, held=False, windows=WINDOWS):
    """Settled frequency, window starts, window frequencies and close time of one case.

    A pulse case (width) starts settled and pulses pd.  A ramp case ramps
    the supply with pd low, or with pd high until the ramp ends (held).
    The run pauses after the given number of windows and goes on to every
    window when the fast-start window has not closed before the last one.
    """
    header, netlist, folder = spice.environment()
    corner, vdd, _ = spice.corner()
    if width:
        v0, levels = vdd, (0.0, 0.0, vdd)
        pd_rise, release = PD_RISE, PD_RISE + width
        maxstep = 5e-9
    else:
        v0, levels = 0.0, (0.0, vdd, vdd) if held else (0.0, 0.0, 0.0)
        pd_rise, release = ramp + 1e-9, ramp + 2e-9
        maxstep = 20e-9 if ramp > 10e-6 else 5e-9
    first = release + SEARCH
    stop = window_end(first, WINDOWS)
    values = {"v0": v0, "ramp": max(ramp, 1e-9), "pd0": levels[0], "pd1": levels[1], "pd2": levels[2],
              "pd_rise": pd_rise, "pd_fall": release, "settle": SETTLE, "first": first,
              "spacing": SPACING, "window": WINDOW, "maxstep": maxstep, "stop": stop,
              "pause_time": window_end(first, windows), "last_window": first + (windows - 1) * SPACING}
    text = "\n".join([
        f"* startup {name}, {corner}",
        f".include {header}",
        f".include {netlist}",
        ".param " + " ".join(f"{key}={value:.6g}" for key, value in values.items()),
        f".include {DECK}",
        ".end", ""])
    check_pauses(spice.run(f"startup_{name}", text, allowed=(PAUSED,)))

    table = folder / "startup.txt"
    waves = spice.wrdata(table, ["out", "fast", "fg", "vdd"])
    table.unlink()
    held_windows = windows_held(waves["out"][0][-1], first, windows)
    starts = first + SPACING * np.arange(held_windows)
    found = window_frequencies(*waves["out"], vdd / 2, starts, SKIP, WINDOW)
    settled = window_frequencies(*waves["out"], vdd / 2, [SETTLE], SKIP, WINDOW)[0]
    close = last_fall(*waves["fast"], vdd / 2, release)
    return settled if width else None, starts - release, found, None if close is None else close - release


def check_pauses(log):
    """SimulationError for a pause message that no stop condition explains."""
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if re.search(PAUSED, line) and (index == 0 or STOPPED not in lines[index - 1]):
            raise spice.SimulationError(f"{line.strip()} without a stop condition")


def window_end(first, windows):
    """End of a run that holds the given number of windows."""
    return first + (windows - 1) * SPACING + WINDOW + 1e-9


def windows_held(end, first, windows):
    """Windows of a run that ended at end: the shorter run's or every one.

    A run that ended anywhere else raises SimulationError.
    """
    for count in (windows, WINDOWS):
        if abs(end - window_end(first, count)) < 0.5 * WINDOW:
            return count
    raise spice.SimulationError(f"the run ended at {end * 1e6:.4f} us, after neither {windows} "
                                f"nor {WINDOWS} windows")


def complete(result):
    """True when a run holds every window that its error is taken over."""
    _, offsets, _, close = result
    return close is not None and offsets[-1] > close


def run_judged(name, ramp, width, held):
    """A case run with the windows its error needs, every window if in doubt."""
    corner, _, _ = spice.corner()
    close = CLOSE.get(corner[:2])
    if (ramp and not held) or close is None:
        return run_case(name, ramp, width, held)
    windows = min(WINDOWS, int((close + CLOSE_MARGIN - SEARCH) // SPACING) + 2)
    result = run_case(name, ramp, width, held, windows)
    if not complete(result) and result[1].size < WINDOWS:
        print(f"{corner}: {name}: the fast-start window outlasts {result[1].size} windows, run again "
              f"with {WINDOWS}", file=sys.stderr)
        result = run_case(name, ramp, width, held)
    return result


def micro(seconds):
    """A time in us as a name, 0.3 us as 0u3 and 10 us as 10u."""
    text = f"{seconds * 1e6:g}"
    return text.replace(".", "u") if "." in text else text + "u"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner, _, _ = spice.corner()
    start = spice.cpu_seconds()

    cases = [(f"pd_{micro(width)}", 0.0, width, False) for width in PULSES]
    cases += [(f"ramp_{micro(ramp)}", ramp, 0.0, False) for ramp in RAMPS]
    cases += [(f"ramp_{micro(ramp)}_pd", ramp, 0.0, True) for ramp in RAMPS]
    results = {}
    for name, ramp, width, held in cases:
        before = spice.cpu_seconds()
        results[name] = run_judged(name, ramp, width, held)
        print(f"{corner}: {name}: {spice.cpu_seconds() - before:.1f} CPU-s", file=sys.stderr)

    settled = [result[0] for result in results.values() if result[0] is not None]
    if not settled or min(settled) <= 0:
        raise spice.SimulationError("the settled window gave no frequency")
    reference = float(np.mean(settled))
    print(f"{corner}: settled {reference / 1e9:.5f} GHz, spread "
          f"{1e6 * (max(settled) - min(settled)) / reference:.0f} ppm over the pulse runs", file=sys.stderr)

    worst = {"held": 0.0, "low": 0.0}
    started = 1
    for name, (_, offsets, found, close) in results.items():
        error = 100 * np.abs(found / reference - 1)
        if close is None:
            judged = np.ones(offsets.size, dtype=bool)
        else:
            judged = offsets <= close + SPACING
            judged[0] = True
        pd_low = name.startswith("ramp") and not name.endswith("_pd")
        if pd_low and (found == 0).any():
            started = 0
        case_error = float(error[judged].max())
        group = "low" if pd_low else "held"
        worst[group] = max(worst[group], case_error)
        closing = "never opens" if close is None else f"closes at {close * 1e6:.2f} us"
        print(f"{corner}: {name}: window {closing}; error at 1.28 us {error[0]:.2f}%, "
              f"worst to the close {case_error:.2f}%; by window "
              + " ".join(f"{e:.2f}" for e in error), file=sys.stderr)
        spice.report(f"start_error_pct_{name}", case_error)

    # pd pulses and ramps with pd held, then ramps with pd low
    spice.report("start_error_pct", worst["held"])
    spice.report("start_error_pd_low_pct", worst["low"])
    print(f"started = {started}")
    spice.report("cpu_s", spice.cpu_seconds() - start)
