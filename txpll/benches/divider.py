# ----------------------------------------------------------------------------
# divider.py   div2 and mmd division count over frequency
# ----------------------------------------------------------------------------
"""Division count of div2 and mmd from 0.4 to 2.0 GHz at each ratio.

Each run drives div2 from a pulse source through a kit inverter chain, with
the output buffer and the detector as loads, and counts input periods in
each of the first fb periods after the start.  With DIVIDER_SEARCH=1 a
bisection above the span finds the highest frequency that still divides,
which is printed for information.  The search starts from a guess, the last
ratio's limit or the corner's, since the ratios usually share their limit.
A driver that misses edges above the span bounds that search, and inside
the span fails the run.
"""

import os
import sys

import numpy as np

from txpll import measure, spice

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
RATIOS   = {16: (0, 0), 18: (0, 1), 20: (1, 0)}
SPAN     = (0.4e9, 1.2e9, 2.0e9)
CEILING  = 5.0e9           # top of the search above the span, taken to fail
RESOLVE  = 0.2e9           # resolution of that search
COUNTED  = 4               # fb periods counted
STEPS    = 50              # time steps an input period
START    = 0.2e-9          # first source edge

# fb edges within the first input periods after the start are left out, and
# the first fb edge after them opens the counted periods.  Those periods held
# the ratio at every ratio and frequency at tt, ss and ff.  The first edge
# comes at most one fb period after the guard, and the run ends a few input
# periods and the divider's delay (under 1 ns) after the last counted edge.
# The stop falls in the low part of a source period, because a stop on a
# source corner gave two time points at one time.
GUARD      = 4             # input periods
TAIL       = 2             # input periods
DELAY      = 1.5e-9
STOP_PHASE = 0.8           # share of a source period

# The first ratio's search starts from the corner's limit in the CI run of
# commit f68ca62 (schematic), and two runs then settle it where bisection
# from the span takes four.  A wrong guess costs runs, not a different result.
F_MAX_GUESS = {"tt": 3.6e9, "ss": 3.0e9, "ff": 4.2e9}

DECK     = spice.ROOT / "bench" / "divider.spice"

# The search above the span judges no row and costs as many runs as the span,
# so sign-off leaves it out and make divider-limit runs it.
SEARCH   = os.environ.get("DIVIDER_SEARCH") == "1"


# ----------------------------------------------------------------------------
# Count
# ----------------------------------------------------------------------------

def miscounts(input_edges, fb_edges, ratio, settle, counted):
    """fb periods among the counted ones that do not hold exactly ratio input periods.

    Input edges are counted between boundaries placed half an input period
    ahead of the input edge that each fb edge follows, so a fixed divider
    delay near a whole period cannot flip a count.  fb periods missing from
    the run count as wrong.  Edge lists that are empty, unsorted or too
    short to place the boundaries raise MeasureError.
    """
    ratio = int(measure._number(ratio, "ratio", positive=True))
    counted = int(measure._number(counted, "counted", positive=True))
    settle = measure._number(settle, "settle")
    edges = measure._increasing(input_edges, "input edges", 2 * ratio)
    fb = measure._increasing(fb_edges, "fb edges", 1)
    fb = fb[fb >= settle]

    period = np.median(np.diff(edges))
    later = fb[(fb > edges[0] + period) & (fb < edges[-1])]
    if later.size == 0:
        return counted

    # fb edge phase against the input edge before it, circular mean
    before = edges[np.searchsorted(edges, later, side="right") - 1]
    angle = 2 * np.pi * (later - before) / period
    lag = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * period / (2 * np.pi)

    boundaries = later - lag - period / 2
    counts = np.diff(np.searchsorted(edges, boundaries))[:counted]
    return int(np.count_nonzero(counts != ratio) + counted - counts.size)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class DriverError(spice.SimulationError):
    """The bench's driver did not make the input frequency."""


def run_length(ratio, freq):
    """Stop time of a run that holds the counted fb periods wherever the first one falls."""
    periods = (COUNTED + 1) * ratio + GUARD + TAIL + int(np.ceil(DELAY * freq))
    return START + (periods + STOP_PHASE) / freq


