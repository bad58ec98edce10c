# ----------------------------------------------------------------------------
# ring_noise.py   oscillator frequency noise from device noise
# ----------------------------------------------------------------------------
"""Frequency noise of the free-running oscillator, one source a device group.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the ring's noise is put together from two kinds of run.

Ring devices.  Small charge kicks q in one transient give the phase shift
per unit charge at each ring node over the cycle,

    h(t) = -2 pi dt / (T q)                      (rad/C)

where dt is how much later the n1 edges come after the kick than the
free-running period predicts.  A device whose channel noise flows from node
a to node b sees h_ab(t) = h_b(t) - h_a(t), with h = 0 on a supply.  Each
device is then simulated alone at the terminal voltages of sixteen instants
of the cycle, and its drain-current noise fitted as S(t, f) = W(t) + F(t)/f.
White noise adds in power over the cycle, while flicker noise is slow and
adds coherently within a cycle:

    white   = mean over the cycle of h_ab(t)^2 W(t)   / (2 pi)^2
    flicker = (mean over the cycle of h_ab(t) sqrt(F(t)))^2 / (2 pi)^2

in Hz^2/Hz and Hz^2.  The flicker sum takes the channel current's direction
as fixed over the cycle.  The three stages are taken as copies, so each
ring group is three times its first stage.  A shorter kick train on n3 and
the ring's waveforms check that.

Bias.  The filter, the V-to-I, the follower, the summing mirrors and the
bias reach the ring only through the gate voltages pbias and nbias, so one
.noise run at the operating point takes as output

    f = gain_pbias v(pbias) + gain_nbias v(nbias)

and gives every device's share of the frequency noise.  The two gains come
from three transients: free running, and a small current drawn from each
node in turn.  The ring sits at its metastable point there, so the ring
devices and their loads are left out of that run's sources.

Every source is referred to "vco_frequency", one-sided, with the phase noise
L(f) = S(f) / (2 f^2).
"""

import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from txpll import measure, spice
from txpll.benches import vco as vco_bench
from txpll.jitter import Source
from txpll.measure import MeasureError

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
DECKS        = spice.ROOT / "bench" / "noise"
BAND         = 8
VCTRL        = 0.85
STEPS        = 200         # time steps a cycle, at least
INSTANTS     = 16          # bias points along the cycle
SETTLE       = 4           # cycles before anything is read
REFERENCE    = 6           # free-running cycles that give the period

# kicks
KICKS        = 24          # a train, for each of n1, vp1 and vn1
CHECKS       = 8           # on n3, for the symmetry check
KICK_CHARGE  = 2e-15
KICK_EDGE    = 2e-12
KICK_FLAT    = 1e-12
LINEAR_LIMIT = 0.1         # doubled kick against twice the single one

# A kick's phase shift has settled one cycle after it.  Trains two cycles
# apart, each kick read one cycle later, gave the ring's variance within 0.03%
# of trains three cycles apart read two cycles later (tt, band 8).
KICK_CYCLES  = 2           # whole cycles from one kick to the next
KICK_SETTLE  = 1           # whole cycles from a kick to the edge that gives its delay

# gain from the summing nodes
GAIN_CURRENT = 2e-6
GAIN_VOLTS   = 0.01
GAIN_MATCH   = 0.05        # tuning slope through the gains against the transient
GAIN_CYCLES  = 14
GUESS_LOW    = 0.8
GUESS_HIGH   = 1.25
# The tuning curve measured at the corner gives the free run's frequency
# within 0.1%, so runs sized from it take about 30% fewer steps than runs
# sized from the guess.
MEASURED_LOW  = 0.97
MEASURED_HIGH = 1.03

# fit of the spectra
# The kit's flicker falls slower than 1/f, so the white + flicker / f fit is
# taken where the loop passes the oscillator's noise to the output, from a
# twentieth of the bandwidth to the top of the jitter band.  Over 1 kHz to
# 100 MHz it read about 25% low near 1 MHz.
FIT_LOW      = 1e5
FIT_HIGH     = 2.5e7
OFFSET       = 1e6         # offset of the reported phase noise
TOTAL_MATCH  = 0.02        # device contributions against the total

