# ----------------------------------------------------------------------------
# loop.py      closed-loop lock of the whole synthesizer
# ----------------------------------------------------------------------------
"""Lock of the whole synthesizer at the corner of the run.

The blocks are measured at the corner first, in this run folder, and pll_ctrl
runs a cold start against that model for band and code.  The loop starts as
the logic hands over: the detector is held in reset at the operating point
and enabled before the first edges, the filter is preset near lock, and the
reference arrives 2 ns after the first fb edge.

The transistor loop takes over 30 minutes a corner to settle, so two runs
stand in for it.  The settling run has the detector, pump, filter and bias
on transistors and the oscillator and dividers fitted to what this run
measured.  The check run has every block on transistors for ten reference
cycles, started in lock from the settling run's end.  LOOP_FULL=1 runs the
whole transistor loop for 90 cycles in their place.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from txpll import characterise, measure, model, spice
from txpll.benches import vco as vco_bench
from txpll.logic import BenchError, cold_start

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
FREF       = 50e6
PERIOD     = 1 / FREF
RATIO_CODE = 2
DIVIDE     = 20
TARGET     = FREF * DIVIDE

# decks, their tables and waveforms
DECK          = "bench/loop.spice"
SETTLE_DECK   = "bench/loop_settle.spice"
LOAD_DECK     = "bench/loop_settle_load.spice"
TABLE         = "loop.txt"
SETTLE_TABLE  = "loop_settle.txt"
PROBES        = ("ref", "fb", "up", "dn", "vctrl", "c1", "osc", "supply", "clk_ref", "clk_fb")
SETTLE_PROBES = ("ref", "fb", "up", "dn", "vctrl", "c1", "rqb")

EDGE          = 100e-12
REF_R         = 50          # Ohm
EN_R          = 1e3         # Ohm, a logic output
CLK_LOAD      = 100e-15
EN_AFTER      = 4e-9        # en rises this long after an fb edge
EN_GAP        = 12e-9       # least gap between the fb edges that en falls between
EN_SETTLE     = 1e-9        # en high before the first judged fb edge
REF_DELAY     = 2e-9        # after the first fb edge
STEP          = 20e-12

# The settling run has no ring.  Its figures at 100 ps were within 1.3 ps and
# 0.11 points of those at 20 ps at tt, for half the CPU.
SETTLE_STEP   = 100e-12

# The runs stop a fixed count of reference cycles after the first reference
# edge.  The phase error stays within 50 ps of final from cycle 43 at ff to
# cycle 54 at ss, so the judged last 25 cycles hold it within 4 to 28 ps.
FIRST_STOP     = 60e-9      # finds the fb edges around en
STOP_CYCLES    = 90
WINDOW         = 25         # reference cycles judged, also averaged for power
CHECK_CYCLES   = 10         # reference cycles of the check run, all judged
EXCURSION_SPAN = 50e-9
KVCO_SPAN      = 0.05       # V either side of lock

# Oscillator runs near lock are rounded to 1 uV and written in full, because
# the fitted table must hold each frequency at the voltage that was run.  At
# 10 mV the table read about 450 ppm fast at tt and the check run's phase walked.
PLACES         = 6

# The fitted oscillator's table near lock, to cover the start's excursion
NEAR_POINTS    = (-0.1, -0.05, 0.0, 0.05, 0.1)    # V from lock
FIT_CYCLES     = 30
FIT_LOW        = 0.95       # of the tuning curve, sizes those runs

WINDOW_LOW, WINDOW_HIGH = 0.45, 1.25

# The logic trims to codes 22 to 28 over the corners, which the model reads
# between the rows of 16 and 32 alone.  A code outside them fails the run.
CODES          = (16, 32)

# lock rule of every fb period, as in measure.lock_verdict
PERIOD_TOL = 20e-12

# Net detector pulses are judged against phase errors beyond this, because
# UP and DN end a few ps apart at the reset.  The errors are read on the
# detector's buffered clocks, because fb's slower edge from the divider's
# stage reaches them 10 to 13 ps later than ref's against where the pins
# cross half the supply (check run at ss).
SIGN_FLOOR = 10e-12

# The pump deck's slope at its zero takes offsets this far either side of it,
# clear of the bend of the net charge at aligned edges when the zero lies
# beyond it.
SLOPE_SPAN = 20e-12

# Least spread of the check run's phase errors over which the zero of the net
# charge takes a fitted slope.  At ff the phase held within 1 ps over the ten
# cycles, where a fitted slope read 430 uA against 112 uA of pulse gain.
FIT_SPAN   = 10e-12

# The fitted mmd's delay leaves out div2's 1 ps and half of rqb's 150 ps
# fall, and the output stage's delay is measured in the first short run.
DIV2_DELAY  = 1e-12
RQB_HALF    = 75e-12

# plot data and model parameters
# Bins that divide the reference period see the ripple at the same phase in
# every cycle, so the plot shows no beat between ripple and bins.
PLOT_FILE     = "lock_waveform.npz"
BLOCKS_FILE   = "params.json"
PARAMS_FILE   = "loop_params.json"
PLOT_BIN      = PERIOD / 20


# ----------------------------------------------------------------------------
# Lock transient
# ----------------------------------------------------------------------------

def _run_deck(name, deck, table, probes, values, extra=""):
    """Run a loop deck with the given parameters, return its waveforms."""
    _, _, folder = spice.environment()
    corner, _, _ = spice.corner()
    params = "\n".join(f".param {key} = {value:.9g}" for key, value in values.items())
    body = f"{params}\n{extra}\n.include {spice.ROOT / deck}"
    log = spice.run(name, spice.deck(f"{name} at {corner}", body))
    path = folder / table
    waves = spice.wrdata(path, probes)

    # ngspice can write a breakpoint twice, so repeated time points are dropped
    t = waves[probes[0]][0]
    step = np.diff(t)
    if np.any(step < 0):
        raise spice.SimulationError(f"time runs backwards in {path}")
    keep = np.concatenate(([True], step > 0))
    path.unlink()
    return {name: (time[keep], value[keep]) for name, (time, value) in waves.items()}, log


def transient(band, icp, vctrl, c1=None, cycles=STOP_CYCLES, ref_delay=REF_DELAY,
              settle=None):
    """Lock transient from the handover state: codes, filter preset, first edges.

    A short run with the detector held in reset finds the fb edges, which
    depend on the dividers' state at the operating point.  The full run
    raises en early in a whole fb period and starts the reference ref_delay
    after the next fb edge.  The runs are identical up to en, but for the
    fitted divider's delay in the settling run.  settle holds
    the fitted blocks of the settling run; without it every block is on
    transistors.
    """
    _, vdd, _ = spice.corner()
    values = {"band": band, "icp": icp, "ratio": RATIO_CODE,
              "vctrl_preset": vctrl, "c1_preset": vctrl if c1 is None else c1,
              "en_start": 2 * FIRST_STOP, "edge": EDGE, "en_r": EN_R, "ref_r": REF_R,
              "fref": FREF, "clk_load": CLK_LOAD, "step": STEP,
              "ref_start": 1.0, "stop": FIRST_STOP}
    if settle is None:
        name, deck, table, probes, extra = "loop", DECK, TABLE, PROBES, ""
    else:
        name, deck, table, probes = "loop_settle", SETTLE_DECK, SETTLE_TABLE, SETTLE_PROBES
        extra = settle["table"]
        values.update(step=SETTLE_STEP, divide=DIVIDE // 2, control_delay=settle["control_delay"],
                      control_lag=settle["control_lag"], vctrl_load=settle["vctrl_load"],
                      divider_delay=settle["divider_delay"] - DIV2_DELAY - RQB_HALF)

    waves, _ = _run_deck(f"{name}_first", deck, table, probes, values, extra)
    t, v = waves["fb"]
    edges = measure.crossings(t, v, vdd / 2)
    gaps = [k for k in range(edges.size - 1) if edges[k + 1] - edges[k] >= EN_GAP]
    if not gaps:
        raise spice.SimulationError(f"no whole fb period within {FIRST_STOP * 1e9:g} ns")
    en_start = float(edges[gaps[0]]) + EN_AFTER
    first_fb = float(edges[gaps[0] + 1])
    if first_fb < en_start + EDGE + EN_SETTLE:
        raise spice.SimulationError(f"fb edge at {first_fb * 1e9:.3f} ns too close to en")
    values["en_start"] = en_start

    # The fitted mmd's output stage, from rqb's fall to fb's rise, comes off
    # its delay, which moves every fb edge of the full run as much earlier.
    stage = None
    if settle is not None:
        t, v = waves["rqb"]
        stage = float(np.median(output_stage_delays(measure.crossings(t, v, vdd / 2, "fall"),
                                                    edges)))
        values["divider_delay"] -= stage
        first_fb -= stage

    # the reference source's edge is centred on the intended crossing
    ref_start = first_fb + ref_delay - EDGE / 2
    values.update(ref_start=ref_start, stop=ref_start + (cycles - 0.5) * PERIOD)
    waves, log = _run_deck(name, deck, table, probes, values, extra)

    # The detector must come out of reset clean, so neither output may rise
    # before the first fb edge.
    early = {}
    for probe in ("up", "dn"):
        t, v = waves[probe]
        early[probe] = float(np.max(v[t < first_fb]))
        if early[probe] > vdd / 2:
            raise spice.SimulationError(f"{probe} rises before the first fb edge "
                                        f"({early[probe]:.3f} V)")
    return {"band": band, "icp": icp, "first_fb": first_fb,
            "vctrl_start": float(waves["vctrl"][1][0]), "c1_start": float(waves["c1"][1][0]),
            "en_start": en_start, "early": early, "waves": waves, "log": log,
            "output_stage": stage}


def output_stage_delays(rqb_falls, fb_rises):
    """For each fb rise, its delay after the latest rqb fall before it (s)."""
    rqb = measure._increasing(rqb_falls, "rqb falls")
    fb = measure._increasing(fb_rises, "fb rises")
    index = np.searchsorted(rqb, fb) - 1
    if np.any(index < 0):
        raise measure.MeasureError("an fb rise comes before any rqb fall")
    return fb - rqb[index]


def excursion(t, v, span):
    """Largest departure of v from its value at t[0] over the first span (V)."""
    t, v = measure._waveform(t, v)
    span = measure._number(span, "span", positive=True)
    if t[-1] - t[0] < span:
        raise measure.MeasureError(f"waveform is shorter than {span:g} s")
    early = t <= t[0] + span
    return float(np.max(np.abs(v[early] - v[0])))


def window_mean(t, v, start, stop):
    """Time average of v between start and stop."""
    t, v = measure._waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError(f"span {start:g} to {stop:g} s lies outside the waveform")
    inside = (t > start) & (t < stop)
    time = np.concatenate(([start], t[inside], [stop]))
    value = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(value, time) / (stop - start))


def bin_means(t, v, width):
    """Time averages of v over consecutive bins of the given width from t[0]."""
    t, v = measure._waveform(t, v)
    width = measure._number(width, "width", positive=True)
    edges = t[0] + width * np.arange(int((t[-1] - t[0]) / width * (1 + 1e-12)) + 1)
    if edges.size < 2:
        raise measure.MeasureError(f"waveform is shorter than one bin of {width:g} s")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    return (edges[1:] + edges[:-1]) / 2, np.diff(np.interp(edges, t, area)) / width


# ----------------------------------------------------------------------------
# Count and correction
# ----------------------------------------------------------------------------

def counts_per_period(osc_edges, fb_edges):
    """Oscillator edges from each fb edge up to the next one."""
    osc = measure._increasing(osc_edges, "oscillator edges", 2)
    fb = measure._increasing(fb_edges, "fb edges", 2)
    if osc[0] > fb[0] or osc[-1] < fb[-1]:
        raise measure.MeasureError("the oscillator edges do not span the fb edges")
    return np.diff(np.searchsorted(osc, fb))


def high_times(t, v, level, starts, stops):
    """Time that v spends above level in each span from starts to stops (s)."""
    t, v = measure._waveform(t, v)
    level = measure._number(level, "level")
    starts = measure._vector(starts, "span starts")
    stops = measure._vector(stops, "span stops")
    if starts.size != stops.size or np.any(stops <= starts):
        raise measure.MeasureError("spans do not pair a start with a later stop")
    if starts.min() < t[0] or stops.max() > t[-1]:
        raise measure.MeasureError("a span lies outside the waveform")

    # Crossings split the record into pieces wholly above or below level,
    # and each piece counts by its midpoint.
    below, above = v[:-1] - level, v[1:] - level
    split = below * above < 0
    share = below[split] / (below[split] - above[split])
    times = np.sort(np.concatenate((t, t[:-1][split] + share * np.diff(t)[split])))
    high = np.interp((times[:-1] + times[1:]) / 2, t, v) > level
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(times) * high)))

    def at(when):
        index = np.clip(np.searchsorted(times, when, side="right") - 1, 0, high.size - 1)
        return cumulative[index] + (when - times[index]) * high[index]

    return at(stops) - at(starts)


def worst_period_miss(fb_edges, period=PERIOD):
    """Largest distance of an fb period from period (s), and its index."""
    periods = measure.periods(fb_edges)
    period = measure._number(period, "period", positive=True)
    miss = np.abs(periods - period)
    worst = int(np.argmax(miss))
    return float(miss[worst]), worst


def wrong_corrections(errors, net_pulses, floor=SIGN_FLOOR):
    """Cycles whose net detector pulse (UP minus DN) does not oppose the phase error.

    A positive error is fb late, which UP must correct.  Cycles with an error
    within floor of zero are not judged.  Returns the count of wrong cycles
    and the count of judged ones.
    """
    errors = measure._vector(errors, "phase errors")
    net_pulses = measure._vector(net_pulses, "net pulses")
    if errors.size != net_pulses.size:
        raise measure.MeasureError(f"{errors.size} phase errors against {net_pulses.size} pulses")
    floor = measure._number(floor, "floor")
    judged = np.abs(errors) > floor
    wrong = judged & (np.sign(net_pulses) != np.sign(errors))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


def cycle_charges(vctrl, c1, c1_f, c2_f, ref, period=PERIOD, lead=PERIOD / 4):
    """Net charge into the filter over each reference cycle (C).

    A cycle runs for one period from lead before its reference edge, a time
    clear of every ref and fb edge, where the pump is idle, so C1 v(c1) +
    C2 v(vctrl) at its two ends differ by the pump's charge of that cycle.
    """
    t_v, v = measure._waveform(*vctrl)
    t_c, c = measure._waveform(*c1)
    ref = measure._increasing(ref, "ref edges")
    c1_f = measure._number(c1_f, "C1", positive=True)
    c2_f = measure._number(c2_f, "C2", positive=True)
    period = measure._number(period, "period", positive=True)
    starts = ref - lead
    ends = np.concatenate((starts, starts[-1:] + period))
    if ends[0] < max(t_v[0], t_c[0]) or ends[-1] > min(t_v[-1], t_c[-1]):
        raise measure.MeasureError("a reference cycle lies outside the filter waveforms")
    stored = c1_f * np.interp(ends, t_c, c) + c2_f * np.interp(ends, t_v, v)
    return np.diff(stored)


def zero_charge_offset(errors, charges, gain):
    """Phase error at which the pump's net charge a cycle is zero (s).

    A straight line through (error, charge) by least squares, whose charge
    must rise with the error (fb later, more UP).  This is the static phase
    error of the loop whether or not its phase has settled, with the same
    definition as the pump-and-detector bench's zero.  Where the errors
    spread less than FIT_SPAN the phase holds and no slope can be fitted, so
    the line takes gain, the pump's pulse gain at lock (A), as its slope.
    Returns the zero and the slope (A).
    """
    errors = measure._vector(errors, "phase errors", 3)
    charges = measure._vector(charges, "charges", 3)
    gain = measure._number(gain, "pulse gain", positive=True)
    if errors.size != charges.size:
        raise measure.MeasureError(f"{errors.size} phase errors against {charges.size} charges")
    if np.ptp(errors) < FIT_SPAN:
        slope = gain
        offset = float(np.mean(charges - slope * errors))
    else:
        slope, offset = np.polyfit(errors, charges, 1)
    if slope <= 0:
        raise measure.MeasureError(f"net charge falls as fb comes later (slope {slope:g} A)")
    return float(-offset / slope), float(slope)


def nearest(edges, to):
    """For each time of to, the nearest of edges."""
    edges = measure._increasing(edges, "edges")
    to = measure._vector(to, "times")
    after = np.clip(np.searchsorted(edges, to), 0, edges.size - 1)
    before = np.clip(after - 1, 0, edges.size - 1)
    return np.where(np.abs(edges[before] - to) <= np.abs(edges[after] - to), edges[before], edges[after])


def cycle_checks(waves, ref, fb, osc, vdd, clocks):
    """Count of every fb period and sign of every correction at the reference edges.

    clocks are the rising edges of the detector's buffered ref and fb clocks,
    whose offset at each reference edge is the error the detector acts on.
    """
    counts = counts_per_period(osc, fb)
    errors = errors_at_reference(ref, fb)
    clock_ref, clock_fb = clocks
    seen = errors_at_reference(nearest(clock_ref, ref), clock_fb)
    starts, stops = ref - 0.4 * PERIOD, ref + 0.4 * PERIOD
    net = (high_times(*waves["up"], vdd / 2, starts, stops)
           - high_times(*waves["dn"], vdd / 2, starts, stops))
    wrong, judged = wrong_corrections(seen, net)
    return {"counts": counts, "miscounted": int(np.count_nonzero(counts != DIVIDE)),
            "errors": errors, "seen": seen, "net": net, "wrong": wrong, "judged": judged}


# ----------------------------------------------------------------------------
# Comparison with the model
# ----------------------------------------------------------------------------

def errors_at_reference(ref_edges, fb_edges):
    """For each reference edge, the nearest fb edge minus it (s)."""
    ref = measure._increasing(ref_edges, "ref edges")
    fb = measure._increasing(fb_edges, "fb edges")
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), fb[before], fb[after])
    return nearest - ref


def model_error_pct(model_errors, transistor_errors, step):
    """Largest difference of two phase-error responses, as a share of the step (%)."""
    model_errors = measure._vector(model_errors, "model phase errors", 2)
    transistor_errors = measure._vector(transistor_errors, "transistor phase errors", 2)
    if model_errors.size != transistor_errors.size:
        raise measure.MeasureError(f"{model_errors.size} model phase errors against "
                                   f"{transistor_errors.size} from the transistors")
    step = abs(measure._number(step, "step"))
    if step == 0:
        raise measure.MeasureError("the phase step is zero")
    return float(100 * np.max(np.abs(model_errors - transistor_errors)) / step)


def step_responses(loop, cycles):
    """Responses of a sampled loop at reference edges, each 1 at the first edge.

    The first answers a phase step, the second an offset of the filter's
    voltages from lock.  loop holds transition, input and output as the
    model's SampledLoop does, and its last state is the phase.
    """
    closed = loop.transition - np.outer(loop.input, loop.output)
    size = loop.input.size
    phase = np.zeros(size)
    phase[-1] = 1.0
    offset = np.ones(size)
    offset[-1] = 0.0
    unit = loop.output @ phase
    found = np.empty((2, cycles))
    for row, state in enumerate((phase, offset)):
        for k in range(cycles):
            found[row, k] = loop.output @ state
            state = closed @ state
    return found[0] / unit, found[1] / unit


def fit_loop_gain(errors, loop_at, low=0.25, high=4.0, points=97):
    """Gain scale whose loop best fits the phase errors at the reference edges.

    loop_at(scale) gives the sampled loop with its charge gain scaled.  At
    each scale a phase step, an offset from lock and a static error are
    fitted by least squares, and the best scale is refined between its
    neighbours.  Returns the scale and the rms misfit (s).
    """
    errors = measure._vector(errors, "phase errors", 8)
    low = measure._number(low, "low", positive=True)
    high = measure._number(high, "high", positive=True)

    def misfit(scale):
        phase, offset = step_responses(loop_at(scale), errors.size)
        basis = np.column_stack([phase, offset, np.ones(errors.size)])
        weights = np.linalg.lstsq(basis, errors, rcond=None)[0]
        return float(np.sqrt(np.mean((basis @ weights - errors) ** 2)))

    scales = np.geomspace(low, high, points)
    misses = [misfit(scale) for scale in scales]
    best = int(np.argmin(misses))
    if best in (0, points - 1):
        raise measure.MeasureError(f"the best gain scale lies at an end of {low:g} to {high:g}")
    fit = minimize_scalar(lambda x: misfit(np.exp(x)), method="bounded",
                          bounds=(np.log(scales[best - 1]), np.log(scales[best + 1])),
                          options={"xatol": 1e-7})
    return float(np.exp(fit.x)), float(fit.fun)


def pump_slope(hold, code):
    """Slope (A) of the pump's net charge against the fb minus ref offset."""
    return characterise.pump_point(hold, code, tag="_loop")["pulse_gain_a"]