def divide(ratio, freq):
    """Miscounts of one run at one ratio and input frequency."""
    header, netlist, folder = spice.environment()
    corner, vdd, _ = spice.corner()
    stop = run_length(ratio, freq)
    step = 1 / (STEPS * freq)
    name = f"divider_{ratio}_{freq / 1e6:.0f}"
    bit1, bit0 = RATIOS[ratio]
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    text = "\n".join([
        f"* divider ratio {ratio} at {freq / 1e9:.2f} GHz, {corner}",
        f".include {header}",
        f".include {netlist}",
        f".param freq={freq:.6g} ratio1={bit1} ratio0={bit0} step={step:.4g} stop={stop:.4g}",
        f".include {DECK}",
        ".end", ""])
    spice.run(name, text)

    table = folder / "divider.txt"
    waves = spice.wrdata(table, ["osc", "fb"])
    table.unlink()
    try:
        edges = measure.crossings(*waves["osc"], vdd / 2, "rise")
        period = np.median(measure.periods(edges))
    except measure.MeasureError as error:
        raise DriverError(f"driver at {freq / 1e9:.2f} GHz: {error}") from None
    if abs(period * freq - 1) > 0.01 or edges.size < (stop - START) * freq - 2:
        raise DriverError(f"driver at {freq / 1e9:.2f} GHz misses edges")
    try:
        fb = measure.crossings(*waves["fb"], vdd / 2, "rise")
    except measure.MeasureError:
        return COUNTED
    return miscounts(edges, fb, ratio, START + GUARD / freq, COUNTED)


def search(ratio, low, guess=None, probe=divide):
    """Highest frequency from low up to CEILING that divides, to RESOLVE.

    Returns that frequency and the driver's limit, which is the lowest
    frequency the driver missed when that bounds the result, else None.
    A driver that misses a probe ends the search there like a miscount,
    since nothing above it can be judged.  The result of the previous
    ratio, when given, is tried first with the step above it, since the
    ratios usually share their limit.
    """
    high, limit = CEILING, None

    def fails(freq):
        nonlocal limit
        try:
            return probe(ratio, freq) > 0
        except DriverError:
            limit = freq if limit is None else min(limit, freq)
            return True

    if guess is not None and low < guess < high:
        if fails(guess):
            high = guess
        else:
            low = guess
            if guess + RESOLVE < high:
                if fails(guess + RESOLVE):
                    high = guess + RESOLVE
                else:
                    low = guess + RESOLVE
    while high - low > 1.001 * RESOLVE:
        middle = low + RESOLVE * round((high - low) / RESOLVE / 2)
        if fails(middle):
            high = middle
        else:
            low = middle
    return low, limit if limit is not None and limit <= high else None


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner, _, _ = spice.corner()
    start = spice.cpu_seconds()

    total, guess = 0, F_MAX_GUESS.get(corner)
    for ratio in RATIOS:
        wrong = {freq: divide(ratio, freq) for freq in SPAN}
        total += sum(wrong.values())
        failed = [f"{freq / 1e9:.1f}" for freq, count in wrong.items() if count]
        if failed:
            print(f"{corner}: ratio {ratio} miscounts at {', '.join(failed)} GHz", file=sys.stderr)

        # highest frequency that still divides, searched only in make divider-limit
        if not SEARCH:
            continue
        highest = 0.0
        for freq in SPAN:
            if wrong[freq]:
                break
            highest = freq
        limit = None
        if highest == SPAN[-1]:
            highest, limit = search(ratio, highest, guess)
            guess = highest
        if limit is not None:
            print(f"{corner}: ratio {ratio} divides up to {highest / 1e9:.1f} GHz, where the "
                  f"driver limits the search (it misses edges at {limit / 1e9:.1f} GHz)", file=sys.stderr)
        spice.report(f"f_max_ghz_{ratio}", highest / 1e9)
        spice.report(f"f_max_driver_limited_{ratio}", int(limit is not None))

    spice.report("miscounts", total)
    spice.report("cpu_s", spice.cpu_seconds() - start)