# ring devices: kind, first-stage instance, drain, gate, source, group
RING = (
    ("mp", "XMP1", "n1",  "n3",    "vp1", "ring PMOS XMP1-3"),
    ("mn", "XMN1", "n1",  "n3",    "vn1", "ring NMOS XMN1-3"),
    ("mh", "XMH1", "vp1", "pbias", "vdd", "starving source XMH1-3"),
    ("mt", "XMT1", "vn1", "nbias", "vss", "starving sink XMT1-3"),
)
STAGES = 3

# Devices of the bias run by group.  The ring, its tap and band switches and
# the loads after the oscillator are not sources there.
BIAS_GROUPS = (
    ("summing mirror XMS1",               ("xvco.xms1",)),
    ("summing mirror XMS2",               ("xvco.xms2",)),
    ("summing mirror XMS3",               ("xvco.xms3",)),
    ("summing mirror XMS4",               ("xvco.xms4",)),
    ("summing diode XMS5A-XMS5D",         ("xvco.xms5a", "xvco.xms5b", "xvco.xms5c", "xvco.xms5d")),
    ("summing switches XMS6-XMS7",        ("xvco.xms6", "xvco.xms7")),
    ("fixed current XRF",                 ("xvco.xrf",)),
    ("fixed current XMF1",                ("xvco.xmf1",)),
    ("fixed-current amplifier XMF2-XMF5", ("xvco.xmf2", "xvco.xmf3", "xvco.xmf4", "xvco.xmf5")),
    ("fixed-current switches XMF0, XMF6", ("xvco.xmf0", "xvco.xmf6")),
    ("fixed-current nulling XRZF",        ("xvco.xrzf",)),
    ("low-pass XRL",                      ("xvco.xrl",)),
    ("drift correction XMC0-XMC4, XRC",   ("xvco.xmc0", "xvco.xmc1", "xvco.xmc2", "xvco.xmc3",
                                           "xvco.xmc4", "xvco.xrc")),
    ("V-to-I XRV",                        ("xvco.xrv",)),
    ("V-to-I low node XMX5",              ("xvco.xmx5",)),
    ("V-to-I amplifier XMX1-XMX4, XMX6, XRZX", ("xvco.xmx1", "xvco.xmx2", "xvco.xmx3", "xvco.xmx4",
                                                "xvco.xmx6", "xvco.xrzx")),
    ("V-to-I reference XRR1-XRR2, XMX7",  ("xvco.xrr1", "xvco.xrr2", "xvco.xmx7")),
    ("follower XMA1-XMA16, XRZA",         tuple(f"xvco.xma{k}" for k in range(1, 17)) + ("xvco.xrza",)),
    ("follower output XMA17-XMA18",       ("xvco.xma17", "xvco.xma18")),
    ("bias diode XMB0",                   ("xvco.xmb0",)),
    ("bias tails XMB2-XMB7",              tuple(f"xvco.xmb{k}" for k in range(2, 8))),
    ("controls XMI0-XMI9, XMB1",          tuple(f"xvco.xmi{k}" for k in range(10)) + ("xvco.xmb1",)),
    ("fast start XMQ0-XMQ16, XRT",        tuple(f"xvco.xmq{k}" for k in range(17)) + ("xvco.xrt",)),
    ("bias cell XMP1-XMP2",               ("xbias.xmp1", "xbias.xmp2")),
    ("bias cell XMN1-XMN2, XRS",          ("xbias.xmn1", "xbias.xmn2", "xbias.xrs")),
    ("bias cell XMO2",                    ("xbias.xmo2",)),
    ("bias cell start-up and switches",   ("xbias.xms1", "xbias.xms2", "xbias.xms3", "xbias.xmd1",
                                           "xbias.xmd2", "xbias.xmd3", "xbias.xmd4", "xbias.xmd5",
                                           "xbias.xmo1")),
)
BIAS_LEFT_OUT = re.compile(r"^(xvco\.(xmh|xmp|xmn|xmt|xmr|xmk|xw|xb)\d*|xdiv2\..*|xclkbuf\..*|xmcp)$")


# ----------------------------------------------------------------------------
# Reductions
# ----------------------------------------------------------------------------

