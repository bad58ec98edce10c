# ----------------------------------------------------------------------------
# drift.py     loop trimmed at one temperature end, run at the other
# ----------------------------------------------------------------------------
"""Lock, window, bandwidth and margin across temperature at fixed codes.

The model's blocks are measured at -40 and 125 C with the corner's header,
its temperature alone changed, each end in a process and subfolder of its
own.  pll_ctrl trims the loop against the model of each end, and the loop
then runs with those codes against the model of the other end.
"""

import json
import os
import subprocess
import sys

from txpll import characterise, spice
from txpll.benches.model import measured, trimmed_loops, _loop
from txpll.measure import MeasureError
from txpll.model import RATIOS, ModelError, load_params, lock_voltage

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
FREF   = 50e6
WINDOW = (0.45, 1.25)
TEMPS  = (-40, 125)

# The trim measures the loop at code 32 and sets codes of 17 to 19 at tt, so
# the pump table's code 48 row never reaches the drift rows.  A trim outside
# these codes fails the end rather than extrapolate the table.
CODES  = (16, 32)


# ----------------------------------------------------------------------------
# Temperature ends
# ----------------------------------------------------------------------------

def temperature_end(end):
    """Blocks measured at one temperature end and the loop trimmed there.

    Runs in a process of its own, whose run folder is a subfolder of the
    bench's, and writes its parameters and trimmed loops there.
    """
    _, _, folder = spice.environment()
    corner, _, _ = spice.corner()
    path, params = measured(
        f"params_{end:g}C.json",
        f"drift bench at {corner} with the temperature set to {end:g} C, transistor "
        f"schematics of every block, the pump extracted from its layout, pump codes "
        f"{CODES[0]} to {CODES[-1]}", end, CODES)
    results = trimmed_loops(path, params, folder)
    check_codes(results, end)
    (folder / f"trimmed_{end:g}C.json").write_text(json.dumps(results, indent=1, default=float) + "\n")


def check_codes(results, end, codes=CODES):
    """SimulationError if a trim sets a pump code outside the measured ones."""
    characterise.check_codes({ratio: result["icp"] for ratio, result in results.items()},
                             f"{end:g} C", codes)


def start_end(folder, end):
    """Start a temperature end in its own process and subfolder."""
    sub = folder / f"{end:g}C"
    sub.mkdir(parents=True, exist_ok=True)
    log = (sub / "command.log").open("w")
    process = subprocess.Popen([sys.executable, "-m", "txpll.benches.drift", f"{end:g}"],
                               env=dict(os.environ, SIGNOFF_DIR=str(sub)),
                               stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return process, sub


def finish_end(process, sub, end):
    """Parameters and trimmed loops of a temperature end, once it has run."""
    code = process.wait()
    if code != 0:
        raise spice.SimulationError(f"temperature end {end:g} C exited {code}; see {sub / 'command.log'}")
    try:
        params = load_params(sub / f"params_{end:g}C.json")
        found = json.loads((sub / f"trimmed_{end:g}C.json").read_text())
    except (OSError, ValueError, ModelError) as error:
        raise spice.SimulationError(f"temperature end {end:g} C: {error}") from None
    return params, {int(ratio): result for ratio, result in found.items()}


# ----------------------------------------------------------------------------
# Cross runs
# ----------------------------------------------------------------------------

def drift(trim_label, trims, run_label, params):
    """The loop trimmed at one temperature, run at another with the same codes."""
    for ratio, trim in trims.items():
        target = RATIOS[ratio] * FREF
        try:
            vctrl = lock_voltage(params, trim["band"], target)
        except ModelError:
            vctrl = None
        held = vctrl is not None and WINDOW[0] <= vctrl <= WINDOW[1]
        print(f"drift_lock_held = {int(held)}")
        if vctrl is None:
            print(f"trimmed at {trim_label}, run at {run_label}, ratio {RATIOS[ratio]}: "
                  f"band {trim['band']} never reaches {target / 1e9:g} GHz", file=sys.stderr)
            continue
        spice.report("drift_vctrl_v", vctrl)
        if not held:
            print(f"trimmed at {trim_label}, run at {run_label}, ratio {RATIOS[ratio]}: "
                  f"lock needs {vctrl:.3f} V, outside the control window", file=sys.stderr)
            continue
        bandwidth, margin = _loop(params, ratio, trim["band"], trim["icp"], vctrl)
        spice.report("drift_bandwidth_mhz", bandwidth / 1e6)
        spice.report("drift_phase_margin_deg", margin)
        print(f"trimmed at {trim_label}, run at {run_label}, ratio {RATIOS[ratio]}: band "
              f"{trim['band']}, code {trim['icp']}, lock at {trim['vctrl']:.3f} -> {vctrl:.3f} V, "
              f"{trim['bandwidth'] / 1e6:.3f} -> {bandwidth / 1e6:.3f} MHz, "
              f"{trim['margin']:.1f} -> {margin:.1f} deg", file=sys.stderr)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    _, _, folder = spice.environment()
    start = spice.cpu_seconds()

    ends = {end: start_end(folder, end) for end in TEMPS}
    try:
        found = {end: finish_end(*ends.pop(end), end) for end in TEMPS}
    finally:
        for process, _ in ends.values():
            process.kill()
            process.wait()

    cold, hot = TEMPS
    drift(f"{cold:g} C", found[cold][1], f"{hot:g} C", found[hot][0])
    drift(f"{hot:g} C", found[hot][1], f"{cold:g} C", found[cold][0])

    # CPU of both ends, whose processes have ended
    spice.report("cpu_s", spice.cpu_seconds() - start)


if __name__ == "__main__":
    # python3 -m txpll.benches.drift END runs one temperature end
    try:
        temperature_end(float(sys.argv[1]))
    except (spice.SimulationError, MeasureError, ModelError) as error:
        print(f"temperature end failed: {error}", file=sys.stderr)
        sys.exit(1)
