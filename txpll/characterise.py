# ----------------------------------------------------------------------------
# characterise.py   block measurements for the loop model's parameters
# ----------------------------------------------------------------------------
"""Block measurements at the corner of the run, for the loop model.

Each measurement runs one plain deck of bench/model through a small wrapper
that includes the corner header, the cells and the values of the run as
.param lines.  The fits and reductions below take plain arrays, so they can
be checked on signals with known answers.
"""

import hashlib
import json
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from txpll import measure, spice
from txpll.benches import vco as vco_bench

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
DECKS   = spice.ROOT / "bench" / "model"
FREF    = 50e6
TARGET  = 1.0e9
BANDS   = range(16)

# Independent measurements run side by side in this many processes.
WORKERS = 4
VCTRL   = (0.45, 0.60, 0.75, 0.85, 0.95, 1.10, 1.25)   # the seven points of the tuning deck

# The ring runs about 0.09% faster a degree (oscillator bench, tt, -40 to
# 125 C), which sizes the runs at other temperatures.
DRIFT_PER_C = 0.0009

# pump
PUMP_CODES   = (16, 32, 48)
PUMP_POINTS  = (0.65, 0.85, 1.05)
PUMP_OFFSETS = (-40e-12, 0.0, 40e-12)     # fb edge minus ref edge

# The net charge bends at aligned edges, where UP and DN swap which pulse is
# longer, and each side has its own slope.  The loop locks on the DN side at
# low codes, so the DN side is also taken beyond the bend, out to this offset.
PUMP_DN_OFFSET = -120e-12
RESET_POINT  = (32, 0.85)                 # code and vctrl of the reset-delay run
DROOP_POINT  = (32, 0.85)                 # code and vctrl of the droop run
DROOP_OFFSETS = (-1e-9, 0.0, 1e-9)

# filter
PRESET_SPAN   = 0.05                      # V either side of the preset
FILTER_CENTRE = 0.85
FIT_LOW       = 1e4
FIT_HIGH      = 3e8

# divider
DIVIDER_RATIO = 2
DIVIDER_FAST  = 1.0e9
DIVIDER_SLOW  = 0.8e9
DIVIDER_MATCH = 20e-12                    # agreement of the two copies
DIVIDE        = {0: 16, 1: 18, 2: 20}

# control step
STEP_RISE    = 0.04                       # V
STEP_AT      = 10e-9
STEP_AFTER   = 50e-9
STEP_SETTLE  = 3e-9

# start-up
START_RELEASE = 10e-9
START_STOP    = 40e-6
START_TIMES   = tuple(np.round(np.arange(0, 3e-6, 50e-9), 12)) + (
                3.5e-6, 4e-6, 5e-6, 6e-6, 8e-6, 10e-6, 15e-6, 20e-6, 30e-6)
START_AGREE   = 0.01                      # end of the run against the operating point

# tuning: the op of this band and vctrl gives every point its .nodeset guesses
GUESS_POINT   = (8, 0.85)

# The parameter file records the digests of the files it is measured from,
# so that a table made before a change of any of them is caught.
SOURCES = ("ip/*.spice", "layout/cp.tcl", "layout/merge.py", "bench/model/*.spice")


# ----------------------------------------------------------------------------
# Deck runs
# ----------------------------------------------------------------------------

def header_at(temp, vdd=None):
    """Copy of the corner header in the run folder with .temp, and vdd if given, changed."""
    header, _, folder = spice.environment()
    text = header.read_text()
    changed, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M)
    if count != 1:
        raise spice.SimulationError(f"{header} holds {count} .temp lines, expected one")
    name, note = f"header_{temp:g}C", "only the temperature differs"
    if vdd is not None:
        changed, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", changed, flags=re.M)
        if count != 1:
            raise spice.SimulationError(f"{header} holds {count} .param vdd lines, expected one")
        name, note = f"{name}_{vdd:g}V", "only the temperature and supply differ"
    path = folder / f"{name}.spice"
    path.write_text(f"* copy of {header.name}, {note}\n" + changed)
    return path


def _format(value):
    return f"{value:.9g}" if isinstance(value, float) else str(value)


