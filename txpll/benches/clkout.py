# ----------------------------------------------------------------------------
# clkout.py    output clock duty cycle at every rate
# ----------------------------------------------------------------------------
"""Duty cycle of clk_out at the bands for 0.8, 0.9 and 1.0 GHz.

One ngspice session runs the whole bench.  The band search steps the band
sources between short runs of the loaded oscillator at the lpf preset and
picks, for each rate, the band nearest on a log scale, as pll_ctrl's search
does.  Each picked band then drives div2 and clkbuf into 100 fF at both ends
of the lock region.  The search run of the 1.0 GHz band serves as the duty
point at the preset, where the buffer power is read.  The search waveforms
are measured again here, and the run fails when they give other bands than
the deck picked.
"""

import re
import sys

import numpy as np

from txpll import measure, spice
from txpll.benches.vco import LOCK, PRESET, wrapper

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
TARGETS  = (1.0e9, 0.9e9, 0.8e9)    # the first one also runs at the preset
VCTRL    = LOCK
BANDS    = 16

# Band nearest 1.0 GHz at each corner, where the search starts
GUESS_BAND = {"tt": 12, "ss": 14, "ff": 9}

# The ring's period and duty hold from its first period after the kick,
# within the 0.02 points by which the time step beats the duty, so 2 ns of
# settling leaves margin.  The slowest point, the 0.8 GHz band at 0.65 V,
# runs near 0.72 GHz, so the 5 ns after settling hold three whole periods.
# A 12.5 ps step keeps every duty within 0.02 points of a 10 ps step and
# gives 80 steps a period at 1 GHz.
STEP   = 12.5e-12
STOP   = 7e-9
SETTLE = 2e-9

PICKED = re.compile(r"^picked target (\S+) band (\S+)\s*$", re.M)


# ----------------------------------------------------------------------------
# Band choice
# ----------------------------------------------------------------------------

def nearest(found, target, bands=BANDS):
    """Band nearest the target on a log scale, from the bands that were run.

    Frequency rises with the band code, so the answer is the nearer of the
    first band at or above the target and the band below it, or an end band
    when the target lies outside the range.  MeasureError when the bands run
    do not hold that pair or a frequency is not positive.
    """
    target = measure._number(target, "target", positive=True)
    for band, value in found.items():
        measure._number(value, f"frequency of band {band}", positive=True)
    above = [band for band in found if found[band] >= target]
    below = [band for band in found if found[band] < target]
    if 0 in above:
        return 0
    if bands - 1 in below:
        return bands - 1
    if not above or not below or min(above) - max(below) != 1:
        raise measure.MeasureError(f"no neighbouring bands straddle {target / 1e9:g} GHz among "
                                   + " ".join(str(band) for band in sorted(found)))
    low, high = max(below), min(above)
    return high if found[high] * found[low] < target * target else low


def picks(log, count):
    """Band of each target as the deck printed it."""
    found = {}
    for entry, band in PICKED.findall(log):
        try:
            found[int(float(entry))] = int(float(band))
        except ValueError:
            raise spice.SimulationError(f"garbled pick 'target {entry} band {band}'") from None
    if sorted(found) != list(range(count)):
        raise spice.SimulationError(f"the deck picked bands for targets {sorted(found)} of {count}")
    return [found[entry] for entry in range(count)]


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------

