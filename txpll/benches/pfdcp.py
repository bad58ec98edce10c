# ----------------------------------------------------------------------------
# pfdcp.py     static phase error, reference spur and pump pulse gain
# ----------------------------------------------------------------------------
"""Static phase error, reference spur and pulse gain of detector and pump.

Every run of a sample shares one ngspice session, and so one mismatch draw:
the pump points, the impedance at vctrl, the pulse-gain runs and the
oscillator runs of bench/pfdcp/pump.spice, which loads the oscillator of
kvco.spice as a second circuit.

The pump points run at the lowest code that the trim gives at the corner,
because the static phase error grows as the pump current falls.  ref and fb
reach the detector through the loop's own drivers: the reference input's
source and a copy of the divider's output stage.  For each control point
vctrl is held by a source, and the static phase error is the offset, fb edge
minus ref edge where they reach the detector, at which the net charge into
vctrl over one reference cycle is zero, found by secant steps over four
cycles of one transient.  The loop filter stays on vctrl, so its leakage
counts.  The same runs are made at the ends of the control window that
temperature drift can reach.

The spur follows from the pump current over the cycle at the zero: its
reference-frequency component times the impedance at vctrl, taken from one
ac run at the preset with the pump idle (it moves by less than 0.1 dB over
the points), is the ripple that the oscillator gain converts.
The gain comes from the band nearest 1.0 GHz at the preset, found by a
binary search in the session.

The pulse gain over the DC current is read at codes 16, 32 and 48 at the
preset, on the DN side beyond the bend of the net charge at aligned edges,
where the trimmed loop locks.  The trim takes that gain to go as code +
TRIM_OFFSET where the DC current goes as code, so the ratio is read against
that.
"""

import re
import sys

import numpy as np

from txpll import characterise, measure, spice
from txpll.logic import trim_constants

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
DECKS  = spice.ROOT / "bench" / "pfdcp"
FREF   = 50e6
PERIOD = 1 / FREF
TARGET = 1.0e9
PRESET = 0.85
POINTS = (0.65, 0.85, 1.05)

# The widest control voltages that the drift rows reach at any corner (0.614
# and 1.211 V at ff, drift bench of the working tree that became commit
# a850df6), widened by 50 mV and rounded outwards.
DRIFT_POINTS = (0.56, 1.27)

# Lowest code that the trim of the model bench gave at each corner over the
# ratios (tt 24, ss 25 to 28, ff 22 to 24).  Other corners take the lowest
# of all.
TRIM_CODES  = {"tt": 24, "ss": 25, "ff": 22}
LOWEST_CODE = 22

# pulse gain over DC current
GAIN_CODES = (16, 32, 48)

# first ref edge, as in the pump deck, and fb's edge minus ref's at the
# detector in the first cycles of the charge runs; a point's fourth cycle
# holds its zero
FIRST_EDGE = 2e-9
OFFSETS    = (-40e-12, 40e-12)

# pulse-gain runs, as the model's DN side beyond the bend
GAIN_OFFSETS = (characterise.PUMP_DN_OFFSET, characterise.PUMP_OFFSETS[0])
ZERO_CYCLE = 3

# ngspice reports each pause with a doAnalyses line, whose text can be a
# stale message of the operating point, so those lines are counted instead.
PAUSED = r"^doAnalyses: "

# oscillator runs
OSCILLATOR_FILE = "pfdcp_oscillator.spice"
OSC_SETTLE      = 3e-9
OSC_STOP        = 6e-9

# The search visits slow bands, whose second edge after the settling time
# can come past OSC_STOP: band 5 at ss under mismatch did.  Band 0 at the
# preset runs above 0.34 GHz at every corner, so two whole periods fit.
SEARCH_STOP     = 9e-9
KVCO_SPAN       = 0.05       # V either side of a point


def _format(value):
    return f"{value:.9g}" if isinstance(value, float) else str(value)


def _line(keyword, values):
    return keyword + " " + " ".join(f"{key}={_format(value)}" for key, value in values.items())


def session_text(title, code, points, gain_codes=(), search=False, slope_span=0.0):
    """Wrapper of the pump deck: header, cells and the driver's values."""
    header, netlist, _ = spice.environment()
    low, high = OFFSETS
    gain_low, gain_high = GAIN_OFFSETS
    params = {"icp": int(code), "offset_low": low, "offset_high": high,
              "gain_low": gain_low, "gain_high": gain_high}
    csparams = {"count": len(points), **{f"point{k}": float(p) for k, p in enumerate(points)},
                "slope_span": float(slope_span),
                "impedance_point": PRESET, "gains": len(gain_codes), "gain_point": PRESET,
                **{f"gain_code{k}": int(c) for k, c in enumerate(gain_codes)},
                "search": int(search), "search_point": PRESET, "search_target": TARGET,
                "probe_span": KVCO_SPAN, "oscillator_settle": OSC_SETTLE,
                "oscillator_stop": OSC_STOP, "search_stop": SEARCH_STOP}
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             _line(".param", params), _line(".csparam", csparams),
             f".include {DECKS / 'pump.spice'}", ".end", ""]
    return "\n".join(lines)


