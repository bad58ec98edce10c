# ----------------------------------------------------------------------------
# jitter_check.py   jitter estimate against a noise transient
# ----------------------------------------------------------------------------
"""Accumulated jitter of the free-running oscillator, transient against estimate.

The oscillator runs free at tt at the lock point of the model bench's jitter
estimate, with a seeded noise current in parallel with the channel of every
device of the sources that carry 90% of that estimate's variance.  Each
current is sized from its device's own .noise spectrum at the operating
point, fitted as white + flicker / f the way txpll.ring_noise fits it.  The
white part is a held Gaussian sequence (trrandom) and the flicker part a
1/f sequence from numpy read from a file.  Ring devices carry the noise they
have at each instant of the cycle, so their currents are the two sequences
scaled by periodic sources that follow the cycle of the noiseless run.

The transient gives the spread of the time taken by N cycles of n1 over
spans of 100 ns to 1 us.  txpll.ring_noise gives the frequency noise S_f of
the same sources, and the prediction is

    sigma^2(tau) = integral S_f / f^2 4 sin^2(pi f tau) w(f) df / (2 pi f0)^2

up to f0 / 2, the highest offset the n1 edges resolve.  w(f) = 1 - sinc^2(f
(T - tau)) is the part that a record T with its own mean period keeps, and
the flicker part is summed over the bins that its sequence holds.
"""

import argparse
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from txpll import jitter, measure, ring_noise, spice
from txpll.benches.model import SPECTRA
from txpll.jitter import JitterError
from txpll.measure import MeasureError
from txpll.model import TuningCurve

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CORNER       = ("tt", 1.8, 27)
CELLS        = ("bias", "vco", "div2", "clkbuf")
FOLDER       = spice.ROOT / "build" / "jitter_check"
MODEL_RUN    = spice.ROOT / "build" / "signoff" / "txpll.sim.model" / "spec" / "model" / "tt"
SETUP        = ring_noise.DECKS / "vco_setup.spice"

COVERAGE     = 0.90        # share of the estimate's variance injected
SPANS        = (100e-9, 200e-9, 500e-9, 1e-6)
TOLERANCE    = 0.25
SEEDS        = (1, 2)
RECORD       = 3e-6        # analysed time of each seeded run
SETTLE       = 0.3e-6      # before the first edge that counts
FLOOR_RECORD = 1.1e-6      # analysed time of the noiseless run
FLOOR_SHARE  = 0.2         # noiseless spread against the transient's, at most
PERIOD_MATCH = 0.01        # seeded period against the noiseless one
PARALLEL     = 2           # ngspice runs at a time

STEPS        = 100         # time steps a cycle, at least
WHITE_STEPS  = 16          # trrandom values a cycle
FLICKER_STEP = 1e-9        # sample step of the flicker files
GUESS_HIGH   = 1.03        # tuning curve's frequency against the free run's, at most

# The white integral runs on a linear grid this fine against the record.
WHITE_BINS   = 20


@dataclass(frozen=True)
class Device:
    path:   str            # xvco.xms5
    nets:   tuple          # top-level nets of its terminals
    model:  str
    params: str

    @property
    def channel(self):
        """Nets the channel noise flows between: drain and source, or the two ends."""
        return (self.nets[0], self.nets[2]) if len(self.nets) == 4 else self.nets[:2]


@dataclass(frozen=True)
class Injection:
    device:  Device
    white:   object        # A^2/Hz, a number or values at the phases below
    flicker: object        # A^2
    phases:  object = None # cycles from the rising n1 edge, ring devices only
    lag:     float = 0.0   # cycles behind stage 1


# ----------------------------------------------------------------------------
# Sequences and statistics
# ----------------------------------------------------------------------------