def run_deck(deck, name, values, header=None, allowed=(), lines=()):
    """Run one deck of bench/model with its .param values and extra lines; the log text."""
    default, netlist, _ = spice.environment()
    path = DECKS / f"{deck}.spice"
    if not path.is_file():
        raise spice.SimulationError(f"missing deck {path}")
    text = [f"* {name}", f".include {header or default}", f".include {netlist}"]
    if values:
        text.append(".param " + " ".join(f"{key}={_format(value)}" for key, value in values.items()))
    text += [*lines, f".include {path}", ".end"]
    return spice.run(name, "\n".join(text) + "\n", allowed)


def _in_folder(folder, function, args):
    os.environ["SIGNOFF_DIR"] = str(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = spice.cpu_seconds()
    found = function(*args)
    print(f"{folder.name}: {spice.cpu_seconds() - start:.1f} CPU-s", file=sys.stderr)
    return found


def side_by_side(tasks, workers=WORKERS):
    """Results of (name, function, args) tasks, each in a run subfolder of its name.

    The decks write their tables under fixed names in the run folder, so
    every task runs in a process and subfolder of its own.
    """
    from concurrent.futures import ProcessPoolExecutor
    from multiprocessing import get_context

    _, _, folder = spice.environment()
    with ProcessPoolExecutor(min(workers, len(tasks)), mp_context=get_context("fork")) as pool:
        futures = [pool.submit(_in_folder, folder / name, function, args)
                   for name, function, args in tasks]
        return [future.result() for future in futures]


def deck_options(deck):
    """The .option line of a deck of bench/model, without the keyword."""
    text = (DECKS / f"{deck}.spice").read_text()
    found = re.findall(r"^\.option\s+(.+?)\s*$", text, re.M)
    if len(found) != 1:
        raise spice.SimulationError(f"{deck}.spice holds {len(found)} .option lines, expected one")
    return found[0]


def _bits(code, width, prefix):
    return {f"{prefix}{k}": (code >> k) & 1 for k in range(width)}


# ----------------------------------------------------------------------------
# Reductions
# ----------------------------------------------------------------------------

def pulse_gain(offset, charge):
    """Slope (A) of net charge against the fb minus ref offset, least squares."""
    offset = measure._vector(offset, "ref/fb offset", 2)
    charge = measure._vector(charge, "charge", 2)
    if offset.size != charge.size:
        raise measure.MeasureError(f"{offset.size} offsets against {charge.size} charges")
    if np.ptp(offset) <= 0:
        raise measure.MeasureError("ref/fb offset does not vary")
    slope = np.polyfit(offset, charge, 1)[0]
    if slope <= 0:
        raise measure.MeasureError(f"net charge falls as fb comes later (slope {slope:g} A)")
    return float(slope)


def chords(offset, charge):
    """Slopes (A) of the net charge between neighbouring offsets, which must rise."""
    offset = measure._vector(offset, "ref/fb offset", 2)
    charge = measure._vector(charge, "charge", 2)
    if offset.size != charge.size:
        raise measure.MeasureError(f"{offset.size} offsets against {charge.size} charges")
    if np.any(np.diff(offset) <= 0):
        raise measure.MeasureError(f"offsets {offset} do not rise")
    slopes = np.diff(charge) / np.diff(offset)
    if np.any(slopes <= 0):
        raise measure.MeasureError(f"net charge falls as fb comes later (slopes {slopes} A)")
    return [float(slope) for slope in slopes]


def droop_time(offset, charge, gain, up_dc, dn_dc):
    """Time constant (s) of the pump's droop from the small-signal gain to DC.

    Fits q(d) - q(0) = sign(d) (I |d| + (g - I) tau (1 - exp(-|d| / tau)))
    by least squares, with I = up_dc for d > 0 and dn_dc for d < 0.  The
    offsets must include 0.
    """
    offset = measure._vector(offset, "ref/fb offset", 2)
    charge = measure._vector(charge, "charge", 2)
    if offset.size != charge.size:
        raise measure.MeasureError(f"{offset.size} offsets against {charge.size} charges")
    if not np.any(offset == 0) or np.all(offset == 0):
        raise measure.MeasureError("droop runs need an aligned run and an offset one")
    for name, value in (("gain", gain), ("up_dc", up_dc), ("dn_dc", dn_dc)):
        if not np.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"{name} = {value!r} is not a positive current")
    aligned = float(np.mean(charge[offset == 0]))

    # share of the excess charge left by the droop, (1 - exp(-x)) / x with x = |d| / tau
    moving = offset != 0
    width = np.abs(offset[moving])
    dc = np.where(offset[moving] > 0, up_dc, dn_dc)
    if np.any(gain <= dc):
        raise measure.MeasureError(f"gain {gain:g} A does not exceed the DC current")
    share = (np.sign(offset[moving]) * (charge[moving] - aligned) - dc * width) / ((gain - dc) * width)
    if np.any(share <= 0) or np.any(share >= 1):
        raise measure.MeasureError(f"charge outside the DC and small-signal lines (shares {share})")

    def error(log_tau):
        x = width / np.exp(log_tau[0])
        return -np.expm1(-x) / x - share

    guess = np.log(np.mean(width) * (1 - np.mean(share)) / 0.5 + 1e-15)
    fit = least_squares(error, [guess], x_scale=1.0, xtol=1e-12, ftol=1e-12)
    if not fit.success:
        raise measure.MeasureError(f"droop fit failed: {fit.message}")
    return float(np.exp(fit.x[0]))