def kick_shifts(edges, starts, period, settle=2):
    """Phase (cycles) and edge delay (s) of each kick, from rising edge times.

    A kick's phase is read from the last edge before it starts.  Its delay
    is that of the first edge at least settle periods after the kick,
    against the free-running period, so a train of kicks needs no unkicked
    run.
    """
    edges = measure._increasing(edges, "edges", 4)
    starts = measure._increasing(starts, "kick times", 1)
    period = measure._number(period, "period", positive=True)
    phases, delays = [], []
    for start in starts:
        before = edges[edges < start]
        after = edges[edges >= start + settle * period]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"no edge either side of the kick at {start:.4g} s")
        span = after[0] - before[-1]
        cycles = np.round(span / period)
        delay = span - cycles * period
        if abs(delay) > 0.25 * period:
            raise MeasureError(f"the kick at {start:.4g} s moves the edges by {delay / period:.2f} periods")
        phases.append(((start - before[-1]) / period) % 1.0)
        delays.append(delay)
    return np.array(phases), np.array(delays)


def sensitivity(delays, period, charge):
    """Phase advance per unit charge (rad/C) from the edge delays of kicks."""
    delays = measure._vector(delays, "delays", 1)
    period = measure._number(period, "period", positive=True)
    charge = measure._number(charge, "charge")
    if charge == 0:
        raise MeasureError("kick charge is zero")
    return -2 * np.pi * delays / (period * charge)


def periodic(phases, values, at):
    """Linear interpolation of a function of phase (cycles) with period 1."""
    phases = measure._vector(phases, "phases", 2)
    values = measure._vector(values, "values", 2)
    at = measure._vector(at, "phases asked for", 1)
    if phases.size != values.size:
        raise MeasureError(f"{phases.size} phases against {values.size} values")
    order = np.argsort(phases % 1.0)
    x, y = phases[order] % 1.0, values[order]
    if np.any(np.diff(x) <= 1e-9):
        raise MeasureError("two kicks share a phase")
    return np.interp(at % 1.0, x, y, period=1.0)


def fit_spectrum(frequency, psd, low=FIT_LOW, high=FIT_HIGH):
    """White level and flicker coefficient of psd = white + flicker / f.

    Least squares on the relative error over low to high, both parts kept
    non-negative.
    """
    frequency = measure._increasing(frequency, "frequency", 4)
    psd = measure._vector(psd, "spectrum", 4)
    if psd.size != frequency.size:
        raise MeasureError(f"{frequency.size} frequencies against {psd.size} spectrum values")
    if np.any(psd < 0) or frequency[0] <= 0:
        raise MeasureError("spectrum or frequency is negative")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(band) < 4:
        raise MeasureError(f"fewer than four points from {low:g} to {high:g} Hz")
    f, s = frequency[band], psd[band]
    if not np.any(s > 0):
        return 0.0, 0.0
    scale = np.where(s > 0, s, s[s > 0].min())
    matrix = np.column_stack([np.ones_like(f), 1 / f]) / scale[:, None]
    white, flicker = nnls(matrix, s / scale)[0]
    return float(white), float(flicker)


def combine(h, white, flicker):
    """Frequency noise (Hz^2/Hz white, Hz^2 flicker) from samples over a cycle.

    h is the phase advance per unit charge (rad/C) at evenly spaced
    instants, white (A^2/Hz) and flicker (A^2) the device's current noise
    at the same instants.
    """
    h = measure._vector(h, "sensitivity", 1)
    white = measure._vector(white, "white noise", 1)
    flicker = measure._vector(flicker, "flicker noise", 1)
    if not h.size == white.size == flicker.size:
        raise MeasureError(f"{h.size} sensitivities against {white.size} and {flicker.size} noise values")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("negative noise density")
    return (float(np.mean(h ** 2 * white) / (2 * np.pi) ** 2),
            float(np.mean(h * np.sqrt(flicker)) ** 2 / (2 * np.pi) ** 2))


