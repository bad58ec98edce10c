# ----------------------------------------------------------------------------
# divider_check.py   feedback divider counts at the top of the span
# ----------------------------------------------------------------------------
"""Divider counts at tt at the highest input frequency of the span.

The divider bench's deck runs each ratio at 2.0 GHz on the schematics of
div2, mmd, clkbuf and pfd, and every fb period must hold exactly the ratio.
It takes a few minutes, where the divider bench at three corners takes
fifteen.
"""

import os
import sys

from txpll import measure, spice
from txpll.benches import divider

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CORNER = ("tt", 1.8, 27)
CELLS  = ("div2", "mmd", "clkbuf", "pfd")
FREQ   = divider.SPAN[-1]
FOLDER = spice.ROOT / "build" / "divider_check"


def run_folder():
    """Header, cells and environment of a tt run in build/divider_check."""
    name, vdd, temp = CORNER
    FOLDER.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = FOLDER / "header.spice"
    header.write_text(f"* {name}\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {name}\n"
                      f".temp {temp:g}\n.param vdd={vdd:g}\n")
    cells = FOLDER / "cells.spice"
    cells.write_text("".join(f".include {spice.ROOT / 'ip' / cell}.spice\n" for cell in CELLS))
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(FOLDER),
                      SIGNOFF_CORNER=name, SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}",
                      SIGNOFF_PROCESS=name)


def main():
    run_folder()
    failed = False
    for ratio in divider.RATIOS:
        wrong = divider.divide(ratio, FREQ)
        failed |= wrong > 0
        result = f"{wrong} of {divider.COUNTED} fb periods miscounted" if wrong else "counts right"
        print(f"ratio {ratio} at {FREQ / 1e9:.1f} GHz: {result}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"divider check failed to run: {error}", file=sys.stderr)
        sys.exit(2)