def thevenin(current_low, node_low, current_high, node_high):
    """Voltage and resistance of a source from two loads (current into it, node voltage)."""
    values = [measure._number(value, name) for value, name in
              ((current_low, "current_low"), (node_low, "node_low"),
               (current_high, "current_high"), (node_high, "node_high"))]
    current_low, node_low, current_high, node_high = values
    if current_high == current_low:
        raise measure.MeasureError("the two preset runs draw the same current")
    resistance = (node_high - node_low) / (current_high - current_low)
    if resistance <= 0:
        raise measure.MeasureError(f"preset source resistance {resistance:g} Ohm is not positive")
    return node_low - current_low * resistance, resistance


def _filter_admittance(values, omega):
    conductance, resistance, c1, c2 = np.exp(values)
    return conductance + 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * resistance * c1)


def fit_filter(frequency, admittance):
    """R, C1 and C2 of a series R-C1 branch beside C2, from the admittance.

    A small shunt conductance is fitted beside them for the pump's output and
    leakage, and dropped.  The fit minimises the relative error.
    """
    frequency = measure._increasing(frequency, "frequency", 8)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != frequency.shape or not np.all(np.isfinite(admittance)):
        raise measure.MeasureError("admittance does not match the frequency points")
    omega = 2 * np.pi * frequency
    if np.any(admittance.imag <= 0):
        raise measure.MeasureError("admittance is not capacitive at every point")

    # starting point
    total = admittance.imag[0] / omega[0]
    c2 = admittance.imag[-1] / omega[-1]
    resistance = 1 / max(admittance.real[-1], 1e-12)
    if not total > c2 > 0:
        raise measure.MeasureError("capacitance does not fall with frequency")
    start = np.log([max(admittance.real[0], 1e-15), resistance, total - c2, c2])

    def error(values):
        misfit = (_filter_admittance(values, omega) - admittance) / np.abs(admittance)
        return np.concatenate([misfit.real, misfit.imag])

    fit = least_squares(error, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    if not fit.success or np.max(np.abs(error(fit.x))) > 0.02:
        raise measure.MeasureError("filter admittance does not fit R, C1 and C2 within 2%")
    _, resistance, c1, c2 = np.exp(fit.x)
    return float(resistance), float(c1), float(c2)


def divider_delay(fast_in, fast_fb, slow_in, slow_fb, fast, slow, tolerance=DIVIDER_MATCH):
    """Delay (s) from an input rising edge to an fb rising edge.

    Each copy gives the delay modulo its input period, from its last fb edge;
    the smallest delay that both agree on within tolerance is returned.
    """
    residues = []
    for inputs, outputs, name in ((fast_in, fast_fb, "fast"), (slow_in, slow_fb, "slow")):
        inputs = measure._increasing(inputs, f"{name} input edges", 2)
        outputs = measure._increasing(outputs, f"{name} fb edges", 1)
        before = inputs[inputs < outputs[-1]]
        if before.size == 0:
            raise measure.MeasureError(f"no {name} input edge before its last fb edge")
        residues.append(outputs[-1] - before[-1])
    fast_period = 1 / measure._number(fast, "fast", positive=True)
    slow_period = 1 / measure._number(slow, "slow", positive=True)
    for turns in range(int(np.ceil(slow_period / abs(slow_period - fast_period))) + 1):
        delay = residues[0] + turns * fast_period
        miss = (delay - residues[1]) % slow_period
        if min(miss, slow_period - miss) <= tolerance:
            return float(delay)
    raise measure.MeasureError("the two divider copies agree on no delay")


def _phase_excess(values, t):
    shift, delay, tau = values
    late = np.maximum(t - delay, 0)
    return shift * (late - tau * (1 - np.exp(-late / tau)))


def fit_step(edges, at, settle=0.0):
    """Delay (s), time constant (s) and frequency shift (Hz) after a control step.

    The rising edges before the step give the phase line; the excess phase
    after it is fitted to a frequency step that starts after a delay and
    settles with one time constant.
    """
    edges = measure._increasing(edges, "edges", 8)
    at = measure._number(at, "step time")
    before = edges[(edges >= settle) & (edges < at)]
    after = edges[edges >= at]
    if before.size < 4 or after.size < 8:
        raise measure.MeasureError(f"{before.size} edges before the step and {after.size} after, "
                                   f"need 4 and 8")
    count = np.arange(edges.size)
    early = (edges >= settle) & (edges < at)
    slope, offset = np.polyfit(edges[early], count[early], 1)
    excess = (count[edges >= at] - (offset + slope * after)) / slope
    t = after - at

    # late slope as the starting shift
    half = t.size // 2
    shift = np.polyfit(t[half:], excess[half:], 1)[0] * slope
    if shift == 0:
        raise measure.MeasureError("the control step does not move the frequency")
    span = t[-1]

    # coarse grid, the shift solved at each point, then a refined fit
    best = None
    for delay in np.linspace(0, 0.3 * span, 61):
        for tau in np.geomspace(1e-12, 0.3 * span, 61):
            shape = _phase_excess((1.0, delay, tau), t)
            norm = shape @ shape
            if norm == 0:
                continue
            relative = (shape @ excess) / norm
            misfit = np.sum((relative * shape - excess) ** 2)
            if best is None or misfit < best[0]:
                best = (misfit, (relative, delay, tau))
    if best is None:
        raise measure.MeasureError("the step response does not fit a delay and a lag")
    relative, delay, tau = best[1]

    # refined fit, times in units of the record
    start = (relative / (abs(shift) / slope), delay / span, tau / span)
    low, high = (-np.inf, 0.0, 1e-6), (np.inf, 0.5, 1.0)
    start = tuple(np.clip(start, low, high))

    def error(values):
        scaled = (values[0] * abs(shift) / slope, values[1] * span, values[2] * span)
        return (_phase_excess(scaled, t) - excess) / (abs(shift) / slope * span)

    fit = least_squares(error, start, bounds=(low, high), x_scale="jac",
                        xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not fit.success:
        raise measure.MeasureError("the step response does not fit a delay and a lag")
    if np.sqrt(np.mean(error(fit.x) ** 2)) > 0.01:
        raise measure.MeasureError("the step response is not a delay and a lag within 1%")
    relative, delay, tau = fit.x
    return float(delay * span), float(tau * span), float(relative * abs(shift))


def start_ratio(t, current, times):
    """Current over its value at the end of the record, at each of times."""
    t, current = measure._waveform(t, current)
    times = measure._increasing(times, "times", 1)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise measure.MeasureError("sample times lie outside the record")
    final = current[-1]
    if final <= 0:
        raise measure.MeasureError("the settled current is not positive")
    # The ring is off until the bias starts, and leakage of either sign then
    # reads as no current.
    return np.maximum(np.interp(times, t, current) / final, 0.0)


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------

def operating_point(band, volts, celsius, header=None, tag=""):
    """Node voltages of one tuning point, as .nodeset guesses for the others."""
    _, _, folder = spice.environment()
    raw = folder / "tuning_guess.raw"
    run_deck("guess", f"model_guess{tag}", {"band": band, "vctrl": volts, "celsius": celsius}, header)
    return spice.operating_point(raw, skip=(vco_bench.KICK_NODE,))


def _sweep(plan, name, nodeset, header):
    """Frequency, whole periods and time step at each (band, vctrl, celsius) of the plan."""
    _, vdd, _ = spice.corner()
    lines = [f".csparam points={len(plan)}"]
    for index, (band, volts, celsius, stop, step, _) in enumerate(plan):
        lines.append(f".csparam band_{index}={band} vctrl_{index}={volts:.6g} celsius_{index}={celsius:g} "
                     f"stop_{index}={stop:.6g} step_{index}={step:.6g}")
    lines.append(vco_bench.guesses(nodeset))
    run_deck("vco", name, {}, header, lines=lines)

    found = {}
    for index, (band, volts, celsius, _, step, settle) in enumerate(plan):
        t, wave = spice.table(f"tuning_{index}.txt", ["ring"])["ring"]
        try:
            edges = measure.crossings(t, wave, vdd / 2, "rise")
            edges = edges[edges >= settle]
            frequency = measure.frequency(t, wave, vdd / 2, settle)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"band {band} at {volts:.2f} V and {celsius:g} C: {error}") from None
        found[band, volts, celsius] = (frequency, edges.size - 1, step)
    return found


def tuning_points(points, header=None, tag="", scale=1.0):
    """Frequency at each (band, vctrl, celsius) of points, in one session.

    Runs are sized by cycles from a guess of the curve, as in the oscillator
    bench, times scale, and a point out of size runs again from its measured
    frequency.  Every point starts its operating point from the op of the
    first point's temperature at GUESS_POINT.
    """
    points = list(points)
    nodeset = operating_point(*GUESS_POINT, points[0][2], header, tag)
    plan = []
    for band, volts, celsius in points:
        guess = scale * vco_bench._guess(band, volts)
        plan.append((band, volts, celsius,
                     *vco_bench._sizing(vco_bench.GUESS_LOW * guess, vco_bench.GUESS_HIGH * guess)))
    found = _sweep(plan, f"model_tuning{tag}", nodeset, header)

    def fits(key):
        frequency, cycles, step = found[key]
        return cycles >= vco_bench.MIN_CYCLES and frequency * step * vco_bench.MIN_STEPS <= 1

    again = [key for key in found if not fits(key)]
    if again:
        plan = [(*key, *vco_bench._sizing(0.8 * found[key][0], 1.25 * found[key][0])) for key in again]
        found.update(_sweep(plan, f"model_tuning{tag}_again", nodeset, header))
    missed = [key for key in found if not fits(key)]
    if missed:
        raise spice.SimulationError(", ".join(f"band {band} at {volts:.2f} V and {celsius:g} C"
                                              for band, volts, celsius in missed)
                                    + f" gives fewer than {vco_bench.MIN_CYCLES} periods or "
                                      f"{vco_bench.MIN_STEPS} steps a period")
    return {key: found[key][0] for key in found}


def tuning(bands=BANDS, header=None, tag="", scale=1.0, celsius=None):
    """Tuning curve of each named band (Hz at each point of VCTRL), as a dict."""
    if celsius is None:
        celsius = spice.corner()[2]
    found = tuning_points([(band, volts, celsius) for band in bands for volts in VCTRL],
                          header, tag, scale)
    return {band: np.array([found[band, volts, celsius] for volts in VCTRL]) for band in bands}


def nearest_band(curves, volts, target=TARGET):
    """Band whose frequency at volts is nearest the target on a log scale."""
    return min(curves, key=lambda band: abs(np.log(np.interp(volts, VCTRL, curves[band]) / target)))


# ----------------------------------------------------------------------------
# Pump and detector
# ----------------------------------------------------------------------------

def pump_session(code, holds, name, header=None, droop_at=None):
    """Pump points of one code at each control voltage of holds, in one session.

    Each point holds the pulse gain, the slopes of the DN side beyond and
    within the bend and of the UP side, aligned charge, forced currents and
    the aligned pulse widths.  With droop_at (an index into holds) that point
    also carries droop_c, the charges at DROOP_OFFSETS.
    """
    values = {**_bits(code, 6, "icp"), "droop_low": DROOP_OFFSETS[0], "droop_high": DROOP_OFFSETS[-1]}
    values.update({f"offset{k}": offset for k, offset in enumerate(PUMP_OFFSETS + (PUMP_DN_OFFSET,))})
    lines = [f".csparam points={len(holds)} droop={-1 if droop_at is None else droop_at}"]
    lines += [f".csparam hold_{k}={_format(float(hold))}" for k, hold in enumerate(holds)]
    log = run_deck("pump", name, values, header, lines=lines)

    aligned = PUMP_OFFSETS.index(0.0)
    points = []
    for k, hold in enumerate(holds):
        names = ["up_dc", "dn_dc", "charge0_again", "charge3"] + [
            f"{kind}{index}" for index in range(3) for kind in ("charge", "up_width", "dn_width")]
        found = {key: value for key, value in
                 zip(names, spice.measures(log, [f"{key}_{k}" for key in names]).values())}
        charge = [0.5 * (found["charge0"] + found["charge0_again"]), found["charge1"], found["charge2"]]
        try:
            gain = pulse_gain(PUMP_OFFSETS, charge)
            dn_gain, bend_gain, up_gain = chords((PUMP_DN_OFFSET,) + PUMP_OFFSETS,
                                                 [found["charge3"]] + charge)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"code {code} at {hold:.2f} V: {error}") from None
        point = {"pulse_gain_a": gain, "up_gain_a": up_gain, "dn_bend_gain_a": bend_gain,
                 "dn_gain_a": dn_gain,
                 "offset_c": float(charge[aligned]),
                 "up_dc_a": abs(found["up_dc"]), "dn_dc_a": abs(found["dn_dc"]),
                 "up_width_s": found[f"up_width{aligned}"], "dn_width_s": found[f"dn_width{aligned}"]}
        if k == droop_at:
            droop = spice.measures(log, ["droop_low", "droop_high", "droop_low_again"])
            point["droop_c"] = [0.5 * (droop["droop_low"] + droop["droop_low_again"]),
                                point["offset_c"], droop["droop_high"]]
        points.append(point)
    return points


