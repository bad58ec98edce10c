# ----------------------------------------------------------------------------
# jitter.py     random-jitter estimate from device noise
# ----------------------------------------------------------------------------
"""Random jitter of the locked loop from simulated sensitivities and device noise.

This is an estimate, not a noise simulation of the loop.  ngspice has no
periodic noise analysis and its devices are silent in transient, so every
source is a one-sided PSD referred to one of the points below, shaped to
output phase noise with the model's sampled loop, and integrated over the
jitter band.  The sources are taken as uncorrelated, so their variances add.

Phase noise S_phi is one-sided, in rad^2/Hz; L(f) = S_phi / 2 in dBc/Hz.
"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from txpll import spice
from txpll.model import BANDS, CODES, RATIOS, PumpTable, TuningCurve, open_loop

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
BAND        = (1e4, 25e6)        # integration band (Hz)
GRID_POINTS = 2000               # log grid over the band
REPORT_AT   = 1e6                # offset of the phase-noise column (Hz)
BOLTZMANN   = 1.380649e-23
KELVIN      = 273.15

DECKS = spice.ROOT / "bench" / "noise"

# Timing stages from the oscillator or ref pin to the pump switches.  Each is
# taken as the edge deck's minimum inverter with a fanout of two, which errs
# high for the wider stages, whose loads grow with them.
#   divider:  div2 clkb, clk, q, qb, out; mmd in_b, ck0, rqb, out
#   detector: ref and fb each through the buffer pair, edge latch qb and q,
#             gate x, p, splitter and driver
DIVIDER_STAGES  = 9
DETECTOR_STAGES = 16

# band of the white-plus-flicker fits (Hz)
FIT_BAND = (1e4, 25e6)

# plateau of S_v (2 pi f)^2 at the stage output, where its load is a capacitor
PLATEAU = (3e9, 3e10)


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
POINTS = {
    "vco_frequency":  "Hz^2/Hz, frequency noise of the free-running oscillator output",
    "input_time":     "s^2/Hz, timing noise of fb against ref at the detector input",
    "pump_current":   "A^2/Hz, noise current at the pump output averaged over the cycle",
    "filter_voltage": "V^2/Hz, noise voltage in series with the filter resistor",
}


@dataclass(frozen=True)
class Source:
    """One-sided PSD white + flicker / f in the unit of its point."""

    name:    str
    point:   str         # a key of POINTS
    white:   float
    flicker: float       # unit x Hz


class JitterError(ValueError):
    pass


def check_sources(sources):
    """The sources as a list, or JitterError on anything the shaping can't take."""
    sources = list(sources)
    if not sources:
        raise JitterError("no noise sources")
    names = set()
    for source in sources:
        if not isinstance(source, Source):
            raise JitterError(f"{source!r} is not a Source")
        if not isinstance(source.name, str) or not source.name.strip():
            raise JitterError(f"source {source!r} has no name")
        if source.name in names:
            raise JitterError(f"two sources are named {source.name!r}")
        names.add(source.name)
        if source.point not in POINTS:
            raise JitterError(f"{source.name}: unknown point {source.point!r}")
        for part in ("white", "flicker"):
            value = getattr(source, part)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
                raise JitterError(f"{source.name}: {part} = {value!r} is not a number")
            if not math.isfinite(value) or value < 0:
                raise JitterError(f"{source.name}: {part} = {value!r} is not a finite PSD >= 0")
    return sources


def spectrum(source, f_hz):
    """One-sided PSD of a source at f_hz, in its point's unit: white + flicker / f."""
    return source.white + source.flicker / np.asarray(f_hz, dtype=float)


