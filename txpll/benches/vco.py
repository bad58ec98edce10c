# ----------------------------------------------------------------------------
# vco.py       oscillator tuning curves over every band
# ----------------------------------------------------------------------------
"""Tuning curves of the oscillator, loaded by div2 and clkbuf as in the top.

One deck per band steps vctrl through the sweep points with alter, and every
point starts again from its own operating point, so the V-to-I and the fixed
current are settled when the ring starts.
"""

import csv
import sys

import numpy as np

from txpll import measure, spice

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
BANDS    = range(16)
VCTRL    = (0.45, 0.60, 0.75, 0.85, 0.95, 1.10, 1.25)
PRESET   = 0.85
TRIM     = (0.60, 1.10)
TARGET   = 1.0e9
CLK_LOAD = 100e-15
DIV_LOAD = 5e-15           # mmd input, wire load
R_SOURCE = 1e3             # vctrl source resistance

# The ring sits at its metastable point after the operating point, so one
# ring node is held low there and released at t = 0.
KICK_NODE = "xvco.n1"

SETTLE     = 3e-9          # at least, and two periods
CYCLES     = 12            # whole periods measured after settling
MIN_CYCLES = 10
STEPS      = 52            # time steps a period at the high guess
MIN_STEPS  = 50

# Each run is sized from a guess of the tuning curve at the corner.  A point
# that turns out too slow for MIN_CYCLES or too fast for MIN_STEPS is run
# again, sized from its measured frequency.  The period grows linearly with
# the switched-in capacitance, that is with 15 - band.
GUESS_BAND0  = 0.55e9      # band 0 at the preset
GUESS_BAND15 = 1.45e9      # band 15 at the preset
GUESS_SLOPE  = 0.40        # relative gain (1/V)
GUESS_CORNER = {"ss": 0.84, "ff": 1.2}
GUESS_LOW    = 0.90
GUESS_HIGH   = 1.15


def _guess(band, v):
    corner, _, _ = spice.corner()
    period = 1 / GUESS_BAND15 + (15 - band) * (1 / GUESS_BAND0 - 1 / GUESS_BAND15) / 15
    return GUESS_CORNER.get(corner[:2], 1.0) * (1 + GUESS_SLOPE * (v - PRESET)) / period


def _settle(low):
    return max(SETTLE, 2 / low)


def _sizing(low, high):
    """Stop time, time step and settling time for a frequency between low and high."""
    return _settle(low) + CYCLES / low, 1 / (STEPS * high), _settle(low)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bench_deck(band, plan, prefix):
    bits = " ".join("vdd" if (band >> k) & 1 else "0" for k in (3, 2, 1, 0))
    runs = "\n".join(f"alter Vctrl dc = {v:.2f}\n"
                     f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
                     f"wrdata {prefix}_{v:.2f} v(vco_out)"
                     for v, stop, step, _ in plan)
    return f"""
* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0 {{vdd}}
Vpd    pd     0 0
Vref   ref    0 0
Vbyp   bypass 0 0
Vctrl  vsrc   0 {PRESET}
Rctrl  vsrc   vctrl {R_SOURCE:g}

* ----------------------------------------------------------------------------
* Oscillator and its loads
* ----------------------------------------------------------------------------
xbias   vdd 0 pd ibias_cp ibias_vco bias
XMcp    ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81
xvco    vdd 0 vctrl ibias_vco pd {bits} vco_out vco
xdiv2   vdd 0 vco_out pd div2_out div2
Cdiv    div2_out 0 {DIV_LOAD:g}
xclkbuf vdd 0 vco_out ref bypass pd clk_out clkbuf
Cload   clk_out  0 {CLK_LOAD:g}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.ic v({KICK_NODE})=0
.option method=trap
.save v(vco_out)
.control
set num_threads=1
{runs}
.endc
"""