def oscillator_text(title):
    """The oscillator circuit that the session loads, band 0 at the start."""
    header, netlist, _ = spice.environment()
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}",
                      ".param band=0", f".include {DECKS / 'kvco.spice'}", ".end", ""])


def run_session(name, code, points, gain_codes=(), search=False, slope_span=0.0):
    """One session of the pump deck; the log text."""
    corner, _, _ = spice.corner()
    _, _, folder = spice.environment()
    if search:
        (folder / OSCILLATOR_FILE).write_text(oscillator_text(f"{name} oscillator at {corner}"))
    text = session_text(f"{name} code {code} at {corner}", code, points, gain_codes, search,
                        slope_span)
    log = spice.run(name, text, allowed=(PAUSED,))
    check_pauses(log, (3 if slope_span > 0 else 2) * len(points))
    return log


# ----------------------------------------------------------------------------
# Log readings
# ----------------------------------------------------------------------------

def check_pauses(log, runs):
    """Every doAnalyses line of the log must be the pause of a charge run."""
    messages = re.findall(PAUSED + ".*$", log, re.M)
    pauses = re.findall(PAUSED + r".*\n\s*(?:tran )?simulation interrupted$", log, re.M)
    if len(messages) != len(pauses) or len(pauses) != runs:
        raise spice.SimulationError(f"{len(messages)} doAnalyses lines and {len(pauses)} pauses "
                                    f"in the log, expected {runs} pauses")


def zeros(log, count, name="zero"):
    """Zero-charge offsets (s) that the deck prints, one a point, or another value by name."""
    found = [float(value) for value in re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.M)]
    if len(found) != count:
        raise spice.SimulationError(f"{len(found)} {name} values in the log, expected {count}")
    return found


def chosen_band(log):
    """Band the session's search chose, and the rates it measured {band: Hz}."""
    rates = {int(band): float(rate)
             for band, rate in re.findall(r"^band (\d+) at ([-+0-9.eE]+) Hz\s*$", log, re.M)}
    band = spice.measures(log, ["chosen"])["chosen"]
    if band != int(band) or int(band) not in rates:
        raise spice.SimulationError(f"the search chose band {band:g}, which it did not run")
    return int(band), rates


def pulse_gain_ratios(log, codes, offset):
    """Pulse gain over DC current of each code, over (code + offset) / code."""
    ratios = []
    low, high = GAIN_OFFSETS
    for k, code in enumerate(codes):
        names = [f"{name}_{k}" for name in ("up_dc", "dn_dc", "charge_low", "charge_high",
                                            "charge_low_again")]
        found = spice.measures(log, names)
        charge_low = 0.5 * (found[f"charge_low_{k}"] + found[f"charge_low_again_{k}"])
        try:
            gain = characterise.pulse_gain([low, high], [charge_low, found[f"charge_high_{k}"]])
        except measure.MeasureError as error:
            raise spice.SimulationError(f"code {code} at {PRESET:.2f} V: {error}") from None
        up, down = abs(found[f"up_dc_{k}"]), abs(found[f"dn_dc_{k}"])
        print(f"code {code} at {PRESET:.2f} V: pulse gain {gain * 1e6:.1f} uA, "
              f"DC {up * 1e6:.1f} / {down * 1e6:.1f} uA", file=sys.stderr)
        ratios.append(gain / (0.5 * (up + down)) * code / (code + offset))
    return ratios


def oscillator_gains(points):
    """Oscillator gain (Hz/V) at each point from the probe files of the session."""
    _, vdd, _ = spice.corner()
    gains = {}
    for k, point in enumerate(points):
        rates = []
        for index in (2 * k, 2 * k + 1):
            t, v = spice.table(f"kvco_{index}.txt", ("osc",))["osc"]
            try:
                rates.append(measure.frequency(t, v, vdd / 2, OSC_SETTLE))
            except measure.MeasureError as error:
                raise spice.SimulationError(f"probe {index} at {point:g} V: {error}") from None
        gains[point] = (rates[1] - rates[0]) / (2 * KVCO_SPAN)
    return gains