def kvco_at(band, volts):
    """Oscillator gain (Hz/V) at volts, loaded and sized as in the oscillator bench."""
    plan = []
    for v in (round(volts - KVCO_SPAN, PLACES), round(volts + KVCO_SPAN, PLACES)):
        guess = vco_bench._guess(band, v)
        plan.append((band, v, *vco_bench._sizing(vco_bench.GUESS_LOW * guess,
                                                 vco_bench.GUESS_HIGH * guess)))
    found = vco_bench.run_plan(plan, "loop_kvco", None, PLACES)
    for (_, v, *_), (frequency, cycles, step) in zip(plan, found.values()):
        if cycles < vco_bench.MIN_CYCLES or frequency * step * vco_bench.MIN_STEPS > 1:
            raise spice.SimulationError(f"band {band} at {v:.3f} V runs {cycles} periods at "
                                        f"{1 / (frequency * step):.0f} steps a period")
    (_, below, *_), (_, above, *_) = plan
    return (found[band, above][0] - found[band, below][0]) / (above - below)


def oscillator_near(band, volts, curve):
    """Frequencies (Hz) at NEAR_POINTS about volts, with the loop deck's time step.

    The ring's frequency moves by about 0.1% between time steps of 10 and
    20 ps, which would start the check run 1 MHz off lock, so these runs
    take the loop deck's step and FIT_CYCLES whole periods, sized from the
    band's measured tuning curve.
    """
    plan = []
    for offset in NEAR_POINTS:
        v = round(volts + offset, PLACES)
        low = FIT_LOW * float(np.interp(v, characterise.VCTRL, curve))
        settle = vco_bench._sizing(low, low)[2]
        plan.append((band, v, settle + FIT_CYCLES / low, STEP, settle))
    found = vco_bench.run_plan(plan, "loop_fit", None, PLACES)
    for (_, v, *_), (frequency, cycles, _) in zip(plan, found.values()):
        if cycles < FIT_CYCLES:
            raise spice.SimulationError(f"band {band} at {v:.3f} V runs {cycles} periods, "
                                        f"not {FIT_CYCLES}")
    return {v: found[band, v][0] for _, v, *_ in plan}


