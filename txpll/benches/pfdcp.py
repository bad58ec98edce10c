# ----------------------------------------------------------------------------
# pfdcp.py     static phase error and reference spur of the pump
# ----------------------------------------------------------------------------
"""Static phase error and reference spur of detector, pump and filter.

The oscillator band nearest 1.0 GHz at the 0.85 V preset is found first, and
the oscillator gain at each control point is taken in that band from short
runs of the oscillator alone.

The pump runs share one ngspice session, so a mismatch sample is the same in
all of them.  For each control point vctrl is held by a source, and the
static phase error is the offset at which the net charge into vctrl over one
reference cycle is zero.  The loop filter stays on vctrl, so its leakage
counts.  The powered-down oscillator is replaced by its bias branch, the
gates on it and the capacitance of its input.  One transient a point runs
a warm-up cycle and two measured cycles, at -40 and +40 ps, whose charges
give a slope and a first zero.  Because the net charge bends at zero offset,
where UP and DN swap which is longer, the run then pauses, fb's next edge is
moved to that zero, and the charge of that cycle over the slope corrects it.
The same runs are made at the ends of the control window that temperature
drift can reach.

The spur follows from the pump current over the cycle at the zero: its
reference-frequency component times the impedance at vctrl, taken from an ac
run with the pump idle and vctrl held only through a large resistor, is the
ripple that the oscillator gain converts.

The runs are the plain decks of bench/pfdcp, kvco.spice and pump.spice.
Pulse gain over DC current is the pumpgain bench's.
"""

import re
import sys

import numpy as np

from txpll import measure, spice
from txpll.benches import nearest_band

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
DECKS    = spice.ROOT / "bench" / "pfdcp"
FREF     = 50e6
PERIOD   = 1 / FREF
TARGET   = 1.0e9
ICP_CODE = 32
PRESET   = 0.85
POINTS   = (0.65, 0.85, 1.05)

# control voltages that a loop locked at an end of the lock region reaches at
# the other end of the temperature range (oscillator bench drift, tt, ss, ff)
DRIFT_POINTS = (0.48, 1.34)

# first ref rising edge, as in the pump deck, and the fb offsets of the
# charge runs (fb minus ref)
FIRST_EDGE = 2e-9
OFFSETS    = (-40e-12, 40e-12)

# ngspice reports each pause with a doAnalyses line, whose text can be a
# stale message of the operating point, so those lines are counted instead.
PAUSED = r"^doAnalyses: "

# oscillator runs
OSC_SETTLE  = 3e-9
KVCO_SPAN   = 0.05           # V either side of a point


def _format(value):
    return f"{value:.9g}" if isinstance(value, float) else str(value)


def run_deck(deck, name, title, params, csparams, allowed=()):
    """Run a deck of bench/pfdcp after its .param and .csparam values; the log text."""
    header, netlist, _ = spice.environment()
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    for keyword, values in ((".param", params), (".csparam", csparams)):
        lines.append(keyword + " " + " ".join(f"{key}={_format(value)}" for key, value in values.items()))
    lines += [f".include {DECKS / deck}", ".end", ""]
    return spice.run(name, "\n".join(lines), allowed)


def _points(points):
    return {"count": len(points), **{f"point{k}": float(point) for k, point in enumerate(points)}}


# ----------------------------------------------------------------------------
# Oscillator runs
# ----------------------------------------------------------------------------

def oscillator_frequencies(name, band, voltages):
    """Oscillator frequency (Hz) at each control voltage, one session."""
    corner, vdd, _ = spice.corner()
    run_deck("kvco.spice", name, f"{name} band {band} at {corner}", {"band": band}, _points(voltages))

    rates = []
    for index, volts in enumerate(voltages):
        t, v = spice.table(f"kvco_{index}.txt", ("osc",))["osc"]
        try:
            rates.append(measure.frequency(t, v, vdd / 2, OSC_SETTLE))
        except measure.MeasureError as error:
            raise spice.SimulationError(f"band {band} at {volts:g} V: {error}") from None
    return rates