def run_band(band, plan, name):
    """Frequency and whole periods at each point of the plan."""
    _, _, folder = spice.environment()
    corner, vdd, _ = spice.corner()
    prefix = folder / name
    spice.run(name, spice.deck(f"{name} at {corner}", bench_deck(band, plan, prefix)))

    found = {}
    for v, _, step, settle in plan:
        table = folder / f"{name}_{v:.2f}"
        t, wave = spice.wrdata(table, ["vco_out"])["vco_out"]
        table.unlink()
        try:
            edges = measure.crossings(t, wave, vdd / 2, "rise")
            edges = edges[edges >= settle]
            f = measure.frequency(t, wave, vdd / 2, settle)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"band {band} at {v:.2f} V: {error}") from None
        found[v] = (f, edges.size - 1, step)
    return found


def sweep_band(band):
    """Tuning curve of one band (Hz at each point of VCTRL)."""
    plan = [(v, *_sizing(GUESS_LOW * _guess(band, v), GUESS_HIGH * _guess(band, v)))
            for v in VCTRL]
    found = run_band(band, plan, f"vco_band{band}")

    def fits(v):
        f, cycles, step = found[v]
        return cycles >= MIN_CYCLES and f * step * MIN_STEPS <= 1

    again = [v for v in VCTRL if not fits(v)]
    if again:
        plan = [(v, *_sizing(0.8 * found[v][0], 1.25 * found[v][0])) for v in again]
        found.update(run_band(band, plan, f"vco_band{band}_again"))
    missed = [v for v in VCTRL if not fits(v)]
    if missed:
        raise spice.SimulationError(f"band {band} at {', '.join(f'{v:.2f}' for v in missed)} V "
                                    f"gives fewer than {MIN_CYCLES} periods or {MIN_STEPS} steps a period")
    return np.array([found[v][0] for v in VCTRL])


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot_tuning(csv_path, png_path):
    """Tuning curves of every band from the bench's table."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = np.loadtxt(csv_path, delimiter=",", skiprows=1, ndmin=2)
    if table.shape[1] != 3 or table.shape[0] == 0:
        raise measure.MeasureError(f"{csv_path} is not a band, vctrl, f_hz table")
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 1, 16))
    for band in range(16):
        rows = table[table[:, 0] == band]
        if rows.size:
            axes.plot(rows[:, 1], rows[:, 2] / 1e9, marker="o", markersize=3,
                      color=colours[band], label=str(band))
    axes.axvline(PRESET, color="grey", linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("oscillator tuning by band")
    axes.grid(True, alpha=0.3)
    axes.legend(title="band", ncol=2, fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    _, _, folder = spice.environment()
    corner, _, _ = spice.corner()
    start = spice.cpu_seconds()

    curves = {band: sweep_band(band) for band in BANDS}
    volts = np.array(VCTRL)
    preset = VCTRL.index(PRESET)

    with open(folder / "vco_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "f_hz"])
        for band in BANDS:
            for v, f in zip(VCTRL, curves[band]):
                writer.writerow([band, f"{v:.2f}", f"{f:.6e}"])

    # range and overlap
    spice.report("f_low_ghz", curves[0][0] / 1e9)
    spice.report("f_high_ghz", curves[15][-1] / 1e9)
    spice.report("overlap_pct", measure.band_overlap_pct(
        [(curve.min(), curve.max()) for curve in curves.values()]))
    spice.report("f_band0_preset_ghz", curves[0][preset] / 1e9)
    spice.report("f_band15_preset_ghz", curves[15][preset] / 1e9)

    # gain linearity, one line a band
    for band in BANDS:
        spice.report("kvco_ratio", measure.kvco_ratio(volts, curves[band], TRIM, PRESET))

    # gain near the top ratio
    nearest = min(BANDS, key=lambda b: abs(np.log(curves[b][preset] / TARGET)))
    below, above = preset - 1, preset + 1
    kvco = (curves[nearest][above] - curves[nearest][below]) / (volts[above] - volts[below])
    print(f"{corner}: band {nearest} nearest {TARGET / 1e9:g} GHz at {PRESET} V "
          f"({curves[nearest][preset] / 1e9:.4f} GHz)", file=sys.stderr)
    spice.report("kvco_mhz_per_v", kvco / 1e6)
    print(f"{corner}: {spice.cpu_seconds() - start:.0f} s of simulator CPU", file=sys.stderr)