def pump_point(hold, code, header=None, tag=""):
    """Charges at PUMP_OFFSETS and forced currents at one control voltage and code."""
    return pump_session(code, [hold], f"model_pump_{code}_{hold:.2f}{tag}", header)[0]


def droop(point, code, hold):
    """Droop time constant from a pump point's charges at DROOP_OFFSETS."""
    try:
        tau = droop_time(DROOP_OFFSETS, point["droop_c"], point["pulse_gain_a"],
                         point["up_dc_a"], point["dn_dc_a"])
    except measure.MeasureError as error:
        raise spice.SimulationError(f"droop at code {code} and {hold:.2f} V: {error}") from None
    charge = point["droop_c"]
    slope = (charge[-1] - charge[0]) / (DROOP_OFFSETS[-1] - DROOP_OFFSETS[0])
    print(f"pump droop at code {code} and {hold:.2f} V: {tau * 1e12:.0f} ps "
          f"(slope over +-1 ns {slope * 1e6:.1f} uA)", file=sys.stderr)
    return tau


def pump_code(code, header=None, tag=""):
    """Pump points of one code at every control voltage, and the droop at its code."""
    droop_at = PUMP_POINTS.index(DROOP_POINT[1]) if code == DROOP_POINT[0] else None
    found = pump_session(code, PUMP_POINTS, f"model_pump_{code}{tag}", header, droop_at)
    for point, values in zip(PUMP_POINTS, found):
        print(f"pump code {code} at {point:.2f} V: pulse gain {values['pulse_gain_a'] * 1e6:.1f} uA "
              f"(UP {values['up_gain_a'] * 1e6:.1f}, DN {values['dn_bend_gain_a'] * 1e6:.1f} "
              f"and beyond the bend {values['dn_gain_a'] * 1e6:.1f} uA), "
              f"DC {values['up_dc_a'] * 1e6:.1f} / {values['dn_dc_a'] * 1e6:.1f} uA, "
              f"aligned {values['offset_c'] * 1e15:+.2f} fC, "
              f"pulses {values['up_width_s'] * 1e12:.0f} / {values['dn_width_s'] * 1e12:.0f} ps",
              file=sys.stderr)
    droop_s = None if droop_at is None else droop(found[droop_at], code, DROOP_POINT[1])
    return code, found, droop_s