def find_band():
    """Band nearest the target at the preset point."""
    return nearest_band(lambda band: oscillator_frequencies(f"pfdcp_band{band}", band, [PRESET])[0],
                        TARGET)


# ----------------------------------------------------------------------------
# Pump runs
# ----------------------------------------------------------------------------

def pump_params():
    """.param values of the pump deck."""
    low, high = OFFSETS
    return {"icp": ICP_CODE, "offset_low": low, "offset_high": high}


def check_pauses(log, runs):
    """Every doAnalyses line of the log must be the pause of a charge run."""
    messages = re.findall(PAUSED + ".*$", log, re.M)
    pauses = re.findall(PAUSED + r".*\n\s*tran simulation interrupted$", log, re.M)
    if len(messages) != len(pauses) or len(pauses) != runs:
        raise spice.SimulationError(f"{len(messages)} doAnalyses lines and {len(pauses)} pauses "
                                    f"in the log, expected {runs} pauses")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner, _, _ = spice.corner()
    start = spice.cpu_seconds()

    band = find_band()
    points = sorted(POINTS + DRIFT_POINTS)
    probes = [p + d for p in points for d in (-KVCO_SPAN, KVCO_SPAN)]
    rates = oscillator_frequencies("pfdcp_kvco", band, probes)
    kvco = {p: (rates[2 * k + 1] - rates[2 * k]) / (2 * KVCO_SPAN) for k, p in enumerate(points)}

    log = run_deck("pump.spice", "pfdcp", f"pfdcp band {band} at {corner}", pump_params(),
                   _points(points), allowed=(PAUSED,))
    check_pauses(log, len(points))
    names = [f"q_{k}_{n}" for k in range(len(points)) for n in range(3)]
    names += [f"impedance_{k}" for k in range(len(points))]
    found = spice.measures(log, names)
    zeros = [float(value) for value in re.findall(r"^zero = ([-+0-9.eE]+)", log, re.M)]
    if len(zeros) != len(points):
        raise spice.SimulationError(f"{len(zeros)} zero-charge offsets in the log, expected {len(points)}")

    zero, spur = {}, {}
    low, high = OFFSETS
    middle = FIRST_EDGE + 3 * PERIOD
    for index, point in enumerate(points):
        first, second, third = (found[f"q_{index}_{n}"] for n in range(3))
        slope = (second - first) / (high - low)
        if slope <= 0:
            raise spice.SimulationError(f"net charge does not rise with fb later at {point} V")
        zero[point] = zeros[index]

        # pump current over the period of the cycle at the zero
        t, current = spice.table(f"pfdcp_current{index}.txt", ("current",))["current"]
        inside = (t > middle - PERIOD / 2) & (t < middle + PERIOD / 2)
        window = np.concatenate(([middle - PERIOD / 2], t[inside], [middle + PERIOD / 2]))
        impedance = found[f"impedance_{index}"]
        try:
            spur[point] = measure.current_spur_dbc(window, np.interp(window, t, current), impedance,
                                                   FREF, kvco[point])
        except measure.MeasureError as error:
            raise spice.SimulationError(f"pump current at {point} V: {error}") from None

        print(f"{point:.2f} V: charge {first * 1e15:+.2f} / {second * 1e15:+.2f} fC at "
              f"{low * 1e12:+.0f} / {high * 1e12:+.0f} ps, pump {slope * 1e6:.1f} uA, "
              f"{third * 1e15:+.2f} fC at the first zero, "
              f"zero at {zero[point] * 1e12:+.1f} ps, Kvco {kvco[point] / 1e6:.0f} MHz/V, "
              f"{impedance:.0f} Ohm at vctrl", file=sys.stderr)

    print(f"{corner}: band {band}", file=sys.stderr)
    for point in POINTS:
        spice.report("static_phase_error_ps", abs(zero[point]) * 1e12)
    for point in POINTS:
        spice.report("spur_dbc", spur[point])
    for point in DRIFT_POINTS:
        spice.report("static_phase_error_drift_ps", abs(zero[point]) * 1e12)
    for point in DRIFT_POINTS:
        spice.report("spur_drift_dbc", spur[point])
    spice.report("cpu_s", spice.cpu_seconds() - start)