def node_gains(runs):
    """Frequency gains (Hz/V) from pbias and nbias.

    runs holds (frequency, v_pbias, v_nbias) for the free-running case
    first and then one run for each node pulled by a small current.
    """
    try:
        table = np.asarray(runs, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("gain runs are not numeric") from None
    if table.shape != (3, 3) or not np.all(np.isfinite(table)):
        raise MeasureError(f"gain runs have shape {table.shape}, expected three runs of three values")
    moved = table[1:] - table[0]
    volts = moved[:, 1:]
    if abs(np.linalg.det(volts)) < 1e-12 * np.max(np.abs(volts)) ** 2 or np.max(np.abs(volts)) == 0:
        raise MeasureError("the two gain runs do not move pbias and nbias independently")
    gain_pbias, gain_nbias = np.linalg.solve(volts, moved[:, 0])
    return float(gain_pbias), float(gain_nbias)


def phase_noise(white, flicker, offset=OFFSET):
    """Single-sideband phase noise (dBc/Hz) at offset from frequency noise."""
    offset = measure._number(offset, "offset", positive=True)
    total = white + flicker / offset
    if not np.isfinite(total) or total <= 0:
        raise MeasureError(f"frequency noise {total!r} is not positive")
    return float(10 * np.log10(total / (2 * offset ** 2)))


def noise_table(path):
    """Frequency and every device's output noise density of a wrdata file.

    The file holds the noise1 vectors of one run with their names.  The
    device totals are returned by instance path (xvco.xms1), the total as
    "total".
    """
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no noise table {path}")
    with open(path) as handle:
        names = handle.readline().split()
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"{path} is not a numeric table: {error}") from None
    if not names or table.shape[1] != len(names) or table.shape[0] < 4:
        raise spice.SimulationError(f"{path} has shape {table.shape} against {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path} holds non-finite values")
    columns = dict(zip(names, table.T))
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise spice.SimulationError(f"{path} holds no frequency or onoise_spectrum")

    devices = {}
    for name, values in columns.items():
        mos = re.match(r"^onoise\.m\.(.+)\.msky130_fd_pr__[np]fet_01v8$", name)
        res = re.match(r"^onoise_r\.(.+)\.x0\.r(body|head)$", name)
        match = mos or res
        if match:
            key = match.group(1)
            devices[key] = np.sqrt(devices.get(key, 0) ** 2 + values ** 2)
    if not devices:
        raise spice.SimulationError(f"{path} holds no device contributions")
    total = columns["onoise_spectrum"]
    summed = np.sqrt(sum(values ** 2 for values in devices.values()))
    if np.max(np.abs(summed ** 2 / np.maximum(total ** 2, 1e-300) - 1)) > TOTAL_MATCH:
        raise spice.SimulationError(f"device contributions in {path} do not add up to the total")
    devices["total"] = total
    if "inoise_spectrum" in columns:
        devices["input"] = columns["inoise_spectrum"]
    return columns["frequency"], devices


def _mean_over(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (stop - start))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _format(value):
    return f"{value:.12g}" if isinstance(value, float) else str(value)


def _run(deck, name, values, header=None):
    """Run one deck of bench/noise with its .param values; the log text."""
    default, netlist, _ = spice.environment()
    path = DECKS / f"{deck}.spice"
    if not path.is_file():
        raise spice.SimulationError(f"missing deck {path}")
    params = "\n".join(f".param {key}={_format(value)}" for key, value in values.items())
    text = (f"* {name}\n"
            f".include {header or default}\n"
            f".include {netlist}\n"
            f"{params}\n"
            f".include {path}\n"
            f".end\n")
    return spice.run(name, text)


