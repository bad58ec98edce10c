# ----------------------------------------------------------------------------
# clkbuf_check.py   output duty cycle with the buffer from its schematic
# ----------------------------------------------------------------------------
"""Duty cycle of clk_out at tt with the output buffer from ip/clkbuf.spice.

The clkout bench's deck runs nominal at tt on the schematics of bias, vco,
div2 and clkbuf, and the duty at its seven points is held to the
specification's duty_cycle row.  It is the clkout bench at one corner
without mismatch.
"""

import sys

from txpll import measure, spice
from txpll.benches import clkout
from txpll.benches.vco import PRESET

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CORNER = ("tt", 1.8, 27)
CELLS  = ("bias", "vco", "div2", "clkbuf")
FOLDER = spice.ROOT / "build" / "clkbuf_check"


def main():
    spice.local_run(FOLDER, CELLS, CORNER)
    _, vdd, _ = CORNER
    row = spice.spec_row("duty_cycle")
    low, high = float(row["min"]), float(row["max"])
    start = spice.cpu_seconds()

    picked, points, preset = clkout.session()
    runs = {(clkout.TARGETS[k], clkout.VCTRL[j], picked[k]): waves for (k, j), waves in points.items()}
    runs[(clkout.TARGETS[0], PRESET, picked[0])] = preset

    outside = 0
    for (target, level, band), waves in runs.items():
        duty, duty_osc, f_clk = clkout.duty_figures(waves, vdd / 2, clkout.SETTLE)
        missed = not low <= duty <= high
        outside += missed
        print(f"{target / 1e9:.1f} GHz band {band} at {level:.2f} V: clk_out {f_clk / 1e9:.4f} GHz, "
              f"duty {duty:.2f}% (ring {duty_osc:.2f}%){' outside' if missed else ''}")

    if outside:
        print(f"duty outside {low:g} to {high:g}% at {outside} of {len(runs)} points")
    else:
        print(f"duty within {low:g} to {high:g}% at every point")
    spice.report("cpu_s", spice.cpu_seconds() - start)
    return 1 if outside else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"clkbuf check failed to run: {error}", file=sys.stderr)
        sys.exit(2)
