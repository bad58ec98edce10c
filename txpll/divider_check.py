# ----------------------------------------------------------------------------
# divider_check.py   feedback divider counts at the top of the span
# ----------------------------------------------------------------------------
"""Divider counts at tt at the highest input frequency of the span.

The divider bench's deck runs each ratio at 2.0 GHz on the schematics of
div2, mmd, clkbuf and pfd, and every fb period must hold exactly the ratio.
These are three of the nine runs that the divider bench makes at a corner.
"""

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


def main():
    spice.local_run(FOLDER, CELLS, CORNER)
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