def flicker_sequence(count, step, rng):
    """count samples step apart of unit flicker, one-sided PSD 1/f, periodic over the count.

    Every bin holds exactly its share of the PSD with a random phase, so one
    record carries the intended spectrum without the scatter of Gaussian
    amplitudes.
    """
    if count < 4 or count % 2:
        raise ValueError(f"{count} samples, an even count of at least 4 is needed")
    if not step > 0:
        raise ValueError(f"sample step {step!r} is not positive")
    f_hz = np.arange(count // 2 + 1) / (count * step)
    amplitude = np.zeros(f_hz.size)
    amplitude[1:] = np.sqrt(count / (2 * step) / f_hz[1:])

    # the Nyquist bin has no mirror image and must be real
    amplitude[-1] *= np.sqrt(2)
    bins = amplitude * np.exp(2j * np.pi * rng.random(f_hz.size))
    bins[-1] = amplitude[-1] * rng.choice((-1.0, 1.0))
    return np.fft.irfft(bins, n=count)


def flicker_bins(count, step):
    """Offsets (Hz) of the bins of a flicker_sequence of count samples."""
    return np.arange(1, count // 2 + 1) / (count * step)


def accumulated(edges, count):
    """rms (s) over every start of the time taken by count periods, against its mean."""
    edges = measure._increasing(edges, "edges", 2)
    if not isinstance(count, (int, np.integer)) or count < 1:
        raise MeasureError(f"{count!r} periods is not a positive count")
    if edges.size < count + 3:
        raise MeasureError(f"{edges.size} edges are too few for spans of {count} periods")
    return float(np.std(edges[count:] - edges[:-count]))


def record_kernel(f_hz, span, record=None):
    """4 sin^2(pi f span), less the part a record with its own mean period loses."""
    f_hz = np.asarray(f_hz, dtype=float)
    kernel = 4 * np.sin(np.pi * f_hz * span) ** 2
    if record is not None:
        if not record > span:
            raise JitterError(f"a record of {record:g} s holds no span of {span:g} s")
        kernel = kernel * (1 - np.sinc(f_hz * (record - span)) ** 2)
    return kernel


def accumulated_variance(f_hz, s_phi, widths, span, f0, record=None):
    """Variance (s^2) of the time error over span from one-sided S_phi (rad^2/Hz) on bins."""
    f_hz, s_phi = np.asarray(f_hz, dtype=float), np.asarray(s_phi, dtype=float)
    if f_hz.shape != s_phi.shape or np.any(f_hz <= 0) or np.any(s_phi < 0):
        raise JitterError("phase noise and offsets differ in shape, or hold a negative value")
    return float(np.sum(s_phi * record_kernel(f_hz, span, record) * widths) / (2 * np.pi * f0) ** 2)


def predicted(white, flicker, spans, f0, record, count, step):
    """Accumulated jitter (s) at each span of frequency noise white + flicker / f.

    white (Hz^2/Hz) is integrated up to f0 / 2.  flicker (Hz^2) is summed
    over the bins of a flicker sequence of count samples step apart, each
    with the roll-off of the straight lines between samples.
    """
    width = 1 / (WHITE_BINS * record)
    grid = (np.arange(int(f0 / 2 / width)) + 0.5) * width
    bins = flicker_bins(count, step)
    bins = bins[bins <= f0 / 2]
    shaped = flicker / bins * np.sinc(bins * step) ** 4
    result = []
    for span in spans:
        variance = (accumulated_variance(grid, white / grid ** 2, width, span, f0, record)
                    + accumulated_variance(bins, shaped / bins ** 2, 1 / (count * step), span, f0, record))
        result.append(np.sqrt(variance))
    return np.array(result)


def scatter(white, flicker, span, f0, record, count, step, seeds):
    """Relative 1-sigma scatter of a measured accumulated jitter, from its spectrum.

    Each bin of width 1 / (count step) is taken as one Gaussian tone, whose
    power scatters by its own size, and the seeds average.
    """
    bins = flicker_bins(count, step)
    bins = bins[bins <= f0 / 2]
    power = (white + flicker / bins * np.sinc(bins * step) ** 4) / bins ** 2 * record_kernel(bins, span, record)
    return float(0.5 * np.sqrt(np.sum(power ** 2)) / np.sum(power) / np.sqrt(seeds))


# ----------------------------------------------------------------------------
# Sources of the estimate
# ----------------------------------------------------------------------------

def lock_point(run):
    """Band, vctrl (V) and the tuning curve's frequency (Hz) of the estimate's loop."""
    log = (run / "command.log").read_text()
    found = re.search(r"^random jitter .* band (\d+), code (\d+), lock at", log, re.M)
    if not found:
        raise spice.SimulationError(f"no jitter estimate in {run / 'command.log'}")
    band, code = int(found.group(1)), int(found.group(2))
    loops = re.findall(r"^band = (\d+)\s*\nicp_code = (\d+)\s*\nvctrl_lock_v = ([-+0-9.eE]+)", log, re.M)
    vctrl = [float(v) for b, c, v in loops if int(b) == band and int(c) == code]
    if not vctrl:
        raise spice.SimulationError(f"no trimmed loop at band {band}, code {code} in {run / 'command.log'}")
    return band, vctrl[0], frequency_at(run, band, vctrl[0])


def frequency_at(run, band, vctrl):
    params = json.loads((run / "params.json").read_text())
    return TuningCurve(params["vco"]["vctrl_v"], params["vco"]["f_hz"][band])(vctrl)


def shares(run):
    """Share (0 to 1) of every source in the estimate's variance, largest first."""
    f_hz, spectra = jitter.read_spectra(run / SPECTRA)
    spectra.pop("total", None)
    variance = {name: jitter.integrate(f_hz, psd) for name, psd in spectra.items()}
    total = sum(variance.values())
    if not total > 0:
        raise JitterError(f"{run / SPECTRA} holds no phase noise")
    return {name: value / total for name, value in sorted(variance.items(), key=lambda item: -item[1])}


def select(found, coverage=COVERAGE):
    """The largest sources that together carry coverage of the variance, and their share."""
    chosen, covered = [], 0.0
    for name, share in found.items():
        if covered >= coverage:
            break
        chosen.append(name)
        covered += share
    if covered < coverage:
        raise JitterError(f"the sources carry {100 * covered:.1f}% of the variance")
    return chosen, covered


def members(name):
    """Ring kind (None for the bias) and instance paths of an oscillator source."""
    for kind, instance, *_, group in ring_noise.RING:
        if group == name:
            stem = instance.rstrip("0123456789").lower()
            return kind, [f"xvco.{stem}{stage}" for stage in range(1, ring_noise.STAGES + 1)]
    for group, paths in ring_noise.BIAS_GROUPS:
        if group == name:
            return None, list(paths)
    raise JitterError(f"{name!r} is not a source of the free-running oscillator")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def _lines(text):
    """Cards of a netlist with continuations joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.strip())
    return cards


def subcircuits(text):
    """{name: (ports, {instance: tokens})} of the subcircuits in text, lower case."""
    found, current = {}, None
    for card in _lines(text.lower()):
        tokens = card.split()
        if tokens[0] == ".subckt":
            current = tokens[1]
            found[current] = (tokens[2:], {})
        elif tokens[0] == ".ends":
            current = None
        elif current:
            found[current][1][tokens[0]] = tokens
    return found


def top_instances(text):
    """{instance: (nets, subcircuit)} of the subcircuit instances of a deck."""
    return {tokens[0]: (tokens[1:-1], tokens[-1])
            for tokens in (card.split() for card in _lines(text.lower())) if tokens[0].startswith("x")}


def device(path, cells, top):
    """Device of an instance path (xvco.xms5) with its terminals on top-level nets."""
    prefix, name = path.lower().split(".", 1)
    if prefix not in top or top[prefix][1] not in cells:
        raise spice.SimulationError(f"no instance {prefix} of a known cell in the oscillator deck")
    nets, cell = top[prefix]
    ports, instances = cells[cell]
    if name not in instances:
        raise spice.SimulationError(f"no {name} in the {cell} subcircuit")
    tokens = instances[name]
    models = [k for k, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
    if not models or models[0] < 3:
        raise spice.SimulationError(f"{path} is not a device of the kit")
    index = models[0]
    mapped = tuple(nets[ports.index(node)] if node in ports else f"{prefix}.{node}"
                   for node in tokens[1:index])
    return Device(path, mapped, tokens[index], " ".join(tokens[index + 1:]))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _deck(title, template, values, includes=()):
    header, netlist, _ = spice.environment()
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value:.12g}" for key, value in values.items()]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {ring_noise.DECKS / template}", ".end"]
    return "\n".join(lines) + "\n"


def _band_values(band, vctrl):
    return {**{f"band{k}": (band >> k) & 1 for k in range(4)}, "vctrl_v": float(vctrl)}


def probe_text(devices):
    """Probes of the devices, outputs in series from jout to ground."""
    lines = []
    for k, item in enumerate(devices):
        terminals = [f"jp{k}t{j}" for j in range(len(item.nets))]
        for terminal, net in zip(terminals, item.nets):
            lines.append(f"Ejp{k}{terminal[len(f'jp{k}'):]} {terminal} 0 {net} 0 1")
        lines.append(f"Vjp{k} {terminals[0]} jp{k}s 0")
        lines.append(f"Xjp{k} jp{k}s {' '.join(terminals[1:])} {item.model} {item.params}")
        top = "jout" if k == 0 else f"jo{k}"
        bottom = f"jo{k + 1}" if k < len(devices) - 1 else "0"
        lines.append(f"Hjp{k} {top} {bottom} Vjp{k} 1")
    return "\n".join(lines) + "\n"


def channel_noise(devices, band, vctrl):
    """(white A^2/Hz, flicker A^2) of every device at the operating point."""
    _, _, folder = spice.environment()
    probes = folder / "jitter_check_probes.spice"
    probes.write_text(probe_text(devices))
    spice.run("jitter_check_probe", _deck("jitter_check_probe", "jitter_check_probe.spice",
                                          _band_values(band, vctrl), [probes]))
    frequency, found = ring_noise.noise_table(folder / "jitter_check_probe.txt")
    fits = []
    for k, item in enumerate(devices):
        if f"xjp{k}" not in found:
            raise spice.SimulationError(f"no noise of the probe of {item.path}")
        fits.append(ring_noise.fit_spectrum(frequency, found[f"xjp{k}"] ** 2))
    return fits


def modulation(phases, values, period, start, lag):
    """Times over one period from 0 and the values of a function of the ring's phase.

    The phase is (t - start) / period - lag cycles, with phase 0 at the
    rising n1 edge at start.
    """
    times = ((np.asarray(phases) + lag) * period + start) % period
    order = np.argsort(times)
    times, ordered = times[order], np.asarray(values)[order]
    ends = ring_noise.periodic(phases, values, [-start / period - lag])[0]
    keep = (times > period * 1e-9) & (times < period * (1 - 1e-9))
    return (np.concatenate([[0.0], times[keep], [period]]),
            np.concatenate([[ends], ordered[keep], [ends]]))


def _periodic(times, values, period):
    """B-source value repeating a PWL every period.

    A repeated PWL source puts a breakpoint on every corner, and corners
    that land within rounding of a trrandom step stopped the run with a
    vanishing time step, so the cycle is a function of time instead.
    """
    points = ", ".join(f"{t:.9e},{v:.6e}" for t, v in zip(times, values))
    return f"v = pwl(time-{period:.12e}*floor(time/{period:.12e}), {points})"


def source_text(injections, folder, seed, count, period, start, white_step):
    """Noise sources of one seed, with the flicker files they read written to folder.

    The ring devices follow a cycle of period (s) with a rising n1 edge at start.
    """
    lines = [f".option seed={seed}"]
    for k, item in enumerate(injections):
        sequence = flicker_sequence(count, FLICKER_STEP, np.random.default_rng([seed, k]))
        path = folder / f"flicker{k}.txt"
        times = np.arange(count + 1) * FLICKER_STEP
        np.savetxt(path, np.column_stack([times, np.append(sequence, sequence[0])]), fmt=("%.9e", "%.6e"))
        lines += [f"Vjw{k} jw{k} 0 dc 0 trrandom(2 {white_step:.9e} 0 1 0)",
                  f"Ajf{k} %v([jf{k}]) jflicker{k}",
                  f'.model jflicker{k} filesource (file="{path}" amplstep=false amploffset=[0] amplscale=[1])']
        if item.phases is None:
            expression = (f"{np.sqrt(item.white / (2 * white_step)):.6e}*v(jw{k}) + "
                          f"{np.sqrt(item.flicker):.6e}*v(jf{k})")
        else:
            white = np.sqrt(np.asarray(item.white) / (2 * white_step))
            flicker = np.sqrt(np.asarray(item.flicker))
            for letter, values in (("w", white), ("f", flicker)):
                cycle = modulation(item.phases, values, period, start, item.lag)
                lines.append(f"Bjm{letter}{k} jm{letter}{k} 0 " + _periodic(*cycle, period))
            expression = f"v(jmw{k})*v(jw{k}) + v(jmf{k})*v(jf{k})"
        drain, source = item.device.channel
        lines.append(f"Bj{k} {drain} {source} i = {expression}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Transient runs
# ----------------------------------------------------------------------------

def read_raw(path):
    """Time and the one vector of a binary ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    header = data[:max(marker, 0)].decode(errors="replace")
    points = re.search(r"No\. Points:\s*(\d+)", header)
    count = re.search(r"No\. Variables:\s*(\d+)", header)
    if marker < 0 or not points or not count or "complex" in header or int(count.group(1)) != 2:
        raise spice.SimulationError(f"{path} is not a binary raw file of one real vector")
    points = int(points.group(1))
    if len(data) - marker - 8 < points * 16:
        raise spice.SimulationError(f"{path} is shorter than its {points} points")
    table = np.frombuffer(data, dtype="<f8", count=2 * points, offset=marker + 8).reshape(points, 2)
    if points < 2 or not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path} holds too few or non-finite points")
    return table[:, 0].copy(), table[:, 1].copy()


def _start(name, text):
    folder = spice.environment()[2] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "jitter_check.raw").unlink(missing_ok=True)
    deck = folder / "jitter_check.spice"
    deck.write_text(text)
    with open(folder / "jitter_check.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def _finish(name, process):
    """n1 of a finished run, or SimulationError."""
    folder = spice.environment()[2] / name
    code = process.wait()
    log = (folder / "jitter_check.log").read_text(errors="replace")
    if code != 0:
        raise spice.SimulationError(f"ngspice exited {code} in {folder}")
    fatal = spice.FATAL.search(log)
    if fatal:
        raise spice.SimulationError(f"{log[fatal.start():log.find(chr(10), fatal.start())].strip()} "
                                    f"in {folder / 'jitter_check.log'}")
    t, n1 = read_raw(folder / "jitter_check.raw")
    (folder / "jitter_check.raw").unlink()
    return t, n1


def run_all(decks):
    """n1 of every (name, text), PARALLEL runs at a time, in order."""
    waiting, running, done = list(decks), [], {}
    try:
        while waiting or running:
            while waiting and len(running) < PARALLEL:
                name, text = waiting.pop(0)
                running.append((name, _start(name, text)))
            name, process = running.pop(0)
            done[name] = _finish(name, process)
    finally:
        for _, process in running:
            process.kill()
            process.wait()
    return done


def edges_of(wave, vdd, settle=SETTLE):
    t, n1 = wave
    edges = measure.crossings(t, n1, vdd / 2, "rise")
    return edges[edges >= settle]


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def ring_noise_at(folder, kind):
    """Phases (cycles) and the white and flicker drain-current noise of a ring device."""
    rows = np.genfromtxt(folder / "ring_devices.csv", delimiter=",", names=True, dtype=None, encoding=None)
    rows = rows[rows["kind"] == kind]
    if rows.size != ring_noise.INSTANTS:
        raise spice.SimulationError(f"{rows.size} instants of {kind} in ring_devices.csv")
    return rows["phase"].astype(float), rows["white_a2_hz"].astype(float), rows["flicker_a2"].astype(float)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txpll.jitter_check")
    parser.add_argument("run", nargs="?", type=Path, default=MODEL_RUN, help="model bench run folder at tt")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--record", type=float, default=RECORD, help="analysed time of each seed (s)")
    args = parser.parse_args(argv)
    start = spice.cpu_seconds()

    # lock point and the sources to inject
    band, vctrl, frequency = lock_point(args.run)
    if (args.band is None) != (args.vctrl is None):
        raise JitterError("--band and --vctrl go together")
    if args.band is not None:
        band, vctrl, frequency = args.band, args.vctrl, frequency_at(args.run, args.band, args.vctrl)
    found = shares(args.run)
    chosen, covered = select(found)
    groups = {name: members(name) for name in chosen}

    # cells as text, for the sizes and terminals of the devices
    spice.local_run(FOLDER, CELLS, CORNER)
    _, vdd, _ = spice.corner()
    text = "".join((spice.ROOT / "ip" / f"{cell}.spice").read_text() + "\n" for cell in CELLS)
    (FOLDER / "cells.spice").write_text(text)
    cells, top = subcircuits(text), top_instances(SETUP.read_text())

    print(f"Free-running oscillator at band {band}, vctrl {vctrl:.4f} V, {CORNER[0]} "
          f"(schematic, lock point of the estimate in {args.run})")

    # noiseless run beside the estimate's own runs
    step = 1 / (STEPS * GUESS_HIGH * frequency)
    quiet = _start("noiseless", _deck("jitter_check noiseless", "jitter_check.spice",
                                      {**_band_values(band, vctrl), "stop": SETTLE + FLOOR_RECORD,
                                       "step": step}))
    try:
        result = ring_noise.analyse(band, vctrl, checks=True, frequency=frequency)
        bias = [device(path, cells, top) for name, (kind, paths) in groups.items() if kind is None
                for path in paths]
        fits = dict(zip((item.path for item in bias), channel_noise(bias, band, vctrl)))
    finally:
        wave = _finish("noiseless", quiet)
    edges = edges_of(wave, vdd)
    period = (edges[-1] - edges[0]) / (edges.size - 1)

    # injections
    injections = []
    for name, (kind, paths) in groups.items():
        if kind is None:
            injections += [Injection(device(path, cells, top), *fits[path]) for path in paths]
            continue
        phases, white, flicker = ring_noise_at(FOLDER, kind)
        lags = [0.0, result["lags"]["n2"], result["lags"]["n3"]]
        injections += [Injection(device(path, cells, top), white, flicker, phases, lag)
                       for path, lag in zip(paths, lags)]
    estimate = {source.name: source for source in result["sources"]}
    sources = [estimate[name] for name in chosen]

    print(f"{'source':<40s} {'share %':>8s} {'devices':>8s} {'white Hz^2/Hz':>14s} {'flicker Hz^2':>13s}")
    for source in sources:
        print(f"{source.name:<40s} {100 * found[source.name]:8.2f} {len(groups[source.name][1]):8d} "
              f"{source.white:14.4g} {source.flicker:13.4g}")
    print(f"{'injected':<40s} {100 * covered:8.2f} {len(injections):8d}")

    # seeded runs
    stop = SETTLE + args.record
    count = 2 * int(np.ceil(stop / FLICKER_STEP / 2))
    white_step = period / WHITE_STEPS
    decks = []
    for seed in args.seeds:
        folder = FOLDER / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "sources.spice"
        path.write_text(source_text(injections, folder, seed, count, period, edges[0], white_step))
        decks.append((f"seed{seed}", _deck(f"jitter_check seed {seed}", "jitter_check.spice",
                                           {**_band_values(band, vctrl), "stop": stop, "step": step},
                                           [path])))
    waves = run_all(decks)

    # statistics against the prediction
    counts = [max(1, int(round(span / period))) for span in SPANS]
    floor = [accumulated(edges, n) for n in counts]
    variances, records = [], []
    for seed in args.seeds:
        seeded = edges_of(waves[f"seed{seed}"], vdd)
        mean = (seeded[-1] - seeded[0]) / (seeded.size - 1)
        if abs(mean / period - 1) > PERIOD_MATCH:
            raise MeasureError(f"seed {seed} runs at a period of {mean * 1e12:.1f} ps against "
                               f"{period * 1e12:.1f} ps without noise")
        variances.append([accumulated(seeded, n) ** 2 for n in counts])
        records.append(seeded[-1] - seeded[0])
    variances = np.array(variances)
    transient = np.sqrt(variances.mean(axis=0))
    f0 = 1 / period
    white = sum(source.white for source in sources)
    flicker = sum(source.flicker for source in sources)
    prediction = np.array([predicted(white, flicker, [n * period], f0, float(np.mean(records)), count,
                                     FLICKER_STEP)[0] for n in counts])
    ratio = transient / prediction
    spreads = [scatter(white, flicker, n * period, f0, float(np.mean(records)), count, FLICKER_STEP,
                       len(args.seeds)) for n in counts]

    print(f"accumulated jitter of n1 over {len(args.seeds)} seeds of {args.record * 1e6:g} us, "
          f"f0 {f0 / 1e6:.2f} MHz")
    print(f"{'span ns':>8s} {'periods':>8s} {'transient ps':>13s} {'prediction ps':>14s} {'ratio':>6s} "
          f"{'scatter %':>10s} {'seeds ps':>16s} {'noiseless ps':>13s}")
    for k, n in enumerate(counts):
        seeds = "/".join(f"{value * 1e12:.2f}" for value in np.sqrt(variances[:, k]))
        print(f"{n * period * 1e9:8.1f} {n:8d} {transient[k] * 1e12:13.3f} {prediction[k] * 1e12:14.3f} "
              f"{ratio[k]:6.3f} {100 * spreads[k]:10.1f} {seeds:>16s} {floor[k] * 1e12:13.4f}")
    for k, n in enumerate(counts):
        spice.report(f"ratio_{int(round(SPANS[k] * 1e9))}ns", ratio[k], 4)
    spice.report("cpu_s", spice.cpu_seconds() - start, 4)

    if np.any(np.array(floor) > FLOOR_SHARE * transient):
        print("the noiseless run spreads too much for the check", file=sys.stderr)
        return 2
    met = bool(np.all(np.abs(ratio - 1) <= TOLERANCE))
    print(f"verdict: {'met' if met else 'missed'}, transient within {100 * TOLERANCE:g}% of the prediction "
          f"{'at every span' if met else 'not at every span'}")
    return 0 if met else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError, JitterError, OSError, KeyError, ValueError) as error:
        print(f"jitter check failed to run: {error}", file=sys.stderr)
        sys.exit(2)