# ----------------------------------------------------------------------------
# Loop at lock
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class LockedLoop:
    """The sampled loop at lock and the block figures the injections need."""

    loop:   object          # SampledLoop
    gain:   float           # pump pulse gain (A), charge per cycle over ref/fb offset
    kvco:   float           # oscillator gain at lock (Hz/V)
    divide: int
    fref:   float
    r:      float           # filter R (Ohm), C1 and C2 (F)
    c1:     float
    c2:     float
    tau:    float           # lag of the oscillator's control path (s)

    @property
    def output_hz(self):
        return self.divide * self.fref


def locked_loop(params, ratio, band, icp, vctrl):
    """LockedLoop at the band, code, ratio and vctrl of a trimmed lock."""
    if ratio not in RATIOS or band not in range(BANDS) or icp not in range(CODES):
        raise JitterError(f"no loop at ratio {ratio!r}, band {band!r}, code {icp!r}")
    pump = PumpTable(params["pump"], icp)
    curve = TuningCurve(params["vco"]["vctrl_v"], params["vco"]["f_hz"][band])
    lpf = params["filter"]
    return LockedLoop(loop=open_loop(params, ratio, band, icp, vctrl),
                      gain=pump.lock_gain(vctrl),
                      kvco=curve.gain(vctrl), divide=RATIOS[ratio],
                      fref=params["fref_hz"], r=lpf["r_ohm"], c1=lpf["c1_f"],
                      c2=lpf["c2_f"], tau=params["vco"]["control_tau_s"])


# ----------------------------------------------------------------------------
# Shaping
# ----------------------------------------------------------------------------

def _rejected(locked, f_hz):
    """|1 / (1 + L)|^2, the loop's high-pass on noise added after the detector."""
    return np.abs(1 - locked.loop.closed(f_hz)) ** 2


def _tracked(locked, f_hz):
    """|L / (1 + L)|^2, the loop's low-pass on noise at the detector input."""
    return np.abs(locked.loop.closed(f_hz)) ** 2


def vco_frequency(locked, f_hz):
    """Output phase per oscillator frequency noise (rad^2/Hz per Hz^2/Hz).

    phi = 2 pi integral(df dt), so the free-running oscillator has
    S_phi = S_f / f^2, and the loop removes it below its bandwidth:

        S_phi_out = S_f / f^2 |1 / (1 + L)|^2
    """
    return _rejected(locked, f_hz) / f_hz ** 2


def input_time(locked, f_hz):
    """Output phase per timing noise of fb against ref (rad^2/Hz per s^2/Hz).

    In band, a time shift t at the detector input moves fb, and with it the
    output edges, by t.  At the output that is 2 pi f_out t radians, N times
    the detector's 2 pi fref t:

        S_phi_out = (2 pi f_out)^2 S_t |L / (1 + L)|^2
    """
    return (2 * np.pi * locked.output_hz) ** 2 * _tracked(locked, f_hz)


def pump_current(locked, f_hz):
    """Output phase per pump current noise (rad^2/Hz per A^2/Hz).

    The pump puts gain x t of charge into the filter each period for an
    offset t, so a current i averaged over the period Tref is an offset
    t = i Tref / gain at the detector input:

        S_phi_out = (2 pi f_out Tref / gain)^2 S_i |L / (1 + L)|^2
    """
    return (1 / (locked.fref * locked.gain)) ** 2 * input_time(locked, f_hz)


def filter_voltage(locked, f_hz):
    """Output phase per noise voltage in series with R (rad^2/Hz per V^2/Hz).

    With the pump open, v_n in series with R and C1 against C2 gives

        vctrl = v_n C1 / (C1 + C2) / (1 + s R C1 C2 / (C1 + C2)),

    and vctrl reaches the oscillator through the control lag 1 / (1 + s tau).
    The frequency noise Kvco^2 |H|^2 S_v then acts like the oscillator's own:

        S_phi_out = Kvco^2 |H(f)|^2 S_v / f^2 |1 / (1 + L)|^2
    """
    s = 2j * np.pi * f_hz
    series = locked.c1 * locked.c2 / (locked.c1 + locked.c2)
    control = (locked.c1 / (locked.c1 + locked.c2) / (1 + s * locked.r * series)
               / (1 + s * locked.tau))
    return locked.kvco ** 2 * np.abs(control) ** 2 * vco_frequency(locked, f_hz)


