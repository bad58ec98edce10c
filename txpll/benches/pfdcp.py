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

Pulse gain over DC current is the pumpgain bench's.
"""

import re
import sys

import numpy as np

from txpll import characterise, measure, spice
from txpll.benches import nearest_band

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
FREF     = 50e6
PERIOD   = 1 / FREF
TARGET   = 1.0e9
ICP_CODE = 32
PRESET   = 0.85
POINTS   = (0.65, 0.85, 1.05)

# control voltages that a loop locked at an end of the lock region reaches at
# the other end of the temperature range (oscillator bench drift, tt, ss, ff)
DRIFT_POINTS = (0.48, 1.34)

# ref and fb edges, as from an inverter through its output resistance
EDGE       = 70e-12
SOURCE_R   = 100             # Ohm
FIRST_EDGE = 2e-9
OFFSETS    = (-40e-12, 40e-12)   # fb minus ref

# The detector is held in reset at the operating point, where its latches
# could otherwise settle with both outputs high.
EN_RELEASE = 1e-9

# vctrl is held through HOLD_R in the charge runs and through FREE_R, which
# only sets the operating point, in the ac runs
HOLD_R = 1e-3
FREE_R = 1e6

# The charge runs take the gain deck's options.  At the default reltol the
# zero of the 0.48 V point read -125 ps against -147 ps (tt).
PUMP_OPTIONS  = characterise.deck_options("gain")
PUMP_STEP     = 5e-12
PUMP_MAX_STEP = 100e-12

# The charge run pauses this long after the +40 ps cycle's window, before
# the earliest zero that the fb source can place.
PAUSE_AFTER = 1e-9

# ngspice reports each pause with a doAnalyses line, whose text can be a
# stale message of the operating point, so those lines are counted instead.
PAUSED = r"^doAnalyses: "

# The charge runs replace the powered-down oscillator by its bias branch and
# the gates on it, which takes 40% off their CPU.  Its input pair carries no
# gate current in the kit's models, so on vctrl it is a capacitance, which at
# 50 MHz the ac runs with and without it put at 42 fF (tt).
VCO_INPUT = 42e-15

# oscillator runs
KICK_NODE   = "xvco.n1"      # held low at the operating point, then released
OSC_STOP    = 10e-9
OSC_SETTLE  = 3e-9
OSC_STEP    = 10e-12
KVCO_SPAN   = 0.05           # V either side of a point
DIV_LOAD    = 5e-15          # div2 input, wire load


def _levels(value, bits):
    """Control pins of a code tied to the rails, MSB first."""
    return " ".join("vdd" if (value >> k) & 1 else "0" for k in reversed(range(bits)))


# ----------------------------------------------------------------------------
# Oscillator runs
# ----------------------------------------------------------------------------

def oscillator_frequencies(name, band, voltages):
    """Oscillator frequency (Hz) at each control voltage, one session."""
    _, _, folder = spice.environment()
    corner, vdd, _ = spice.corner()
    tables = [folder / f"{name}_{k}.txt" for k in range(len(voltages))]
    runs = "".join(f"alter Vctrl dc={volts:g}\nrun\nwrdata {table} v(osc)\n"
                   for volts, table in zip(voltages, tables))
    body = f"""
Vdd    vdd    0 {{vdd}}
Vctrl  vctrl  0 {voltages[0]:g}
xbias  vdd 0 0 ibias_cp ibias_vco bias
XMcp   ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xvco   vdd 0 vctrl ibias_vco 0 {_levels(band, 4)} osc vco
Cdiv   osc 0 {DIV_LOAD:g}

