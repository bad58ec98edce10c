# ----------------------------------------------------------------------------
# loop.py      closed-loop lock transient of the whole synthesizer
# ----------------------------------------------------------------------------
"""Lock transient of the whole synthesizer at the corner of the run."""

import sys
from pathlib import Path

import numpy as np

from txpll import measure, spice

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
FREF       = 50e6
DIVIDE     = 20
RATIO_CODE = 2
ICP_CODE   = 32
TARGET     = FREF * DIVIDE

PRESET_OFFSET = 0.02       # V from lock
C1_NODE       = "c1"       # C1 node of lpf, preset with vctrl
REF_DELAY     = 2e-9       # after the first fb edge
REF_EDGE      = 100e-12
REF_IMPEDANCE = 50         # Ohm
CLK_LOAD      = 100e-15

STOP          = 4e-6
FIRST_STOP    = 40e-9      # finds the first fb edge
STEP          = 20e-12
WINDOW        = 25         # reference cycles judged
POWER_SPAN    = 1e-6       # averaged at the end

# oscillator runs
BAND_STOP   = 25e-9
TUNE_STOP   = 40e-9
TUNE_SETTLE = 10e-9
TUNE_POINTS = (0.70, 0.85, 1.00)
PRESET      = 0.85
WINDOW_LOW, WINDOW_HIGH = 0.45, 1.25

# plot data
PLOT_FILE   = "lock_waveform.npz"
PLOT_POINTS = 2000


# ----------------------------------------------------------------------------
# Netlist helpers
# ----------------------------------------------------------------------------

def _level(bit):
    return "{vdd}" if bit else "0"


def _bits(code, width):
    return [(code >> k) & 1 for k in reversed(range(width))]


# ----------------------------------------------------------------------------
# Oscillator runs
# ----------------------------------------------------------------------------

def _oscillators(name, copies, loaded, stop):
    """Frequencies of oscillator copies, each (band, vctrl), at this corner."""
    lines = ["Vdd vdd 0 {vdd}", "Vpd pd 0 0", "Vref ref 0 0", "Vbypass bypass 0 0"]
    probes = []
    for k, (band, vctrl) in enumerate(copies):
        pins = " ".join(f"band{k}_{j}" for j in range(4))
        lines += [f"Vctrl{k} vctrl{k} 0 {vctrl}",
                  f"xbias{k} vdd 0 pd icp{k} ibias{k} bias",
                  f"Rcp{k} vdd icp{k} 100k",
                  f"xvco{k} vdd 0 vctrl{k} ibias{k} pd {pins} out{k} vco"]
        lines += [f"Vband{k}_{j} band{k}_{j} 0 {_level(bit)}"
                  for j, bit in enumerate(_bits(band, 4))]
        if loaded:
            lines += [f"xdiv2{k} vdd 0 out{k} pd half{k} div2",
                      f"xclkbuf{k} vdd 0 out{k} ref bypass pd clk{k} clkbuf",
                      f"Cclk{k} clk{k} 0 {CLK_LOAD:g}"]
        probes.append(f"v(out{k})")

    table = Path(spice.environment()[2]) / f"{name}.txt"
    body = "\n".join(lines) + f"""
.option method=trap klu
.save {' '.join(probes)}
.tran {STEP:g} {stop:g} 0 {STEP:g}
.control
set num_threads=1
run
wrdata {table} {' '.join(probes)}
.endc
"""
    spice.run(name, spice.deck(f"{name} oscillator runs", body))
    waves = spice.wrdata(table, probes)
    _, vdd, _ = spice.corner()
    found = []
    for probe in probes:
        t, v = waves[probe]
        try:
            found.append(measure.frequency(t, v, vdd / 2, TUNE_SETTLE))
        except measure.MeasureError:
            found.append(0.0)
    table.unlink()
    return found


def tune():
    """Band nearest the target at the preset point, and the lock voltage."""
    coarse = _oscillators("loop_bands", [(band, PRESET) for band in range(16)],
                          loaded=False, stop=BAND_STOP)
    running = [(abs(np.log(f / TARGET)), band) for band, f in enumerate(coarse) if f > 0]
    if not running:
        raise spice.SimulationError("no band oscillates at the preset point")
    band = min(running)[1]

    fine = _oscillators("loop_tuning", [(band, v) for v in TUNE_POINTS],
                        loaded=True, stop=TUNE_STOP)
    if min(fine) <= 0:
        raise spice.SimulationError(f"band {band} stops inside the control window")
    fit = np.polyfit(TUNE_POINTS, np.array(fine) - TARGET, 2)
    roots = [root.real for root in np.roots(fit)
             if abs(root.imag) < 1e-9 and WINDOW_LOW - 0.2 <= root.real <= WINDOW_HIGH + 0.2]
    if roots:
        lock = min(roots, key=lambda root: abs(root - PRESET))
    else:
        lock = float(np.interp(TARGET, fine, TUNE_POINTS))
    print(f"band {band}: {' '.join(f'{f / 1e9:.4f}' for f in fine)} GHz at "
          f"{' '.join(f'{v:.2f}' for v in TUNE_POINTS)} V, lock near {lock:.4f} V",
          file=sys.stderr)
    return band, float(np.clip(lock, WINDOW_LOW, WINDOW_HIGH))