def pump_tasks(header=None, tag="", codes=PUMP_CODES):
    """side_by_side tasks of the pump table, one a code, the droop's code first."""
    if DROOP_POINT[0] not in codes or RESET_POINT[0] not in codes:
        raise ValueError(f"the pump codes {codes} leave out the droop or reset code")
    codes = sorted(codes, key=lambda code: code != DROOP_POINT[0])
    return [(f"pump{code}", pump_code, (code, header, tag)) for code in codes]


def check_codes(found, where, codes):
    """SimulationError if a code of found (label: code) lies outside the measured pump codes."""
    low, high = min(codes), max(codes)
    outside = {label: code for label, code in found.items() if not low <= code <= high}
    if outside:
        raise spice.SimulationError(f"trim codes {outside} at {where} lie outside the measured "
                                    f"pump codes {low} to {high}")


def pump_tables(results):
    """Pump tables (one row a code) and the detector's reset delay from pump_code's results."""
    by_code = {code: (found, droop_s) for code, found, droop_s in results}
    codes = sorted(by_code)
    tables = {key: [] for key in ("pulse_gain_a", "up_gain_a", "dn_bend_gain_a", "dn_gain_a",
                                  "offset_c", "up_dc_a", "dn_dc_a")}
    reset = droop_s = None
    for code in codes:
        found, this_droop = by_code[code]
        for key in tables:
            tables[key].append([values[key] for values in found])
        if code == RESET_POINT[0]:
            values = found[PUMP_POINTS.index(RESET_POINT[1])]
            reset = 0.5 * (values["up_width_s"] + values["dn_width_s"])
        if this_droop is not None:
            droop_s = this_droop
    return {"codes": codes, "vctrl_v": list(PUMP_POINTS), **tables,
            "bend_s": -PUMP_OFFSETS[0], "droop_s": droop_s}, reset