.ic v({KICK_NODE})=0
.option method=trap
.save v(osc)
.tran {OSC_STEP:g} {OSC_STOP:g} 0 {OSC_STEP:g}
.control
set num_threads=1
{runs}.endc
"""
    spice.run(name, spice.deck(f"{name} band {band} at {corner}", body))

    rates = []
    for volts, table in zip(voltages, tables):
        t, v = spice.wrdata(table, ("osc",))["osc"]
        table.unlink()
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

def fb_wave(vdd, offsets):
    """PWL pairs of fb with one rising edge a reference cycle at each offset.

    An offset may be a number or the name of a control variable.
    """
    values = []
    for cycle, offset in enumerate(offsets):
        rise = f"{FIRST_EDGE + cycle * PERIOD:g}"
        if isinstance(offset, str):
            names = [f"{offset}_{cycle}_{k}" for k in range(4)]
            lets = [f"let {name} = {rise} + {offset} + {shift:g}\n"
                    for name, shift in zip(names, (0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE))]
            times = [f"$&{name}" for name in names]
        else:
            lets = []
            start = FIRST_EDGE + cycle * PERIOD + offset
            times = [f"{start + shift:.12g}" for shift in (0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE)]
        values.append(("".join(lets), times))
    lets = "".join(let for let, _ in values)
    pairs = ["0 0"]
    for _, (rise, top, fall, bottom) in values:
        pairs += [f"{rise} 0", f"{top} {vdd:g}", f"{fall} {vdd:g}", f"{bottom} 0"]
    return lets, " ".join(pairs)


def _window(cycle):
    """Reference period of a measured cycle, from the middle of the one before."""
    middle = FIRST_EDGE + cycle * PERIOD
    return f"from={middle - PERIOD / 2:g} to={middle + PERIOD / 2:g}"


def pump_deck(tables, points):
    """One paused charge run at every point, then an ac run at every point."""
    _, vdd, _ = spice.corner()
    stop = FIRST_EDGE + 3.5 * PERIOD + 0.1e-9
    pause = FIRST_EDGE + 2.5 * PERIOD + PAUSE_AFTER
    low, high = OFFSETS
    _, first_wave = fb_wave(vdd, (low, low, high, high))

    # charge runs
    # A warm-up cycle, -40 and +40 ps give the slope and a first zero.  The run
    # pauses while fb's last edge is moved to that zero, and the charge of
    # that cycle over the slope corrects for the bend at zero offset.
    control = ""
    for index, (point, table) in enumerate(zip(points, tables)):
        if index:
            control += (f"alter Vhold dc={point:g}\n"
                        f"alter @Vfb[pwl] = [ {first_wave} ]\n")
        lets, wave = fb_wave(vdd, (low, low, high, "guess"))
        control += (f"stop when time > {pause:g}\n"
                    f"tran {PUMP_STEP:g} {stop:g} 0 {PUMP_MAX_STEP:g}\n"
                    f"delete all\n"
                    f"meas tran q_{index}_0 integ i(Vhold) {_window(1)}\n"
                    f"meas tran q_{index}_1 integ i(Vhold) {_window(2)}\n"
                    # measures live in the plot of their run, so they travel as variables
                    f"set q_{index}_0 = $&q_{index}_0\n"
                    f"set q_{index}_1 = $&q_{index}_1\n"
                    f"let slope = (($q_{index}_1) - ($q_{index}_0)) / {high - low:g}\n"
                    f"let guess = {low:g} - ($q_{index}_0) / slope\n"
                    f"set slope_{index} = $&slope\n"
                    f"set guess_{index} = $&guess\n"
                    + lets +
                    f"alter @Vfb[pwl] = [ {wave} ]\n"
                    f"resume\n"
                    f"meas tran q_{index}_2 integ i(Vhold) {_window(3)}\n"
                    f"let zero = $guess_{index} - q_{index}_2 / ($slope_{index})\n"
                    f"print zero\n"
                    f"wrdata {table} i(Vhold)\n")

    # impedance at vctrl, pump idle
    control += f"alter Rhold = {FREE_R:g}\n"
    for index, point in enumerate(points):
        control += (f"alter Vhold dc={point:g}\n"
                    f"ac lin 1 {FREF:g} {FREF:g}\n"
                    f"let impedance_{index} = mag(v(vctrl))\n"
                    f"print impedance_{index}\n")

    code = {k: "{vdd}" if ICP_CODE >> k & 1 else "0" for k in range(6)}
    return f"""
* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd    vdd     0 {{vdd}}
Ven    en      0 pwl(0 0 {EN_RELEASE:g} 0 {EN_RELEASE + EDGE:g} {{vdd}})
Vtup   test_up 0 0
Vtdn   test_dn 0 0
Vpre   preset  0 0
Vi5    icp5    0 {code[5]}
Vi4    icp4    0 {code[4]}
Vi3    icp3    0 {code[3]}
Vi2    icp2    0 {code[2]}
Vi1    icp1    0 {code[1]}
Vi0    icp0    0 {code[0]}
Vhold  hold    0 {points[0]:g}
Rhold  hold    vctrl {HOLD_R:g}
Iac    0       vctrl dc 0 ac 1

* ----------------------------------------------------------------------------
* ref and fb
* ----------------------------------------------------------------------------
Vref   ref_s   0 pulse(0 {{vdd}} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
Rref   ref_s   ref {SOURCE_R}
Vfb    fb_s    0 pwl({first_wave})
Rfb    fb_s    fb {SOURCE_R}

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias  vdd 0 0 ibias_cp ibias_vco bias
xpfd   vdd 0 ref fb en test_up test_dn up upb dn dnb pfd
xcp    vdd 0 ibias_cp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl cp
xlpf   vdd 0 vctrl preset lpf

* powered-down oscillator
XMB0   ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMB1   ibias_vco 0         vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2   0 ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB3   0 ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB4   0 ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB7   0 ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMQ10  0 ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=2 mult=2
Cvin   vctrl 0 {VCO_INPUT:g}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option {PUMP_OPTIONS}
.save i(Vhold) v(vctrl)
.control
set num_threads=1
{control}.endc
"""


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
    _, _, folder = spice.environment()
    start = spice.cpu_seconds()

    band = find_band()
    points = sorted(POINTS + DRIFT_POINTS)
    probes = [p + d for p in points for d in (-KVCO_SPAN, KVCO_SPAN)]
    rates = oscillator_frequencies("pfdcp_kvco", band, probes)
    kvco = {p: (rates[2 * k + 1] - rates[2 * k]) / (2 * KVCO_SPAN) for k, p in enumerate(points)}

    tables = [folder / f"pfdcp_current{k}.txt" for k in range(len(points))]
    log = spice.run("pfdcp", spice.deck(f"pfdcp band {band} at {corner}",
                                        pump_deck(tables, points)), allowed=(PAUSED,))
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
        t, current = spice.wrdata(tables[index], ("current",))["current"]
        tables[index].unlink()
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