SHAPING = {"vco_frequency": vco_frequency, "input_time": input_time,
           "pump_current": pump_current, "filter_voltage": filter_voltage}


def output_noise(locked, source, f_hz):
    """S_phi_out (rad^2/Hz) of one source at f_hz."""
    f_hz = np.asarray(f_hz, dtype=float)
    return spectrum(source, f_hz) * SHAPING[source.point](locked, f_hz)


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def grid(band=BAND, points=GRID_POINTS):
    low, high = band
    if not 0 < low < high or points < 2:
        raise JitterError(f"band {band} with {points} points is not a log grid")
    return np.geomspace(low, high, points)


def integrate(f_hz, s_phi):
    """Integral of S_phi df (rad^2) on a log grid, trapezoids in ln f of S_phi f."""
    f_hz = np.asarray(f_hz, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f_hz.ndim != 1 or f_hz.size < 2 or s_phi.shape != f_hz.shape:
        raise JitterError("phase noise and frequencies differ in shape")
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0):
        raise JitterError("phase noise holds a negative or non-finite value")
    if np.any(f_hz <= 0) or np.any(np.diff(f_hz) <= 0):
        raise JitterError("frequencies are not positive and ascending")
    return float(np.trapezoid(s_phi * f_hz, np.log(f_hz)))


def rms_jitter(variance, output_hz):
    """rms jitter (s) of an output at output_hz with phase variance (rad^2)."""
    return math.sqrt(variance) / (2 * math.pi * output_hz)