# ----------------------------------------------------------------------------
# Filter, divider, control path and start-up
# ----------------------------------------------------------------------------

def loop_filter(header=None, tag=""):
    """R, C1, C2 and the preset's Thevenin source at the corner's supply."""
    _, vdd, _ = spice.corner()
    preset = 0.472 * vdd
    values = {"low": preset - PRESET_SPAN, "high": preset + PRESET_SPAN, "centre": FILTER_CENTRE}
    log = run_deck("filter", f"model_filter{tag}", values, header)
    found = spice.measures(log, ["preset_current_low", "preset_node_low",
                                 "preset_current_high", "preset_node_high"])
    table = spice.table("filter.txt", ["real", "imag"])
    frequency, real = table["real"]
    imag = table["imag"][1]
    keep = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    try:
        preset_v, preset_r = thevenin(found["preset_current_low"], found["preset_node_low"],
                                      found["preset_current_high"], found["preset_node_high"])
        resistance, c1, c2 = fit_filter(frequency[keep], real[keep] + 1j * imag[keep])
    except measure.MeasureError as error:
        raise spice.SimulationError(f"filter: {error}") from None
    return {"r_ohm": resistance, "c1_f": c1, "c2_f": c2,
            "preset_v": preset_v, "preset_r_ohm": preset_r}


