# ----------------------------------------------------------------------------
# bench.py     entry point of the command benches
# ----------------------------------------------------------------------------
"""python3 -m txpll.bench NAME runs bench NAME at the corner signoff gives."""

import importlib
import sys

from txpll.measure import MeasureError
from txpll.spice import SimulationError

BENCHES = ("vco", "clkout", "pfdcp", "loop", "divider", "model", "drift", "startup", "flow")


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m txpll.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    module = importlib.import_module(f"txpll.benches.{argv[0]}")
    try:
        module.main()
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