def dbc(s_phi):
    """L(f) in dBc/Hz from one-sided S_phi."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


@dataclass(frozen=True)
class Estimate:
    sources:   list
    f_hz:      np.ndarray
    spectra:   dict         # name: S_phi_out (rad^2/Hz) on f_hz
    variance:  dict         # name: rad^2 over the band
    output_hz: float

    @property
    def total_variance(self):
        return sum(self.variance.values())

    @property
    def jitter_s(self):
        return rms_jitter(self.total_variance, self.output_hz)

    def share(self, name):
        """Share of the total phase variance (0 to 1)."""
        return self.variance[name] / self.total_variance

    def at(self, name, f_hz=REPORT_AT):
        """S_phi_out of one source at f_hz, read off the grid."""
        return float(np.interp(np.log(f_hz), np.log(self.f_hz), self.spectra[name]))


def estimate(locked, sources, band=BAND, points=GRID_POINTS):
    """Output phase noise of every source and the jitter over the band."""
    sources = check_sources(sources)
    f_hz = grid(band, points)
    spectra, variance = {}, {}
    for source in sources:
        spectra[source.name] = output_noise(locked, source, f_hz)
        variance[source.name] = integrate(f_hz, spectra[source.name])
    if sum(variance.values()) <= 0:
        raise JitterError("the sources give no phase noise in the band")
    return Estimate(sources, f_hz, spectra, variance, locked.output_hz)


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def table(result):
    """Lines of the share table, largest share first."""
    width = max(len(source.name) for source in result.sources)
    lines = [f"{'source':<{width}}  {'point':<14}  {'share %':>7}  {'dBc/Hz at 1 MHz':>15}"]
    for source in sorted(result.sources, key=lambda s: -result.variance[s.name]):
        at = result.at(source.name)
        level = dbc(at) if at > 0 else -math.inf
        lines.append(f"{source.name:<{width}}  {source.point:<14}  "
                     f"{100 * result.share(source.name):7.2f}  {level:15.1f}")
    lines.append(f"{'total':<{width}}  {'':<14}  {100.0:7.2f}  "
                 f"{dbc(sum(result.at(s.name) for s in result.sources)):15.1f}")
    return lines


def phase_noise(result, f_hz):
    """L(f) of the output in dBc/Hz at f_hz, every source summed."""
    return float(dbc(sum(result.at(source.name, f_hz) for source in result.sources)))


def write_spectra(result, path):
    """CSV of S_phi_out (rad^2/Hz) against offset, one column a source and the total."""
    names = [source.name for source in result.sources]
    total = sum(result.spectra[name] for name in names)
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", *names, "total"])
        for k, f in enumerate(result.f_hz):
            writer.writerow([f"{f:.6e}", *(f"{result.spectra[name][k]:.6e}" for name in names),
                             f"{total[k]:.6e}"])


def read_spectra(path):
    """Offsets and {column: S_phi} from a CSV of write_spectra."""
    with Path(path).open(newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "frequency_hz" or rows[0][-1] != "total":
        raise JitterError(f"{path} is not a phase-noise table")
    try:
        values = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError as error:
        raise JitterError(f"{path}: {error}") from None
    if values.shape[1] != len(rows[0]) or not np.all(np.isfinite(values)):
        raise JitterError(f"{path} has ragged or non-finite rows")
    return values[:, 0], {name: values[:, k] for k, name in enumerate(rows[0]) if k > 0}


# ----------------------------------------------------------------------------
# Sources from the blocks
# ----------------------------------------------------------------------------

def white_flicker(f_hz, psd, band=FIT_BAND):
    """(white, flicker) >= 0 of white + flicker / f fitted to psd in the band.

    Least squares on the relative error, so every point of the log grid
    counts alike.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f_hz.shape != psd.shape or f_hz.ndim != 1:
        raise JitterError("spectrum and frequencies differ in shape")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise JitterError("spectrum holds a value that is not finite and positive")
    keep = (f_hz >= band[0]) & (f_hz <= band[1])
    if np.count_nonzero(keep) < 4:
        raise JitterError(f"fewer than 4 points of the spectrum in {band[0]:g} to {band[1]:g} Hz")
    f_hz, psd = f_hz[keep], psd[keep]
    system = np.column_stack([1 / psd, 1 / (f_hz * psd)])
    (white, flicker), _ = nnls(system, np.ones_like(psd))
    return float(white), float(flicker)


def _run(deck, name, values, header=None):
    default, netlist, _ = spice.environment()
    path = DECKS / f"{deck}.spice"
    if not path.is_file():
        raise spice.SimulationError(f"missing deck {path}")
    lines = [f"* {name}", f".include {header or default}", f".include {netlist}"]
    if values:
        lines.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items()))
    lines += [f".include {path}", ".end"]
    log = spice.run(name, "\n".join(lines) + "\n")

    # KLU breaks .noise, so the decks ask for Sparse and the log must show it
    if "Using SPARSE" not in log or "Using KLU" in log:
        raise spice.SimulationError(f"{name} did not run on the Sparse solver")
    return log


def gated(white, flicker, duty):
    """(white, flicker) of a noise current let through for a share duty of each period.

    Gating multiplies the noise by a window w(t) of mean d.  White noise
    gives d S_w.  A slow (flicker) process is scaled by the window's mean,
    d^2 S_f / f, and its images at multiples of fref fold only white noise
    into the band.
    """
    if not 0 < duty < 1:
        raise JitterError(f"duty {duty!r} is not a share of the period")
    return duty * white, duty ** 2 * flicker


def pump_source(params, icp, vctrl, header=None, tag=""):
    """Pump current noise at lock, averaged over the reference period.

    .noise gives S_i of the pump with UP and DN both on at the trimmed code
    and vctrl.  At lock both are on for the reset pulse t_r of each period
    and the pump is taken as silent otherwise, so the noise reaches the
    filter gated with duty t_r fref.
    """
    bits = {f"icp{k}": (icp >> k) & 1 for k in range(6)}
    _run("pump", f"noise_pump{tag}", {"hold": vctrl, **bits}, header)
    f_hz, density = spice.table("pump_noise.txt", ["current"])["current"]
    duty = params["detector"]["reset_delay_s"] * params["fref_hz"]
    white, flicker = gated(*white_flicker(f_hz, density ** 2), duty)
    return Source("pump, UP and DN on", "pump_current", white, flicker)


