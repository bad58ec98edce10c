# ----------------------------------------------------------------------------
# loop.py      closed-loop lock transient of the whole synthesizer
# ----------------------------------------------------------------------------
"""Lock transient of the whole synthesizer at the corner of the run.

The transistor run starts as the logic hands over: band and code are those
that pll_ctrl picks against the model of this corner, the parameter file
that make model-params writes from the model bench, the detector is
held in reset at the operating point and enabled before the first edges, the
filter is preset near lock, and the reference arrives 2 ns after the first fb
edge.
"""

import json
import sys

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

DECK          = "bench/loop.spice"
TABLE         = "loop.txt"
PROBES        = ("ref", "fb", "up", "dn", "vctrl", "c1", "osc", "supply")

EDGE          = 100e-12
REF_R         = 50          # Ohm
EN_R          = 1e3         # Ohm, a logic output
CLK_LOAD      = 100e-15
EN_AFTER      = 4e-9        # en rises this long after an fb edge
EN_GAP        = 12e-9       # least gap between the fb edges that en falls between
EN_SETTLE     = 1e-9        # en high before the first judged fb edge
REF_DELAY     = 2e-9        # after the first fb edge
STEP          = 20e-12

# The run stops a fixed count of reference cycles after the first reference
# edge.  The phase error stays within 50 ps of final from cycle 43 at ff to
# cycle 54 at ss, so the judged last 25 cycles hold it within 4 to 28 ps.
FIRST_STOP     = 60e-9      # finds the fb edges around en
STOP_CYCLES    = 90
WINDOW         = 25         # reference cycles judged, also averaged for power
EXCURSION_SPAN = 50e-9
KVCO_SPAN      = 0.05       # V either side of lock

WINDOW_LOW, WINDOW_HIGH = 0.45, 1.25

# the model of each corner, written by make model-params from the model bench
MODEL_PARAMS  = spice.ROOT / "tests" / "cases" / "model_params_{corner}.json"

# plot data and model parameters
# Bins that divide the reference period see the ripple at the same phase in
# every cycle, so the plot shows no beat between ripple and bins.
PLOT_FILE     = "lock_waveform.npz"
PARAMS_FILE   = "loop_params.json"
PLOT_BIN      = PERIOD / 20


# ----------------------------------------------------------------------------
# Lock transient
# ----------------------------------------------------------------------------

def _run_deck(name, values):
    """Run bench/loop.spice with the given parameters, return its waveforms."""
    _, _, folder = spice.environment()
    corner, _, _ = spice.corner()
    params = "\n".join(f".param {key} = {value:.9g}" for key, value in values.items())
    body = f"{params}\n.include {spice.ROOT / DECK}"
    log = spice.run(name, spice.deck(f"{name} at {corner}", body))
    table = folder / TABLE
    waves = spice.wrdata(table, PROBES)

    # ngspice can write a breakpoint twice, so repeated time points are dropped
    t = waves[PROBES[0]][0]
    step = np.diff(t)
    if np.any(step < 0):
        raise spice.SimulationError(f"time runs backwards in {table}")
    keep = np.concatenate(([True], step > 0))
    table.unlink()
    return {name: (time[keep], value[keep]) for name, (time, value) in waves.items()}, log