def _edges(wave, vdd):
    t, v = wave
    return measure.crossings(t, v, vdd / 2, "rise")


def divider(header=None, tag=""):
    """div2 and mmd delay from an oscillator edge to the fb edge."""
    _, vdd, _ = spice.corner()
    ratio = DIVIDE[DIVIDER_RATIO]
    values = {**_bits(DIVIDER_RATIO, 2, "ratio"), "fast": DIVIDER_FAST, "slow": DIVIDER_SLOW,
              "stop": 1.2 * ratio / DIVIDER_SLOW}
    run_deck("divider", f"model_divider{tag}", values, header)
    waves = spice.table("divider.txt", ["fast_in", "fast_fb", "slow_in", "slow_fb"])
    try:
        edges = {name: _edges(wave, vdd) for name, wave in waves.items()}
        return divider_delay(edges["fast_in"], edges["fast_fb"], edges["slow_in"],
                             edges["slow_fb"], DIVIDER_FAST, DIVIDER_SLOW)
    except measure.MeasureError as error:
        raise spice.SimulationError(f"divider: {error}") from None


def control_step(band, volts, frequency, header=None, tag=""):
    """Delay and time constant of the oscillator's control path."""
    _, vdd, _ = spice.corner()
    step = 1 / (vco_bench.STEPS * 1.1 * frequency)
    values = {**_bits(band, 4, "band"), "start": volts - STEP_RISE / 2, "rise": STEP_RISE,
              "at": STEP_AT, "stop": STEP_AT + STEP_AFTER, "step": step}
    run_deck("step", f"model_step{tag}", values, header)
    wave = spice.table("step.txt", ["out"])["out"]
    try:
        delay, tau, shift = fit_step(_edges(wave, vdd), STEP_AT, STEP_SETTLE)
    except measure.MeasureError as error:
        raise spice.SimulationError(f"control step: {error}") from None
    print(f"control step of {STEP_RISE * 1e3:.0f} mV in band {band}: {shift / 1e6:+.2f} MHz "
          f"after {delay * 1e9:.2f} ns with {tau * 1e9:.2f} ns", file=sys.stderr)
    return delay, tau


