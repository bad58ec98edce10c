# ----------------------------------------------------------------------------
# drift_study.py   drift rows with the pump's supply law changed
# ----------------------------------------------------------------------------
"""Drift rows on the model with the pump current given another supply law.

Reads the two ends of each corner from a drift bench run folder and scales
the pump tables of each end by (vdd / 1.8 V) ** (exponent - 1), so that
Icp x R follows vdd ** exponent where the pump's reference gives vdd ** 1.
pll_ctrl then trims the loop at each end against the scaled model, with
TRIM_TARGET overridden if given, and the loop runs at the other end with
those codes.  Every other block keeps its measured tables, so the figures
show what a pump reference with that supply law would do, not a circuit.

    python3 -m txpll.drift_study RUN_FOLDER EXPONENT [TARGET]
"""

import json
import sys
from pathlib import Path

from txpll import spice
from txpll.benches import drift
from txpll.benches.model import trimmed_loops
from txpll.model import ModelError, load_params

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
NOMINAL_VDD = 1.8
PUMP_TABLES = ("pulse_gain_a", "up_gain_a", "dn_bend_gain_a", "dn_gain_a", "up_dc_a", "dn_dc_a", "offset_c")
FOLDER      = spice.ROOT / "build" / "drift_study"
CONFIG      = spice.ROOT / "signoff" / "txpll.toml"



def scaled(source, exponent, destination):
    """Parameters of an end with its pump tables under the new supply law."""
    params = json.loads(source.read_text())
    factor = (params["vdd_v"] / NOMINAL_VDD) ** (exponent - 1)
    pump = params["pump"]
    for key in PUMP_TABLES:
        pump[key] = [[value * factor for value in row] for row in pump[key]]
    params["generated"] += f"; pump tables scaled by (vdd / 1.8 V) ** ({exponent:g} - 1)"
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text(json.dumps(params, indent=1) + "\n")
    return load_params(destination)


def study_corner(corner_folder, exponent, parameters, out):
    """Bandwidths of the cross runs at one corner, as the drift bench prints them."""
    ends = sorted(path for path in corner_folder.iterdir() if path.is_dir() and "C_" in path.name)
    if len(ends) != 2:
        raise ValueError(f"{corner_folder}: expected two end folders, found {len(ends)}")

    found = {}
    for end in ends:
        path = out / end.name / f"params_{end.name}.json"
        params = scaled(end / f"params_{end.name}.json", exponent, path)
        found[end.name] = (params, trimmed_loops(path, params, out / end.name, parameters))

    first, second = found
    return (drift.drift(first, found[first][1], second, found[second][0])
            + drift.drift(second, found[second][1], first, found[first][0]))


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    run = Path(argv[0])
    exponent = float(argv[1])
    parameters = {"TRIM_TARGET": int(argv[2])} if len(argv) == 3 else {}
    corners = sorted(path for path in run.iterdir() if path.is_dir())
    if not corners:
        raise ValueError(f"{run}: no corner folders")

    limits = spice.spec_row("drift_bandwidth", CONFIG)
    row = float(limits["min"]) * 1e6, float(limits["max"]) * 1e6
    label = f"exponent {exponent:g}" + (f", TRIM_TARGET {argv[2]}" if parameters else "")
    failed = False
    for corner in corners:
        out = FOLDER / f"{corner.name}_exponent{exponent:g}_target{argv[2] if parameters else 'default'}"
        bandwidths = study_corner(corner, exponent, parameters, out)
        locked = [value for value in bandwidths if value is not None]
        held = len(locked) == len(bandwidths) and all(row[0] <= value <= row[1] for value in locked)
        failed |= not held
        span = f"{min(locked) / 1e6:.3f} to {max(locked) / 1e6:.3f} MHz" if locked else "no lock"
        print(f"{corner.name}, {label}: drift bandwidth {span}, "
              f"{'within' if held else 'outside'} {row[0] / 1e6:g} to {row[1] / 1e6:g} MHz")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationError, ModelError, OSError, ValueError) as error:
        print(f"drift study failed to run: {error}", file=sys.stderr)
        sys.exit(2)
