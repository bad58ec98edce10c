# ----------------------------------------------------------------------------
# clkout.py    oscillator and output buffer duty cycle
# ----------------------------------------------------------------------------
"""Duty cycle of clk_out with the oscillator near 1.0 GHz at this corner.

The band nearest the target is found on short oscillator runs at the 0.85 V
preset, which share one ngspice session and start from the band expected at
the corner.  The oscillator output then drives div2 and clkbuf into 100 fF,
and the duty cycle is the mean over whole periods after settling.
"""

import sys

import numpy as np

from txpll import measure, spice
from txpll.benches.vco import wrapper

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
TARGET   = 1.0e9

SEARCH_STOP   = 10e-9
SEARCH_SETTLE = 3e-9
SEARCH_STEP   = 10e-12

# Band nearest the target at each corner, where the search starts
GUESS_BAND = {"tt": 12, "ss": 14, "ff": 9}
BANDS      = 16

# The duty cycle holds to 0.001 points from the second period on, and a
# 10 ps step moves it by less than 0.01 points against 5 ps.
STOP   = 13e-9
SETTLE = 3e-9
STEP   = 10e-12


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def oscillate(name, band, stop, step, settle):
    """Waveforms of one loaded run; raises SimulationError when the ring is still."""
    header, _, _ = spice.environment()
    corner, vdd, _ = spice.corner()
    spice.run(name, wrapper(f"{name} band {band} at {corner}", header, "bench/clkout/clkout.spice",
                            {"band": band, "stop": stop, "step": step}))
    waves = spice.table("clkout.txt", ("osc", "clk_out", "supply"))
    t, v = waves["osc"]
    try:
        f = measure.frequency(t, v, vdd / 2, settle)
    except measure.MeasureError as error:
        raise spice.SimulationError(f"band {band} does not oscillate: {error}") from None
    return f, waves


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def search(bands):
    """Unloaded frequency of each band, one session for all."""
    header, _, _ = spice.environment()
    corner, vdd, _ = spice.corner()
    name = f"clkout_search{bands[0]}"
    entries = [f".csparam bands={len(bands)}"]
    entries += [f".csparam band_{entry}={band}" for entry, band in enumerate(bands)]
    spice.run(name, wrapper(f"{name} at {corner}", header, "bench/clkout/search.spice",
                            {"stop": SEARCH_STOP, "step": SEARCH_STEP}, lines=entries))
    found = {}
    for band in bands:
        t, v = spice.table(f"search_{band}.txt", ["osc"])["osc"]
        try:
            found[band] = measure.frequency(t, v, vdd / 2, SEARCH_SETTLE)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"band {band} does not oscillate: {error}") from None
    return found


def find_band():
    """Band nearest the target at the preset point, on a log scale.

    Frequency rises with the band code, so the answer is the nearer of the
    first band at or above the target and the band below it.  The runs start
    at the expected band and its neighbours and step outward until that pair
    is known.
    """
    corner, _, _ = spice.corner()
    guess = min(max(GUESS_BAND.get(corner[:2], BANDS // 2), 1), BANDS - 2)
    found = search([guess - 1, guess, guess + 1])
    while True:
        above = [band for band in found if found[band] >= TARGET]
        below = [band for band in found if found[band] < TARGET]
        if above and min(above) == 0:
            band = 0
            break
        if below and max(below) == BANDS - 1:
            band = BANDS - 1
            break
        if above and below and min(above) - max(below) == 1:
            pair = (max(below), min(above))
            band = min(pair, key=lambda b: abs(np.log(found[b] / TARGET)))
            break
        if above and not below:
            start = min(above)
            found.update(search(list(range(max(start - 2, 0), start))))
        else:
            start = max(below)
            found.update(search(list(range(start + 1, min(start + 3, BANDS)))))
    print("bands " + " ".join(f"{b}:{found[b] / 1e9:.3f}" for b in sorted(found)) + " GHz",
          file=sys.stderr)
    return band


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner, vdd, _ = spice.corner()
    start = spice.cpu_seconds()

    band = find_band()
    f_osc, waves = oscillate("clkout", band, STOP, STEP, SETTLE)
    t, v = waves["clk_out"]
    try:
        duty = measure.duty_cycle(t, v, vdd / 2, SETTLE)
        f_clk = measure.frequency(t, v, vdd / 2, SETTLE)
        rising = measure.crossings(t, v, vdd / 2, "rise")
        duty_osc = measure.duty_cycle(*waves["osc"], vdd / 2, SETTLE)
    except measure.MeasureError as error:
        raise spice.SimulationError(f"clk_out: {error}") from None

    # buffer supply over whole periods
    rising = rising[rising >= SETTLE]
    span = (t >= rising[0]) & (t <= rising[-1])
    current = waves["supply"][1]
    power = -vdd * np.trapezoid(current[span], t[span]) / (rising[-1] - rising[0])

    print(f"{corner}: band {band}, oscillator {f_osc / 1e9:.4f} GHz", file=sys.stderr)
    spice.report("duty_pct", duty)
    spice.report("f_clk_ghz", f_clk / 1e9)
    spice.report("osc_duty_pct", duty_osc)
    print(f"band = {band}")
    spice.report("clkbuf_power_mw", power * 1e3)
    spice.report("cpu_s", spice.cpu_seconds() - start)