def compare(run, edges, lock, measured, kvco):
    """Model against a loop run from the same start; the four figures."""
    band, icp = run["band"], run["icp"]
    ref, fb = edges
    errors = errors_at_reference(ref, fb)
    params = model.check_params(measured)
    model_errors = model.phase_errors(params, RATIO_CODE, band, icp, run["vctrl_start"],
                                      run["c1_start"], run["first_fb"], ref[0], ref.size)

    # gains at lock, model against transistors
    table = model.PumpTable(params["pump"], icp)
    model_gain = float(np.interp(lock, table.vctrl, table.gain))
    curve = model.TuningCurve(params["vco"]["vctrl_v"], params["vco"]["f_hz"][band])
    model_kvco = curve.gain(lock)
    pump_gain = pump_slope(lock, icp)

    # bandwidth fitted to the loop's response
    lpf, vco = params["filter"], params["vco"]

    def loop_at(scale):
        return model.SampledLoop(gain=scale * model_gain, kvco=model_kvco,
                                 divide=model.RATIOS[RATIO_CODE], fref=FREF,
                                 r=lpf["r_ohm"], c1=lpf["c1_f"], c2=lpf["c2_f"],
                                 delay=vco["control_delay_s"] + params["divider"]["delay_s"],
                                 tau=vco["control_tau_s"])

    # The same fit runs on the model's own step response, because a 2 ns step
    # sits in the pump's droop and reads less gain than the small signal.
    scale, misfit = fit_loop_gain(errors, loop_at)
    fitted = loop_at(scale).bandwidth()
    model_scale, _ = fit_loop_gain(model_errors, loop_at)
    model_fitted = loop_at(model_scale).bandwidth()
    bandwidth, margin = model.sampled_loop(params, RATIO_CODE, band, icp, lock)

    print(f"model: pump {model_gain * 1e6:.1f} uA against {pump_gain * 1e6:.1f} uA, "
          f"Kvco {model_kvco / 1e6:.1f} against {kvco / 1e6:.1f} MHz/V at {lock:.4f} V; "
          f"fitted gain {scale:.3f} of the model's (rms misfit {misfit * 1e12:.1f} ps), "
          f"bandwidth {fitted / 1e6:.3f} MHz against {model_fitted / 1e6:.3f} MHz fitted "
          f"to the model's step and {bandwidth / 1e6:.3f} MHz small-signal, "
          f"margin {margin:.1f} deg", file=sys.stderr)
    return {"model_errors": model_errors,
            "model_error_pct": model_error_pct(model_errors, errors, errors[0]),
            "pump_gain_error_pct": 100 * (model_gain / pump_gain - 1),
            "kvco_error_pct": 100 * (model_kvco / kvco - 1),
            "bandwidth_fit_error_pct": 100 * (fitted / model_fitted - 1),
            "pump_gain_a": pump_gain}