def spur(index, zero_cycle_middle, impedance, kvco):
    """Spur (dBc) of a point from its current file, the cycle at its zero."""
    t, current = spice.table(f"pfdcp_current{index}.txt", ("current",))["current"]
    inside = (t > zero_cycle_middle - PERIOD / 2) & (t < zero_cycle_middle + PERIOD / 2)
    window = np.concatenate(([zero_cycle_middle - PERIOD / 2], t[inside],
                             [zero_cycle_middle + PERIOD / 2]))
    return measure.current_spur_dbc(window, np.interp(window, t, current), impedance, FREF, kvco)


# ----------------------------------------------------------------------------
# Loop bench
# ----------------------------------------------------------------------------

def lock_points(code, points, name="pfdcp_loop", slope_span=0.0):
    """Signed zero-charge offsets (s) of the pump deck, nominal, one a point, and slopes.

    The deck runs at pump code code with vctrl held at each of points, in the
    current run folder, without the oscillator or pulse-gain runs.  An offset
    is fb's rising edge minus ref's rising edge where they reach the
    detector, at half the supply: positive means fb late, the sign of the
    loop bench's own static phase error.  With slope_span the slope (A) of
    the net charge through the zero, from offsets slope_span either side of
    it, comes with each; without it the slopes are None.
    """
    points = [float(point) for point in points]
    if not points:
        raise spice.SimulationError("no control voltage for the pump deck")
    log = run_session(name, code, points, slope_span=slope_span)
    found = zeros(log, len(points))
    slopes = zeros(log, len(points), "slope") if slope_span > 0 else [None] * len(points)
    for slope in slopes:
        if slope is not None and not slope > 0:
            raise spice.SimulationError(f"the net charge falls through its zero (slope {slope:g} A)")
    _, _, folder = spice.environment()
    for index in range(len(points)):
        (folder / f"pfdcp_current{index}.txt").unlink(missing_ok=True)
    return list(zip(found, slopes))


def static_phase_errors(code, points, name="pfdcp_loop"):
    """Signed zero-charge offsets (s) of the pump deck, nominal, one a point."""
    return [zero for zero, _ in lock_points(code, points, name)]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner, _, _ = spice.corner()
    start = spice.cpu_seconds()
    code = TRIM_CODES.get(corner, LOWEST_CODE)
    _, offset = trim_constants()

    points = sorted(POINTS + DRIFT_POINTS)
    log = run_session("pfdcp", code, points, GAIN_CODES, search=True)
    found_zeros = zeros(log, len(points))
    band, rates = chosen_band(log)
    print("bands " + " ".join(f"{b}:{rates[b] / 1e9:.3f}" for b in sorted(rates)) + " GHz",
          file=sys.stderr)
    kvco = oscillator_gains(points)
    impedance = spice.measures(log, ["impedance"])["impedance"]
    ratios = pulse_gain_ratios(log, GAIN_CODES, offset)

    names = [f"q_{k}_{n}" for k in range(len(points)) for n in range(4)]
    charge = spice.measures(log, names)
    zero, spurs = {}, {}
    middle = FIRST_EDGE + ZERO_CYCLE * PERIOD
    for index, point in enumerate(points):
        zero[point] = found_zeros[index]
        try:
            spurs[point] = spur(index, middle, impedance, kvco[point])
        except measure.MeasureError as error:
            raise spice.SimulationError(f"pump current at {point} V: {error}") from None
        cycles = " / ".join(f"{charge[f'q_{index}_{n}'] * 1e15:+.2f}" for n in range(4))
        print(f"{point:.2f} V: charge {cycles} fC, zero at {zero[point] * 1e12:+.1f} ps, "
              f"spur {spurs[point]:.2f} dBc, Kvco {kvco[point] / 1e6:.0f} MHz/V", file=sys.stderr)

    print(f"{corner}: code {code}, band {band}, {impedance:.0f} Ohm at vctrl at {PRESET:.2f} V",
          file=sys.stderr)
    spice.report("static_phase_error_ps", max(abs(zero[point]) for point in POINTS) * 1e12)
    spice.report("spur_dbc", max(spurs[point] for point in POINTS))
    for point in DRIFT_POINTS:
        spice.report("static_phase_error_drift_ps", abs(zero[point]) * 1e12)
    for point in DRIFT_POINTS:
        spice.report("spur_drift_dbc", spurs[point])
    for ratio in ratios:
        spice.report("pulse_gain_ratio", ratio)
    spice.report("cpu_s", spice.cpu_seconds() - start)