def start(band, volts, header=None, tag=""):
    """Ring current over its settled value after pd falls, ring held still."""
    values = {**_bits(band, 4, "band"), "hold": volts, "release": START_RELEASE,
              "stop": START_RELEASE + START_STOP}
    log = run_deck("start", f"model_start{tag}", values, header)
    settled = spice.measures(log, ["settled_current"])["settled_current"]
    t, current = spice.table("start.txt", ["current"])["current"]
    if settled <= 0 or abs(current[-1] / settled - 1) > START_AGREE:
        raise spice.SimulationError(f"ring current {current[-1]:g} A at the end of the start-up "
                                    f"run, {settled:g} A settled")
    t = t - START_RELEASE
    times = START_TIMES + (float(t[-1]),)
    try:
        ratio = start_ratio(t, current, times)
    except measure.MeasureError as error:
        raise spice.SimulationError(f"start-up: {error}") from None
    return list(times), [float(value) for value in ratio]


# ----------------------------------------------------------------------------
# Digests of the files measured
# ----------------------------------------------------------------------------

def digests(root=spice.ROOT, patterns=SOURCES):
    """sha256 of every file the parameters are measured from, by path under root."""
    root = Path(root)
    found = {}
    for pattern in patterns:
        paths = sorted(path for path in root.glob(pattern) if path.is_file())
        if not paths:
            raise spice.SimulationError(f"no file matches {pattern} under {root}")
        for path in paths:
            found[path.relative_to(root).as_posix()] = hashlib.sha256(path.read_bytes()).hexdigest()
    return dict(sorted(found.items()))


def stale(recorded, root=spice.ROOT, patterns=SOURCES):
    """Files whose recorded digest differs from the file's now, or is missing on either side."""
    if not isinstance(recorded, dict) or not recorded:
        raise ValueError("records no digests of the files it was measured from")
    current = digests(root, patterns)
    return sorted(name for name in set(recorded) | set(current)
                  if recorded.get(name) != current.get(name))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def parameters(generated, header=None, temp=None, tag="", codes=PUMP_CODES):
    """The whole parameter file as a dict, measured at the corner of the run.

    header and temp name a copy of the corner header at another temperature.
    codes are the pump codes of the pump tables.
    """
    corner, vdd, corner_temp = spice.corner()
    process = os.environ.get("SIGNOFF_PROCESS", corner[:2])
    celsius = corner_temp if temp is None else temp
    scale = 1 + DRIFT_PER_C * (celsius - corner_temp)
    measured_from = digests()

    # pump codes, tuning curves, filter and divider side by side
    pumps = pump_tasks(header, tag, codes)
    found = side_by_side(pumps + [("tuning", tuning, (BANDS, header, tag, scale, celsius)),
                                  ("filter", loop_filter, (header, tag)),
                                  ("divider", divider, (header, tag))])
    tables, reset = pump_tables(found[:len(pumps)])
    curves, lpf, delay = found[len(pumps):]

    # control step and start-up in the band nearest the target at the preset
    band = nearest_band(curves, lpf["preset_v"])
    frequency = float(np.interp(lpf["preset_v"], VCTRL, curves[band]))
    (control_delay, control_tau), (start_t, ratio) = side_by_side([
        ("step", control_step, (band, lpf["preset_v"], frequency, header, tag)),
        ("start", start, (band, lpf["preset_v"], header, tag))])
    return {
        "generated": generated,
        "corner": corner, "process": process, "vdd_v": vdd,
        "temp_c": celsius,
        "fref_hz": FREF,
        "detector": {"reset_delay_s": reset},
        "pump": tables,
        "filter": lpf,
        "vco": {"vctrl_v": list(VCTRL),
                "f_hz": [[float(f) for f in curves[band]] for band in BANDS],
                "control_delay_s": control_delay, "control_tau_s": control_tau,
                "start_t_s": start_t, "start_ratio": ratio},
        "divider": {"delay_s": delay},
        "digests": measured_from,
    }


def write(params, path):
    Path(path).write_text(json.dumps(params, indent=2) + "\n")


def export(source, target, generated):
    """Copy of a bench's parameter file with its generated note replaced.

    The file must record the digests of the files it was measured from, and
    they must match those files now.
    """
    from txpll.model import load_params

    load_params(source)
    params = json.loads(Path(source).read_text())
    try:
        changed = stale(params.get("digests"))
    except ValueError as error:
        raise spice.SimulationError(f"{source}: {error}") from None
    if changed:
        raise spice.SimulationError(f"{source} was measured from other files than these: "
                                    f"{', '.join(changed)}")
    params["generated"] = generated
    write(params, target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: python3 -m txpll.characterise PARAMS TARGET NOTE", file=sys.stderr)
        sys.exit(2)
    export(*sys.argv[1:])
