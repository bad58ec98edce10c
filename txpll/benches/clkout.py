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
from txpll.benches.vco import BIT_SOURCES

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
TARGET   = 1.0e9
VCTRL    = 0.85
CLK_LOAD = 100e-15
DIV_LOAD = 5e-15           # mmd input, wire load

# The ring sits at its metastable point after the operating point, so one
# ring node is held low there and released at t = 0.
KICK_NODE = "xvco.n1"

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
# Deck
# ----------------------------------------------------------------------------

def bench_deck(band, stop, step, table):
    bits = " ".join("vdd" if (band >> k) & 1 else "0" for k in (3, 2, 1, 0))
    probes = "v(osc) v(clk_out) i(vbuf)"
    runs = f"run\nwrdata {table} {probes}"
    return oscillator_deck(bits, "", True, probes, f".tran {step:g} {stop:g} 0 {step:g}", runs)


def search_deck(bands, stop, step, prefix):
    """Unloaded oscillator runs of several bands in one session."""
    runs = []
    for band in bands:
        runs += [f"alter Vs{k} dc = {(band >> k) & 1}" for k in (3, 2, 1, 0)]
        runs += [f"tran {step:g} {stop:g} 0 {step:g}", f"wrdata {prefix}{band}.txt v(osc)", "destroy all"]
    return oscillator_deck("b3 b2 b1 b0", BIT_SOURCES, False, "v(osc)", "", "\n".join(runs))


def oscillator_deck(bits, controls, loaded, probes, analysis, runs):
    lines = f"""
* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0 {{vdd}}
Vbuf   vbuf   0 {{vdd}}
Vpd    pd     0 0
Vref   ref    0 0
Vbyp   bypass 0 0
Vctrl  vctrl  0 {VCTRL}
{controls}
* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
xbias  vdd 0 pd ibias_cp ibias_vco bias
xvco   vdd 0 vctrl ibias_vco pd {bits} osc vco

* pump bias sink into a diode, as in the pump
XMcp   ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
"""
    if loaded:
        lines += f"""
* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
xdiv2   vdd  0 osc pd div2_out div2
Cdiv    div2_out 0 {DIV_LOAD:g}
xclkbuf vbuf 0 osc ref bypass pd clk_out clkbuf
Cload   clk_out  0 {CLK_LOAD:g}
"""
    lines += f"""
* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.ic v({KICK_NODE})=0
.option method=trap
.save {probes}
{analysis}
.control
set num_threads=1
{runs}
.endc
"""
    return lines


def oscillate(name, band, stop, step, settle):
    """Waveforms of one loaded run; raises SimulationError when the ring is still."""
    _, _, folder = spice.environment()
    corner, vdd, _ = spice.corner()
    table = folder / f"{name}.txt"
    names = ("osc", "clk_out", "supply")
    deck = spice.deck(f"{name} band {band} at {corner}", bench_deck(band, stop, step, table))
    spice.run(name, deck)
    waves = spice.wrdata(table, names)
    table.unlink()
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
    _, _, folder = spice.environment()
    corner, vdd, _ = spice.corner()
    name = f"clkout_search{bands[0]}"
    prefix = folder / f"{name}_band"
    spice.run(name, spice.deck(f"{name} at {corner}",
                               search_deck(bands, SEARCH_STOP, SEARCH_STEP, prefix)))
    found = {}
    for band in bands:
        t, v = spice.table(f"{prefix.name}{band}.txt", ["osc"])["osc"]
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