def device_sizes(netlist, instances):
    """w, l, ad, as, pd and ps of instances of the vco subcircuit."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+vco\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise spice.SimulationError(f"{netlist} holds no vco subcircuit")
    sizes = {}
    for instance in instances:
        line = re.search(rf"^{instance}\s+(.*)$", body.group(1), re.M | re.I)
        if not line:
            raise spice.SimulationError(f"no {instance} in the vco subcircuit")
        fields = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line.group(1).split("$")[0]))
        if "m" in fields or "mult" in fields:
            raise spice.SimulationError(f"{instance} is repeated with m=, which the device deck does not model")
        try:
            sizes[instance] = {key: float(fields[key]) for key in ("w", "l", "ad", "as", "pd", "ps")}
        except KeyError as error:
            raise spice.SimulationError(f"{instance} has no {error.args[0]}") from None
    return sizes


def _band_bits(band):
    return {f"band{k}": (band >> k) & 1 for k in range(4)}


def gain_runs(band, vctrl, header=None, tag="", frequency=None):
    """Free-running waveforms, period and the frequency gains from pbias and nbias.

    The runs are sized from frequency (Hz, the measured tuning curve at band
    and vctrl) when given, and from the oscillator bench's guess otherwise.
    """
    _, vdd, _ = spice.corner()
    if frequency is None:
        guess = vco_bench._guess(band, vctrl)
        low, high = GUESS_LOW * guess, GUESS_HIGH * guess
    else:
        low, high = MEASURED_LOW * frequency, MEASURED_HIGH * frequency
    values = {**_band_bits(band), "vctrl_v": float(vctrl), "delta_i": GAIN_CURRENT, "delta_v": GAIN_VOLTS,
              "stop": (SETTLE + GAIN_CYCLES + 1) / low, "step": 1 / (STEPS * high)}
    _run("vco_gain", f"ring_gain{tag}", values, header)

    names = ["n1", "n2", "n3", "vp1", "vp2", "vp3", "vn1", "vn2", "vn3", "pbias", "nbias"]
    free = spice.table("vco_gain_free.txt", names)
    pulled = [spice.table(f"vco_gain_{node}.txt", ["n1", "pbias", "nbias"]) for node in ("pbias", "nbias", "vctrl")]

    runs = []
    for waves in [free] + pulled:
        t, n1 = waves["n1"]
        edges = measure.crossings(t, n1, vdd / 2, "rise")
        edges = edges[edges >= SETTLE / low]
        if edges.size < GAIN_CYCLES // 2:
            raise MeasureError(f"{edges.size} rising edges after settling, the run is too short")
        frequency = (edges.size - 1) / (edges[-1] - edges[0])
        runs.append((frequency,) + tuple(_mean_over(*waves[node], edges[0], edges[-1])
                                         for node in ("pbias", "nbias")))
    period = 1 / runs[0][0]
    if period / values["step"] < STEPS * (1 - 1e-6):
        raise MeasureError(f"{period / values['step']:.0f} steps a cycle, fewer than {STEPS}; "
                           f"the oscillator runs above the sizing of the gain deck")
    gains = node_gains(runs[:3])
    slope = (runs[3][0] - runs[0][0]) / GAIN_VOLTS
    through = (gains[0] * (runs[3][1] - runs[0][1]) + gains[1] * (runs[3][2] - runs[0][2])) / GAIN_VOLTS
    if abs(through / slope - 1) > GAIN_MATCH:
        raise MeasureError(f"the node gains give {through / 1e6:.1f} MHz/V from vctrl against "
                           f"{slope / 1e6:.1f} MHz/V measured")
    return free, period, gains, (slope, through)


def symmetry(free, period, vdd):
    """Lag of n2 and n3 behind n1 (cycles) and the worst shape difference (V).

    The stages are copies when every node of stage 2 and 3 repeats its
    stage-1 node a fixed lag later, about two thirds and one third of a
    cycle.
    """
    t, n1 = free["n1"]
    start = measure.crossings(t, n1, vdd / 2, "rise")
    start = start[start >= SETTLE * period][0]
    grid = start + np.linspace(0, period, 200, endpoint=False)
    lags, worst = {}, 0.0
    for stage in ("2", "3"):
        edge = measure.crossings(*free["n" + stage], vdd / 2, "rise")
        lags["n" + stage] = ((edge[edge >= start][0] - start) / period) % 1.0
        for node in ("n", "vp", "vn"):
            reference = np.interp(grid, *free[node + "1"])
            shifted = np.interp(grid + lags["n" + stage] * period, *free[node + stage])
            worst = max(worst, float(np.max(np.abs(shifted - reference))))
    return lags, worst


def bias_points(free, period, vdd):
    """Drain, gate and source voltages of each ring device at INSTANTS instants.

    The instants are evenly spaced over one cycle from an n1 rising edge;
    their phases are returned with them.
    """
    t, n1 = free["n1"]
    edges = measure.crossings(t, n1, vdd / 2, "rise")
    edges = edges[edges >= SETTLE * period]
    if edges.size < 2:
        raise MeasureError("no whole settled cycle in the free-running run")
    phases = np.arange(INSTANTS) / INSTANTS
    times = edges[0] + phases * period
    level = {"vdd": np.full(INSTANTS, vdd), "vss": np.zeros(INSTANTS)}
    points = {}
    for kind, _, drain, gate, source, _ in RING:
        points[kind] = [level[node] if node in level else np.interp(times, *free[node])
                        for node in (drain, gate, source)]
    return phases, points


def kick_run(band, vctrl, period, header=None, tag="", checks=True):
    """Impulse sensitivity (rad/C) of n1, vp1 and vn1 at KICKS phases each.

    Also returns the n3 check train (None without checks) and the doubled
    kicks, each as (phase, sensitivity).
    """
    _, vdd, _ = spice.corner()
    amp = KICK_CHARGE / (KICK_FLAT + KICK_EDGE)
    spacing = (KICK_CYCLES + 1 / KICKS) * period
    spacing_n3 = (KICK_CYCLES + 1 / CHECKS) * period
    first = (SETTLE + REFERENCE + 0.5) * period

    # A train that starts on the breakpoint a finished train would have had
    # next stops ngspice with a vanishing time step, so trains start half a
    # cycle later.
    gap = KICKS * spacing + period / 2
    trains = {"n1": first, "vp1": first + gap, "vn1": first + 2 * gap}
    first_n3 = first + 3 * gap
    double_n1 = first_n3 + (CHECKS * spacing_n3 + period / 2 if checks else 0.0)
    double_vn1 = double_n1 + spacing + period / 2
    stop = double_vn1 + (KICK_CYCLES + 1) * period

    # without the check the n3 train starts after the run
    if not checks:
        first_n3 = stop + period
    values = {**_band_bits(band), "vctrl_v": float(vctrl), "stop": stop, "step": period / STEPS,
              "amp": amp, "edge": KICK_EDGE, "flat": KICK_FLAT, "spacing": spacing,
              "count": KICKS, "first_n1": trains["n1"], "first_vp1": trains["vp1"],
              "first_vn1": trains["vn1"], "first_n3": first_n3, "spacing_n3": spacing_n3,
              "count_n3": CHECKS, "double_n1": double_n1, "double_vn1": double_vn1}
    _run("vco_kick", f"ring_kick{tag}", values, header)

    t, n1 = spice.table("vco_kick.txt", ["n1"])["n1"]
    edges = measure.crossings(t, n1, vdd / 2, "rise")
    quiet = edges[(edges >= SETTLE * period) & (edges < first)]
    if quiet.size < REFERENCE:
        raise MeasureError(f"{quiet.size} free-running edges before the first kick")
    free_period = (quiet[-1] - quiet[0]) / (quiet.size - 1)

    # kick phases are read from the kick's middle
    middle = KICK_EDGE + KICK_FLAT / 2
    found = {}
    for node, start in trains.items():
        starts = start + spacing * np.arange(KICKS)
        phases, delays = kick_shifts(edges, starts, free_period, KICK_SETTLE)
        found[node] = ((phases + middle / free_period) % 1.0,
                       sensitivity(delays, free_period, KICK_CHARGE))
    check = None
    if checks:
        starts = first_n3 + spacing_n3 * np.arange(CHECKS)
        phases, delays = kick_shifts(edges, starts, free_period, KICK_SETTLE)
        check = ((phases + middle / free_period) % 1.0, sensitivity(delays, free_period, KICK_CHARGE))
    doubled = {}
    for node, start in (("n1", double_n1), ("vn1", double_vn1)):
        phases, delays = kick_shifts(edges, [start], free_period, KICK_SETTLE)
        doubled[node] = ((phases[0] + middle / free_period) % 1.0,
                         sensitivity(delays, free_period, 2 * KICK_CHARGE)[0])
    return found, check, doubled, free_period


def device_run(points, sizes, header=None, tag=""):
    """White (A^2/Hz) and flicker (A^2) drain-current noise of each ring device at each instant."""
    _, vdd, _ = spice.corner()
    values = {}
    for kind, instance, *_ in RING:
        for key, value in sizes[instance].items():
            values[f"{kind}_{key}"] = value
        for letter, volts in zip("dgs", points[kind]):
            for k, value in enumerate(volts):
                values[f"{kind}_{letter}{k}"] = float(value)
    _run("vco_device", f"ring_device{tag}", values, header)

    _, _, folder = spice.environment()
    path = folder / "vco_device.txt"
    frequency, devices = noise_table(path)
    path.unlink()
    noise = {}
    for kind, *_ in RING:
        fits = []
        for k in range(INSTANTS):
            key = f"x{kind}{k}.xm"
            if key not in devices:
                raise spice.SimulationError(f"no noise of probe {key} in the device run")
            fits.append(fit_spectrum(frequency, devices[key] ** 2))
        noise[kind] = np.array(fits)
    return noise


def bias_run(band, vctrl, gains, header=None, tag=""):
    """White (Hz^2/Hz) and flicker (Hz^2) frequency noise of each bias group."""
    values = {**_band_bits(band), "vctrl_v": float(vctrl),
              "gain_pbias": gains[0], "gain_nbias": gains[1]}
    _run("vco_bias", f"ring_bias{tag}", values, header)

    _, _, folder = spice.environment()
    path = folder / "vco_bias.txt"
    frequency, devices = noise_table(path)
    path.unlink()
    slope = devices.pop("total")[0] / devices.pop("input")[0]
    grouped, listed = {}, set()
    for name, members in BIAS_GROUPS:
        missing = [member for member in members if member not in devices]
        if missing:
            raise spice.SimulationError(f"no noise of {', '.join(missing)} in the bias run")
        listed.update(members)
        grouped[name] = sum(devices[member] ** 2 for member in members)
    unlisted = sorted(key for key in devices if key not in listed and not BIAS_LEFT_OUT.match(key))
    if unlisted:
        grouped["unlisted " + ", ".join(unlisted)] = sum(devices[key] ** 2 for key in unlisted)
    at_offset = float(np.exp(np.interp(np.log(OFFSET), np.log(frequency),
                                       np.log(sum(grouped.values()) + 1e-300))))
    return {name: fit_spectrum(frequency, psd) for name, psd in grouped.items()}, slope, at_offset


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def analyse(band=BAND, vctrl=VCTRL, header=None, tag="", checks=True, frequency=None):
    """Sources and the figures behind them, as a dict.

    checks adds the n3 kick train and the stage symmetry, which check that
    the three stages are copies; the sources do not use them.  frequency
    (Hz) sizes the gain runs, as in gain_runs.
    """
    _, netlist, _ = spice.environment()
    _, vdd, _ = spice.corner()
    sizes = device_sizes(netlist, [instance for _, instance, *_ in RING])

    free, period, gains, slopes = gain_runs(band, vctrl, header, tag, frequency)
    lags, shape = symmetry(free, period, vdd) if checks else (None, None)
    phases, points = bias_points(free, period, vdd)
    found, check, doubled, kick_period = kick_run(band, vctrl, period, header, tag, checks)

    # linearity and symmetry of the kicks
    peak = {node: np.max(np.abs(h)) for node, (_, h) in found.items()}
    linearity = {}
    for node, (phase, h) in doubled.items():
        single = periodic(*found[node], [phase])[0]
        linearity[node] = abs(h - single) / peak[node]
        if linearity[node] > LINEAR_LIMIT:
            raise MeasureError(f"a doubled kick on {node} moves the phase {h / single:.3f} times "
                               f"as much per unit charge as a single one")
    mismatch = None
    if checks:
        expected = periodic(*found["n1"], check[0] - lags["n3"])
        mismatch = float(np.max(np.abs(check[1] - expected)) / peak["n1"])

    # ring devices, channel noise from drain to source
    at = {node: periodic(*found[node], phases) for node in found}
    at["vdd"] = at["vss"] = np.zeros(INSTANTS)
    noise = device_run(points, sizes, header, tag)
    sources = []
    for kind, _, drain, _, source, name in RING:
        h = at[source] - at[drain]
        white, flicker = combine(h, noise[kind][:, 0], noise[kind][:, 1])
        sources.append(Source(name, "vco_frequency", STAGES * white, STAGES * flicker))

    # bias, filter, V-to-I and mirrors
    groups, network, bias_at_offset = bias_run(band, vctrl, gains, header, tag)
    if abs(network / slopes[0] - 1) > GAIN_MATCH:
        raise MeasureError(f"the noise run's gain from vctrl is {network / 1e6:.1f} MHz/V against "
                           f"{slopes[0] / 1e6:.1f} MHz/V measured")
    for name, (white, flicker) in groups.items():
        sources.append(Source(name, "vco_frequency", white, flicker))

    # record of the sensitivities and device noise
    _, _, folder = spice.environment()
    with open(folder / f"ring_isf{tag}.csv", "w") as handle:
        handle.write("node,phase,h_rad_per_c\n")
        for node, (phase, h) in list(found.items()) + ([("n3", check)] if checks else []):
            for x, y in sorted(zip(phase, h)):
                handle.write(f"{node},{x:.5f},{y:.6e}\n")
    with open(folder / f"ring_devices{tag}.csv", "w") as handle:
        handle.write("kind,phase,h_rad_per_c,white_a2_hz,flicker_a2\n")
        for kind, _, drain, _, source, _ in RING:
            h = at[source] - at[drain]
            for k in range(INSTANTS):
                handle.write(f"{kind},{phases[k]:.4f},{h[k]:.6e},"
                             f"{noise[kind][k, 0]:.6e},{noise[kind][k, 1]:.6e}\n")

    return {"sources": sources, "frequency": 1 / kick_period, "gains": gains,
            "slopes": slopes + (network,), "bias_at_offset": bias_at_offset, "lags": lags,
            "shape": shape, "linearity": linearity, "mismatch": mismatch, "isf": found,
            "check": check, "doubled": doubled}


def sources(band, vctrl, header=None, tag="", frequency=None):
    """Frequency-noise sources of the oscillator at band and vctrl (V), without the checks."""
    return analyse(band, vctrl, header, tag, checks=False, frequency=frequency)["sources"]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def main(argv=()):
    band = int(argv[0]) if len(argv) > 0 else BAND
    vctrl = float(argv[1]) if len(argv) > 1 else VCTRL
    corner, _, _ = spice.corner()
    start = spice.cpu_seconds()
    try:
        result = analyse(band, vctrl)
    except (spice.SimulationError, MeasureError) as error:
        print(f"ring noise failed: {error}", file=sys.stderr)
        return 1
    found = result["sources"]
    at_offset = np.array([source.white + source.flicker / OFFSET for source in found])
    total = at_offset.sum()
    white = sum(source.white for source in found)
    flicker = sum(source.flicker for source in found)

    print(f"Oscillator frequency noise at band {band}, vctrl {vctrl:.3f} V, {corner} "
          f"(schematic, estimate from kick sensitivities and device .noise)")
    print(f"{'source':<40s} {'white Hz^2/Hz':>14s} {'flicker Hz^2':>13s} {'share at 1 MHz':>15s}")
    for source, value in sorted(zip(found, at_offset), key=lambda pair: -pair[1]):
        print(f"{source.name:<40s} {source.white:14.4g} {source.flicker:13.4g} {100 * value / total:14.2f}%")
    spice.report("f_ghz", result["frequency"] / 1e9, 5)
    spice.report("pn_1mhz_dbc", phase_noise(white, flicker), 4)

    # The kit's flicker falls slower than 1/f, so the fits read low near the
    # offset; the bias part is also given straight from its spectrum.
    ring = at_offset[:len(RING)].sum()
    spice.report("pn_1mhz_unfitted_bias_dbc", phase_noise(ring + result["bias_at_offset"], 0.0, OFFSET), 4)
    spice.report("white_hz2", white)
    spice.report("flicker_hz3", flicker)
    spice.report("ring_share_pct", 100 * at_offset[:len(RING)].sum() / total, 3)
    spice.report("gain_pbias_hz_v", result["gains"][0])
    spice.report("gain_nbias_hz_v", result["gains"][1])
    spice.report("kvco_mhz_v", result["slopes"][0] / 1e6)
    spice.report("kvco_through_gains_mhz_v", result["slopes"][1] / 1e6)
    spice.report("kvco_noise_run_mhz_v", result["slopes"][2] / 1e6)
    spice.report("kick_linearity_n1", result["linearity"]["n1"], 3)
    spice.report("kick_linearity_vn1", result["linearity"]["vn1"], 3)
    spice.report("stage_mismatch", result["mismatch"], 3)
    spice.report("stage_shape_v", result["shape"], 3)
    spice.report("cpu_s", spice.cpu_seconds() - start, 4)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