def pump_bench_lock(code, vctrl):
    """Signed static phase error (s) of the pump-and-detector deck at code and vctrl,
    and the slope (A) of its net charge through that zero."""
    from txpll.benches import pfdcp

    if not hasattr(pfdcp, "lock_points"):
        raise spice.SimulationError("the pump-and-detector bench has no lock_points")
    found = pfdcp.lock_points(code, [vctrl], "loop_pfdcp", SLOPE_SPAN)
    if len(found) != 1:
        raise measure.MeasureError(f"the pump bench gave {len(found)} points for one")
    zero, slope = found[0]
    return measure._number(zero, "pump bench phase error"), measure._number(slope, "pump bench slope",
                                                                           positive=True)


def lock_gain_error(params, code, vctrl, slope):
    """Model's small-signal pump gain at lock over the pump deck's slope at its zero, less one."""
    gain = model.PumpTable(model.check_params(params)["pump"], code).lock_gain(vctrl)
    return gain / measure._number(slope, "pump bench slope", positive=True) - 1, gain


# ----------------------------------------------------------------------------
# Handover
# ----------------------------------------------------------------------------

def blocks():
    """Model parameters from block runs of this corner in this run folder."""
    _, _, folder = spice.environment()
    corner, vdd, temp = spice.corner()
    params = characterise.parameters(f"loop bench at {corner} ({vdd:g} V, {temp:g} C), "
                                     f"transistor schematics of every block, the pump "
                                     f"extracted from its layout, pump codes "
                                     f"{CODES[0]} to {CODES[-1]}", codes=CODES)
    path = folder / BLOCKS_FILE
    characterise.write(params, path)
    try:
        model.load_params(path)
    except model.ModelError as error:
        raise spice.SimulationError(f"{path}: {error}") from None
    print(f"model parameters from the block runs in {folder}, written to {path}", file=sys.stderr)
    return path