def transient(band, icp, vctrl, c1=None, cycles=STOP_CYCLES):
    """Lock transient from the handover state: codes, filter preset, first edges.

    A short run with the detector held in reset finds the fb edges, which
    depend on the dividers' state at the operating point.  The full run
    raises en early in a whole fb period and starts the reference REF_DELAY
    after the next fb edge.  The runs are identical up to en.
    """
    _, vdd, _ = spice.corner()
    values = {"band": band, "icp": icp, "ratio": RATIO_CODE,
              "vctrl_preset": vctrl, "c1_preset": vctrl if c1 is None else c1,
              "en_start": 2 * FIRST_STOP, "edge": EDGE, "en_r": EN_R, "ref_r": REF_R,
              "fref": FREF, "clk_load": CLK_LOAD, "step": STEP,
              "ref_start": 1.0, "stop": FIRST_STOP}

    waves, _ = _run_deck("loop_first", values)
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

    # the reference source's edge is centred on the intended crossing
    ref_start = first_fb + REF_DELAY - EDGE / 2
    values.update(ref_start=ref_start, stop=ref_start + (cycles - 0.5) * PERIOD)
    waves, log = _run_deck("loop", values)

    # The detector must come out of reset clean, so neither output may rise
    # before the first fb edge.
    early = {}
    for name in ("up", "dn"):
        t, v = waves[name]
        early[name] = float(np.max(v[t < first_fb]))
        if early[name] > vdd / 2:
            raise spice.SimulationError(f"{name} rises before the first fb edge "
                                        f"({early[name]:.3f} V)")
    return {"band": band, "icp": icp, "first_fb": first_fb,
            "vctrl_start": float(waves["vctrl"][1][0]), "c1_start": float(waves["c1"][1][0]),
            "en_start": en_start, "early": early, "waves": waves, "log": log}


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
    for v in (volts - KVCO_SPAN, volts + KVCO_SPAN):
        guess = vco_bench._guess(band, v)
        plan.append((band, v, *vco_bench._sizing(vco_bench.GUESS_LOW * guess,
                                                 vco_bench.GUESS_HIGH * guess)))
    found = vco_bench.run_plan(plan, "loop_kvco", None)
    for (_, v, *_), (frequency, cycles, step) in zip(plan, found.values()):
        if cycles < vco_bench.MIN_CYCLES or frequency * step * vco_bench.MIN_STEPS > 1:
            raise spice.SimulationError(f"band {band} at {v:.3f} V runs {cycles} periods at "
                                        f"{1 / (frequency * step):.0f} steps a period")
    low, high = (found[band, v][0] for _, v, *_ in plan)
    return (high - low) / (2 * KVCO_SPAN)


# ----------------------------------------------------------------------------
# Handover
# ----------------------------------------------------------------------------

def committed_model():
    """The corner's parameter file that make model-params writes, checked against the run.

    It holds the model bench's measurements at this corner, the same file
    that the logic bench runs pll_ctrl against.
    """
    corner, vdd, temp = spice.corner()
    path = MODEL_PARAMS.parent / MODEL_PARAMS.name.format(corner=corner)
    try:
        params = model.check_params(json.loads(path.read_text()))
    except (OSError, ValueError, model.ModelError) as error:
        raise spice.SimulationError(f"model parameters of corner {corner}: {error}") from None
    if params["corner"] != corner or abs(params["vdd_v"] - vdd) > 1e-6 or abs(params["temp_c"] - temp) > 1e-6:
        raise spice.SimulationError(f"{path} was measured at {params['corner']}, {params['vdd_v']:g} V and "
                                    f"{params['temp_c']:g} C, not at {corner}, {vdd:g} V and {temp:g} C")
    return path, params


def calibrate():
    """Band, code and lock voltage that pll_ctrl gives against the model here.

    Returns them with the parameter file the model comparison uses, whose
    control step is measured again at the lock band and whose oscillator
    starts settled.
    """
    _, _, folder = spice.environment()
    corner, _, _ = spice.corner()
    source, params = committed_model()
    try:
        found = cold_start(str(source), RATIO_CODE, str(folder / "logic"))
    except BenchError as error:
        raise spice.SimulationError(f"cold start: {error}") from None
    if not found.get("locked"):
        raise spice.SimulationError(f"the logic did not lock against the model: {found}")
    band, code = int(found["band"]), int(found["icp"])
    volts = model.lock_voltage(params, band, TARGET)

    frequency = float(np.interp(volts, characterise.VCTRL, params["vco"]["f_hz"][band]))
    control_delay, control_tau = characterise.control_step(band, volts, frequency)
    measured = json.loads(source.read_text())
    measured["generated"] = f"loop bench at {corner}, from {source.name} with the control step at band {band}"
    measured["vco"].update(control_delay_s=control_delay, control_tau_s=control_tau,
                           start_t_s=[0.0], start_ratio=[1.0])
    characterise.write(measured, folder / PARAMS_FILE)
    print(f"calibration against the model of {source.name}: band {band}, code {code}, "
          f"lock near {volts:.4f} V", file=sys.stderr)
    return band, code, float(np.clip(volts, WINDOW_LOW, WINDOW_HIGH)), measured