# ----------------------------------------------------------------------------
# Lock transient
# ----------------------------------------------------------------------------

def lock_deck(band, vctrl, c1, table, ref_start, stop, probes):
    half = 1 / (2 * FREF) - REF_EDGE
    pins = {"pd": 0, "en": 1, "test_up": 0, "test_dn": 0, "preset": 0, "bypass": 0}
    pins.update({f"band{3 - k}": bit for k, bit in enumerate(_bits(band, 4))})
    pins.update({f"icp{5 - k}": bit for k, bit in enumerate(_bits(ICP_CODE, 6))})
    pins.update({f"ratio{1 - k}": bit for k, bit in enumerate(_bits(RATIO_CODE, 2))})
    sources = "\n".join(f"V{pin:<8s} {pin:<8s} 0 {_level(bit)}" for pin, bit in pins.items())
    order = ("ref pd en test_up test_dn preset bypass band3 band2 band1 band0 "
             "icp5 icp4 icp3 icp2 icp1 icp0 ratio1 ratio0 clk_out fb up dn")
    return f"""
* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
Vdd      vdd      0 {{vdd}}
{sources}

* reference
Vrefsrc  refsrc   0 pulse(0 {{vdd}} {ref_start:.6g} {REF_EDGE:g} {REF_EDGE:g} {half:g} {1 / FREF:g})
Rref     refsrc   ref {REF_IMPEDANCE}

* ----------------------------------------------------------------------------
* Synthesizer
* ----------------------------------------------------------------------------
xpll vdd 0 {order} txpll
Cload clk_out 0 {CLK_LOAD:g}

.ic v(xpll.vctrl)={vctrl:.4f} v(xpll.xlpf.{c1})={vctrl:.4f}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option method=trap klu
.save {probes}
.tran {STEP:g} {stop:g} 0 {STEP:g}
.control
set num_threads=1
run
rusage totiter traniter tranpoints accept rejected trantime
wrdata {table} {probes}
.endc
"""


def main():
    _, _, folder = spice.environment()
    corner, vdd, _ = spice.corner()
    start = spice.cpu_seconds()

    band, lock = tune()
    preset = lock + PRESET_OFFSET
    c1 = C1_NODE

    # first fb edge, with the reference held low
    # The loop runs the same way up to the first reference edge, so the
    # reference can then start exactly REF_DELAY after the first fb edge.
    table = folder / "loop_first.txt"
    deck = spice.deck(f"loop first feedback edge at {corner}",
                      lock_deck(band, preset, c1, table, 1, FIRST_STOP, "v(fb)"),
                      includes=["ip/txpll.spice"])
    spice.run("loop_first", deck)
    t, v = spice.wrdata(table, ["fb"])["fb"]
    first = measure.crossings(t, v, vdd / 2)[0]
    table.unlink()
    tuned = spice.cpu_seconds()

    # lock transient
    table = folder / "loop.txt"
    probes = "v(ref) v(fb) v(xpll.vctrl) v(xpll.vco_out) i(vdd)"
    deck = spice.deck(f"loop lock transient at {corner}",
                      lock_deck(band, preset, c1, table, first + REF_DELAY - REF_EDGE / 2, STOP, probes),
                      includes=["ip/txpll.spice"])
    spice.run("loop", deck)
    cpu = spice.cpu_seconds() - start

    names = ("ref", "fb", "vctrl", "osc", "supply")
    waves = spice.wrdata(table, names)
    t = waves["ref"][0]
    ref = measure.crossings(t, waves["ref"][1], vdd / 2)
    fb = measure.crossings(t, waves["fb"][1], vdd / 2)
    osc = measure.crossings(t, waves["osc"][1], vdd / 2)

    # supply power at the end
    late = t >= t[-1] - POWER_SPAN
    power = -vdd * np.trapezoid(waves["supply"][1][late], t[late]) / (t[late][-1] - t[late][0])

    # plot data, then drop the full table
    grid = np.linspace(0, t[-1], PLOT_POINTS + 1)
    np.savez(folder / PLOT_FILE, time=grid, vctrl=np.interp(grid, t, waves["vctrl"][1]),
             ref_edges=ref, fb_edges=fb, corner=corner, band=band, preset=preset)
    table.unlink()

    verdict = measure.lock_verdict(ref, fb, osc, period=1 / FREF, window=WINDOW)
    print(f"{corner}: {verdict.reason}; set-up runs {tuned - start:.0f} s, "
          f"lock transient {cpu - (tuned - start):.0f} s of CPU", file=sys.stderr)
    print(f"locked = {int(verdict.locked)}")
    spice.report("static_phase_error_ps", abs(verdict.static_phase_error) * 1e12)
    spice.report("power_mw", power * 1e3)
    spice.report("fb_period_spread_ps", verdict.fb_period_spread * 1e12)
    spice.report("osc_period_spread_ps", verdict.osc_period_spread * 1e12)
    spice.report("cpu_s", cpu)
