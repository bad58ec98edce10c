# ----------------------------------------------------------------------------
# clkout.py    oscillator and output buffer duty cycle
# ----------------------------------------------------------------------------
"""Duty cycle of clk_out with the oscillator near 1.0 GHz at this corner.

The band is found by a binary search on short oscillator runs at the 0.85 V
preset.  The oscillator output then drives div2 and clkbuf into 100 fF, and
the duty cycle is the mean over whole periods after settling.
"""

import sys

import numpy as np

from txpll import measure, spice
from txpll.benches import nearest_band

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

STOP   = 45e-9
SETTLE = 5e-9
STEP   = 5e-12


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bench_deck(band, stop, step, table, loaded):
    bits = " ".join("vdd" if (band >> k) & 1 else "0" for k in (3, 2, 1, 0))
    probes = "v(osc) v(clk_out) i(vbuf)" if loaded else "v(osc)"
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
.tran {step:g} {stop:g} 0 {step:g}
.control
set num_threads=1
run
wrdata {table} {probes}
.endc
"""
    return lines


def oscillate(name, band, stop, step, settle, loaded):
    """Waveforms of one run; raises SimulationError when the ring is still."""
    _, _, folder = spice.environment()
    corner, vdd, _ = spice.corner()
    table = folder / f"{name}.txt"
    names = ("osc", "clk_out", "supply") if loaded else ("osc",)
    deck = spice.deck(f"{name} band {band} at {corner}",
                      bench_deck(band, stop, step, table, loaded))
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

def find_band():
    """Band nearest the target at the preset point."""
    return nearest_band(lambda band: oscillate(f"clkout_band{band}", band, SEARCH_STOP, SEARCH_STEP,
                                               SEARCH_SETTLE, loaded=False)[0], TARGET)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner, vdd, _ = spice.corner()
    start = spice.cpu_seconds()

    band = find_band()
    f_osc, waves = oscillate("clkout", band, STOP, STEP, SETTLE, loaded=True)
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
