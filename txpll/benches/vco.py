# ----------------------------------------------------------------------------
# vco.py       oscillator tuning curves over every band
# ----------------------------------------------------------------------------
"""Tuning curves of the oscillator, loaded by div2 and clkbuf as in the top.

bench/vco/sweep.spice steps every band through the sweep points with alter,
and every point starts again from its own operating point, so the V-to-I and
the fixed current are settled when the ring starts.  The frequency is read on
the ring node n3, whose slow edges interpolate to a small fraction of a
picosecond.  bench/drift/drift.spice reruns bands 0, 8 and 15 at the preset
over temperature and supply at the corner's process, all in one session.
"""

import csv
import re
import sys

import numpy as np

from txpll import measure, spice

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
BANDS    = range(16)
VCTRL    = (0.45, 0.60, 0.70, 0.75, 0.85, 0.95, 1.00, 1.10, 1.25)
PRESET   = 0.85            # centre of the linearity row and of the guesses
PRESET_SHARE = 0.472       # the lpf's preset divider, a share of VDD
TRIM     = (0.60, 1.10)
LOCK     = (0.65, 1.05)    # ends of the lock region
END_SPAN = 0.05            # half-width of the secant taken at each end
SWEEP_PLACES = 2           # decimals of vctrl in the sweep decks
TARGET   = 1.0e9

# Drift at fixed codes: bands at the preset over temperature and supply
DRIFT_BANDS  = (0, 8, 15)
DRIFT_TEMPS  = (-40, 27, 125)
DRIFT_SUPPLY = (0.95, 1.0, 1.05)
NOMINAL_VDD  = 1.8
LEAK_TEMP    = 125
LEAK_VCTRL   = (0.45, 0.85, 1.25)

# ring node held low at the operating point, left out of the guesses
KICK_NODE = "xvco.n1"

# The period on n3 settles to 3e-5 within 3 ns of the kick, and then beats
# against the time step by about 2e-5 over four periods, which four whole
# periods average out.  The step per period is kept, because its bias of
# about -0.08% in frequency would otherwise move the Kvco ratios.
SETTLE     = 3e-9          # at least, and one period
CYCLES     = 4             # whole periods measured after settling
MIN_CYCLES = 3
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

# Every sweep and drift point starts its operating point from the plain op
# of this point, without the kick.  At tt Newton then converges directly,
# where from zero it needs gmin stepping and about 700 iterations, and the
# frequencies are the same to the last bit.  A guess taken with the kick
# held was too close for band 8, where Newton stopped early and moved the
# frequency by up to 235 ppm.
GUESS_POINT  = (8, PRESET)


def _guess(band, v):
    corner, _, _ = spice.corner()
    period = 1 / GUESS_BAND15 + (15 - band) * (1 / GUESS_BAND0 - 1 / GUESS_BAND15) / 15
    return GUESS_CORNER.get(corner[:2], 1.0) * (1 + GUESS_SLOPE * (v - PRESET)) / period


def _settle(low):
    return max(SETTLE, 1 / low)


def _sizing(low, high):
    """Stop time, time step and settling time for a frequency between low and high."""
    return _settle(low) + CYCLES / low, 1 / (STEPS * high), _settle(low)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def guesses(nodeset):
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in nodeset.items())


def plan_lines(plan, places=6):
    """The run list of bench/vco/sweep.spice as .csparam lines, one a point.

    vctrl is written with places decimals and the times with four digits.
    """
    lines = [f".csparam points={len(plan)}"]
    for point, (band, v, stop, step, _) in enumerate(plan):
        lines.append(f".csparam band_{point}={band} vctrl_{point}={v:.{places}f} "
                     f"stop_{point}={stop:.4g} step_{point}={step:.4g}")
    return lines


def wrapper(title, header, deck, params, nodeset=None, lines=()):
    """Header, cells, .param values, extra lines and .nodeset ahead of a plain deck."""
    _, netlist, _ = spice.environment()
    values = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    text = [f"* {title}", f".include {header}", f".include {netlist}"]
    if values:
        text.append(f".param {values}")
    text += lines
    if nodeset:
        text.append(guesses(nodeset))
    text.append(f".include {spice.ROOT / deck}")
    return "\n".join(text) + "\n.end\n"


def operating_point(band=GUESS_POINT[0], v=GUESS_POINT[1]):
    """Node voltages of one sweep point, as .nodeset guesses for the others."""
    header, _, folder = spice.environment()
    corner, _, _ = spice.corner()
    raw = folder / "vco_guess.raw"
    spice.run("vco_guess", wrapper(f"vco_guess at {corner}", header, "bench/vco/guess.spice",
                                   {"band": band, "vctrl": v}))
    return spice.operating_point(raw, skip=(KICK_NODE,))


