# ----------------------------------------------------------------------------
# filter_check.py   phase margin with the filter from its schematic
# ----------------------------------------------------------------------------
"""Phase margin at tt with the loop filter measured from ip/lpf.spice.

The filter deck of the model bench runs at tt on the schematics of the
blocks it holds, and the fitted R, C1 and C2 replace those of the committed
tt model.  pll_ctrl then trims the loop against that model at each ratio, and
the sampled loop's phase margin is held to the specification's row.  The run
takes about a minute, where the model bench takes twenty.
"""

import json
import sys

from txpll import characterise, spice
from txpll.benches.model import trimmed_loops
from txpll.logic import BenchError
from txpll.model import RATIOS, ModelError, check_params

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CORNER = ("tt", 1.8, 27)
CELLS  = ("bias", "pfd", "cp", "lpf", "vco", "div2")
MODEL  = spice.ROOT / "tests" / "cases" / "model_params_tt.json"
FOLDER = spice.ROOT / "build" / "filter_check"


def main():
    spice.local_run(FOLDER, CELLS, CORNER)
    limit = float(spice.spec_row("phase_margin")["min"])
    params = json.loads(MODEL.read_text())
    params["filter"] = characterise.loop_filter()
    params["generated"] = f"{MODEL.name} with the filter measured from ip/lpf.spice at tt"
    path = FOLDER / "params.json"
    characterise.write(params, path)
    checked = check_params(params)
    lpf = params["filter"]
    print(f"filter: R {lpf['r_ohm'] / 1e3:.2f} kOhm, C1 {lpf['c1_f'] * 1e12:.1f} pF, "
          f"C2 {lpf['c2_f'] * 1e12:.2f} pF")

    failed = False
    for ratio, trim in trimmed_loops(path, checked, FOLDER).items():
        low = trim["margin"] < limit
        failed |= low
        print(f"ratio {RATIOS[ratio]}: band {trim['band']}, code {trim['icp']}, lock at {trim['vctrl']:.3f} V, "
              f"phase margin {trim['margin']:.1f} deg{' below ' + format(limit, 'g') if low else ''}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, BenchError, ModelError, OSError, KeyError, ValueError) as error:
        print(f"filter check failed to run: {error}", file=sys.stderr)
        sys.exit(2)