def calibrate(source):
    """Band, code and lock voltage that pll_ctrl gives against the model here.

    Returns them with the parameter file the model comparison uses, whose
    control step is measured again at the lock band and whose oscillator
    starts settled, and the control step itself.
    """
    _, _, folder = spice.environment()
    corner, _, _ = spice.corner()
    params = model.load_params(source)
    try:
        found = cold_start(str(Path(source).resolve()), RATIO_CODE, str((folder / "logic").resolve()))
    except BenchError as error:
        raise spice.SimulationError(f"cold start: {error}") from None
    if not isinstance(found, dict):
        raise spice.SimulationError("the cold start reported no figures")
    if not found.get("locked"):
        raise spice.SimulationError(f"the logic did not lock against the model: {found}")
    band, code = int(found["band"]), int(found["icp"])
    characterise.check_codes({RATIO_CODE: code}, corner, CODES)
    volts = model.lock_voltage(params, band, TARGET)

    frequency = float(np.interp(volts, characterise.VCTRL, params["vco"]["f_hz"][band]))
    control_delay, control_tau = characterise.control_step(band, volts, frequency)
    measured = json.loads(source.read_text())
    measured["generated"] = (f"loop bench at {corner}, from {source} with the control step "
                             f"at band {band}")
    measured["vco"].update(control_delay_s=control_delay, control_tau_s=control_tau,
                           start_t_s=[0.0], start_ratio=[1.0])
    characterise.write(measured, folder / PARAMS_FILE)
    print(f"calibration against the model of {source}: band {band}, code {code}, "
          f"lock near {volts:.4f} V", file=sys.stderr)
    return band, code, float(np.clip(volts, WINDOW_LOW, WINDOW_HIGH)), measured