def filter_source(params):
    """Thermal noise 4 k T R of the filter resistor (res_high_po has no flicker model)."""
    kelvin = params["temp_c"] + KELVIN
    return Source("filter R", "filter_voltage", 4 * BOLTZMANN * kelvin * params["filter"]["r_ohm"], 0.0)


def stage_timing(f_hz, output, referred, vdd, slopes, plateau=PLATEAU):
    """(white variance s^2 per edge, flicker s^2) of one stage crossing its threshold.

    Near the threshold the output is a capacitor C charged by the devices'
    noise current, so S_v (2 pi f)^2 is flat at S_i / C^2 where C dominates.
    An edge of slope k spends t_w = vdd / k switching, in which the node
    gathers a noise voltage of variance S_i t_w / (2 C^2), and the edge
    moves by that over k:

        sigma_t^2 = S_i / C^2 vdd / (2 k^3)

    Slow noise moves the threshold instead: the input-referred flicker
    b / f over the input edge's slope (the stage before has the same) gives
    a timing PSD b / (k^2 f).  Both average over the rising and falling
    slopes in slopes.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    output = np.asarray(output, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if not np.all(np.isfinite(slopes)) or np.any(slopes <= 0):
        raise JitterError(f"edge slopes {slopes} are not positive")
    flat = (f_hz >= plateau[0]) & (f_hz <= plateau[1])
    if np.count_nonzero(flat) < 3:
        raise JitterError("the noise run does not reach the capacitive plateau")
    charging = output[flat] * (2 * np.pi * f_hz[flat]) ** 2
    if not np.all(np.isfinite(charging)) or np.any(charging <= 0) or charging.max() > 2 * charging.min():
        raise JitterError("the stage output is not capacitive over the plateau band")
    current = float(np.median(charging))
    variance = float(np.mean(current * vdd / (2 * slopes ** 3)))
    _, flicker = white_flicker(f_hz, referred, (f_hz[0], 1e6))
    return variance, float(np.mean(flicker / slopes ** 2))


def edge_source(name, stages, variance, flicker, fref):
    """Timing noise of fb against ref from stages alike in a path.

    Edges a reference period apart are taken as independent, so N stages of
    per-edge variance sigma^2 give a white timing PSD 2 N sigma^2 / fref
    (one-sided, up to fref / 2), and their flicker adds N times.
    """
    return Source(f"{name} ({stages} stages)", "input_time", 2 * stages * variance / fref,
                  stages * flicker)


def edge_sources(params, header=None, tag=""):
    """Divider and detector edge noise as timing noise of fb against ref."""
    log = _run("edge", f"noise_edge{tag}", {}, header)
    found = spice.measures(log, ["threshold", "bias_out", "rise_slope", "fall_slope"])
    table = spice.table("edge_noise.txt", ["output", "referred"])
    f_hz, output = table["output"]
    referred = table["referred"][1]
    variance, flicker = stage_timing(f_hz, output ** 2, referred ** 2, params["vdd_v"],
                                     [found["rise_slope"], found["fall_slope"]])
    return [edge_source("divider edges", DIVIDER_STAGES, variance, flicker, params["fref_hz"]),
            edge_source("detector edges", DETECTOR_STAGES, variance, flicker, params["fref_hz"])]


def block_sources(params, icp, vctrl, header=None, tag=""):
    """Pump, filter, divider and detector sources at the corner of the run."""
    return [pump_source(params, icp, vctrl, header, tag), filter_source(params),
            *edge_sources(params, header, tag)]