def session():
    """Picked bands, and the waveforms of each duty point and of the preset point."""
    header, _, folder = spice.environment()
    corner, vdd, _ = spice.corner()
    guess = min(max(GUESS_BAND.get(corner[:2], BANDS // 2), 0), BANDS - 1)
    lines = [".csparam " + " ".join(f"target_{k}={target:.6g}" for k, target in enumerate(TARGETS)),
             f".csparam points={len(VCTRL)} "
             + " ".join(f"vctrl_{j}={level:.6g}" for j, level in enumerate(VCTRL))]
    params = {"step": STEP, "stop": STOP, "settle": SETTLE, "preset": PRESET, "guess": guess}
    log = spice.run("clkout", wrapper(f"clkout at {corner}", header, "bench/clkout/clkout.spice",
                                      params, lines=lines))
    picked = picks(log, len(TARGETS))

    names = ("osc", "clk_out", "supply")
    searched, found = {}, {}
    for path in sorted(folder.glob("search_*.txt")):
        band = int(path.stem.split("_")[1])
        searched[band] = spice.table(path.name, names)
        found[band] = measure.frequency(*searched[band]["osc"], vdd / 2, SETTLE)
    for target, band in zip(TARGETS, picked):
        expected = nearest(found, target)
        if expected != band:
            raise spice.SimulationError(f"the deck picked band {band} for {target / 1e9:g} GHz, "
                                        f"the search waveforms give band {expected}")
    print("bands " + " ".join(f"{b}:{found[b] / 1e9:.4f}" for b in sorted(found)) + " GHz",
          file=sys.stderr)

    points = {(k, j): spice.table(f"duty_{k}_{j}.txt", names)
              for k in range(len(TARGETS)) for j in range(len(VCTRL))}
    return picked, points, searched[picked[0]]


def duty_figures(waves, level, settle):
    """Duty of clk_out and of the ring (%) and clk_out frequency (Hz)."""
    t, v = waves["clk_out"]
    return (measure.duty_cycle(t, v, level, settle), measure.duty_cycle(*waves["osc"], level, settle),
            measure.frequency(t, v, level, settle))


def supply_power(waves, vdd, settle):
    """Mean power drawn from the supply (W) over whole clk_out periods.

    The charge is integrated over the run and read at the edges themselves,
    since a window cut at the nearest time points moves the figure by about
    1% with the current peaks at the edges.  Current into the source's
    positive terminal is negative when the supply delivers power.
    """
    vdd = measure._number(vdd, "vdd", positive=True)
    t, v = waves["clk_out"]
    time, current = measure._waveform(*waves["supply"])
    if time.size != t.size or np.any(time != t):
        raise measure.MeasureError("supply current and clk_out are on different time points")
    rising = measure._rising_after(t, v, vdd / 2, settle)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    delivered = np.interp(rising[-1], time, charge) - np.interp(rising[0], time, charge)
    return -vdd * delivered / (rising[-1] - rising[0])


def rate_name(target, level):
    return f"{target / 1e6:.0f}mhz_{level * 1e3:.0f}mv"


def worst(duties, centre=50.0):
    """The duty farthest from the centre; the first one on a tie."""
    values = measure._vector(list(duties), "duties")
    return float(values[np.argmax(np.abs(values - centre))])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner, vdd, _ = spice.corner()
    start = spice.cpu_seconds()

    picked, points, preset = session()
    runs = {(TARGETS[k], VCTRL[j], picked[k]): waves for (k, j), waves in points.items()}
    runs[(TARGETS[0], PRESET, picked[0])] = preset

    duties = []
    for (target, level, band), waves in runs.items():
        name = rate_name(target, level)
        duty, duty_osc, f_clk = duty_figures(waves, vdd / 2, SETTLE)
        print(f"{corner}: band {band} at {level:.2f} V, clk_out {f_clk / 1e9:.4f} GHz", file=sys.stderr)
        spice.report(f"duty_pct_{name}", duty, 6)
        spice.report(f"osc_duty_pct_{name}", duty_osc, 6)
        spice.report(f"f_clk_ghz_{name}", f_clk / 1e9, 6)
        duties.append(duty)

    # One value a run, since a statistic row takes one a sample.  The limits
    # are symmetric about 50%, so the farthest point decides the row.
    spice.report("duty_pct", worst(duties))
    spice.report("clkbuf_power_mw", supply_power(preset, vdd, SETTLE) * 1e3)
    for target, band in zip(TARGETS, picked):
        print(f"band_{target / 1e6:.0f}mhz = {band}")
    spice.report("cpu_s", spice.cpu_seconds() - start)