def run_plan(plan, name, nodeset, places=6):
    """Frequency and whole periods at each (band, vctrl) of the plan, one session."""
    header, _, _ = spice.environment()
    corner, vdd, _ = spice.corner()
    spice.run(name, wrapper(f"{name} at {corner}", header, "bench/vco/sweep.spice", {},
                            nodeset, plan_lines(plan, places)))

    found = {}
    for point, (band, v, _, step, settle) in enumerate(plan):
        t, wave = spice.table(f"sweep_{point}.txt", ["ring"])["ring"]
        try:
            edges = measure.crossings(t, wave, vdd / 2, "rise")
            edges = edges[edges >= settle]
            f = measure.frequency(t, wave, vdd / 2, settle)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"band {band} at {v:.3f} V: {error}") from None
        found[band, v] = (f, edges.size - 1, step)
    return found


def sweep(points, nodeset):
    """Tuning curves of every band (Hz at each of its points).

    vctrl is written with two decimals, so the preset point of the end bands
    runs at the preset rounded to 10 mV.
    """
    plan = [(band, v, *_sizing(GUESS_LOW * _guess(band, v), GUESS_HIGH * _guess(band, v)))
            for band in BANDS for v in points[band]]
    found = run_plan(plan, "vco_sweep", nodeset, SWEEP_PLACES)

    def fits(key):
        f, cycles, step = found[key]
        return cycles >= MIN_CYCLES and f * step * MIN_STEPS <= 1

    again = [key for key in found if not fits(key)]
    if again:
        plan = [(band, v, *_sizing(0.8 * found[band, v][0], 1.25 * found[band, v][0]))
                for band, v in again]
        found.update(run_plan(plan, "vco_sweep_again", nodeset, SWEEP_PLACES))
    missed = [key for key in found if not fits(key)]
    if missed:
        raise spice.SimulationError(", ".join(f"band {band} at {v:.2f} V" for band, v in missed)
                                    + f" gives fewer than {MIN_CYCLES} periods or {MIN_STEPS} steps a period")
    return {band: np.array([found[band, v][0] for v in points[band]]) for band in BANDS}


def slope_at(volts, curve, centre):
    """Secant of a tuning curve over END_SPAN either side of centre (Hz/V)."""
    points = []
    for v in (centre - END_SPAN, centre + END_SPAN):
        match = np.flatnonzero(np.abs(volts - v) <= 1e-6)
        if match.size != 1:
            raise measure.MeasureError(f"sweep has no point at {v:.2f} V")
        points.append(curve[match[0]])
    return (points[1] - points[0]) / (2 * END_SPAN)


# ----------------------------------------------------------------------------
# Drift and input leakage
# ----------------------------------------------------------------------------

def header_copy(name, temp, vdd):
    """The corner header with its .temp and supply replaced, in the run folder."""
    header, _, folder = spice.environment()
    text = header.read_text()
    text, temps = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.M)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:.4g}", text, flags=re.M)
    if temps != 1 or supplies != 1:
        raise spice.SimulationError(f"{header} does not hold exactly one .temp and one .param vdd line")
    path = folder / f"{name}_header.spice"
    path.write_text(f"* copy of the corner header with .temp and .param vdd changed\n{text}")
    return path


def drift(vctrl, nodeset):
    """Frequency of bands 0, 8 and 15 at vctrl over DRIFT_TEMPS and DRIFT_SUPPLY, one session."""
    header, _, _ = spice.environment()
    corner, _, _ = spice.corner()
    spice.run("drift", wrapper(f"drift at {corner}", header, "bench/drift/drift.spice",
                               {"vctrl_v": vctrl}, nodeset))
    found = {}
    for temp in DRIFT_TEMPS:
        for share in DRIFT_SUPPLY:
            vdd = share * NOMINAL_VDD
            for band in DRIFT_BANDS:
                name = f"drift_{temp:+d}c_{vdd:.2f}_band{band}".replace("+", "p").replace("-", "m")
                t, wave = spice.table(name, ["ring"])["ring"]
                step = np.diff(t).max()
                try:
                    rough = measure.frequency(t, wave, vdd / 2, t[-1] / 2)
                    settle = _settle(rough)
                    f = measure.frequency(t, wave, vdd / 2, settle)
                    edges = measure.crossings(t, wave, vdd / 2, "rise")
                except measure.MeasureError as error:
                    raise spice.SimulationError(f"drift band {band} at {temp} C, {vdd:.3f} V: {error}") from None
                cycles = np.count_nonzero(edges >= settle) - 1
                if cycles < MIN_CYCLES or f * step * MIN_STEPS > 1:
                    raise spice.SimulationError(f"drift band {band} at {temp} C, {vdd:.3f} V runs at "
                                                f"{f / 1e9:.3f} GHz, outside the sizing of bench/drift/drift.spice")
                found[band, temp, vdd] = f
    return found