def compare(run, edges, lock, measured):
    """Model against transistors from the same start; the four figures."""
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
    kvco = kvco_at(band, lock)

    # bandwidth fitted to the transistor response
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
            "bandwidth_fit_error_pct": 100 * (fitted / model_fitted - 1)}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    _, _, folder = spice.environment()
    corner, vdd, _ = spice.corner()
    start = spice.cpu_seconds()

    # handover from the logic
    band, code, lock, measured = calibrate()
    tuned = spice.cpu_seconds()

    run = transient(band, code, lock)
    ran = spice.cpu_seconds()
    waves = run["waves"]
    t = waves["ref"][0]
    ref = measure.crossings(t, waves["ref"][1], vdd / 2)
    fb = measure.crossings(t, waves["fb"][1], vdd / 2)
    osc = measure.crossings(t, waves["osc"][1], vdd / 2)
    vctrl = waves["vctrl"]

    # plot data, kept even when the loop fails to lock
    middle, mean = bin_means(*vctrl, PLOT_BIN)
    plot = {"time": middle, "vctrl": mean, "ref_edges": ref, "fb_edges": fb,
            "corner": corner, "band": band, "preset": run["vctrl_start"]}
    np.savez(folder / PLOT_FILE, **plot)

    # lock, power and the start
    verdict = measure.lock_verdict(ref, fb, osc, period=PERIOD, window=WINDOW)
    # nothing moves vctrl before en rises, so the span counts from en
    swing = excursion(*vctrl, run["en_start"] + EXCURSION_SPAN)
    judged = (ref[-WINDOW - 1], ref[-1])
    power = -vdd * window_mean(*waves["supply"], *judged)
    settled = window_mean(*vctrl, *judged)
    errors = errors_at_reference(ref, fb)
    print(f"{corner}: band {band}, code {code}, vctrl {run['vctrl_start']:.4f} V and "
          f"C1 {run['c1_start']:.4f} V at the start, UP and DN at most "
          f"{run['early']['up']:.3f} and {run['early']['dn']:.3f} V before the "
          f"first fb edge at {run['first_fb'] * 1e9:.3f} ns, first phase error "
          f"{errors[0] * 1e12:.0f} ps, vctrl {settled:.4f} V in lock; {verdict.reason}",
          file=sys.stderr)
    print(f"{corner}: CPU {tuned - start:.0f} s calibration, "
          f"{ran - tuned:.0f} s lock transient", file=sys.stderr)
    print(f"locked = {int(verdict.locked)}")
    spice.report("static_phase_error_ps", abs(verdict.static_phase_error) * 1e12)
    spice.report("power_mw", power * 1e3)
    spice.report("vctrl_excursion_mv", swing * 1e3)
    spice.report("fb_period_spread_ps", verdict.fb_period_spread * 1e12)
    spice.report("osc_period_spread_ps", verdict.osc_period_spread * 1e12)
    spice.report("transient_cpu_s", ran - tuned)

    # model from the same start
    try:
        found = compare(run, (ref, fb), settled, measured)
    except model.ModelError as error:
        raise measure.MeasureError(f"model: {error}") from None
    np.savez(folder / PLOT_FILE, **plot, model_errors=found["model_errors"])
    for name in ("model_error_pct", "pump_gain_error_pct", "kvco_error_pct",
                 "bandwidth_fit_error_pct"):
        spice.report(name, found[name])
    print(f"{corner}: CPU {spice.cpu_seconds() - ran:.0f} s model comparison", file=sys.stderr)
    spice.report("cpu_s", spice.cpu_seconds() - start)