# ----------------------------------------------------------------------------
# Fitted oscillator and dividers
# ----------------------------------------------------------------------------

def tuning_table(volts, frequencies, near, gap=0.02):
    """Control voltages and frequencies of the fitted oscillator.

    The band's tuning points, less those within gap of the points measured
    near lock, with those points in their place.
    """
    volts = measure._increasing(volts, "tuning voltages", 2)
    frequencies = measure._vector(frequencies, "tuning frequencies", 2)
    if volts.size != frequencies.size:
        raise measure.MeasureError(f"{volts.size} tuning voltages against "
                                   f"{frequencies.size} frequencies")
    near_volts = measure._increasing(sorted(near), "voltages near lock", 2)
    near_frequencies = measure._vector([near[v] for v in sorted(near)], "frequencies near lock", 2)
    keep = (volts < near_volts[0] - gap) | (volts > near_volts[-1] + gap)
    table_volts = np.concatenate((volts[keep], near_volts))
    table_frequencies = np.concatenate((frequencies[keep], near_frequencies))
    order = np.argsort(table_volts)
    table_volts, table_frequencies = table_volts[order], table_frequencies[order]
    if np.any(np.diff(table_frequencies) <= 0) or np.any(table_frequencies <= 0):
        raise measure.MeasureError("the tuning table does not rise with the control voltage")
    return table_volts, table_frequencies


def vctrl_load(band, volts):
    """Capacitance (F) and conductance (S) of the oscillator's control input at fref."""
    values = {**characterise._bits(band, 4, "band"), "volts": volts, "fref": FREF}
    header, netlist, _ = spice.environment()
    params = " ".join(f"{key}={characterise._format(value)}" for key, value in values.items())
    text = (f"* loop_settle_load\n.include {header}\n.include {netlist}\n"
            f".param {params}\n.include {spice.ROOT / LOAD_DECK}\n.end\n")
    found = spice.measures(spice.run("loop_settle_load", text),
                           ["vctrl_load", "vctrl_conductance"])
    if found["vctrl_load"] <= 0:
        raise spice.SimulationError(f"the control input reads {found['vctrl_load']:g} F")
    return found["vctrl_load"], found["vctrl_conductance"]


def fitted_blocks(band, lock, measured, near):
    """Values and tuning table of the settling run's oscillator and dividers."""
    volts, frequencies = tuning_table(characterise.VCTRL, measured["vco"]["f_hz"][band], near)
    load, conductance = vctrl_load(band, lock)
    cells = " ".join(f"{v:.{PLACES}f}" for v in volts)
    rates = " ".join(f"{f:.9g}" for f in frequencies)
    table = (f".model vco_fitted_table d_osc(cntl_array=[{cells}] freq_array=[{rates}]\n"
             f"+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)")
    vco = measured["vco"]
    print(f"fitted oscillator: band {band} from {volts[0]:.3f} to {volts[-1]:.3f} V in "
          f"{volts.size} points, control delay {vco['control_delay_s'] * 1e9:.2f} ns and lag "
          f"{vco['control_tau_s'] * 1e9:.2f} ns, control input {load * 1e15:.1f} fF and "
          f"{conductance * 1e6:.2f} uS at {FREF / 1e6:g} MHz; divider delay "
          f"{measured['divider']['delay_s'] * 1e12:.0f} ps", file=sys.stderr)
    return {"table": table, "control_delay": vco["control_delay_s"],
            "control_lag": vco["control_tau_s"], "vctrl_load": load,
            "divider_delay": measured["divider"]["delay_s"]}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def edges_of(run, vdd, osc=True):
    waves = run["waves"]
    t = waves["ref"][0]
    ref = measure.crossings(t, waves["ref"][1], vdd / 2)
    fb = measure.crossings(t, waves["fb"][1], vdd / 2)
    found = measure.crossings(t, waves["osc"][1], vdd / 2) if osc else None
    return ref, fb, found


def clock_edges(run, vdd):
    """Rising edges of the detector's buffered ref and fb clocks."""
    waves = run["waves"]
    return tuple(measure.crossings(*waves[name], vdd / 2) for name in ("clk_ref", "clk_fb"))


def save_plot(run, ref, fb, extra=None):
    _, _, folder = spice.environment()
    corner, _, _ = spice.corner()
    middle, mean = bin_means(*run["waves"]["vctrl"], PLOT_BIN)
    plot = {"time": middle, "vctrl": mean, "ref_edges": ref, "fb_edges": fb,
            "corner": corner, "band": run["band"], "preset": run["vctrl_start"]}
    np.savez(folder / PLOT_FILE, **plot, **(extra or {}))


def describe(name, run, verdict, errors, settled):
    corner, _, _ = spice.corner()
    print(f"{corner}, {name}: band {run['band']}, code {run['icp']}, vctrl "
          f"{run['vctrl_start']:.4f} V and C1 {run['c1_start']:.4f} V at the start, UP and DN "
          f"at most {run['early']['up']:.3f} and {run['early']['dn']:.3f} V before the first "
          f"fb edge at {run['first_fb'] * 1e9:.3f} ns, first phase error "
          f"{errors[0] * 1e12:.0f} ps, vctrl {settled:.4f} V in lock; {verdict.reason}",
          file=sys.stderr)