def vctrl_leak():
    """DC current drawn from vctrl at LEAK_VCTRL and LEAK_TEMP (A)."""
    _, vdd, _ = spice.corner()
    header = header_copy("leak", LEAK_TEMP, vdd)
    log = spice.run("leak", wrapper("leak", header, "bench/drift/leak.spice", {}))
    values = re.findall(r"^\s*-i\(vctrl\)\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
    if len(values) != len(LEAK_VCTRL):
        raise spice.SimulationError(f"leak deck printed {len(values)} currents, expected {len(LEAK_VCTRL)}")
    return [float(value) for value in values]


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

    # The end bands also run at the preset the lpf makes at this supply.
    _, vdd, _ = spice.corner()
    preset_v = round(PRESET_SHARE * vdd, 3)
    extra = () if any(abs(preset_v - v) < 1e-6 for v in VCTRL) else (preset_v,)
    points = {band: tuple(sorted(VCTRL + (extra if band in (0, 15) else ())))
              for band in BANDS}
    nodeset = operating_point()
    found = sweep(points, nodeset)
    curves = {band: np.array([f for v, f in zip(points[band], found[band]) if v in VCTRL])
              for band in BANDS}
    at_preset = {band: found[band][points[band].index(preset_v)] for band in (0, 15)}
    volts = np.array(VCTRL)
    preset = VCTRL.index(PRESET)

    with open(folder / "vco_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "f_hz"])
        for band in BANDS:
            for v, f in zip(points[band], found[band]):
                writer.writerow([band, f"{v:.3f}", f"{f:.6e}"])

    # range and overlap
    spice.report("f_low_ghz", curves[0][0] / 1e9)
    spice.report("f_high_ghz", curves[15][-1] / 1e9)
    spice.report("overlap_pct", measure.band_overlap_pct(
        [(curve.min(), curve.max()) for curve in curves.values()]))
    print(f"{corner}: end bands read at the {preset_v:.3f} V preset", file=sys.stderr)
    spice.report("f_band0_preset_ghz", at_preset[0] / 1e9)
    spice.report("f_band15_preset_ghz", at_preset[15] / 1e9)

    # gain linearity, one line a band
    for band in BANDS:
        spice.report("kvco_ratio", measure.kvco_ratio(volts, curves[band], TRIM, PRESET))

    # gain at the ends of the lock region over the trim secant, two lines a band
    for band in BANDS:
        curve = curves[band]
        secant = (curve[VCTRL.index(TRIM[1])] - curve[VCTRL.index(TRIM[0])]) / (TRIM[1] - TRIM[0])
        for end in LOCK:
            spice.report("kvco_end_ratio", slope_at(volts, curve, end) / secant)

    # drift at fixed codes, one line a band
    drift_start = spice.cpu_seconds()
    table = drift(preset_v, nodeset)
    for band in DRIFT_BANDS:
        values = np.array([table[band, temp, share * NOMINAL_VDD]
                           for temp in DRIFT_TEMPS for share in DRIFT_SUPPLY])
        nominal = table[band, 27, NOMINAL_VDD]
        print(f"{corner}: band {band} at {preset_v:.3f} V over -40..125 C and "
              f"{DRIFT_SUPPLY[0] * NOMINAL_VDD:.2f}..{DRIFT_SUPPLY[-1] * NOMINAL_VDD:.2f} V: "
              f"{100 * (values.min() / nominal - 1):+.2f}% to {100 * (values.max() / nominal - 1):+.2f}% "
              f"of {nominal / 1e9:.4f} GHz at 27 C, {NOMINAL_VDD} V", file=sys.stderr)
        spice.report("drift_pct", 100 * (values.max() - values.min()) / nominal)
    with open(folder / "vco_drift.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "temp_c", "vdd_v", "vctrl_v", "f_hz"])
        for (band, temp, supply), f in sorted(table.items()):
            writer.writerow([band, temp, f"{supply:.3f}", f"{preset_v:.3f}", f"{f:.6e}"])
    print(f"{corner}: {spice.cpu_seconds() - drift_start:.0f} s of simulator CPU for the drift",
          file=sys.stderr)

    # input leakage at 125 C, one line a point
    # The kit's MOS models have no gate tunnelling (igcmod = igbmod = 0), and
    # vctrl reaches gates only, so this reads the junction and solver floor.
    for current in vctrl_leak():
        spice.report("vctrl_leak_na", current * 1e9 + 0.0)

    # gain near the top ratio
    nearest = min(BANDS, key=lambda b: abs(np.log(curves[b][preset] / TARGET)))
    below, above = preset - 1, preset + 1
    kvco = (curves[nearest][above] - curves[nearest][below]) / (volts[above] - volts[below])
    print(f"{corner}: band {nearest} nearest {TARGET / 1e9:g} GHz at {PRESET} V "
          f"({curves[nearest][preset] / 1e9:.4f} GHz)", file=sys.stderr)
    spice.report("kvco_mhz_per_v", kvco / 1e6)
    print(f"{corner}: {spice.cpu_seconds() - start:.0f} s of simulator CPU", file=sys.stderr)