def print_checks(name, checks):
    corner, _, _ = spice.corner()
    counts = checks["counts"]
    print(f"{corner}, {name}: {counts.size} fb periods of {counts.min()} to {counts.max()} "
          f"oscillator periods; net detector pulses of {checks['net'].min() * 1e12:+.0f} to "
          f"{checks['net'].max() * 1e12:+.0f} ps against phase errors at the detector's clocks of "
          f"{checks['seen'].min() * 1e12:+.0f} to {checks['seen'].max() * 1e12:+.0f} ps, "
          f"{checks['judged']} of {checks['seen'].size} cycles judged for sign",
          file=sys.stderr)
    print(f"{corner}, {name}: phase errors at the reference edges "
          + ", ".join(f"{error * 1e12:+.0f}" for error in checks["errors"]) + " ps",
          file=sys.stderr)


def agreement(code, vctrl, static, measured):
    """Pump bench's signed static phase error minus the loop's own (s), and the
    model's pump gain at lock against the bench's slope at its zero."""
    corner, _, _ = spice.corner()
    bench, slope = pump_bench_lock(code, vctrl)
    error, gain = lock_gain_error(measured, code, vctrl, slope)
    print(f"{corner}: pump-and-detector deck at code {code} and {vctrl:.4f} V reads "
          f"{bench * 1e12:+.1f} ps, the loop {static * 1e12:+.1f} ps (fb minus ref); "
          f"slope through that zero {slope * 1e6:.1f} uA over {SLOPE_SPAN * 2e12:.0f} ps, "
          f"the model's sampled loop {gain * 1e6:.1f} uA", file=sys.stderr)
    return bench - static, error


def two_runs(band, code, lock, measured, kvco):
    """Settling run with fitted oscillator and dividers, then the transistor check run."""
    corner, vdd, _ = spice.corner()
    start = spice.cpu_seconds()

    # settling run
    near = oscillator_near(band, lock, measured["vco"]["f_hz"][band])
    fitted = fitted_blocks(band, lock, measured, near)
    settle = transient(band, code, lock, settle=fitted)
    ran = spice.cpu_seconds()
    ref, fb, _ = edges_of(settle, vdd, osc=False)
    vctrl = settle["waves"]["vctrl"]
    save_plot(settle, ref, fb)
    verdict = measure.lock_verdict(ref, fb, None, period=PERIOD, window=WINDOW)
    swing = excursion(*vctrl, settle["en_start"] + EXCURSION_SPAN)
    judged = (ref[-WINDOW - 1], ref[-1])
    settled = window_mean(*vctrl, *judged)
    errors = errors_at_reference(ref, fb)
    delay = fitted["divider_delay"]
    print(f"settling run, fitted oscillator and dividers (output stage {settle['output_stage'] * 1e12:.1f} ps, "
          f"divider delay {delay * 1e12:.0f} ps kept):", file=sys.stderr)
    describe("settling run", settle, verdict, errors, settled)

    # model from the same start
    try:
        found = compare(settle, (ref, fb), settled, measured, kvco)
    except model.ModelError as error:
        raise measure.MeasureError(f"model: {error}") from None
    save_plot(settle, ref, fb, {"model_errors": found["model_errors"]})
    compared = spice.cpu_seconds()

    # Both filter nodes start at vctrl's mean over the settling run's last
    # cycle, which is C1's in lock.  Started from the record's last values,
    # 10 ns after a pump pulse, vctrl sat 0.4 to 0.8 mV above C1 and the
    # check run began about 0.02% slow.
    last = window_mean(*vctrl, ref[-2], ref[-1])
    check = transient(band, code, last, last, cycles=CHECK_CYCLES + 1,
                      ref_delay=-verdict.static_phase_error)
    checked = spice.cpu_seconds()
    check_ref, check_fb, check_osc = edges_of(check, vdd)
    check_verdict = measure.lock_verdict(check_ref, check_fb, check_osc, period=PERIOD,
                                         window=CHECK_CYCLES)
    window = (check_ref[0], check_ref[-1])
    power = -vdd * window_mean(*check["waves"]["supply"], *window)
    check_settled = window_mean(*check["waves"]["vctrl"], *window)
    check_fb = check_fb[check_fb >= check["first_fb"] - PERIOD / 2]
    checks = cycle_checks(check["waves"], check_ref, check_fb, check_osc, vdd, clock_edges(check, vdd))
    miss, worst = worst_period_miss(check_fb)

    # The check run's phase still moves over its ten cycles, so its static
    # phase error is the zero of the net charge a cycle against the phase
    # error; the first cycle, out of the operating point, is left out.
    lpf = measured["filter"]
    record_end = check["waves"]["vctrl"][0][-1]
    whole = check_ref - PERIOD / 4 + PERIOD <= record_end
    charges = cycle_charges(check["waves"]["vctrl"], check["waves"]["c1"],
                            lpf["c1_f"], lpf["c2_f"], check_ref[whole])
    static, charge_slope = zero_charge_offset(checks["errors"][whole][1:], charges[1:],
                                              found["pump_gain_a"])
    print(f"check run: net charge against phase error over cycles 2 to {charges.size}, "
          f"{charge_slope * 1e6:.1f} uA, zero at {static * 1e12:+.1f} ps; mean of the last "
          f"five errors {check_verdict.static_phase_error * 1e12:+.1f} ps", file=sys.stderr)
    print("check run, every block on transistors, started in lock from the settling run:",
          file=sys.stderr)
    describe("check run", check, check_verdict, checks["errors"], check_settled)
    print_checks("check run", checks)

    # The check run starts at the settling run's phase offset, which need not
    # be the transistor loop's own, so only its fb periods are held to the
    # lock rule.
    held = miss <= PERIOD_TOL
    locked = verdict.locked and held and not checks["miscounted"] and not checks["wrong"]
    print(f"{corner}: locked when the settling run holds lock over its last {WINDOW} cycles "
          f"and the check run keeps every count, every correction and every fb period within "
          f"{PERIOD_TOL * 1e12:g} ps of {PERIOD * 1e9:g} ns over its {CHECK_CYCLES} cycles "
          f"(worst, period {worst + 1}, {miss * 1e12:.1f} ps off)", file=sys.stderr)
    print(f"{corner}: CPU {ran - start:.0f} s settling run, {compared - ran:.0f} s model "
          f"comparison, {checked - compared:.0f} s check run", file=sys.stderr)

    # figures, each naming its run
    print(f"locked = {int(locked)}")
    print("figures of the settling run (fitted oscillator and dividers):", file=sys.stderr)
    spice.report("settle_locked", int(verdict.locked))
    spice.report("vctrl_excursion_mv", swing * 1e3)
    spice.report("settle_static_phase_error_ps", verdict.static_phase_error * 1e12)
    spice.report("settle_fb_period_spread_ps", verdict.fb_period_spread * 1e12)
    for name in ("model_error_pct", "pump_gain_error_pct", "kvco_error_pct",
                 "bandwidth_fit_error_pct"):
        spice.report(name, found[name])
    spice.report("settle_cpu_s", ran - start)
    spice.report("compare_cpu_s", compared - ran)
    print("figures of the check run (every block on transistors):", file=sys.stderr)
    spice.report("check_period_miss_ps", miss * 1e12)
    spice.report("static_phase_error_ps", abs(static) * 1e12)
    spice.report("check_end_phase_error_ps", check_verdict.static_phase_error * 1e12)
    spice.report("check_charge_slope_ua", charge_slope * 1e6)
    spice.report("power_mw", power * 1e3)
    spice.report("miscounted_cycles", checks["miscounted"])
    spice.report("wrong_corrections", checks["wrong"])
    spice.report("check_fb_period_spread_ps", check_verdict.fb_period_spread * 1e12)
    spice.report("check_osc_period_spread_ps", check_verdict.osc_period_spread * 1e12)
    spice.report("check_cpu_s", checked - compared)
    return code, check_settled, static


def full_run(band, code, lock, measured, kvco):
    """The whole transistor loop for STOP_CYCLES cycles."""
    corner, vdd, _ = spice.corner()
    start = spice.cpu_seconds()
    run = transient(band, code, lock)
    ran = spice.cpu_seconds()
    ref, fb, osc = edges_of(run, vdd)
    vctrl = run["waves"]["vctrl"]
    save_plot(run, ref, fb)

    verdict = measure.lock_verdict(ref, fb, osc, period=PERIOD, window=WINDOW)
    # nothing moves vctrl before en rises, so the span counts from en
    swing = excursion(*vctrl, run["en_start"] + EXCURSION_SPAN)
    judged = (ref[-WINDOW - 1], ref[-1])
    power = -vdd * window_mean(*run["waves"]["supply"], *judged)
    settled = window_mean(*vctrl, *judged)
    errors = errors_at_reference(ref, fb)
    late = fb[fb >= ref[-WINDOW - 1] - PERIOD / 2]
    checks = cycle_checks(run["waves"], ref[-WINDOW - 1:], late, osc, vdd, clock_edges(run, vdd))
    print("transistor loop, every block on transistors, 90 cycles:", file=sys.stderr)
    describe("transistor loop", run, verdict, errors, settled)
    print_checks(f"transistor loop, last {WINDOW} cycles", checks)

    try:
        found = compare(run, (ref, fb), settled, measured, kvco)
    except model.ModelError as error:
        raise measure.MeasureError(f"model: {error}") from None
    save_plot(run, ref, fb, {"model_errors": found["model_errors"]})
    print(f"{corner}: CPU {ran - start:.0f} s lock transient, "
          f"{spice.cpu_seconds() - ran:.0f} s model comparison", file=sys.stderr)

    locked = verdict.locked and not checks["miscounted"] and not checks["wrong"]
    print(f"locked = {int(locked)}")
    spice.report("static_phase_error_ps", abs(verdict.static_phase_error) * 1e12)
    spice.report("power_mw", power * 1e3)
    spice.report("vctrl_excursion_mv", swing * 1e3)
    spice.report("miscounted_cycles", checks["miscounted"])
    spice.report("wrong_corrections", checks["wrong"])
    spice.report("fb_period_spread_ps", verdict.fb_period_spread * 1e12)
    spice.report("osc_period_spread_ps", verdict.osc_period_spread * 1e12)
    spice.report("transient_cpu_s", ran - start)
    for name in ("model_error_pct", "pump_gain_error_pct", "kvco_error_pct",
                 "bandwidth_fit_error_pct"):
        spice.report(name, found[name])
    return code, settled, verdict.static_phase_error


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner, _, _ = spice.corner()
    start = spice.cpu_seconds()

    # blocks, handover from the logic and the oscillator near lock
    source = blocks()
    band, code, lock, measured = calibrate(source)
    kvco = kvco_at(band, lock)
    characterised = spice.cpu_seconds()
    print(f"{corner}: CPU {characterised - start:.0f} s block runs, cold start and "
          f"oscillator gain at lock", file=sys.stderr)
    spice.report("characterise_cpu_s", characterised - start)

    if os.environ.get("LOOP_FULL") == "1":
        code, vctrl, static = full_run(band, code, lock, measured, kvco)
    else:
        code, vctrl, static = two_runs(band, code, lock, measured, kvco)

    # pump bench at the loop's own code and control voltage
    before = spice.cpu_seconds()
    offset, gain_error = agreement(code, vctrl, static, measured)
    spice.report("pump_bench_agreement_ps", offset * 1e12)
    spice.report("lock_gain_error_pct", gain_error * 100)
    spice.report("agreement_cpu_s", spice.cpu_seconds() - before)
    spice.report("cpu_s", spice.cpu_seconds() - start)
