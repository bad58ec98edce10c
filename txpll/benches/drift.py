# ----------------------------------------------------------------------------
# drift.py     loop trimmed at one temperature and supply end, run at the other
# ----------------------------------------------------------------------------
"""Lock, window, bandwidth and margin across temperature and supply at fixed codes.

The model's blocks are measured at two ends of temperature and supply
together, with the corner's process, each end in a process and subfolder of
its own.  pll_ctrl trims the loop against the model of each end, and the
loop then runs with those codes against the model of the other end.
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

# Ends (C, V) of each corner: the diagonal of -40 to 125 C and 1.71 to
# 1.89 V over which the ring moves most at fixed codes in the oscillator
# bench's drift table (bands 8 and 15 at the preset).  At tt the ring is
# fastest warm and at the high supply when cold, at ss and ff the cold, low
# supply end lies farthest from the hot, high one.
ENDS        = {"tt": ((-40, 1.89), (125, 1.71))}
OTHER_ENDS  = ((-40, 1.71), (125, 1.89))

# The trims set codes of 17 to 29 over the ends of tt, ss and ff, so the pump
# table's rows of codes 16 and 32 hold every drift row.  A trim outside these
# codes fails the end rather than extrapolate the table.
CODES  = (16, 32)


# ----------------------------------------------------------------------------
# Temperature ends
# ----------------------------------------------------------------------------

def ends():
    """The two (temperature, supply) ends of this corner."""
    corner, _, _ = spice.corner()
    return ENDS.get(corner, OTHER_ENDS)


def label(end):
    temp, vdd = end
    return f"{temp:g} C and {vdd:g} V"


def tag(end):
    temp, vdd = end
    return f"{temp:g}C_{vdd:g}V"


def temperature_end(end):
    """Blocks measured at one end of temperature and supply and the loop trimmed there.

    Runs in a process of its own, whose run folder is a subfolder of the
    bench's, and writes its parameters and trimmed loops there.
    """
    _, _, folder = spice.environment()
    corner, _, _ = spice.corner()
    temp, vdd = end
    path, params = measured(
        f"params_{tag(end)}.json",
        f"drift bench at {corner} with the temperature set to {temp:g} C and the supply to "
        f"{vdd:g} V, transistor schematics of every block, the pump extracted from its layout, "
        f"pump codes {CODES[0]} to {CODES[-1]}", temp, CODES, vdd)
    results = trimmed_loops(path, params, folder)
    check_codes(results, end)
    (folder / f"trimmed_{tag(end)}.json").write_text(json.dumps(results, indent=1, default=float) + "\n")


def check_codes(results, end, codes=CODES):
    """SimulationError if a trim sets a pump code outside the measured ones."""
    characterise.check_codes({ratio: result["icp"] for ratio, result in results.items()},
                             label(end), codes)


def start_end(folder, end):
    """Start an end in its own process and subfolder, its supply that of the runs."""
    temp, vdd = end
    sub = folder / tag(end)
    sub.mkdir(parents=True, exist_ok=True)
    log = (sub / "command.log").open("w")
    process = subprocess.Popen([sys.executable, "-m", "txpll.benches.drift", f"{temp:g}", f"{vdd:g}"],
                               env=dict(os.environ, SIGNOFF_DIR=str(sub), SIGNOFF_VDD=f"{vdd:g}"),
                               stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return process, sub


def finish_end(process, sub, end):
    """Parameters and trimmed loops of an end, once it has run."""
    code = process.wait()
    if code != 0:
        raise spice.SimulationError(f"end {label(end)} exited {code}; see {sub / 'command.log'}")
    try:
        params = load_params(sub / f"params_{tag(end)}.json")
        found = json.loads((sub / f"trimmed_{tag(end)}.json").read_text())
    except (OSError, ValueError, ModelError) as error:
        raise spice.SimulationError(f"end {label(end)}: {error}") from None
    return params, {int(ratio): result for ratio, result in found.items()}


# ----------------------------------------------------------------------------
# Cross runs
# ----------------------------------------------------------------------------

def drift(trim_label, trims, run_label, params):
    """The loop trimmed at one temperature, run at another with the same codes.

    Returns the bandwidth of each ratio, None where lock does not hold.
    """
    bandwidths = []
    for ratio, trim in trims.items():
        target = RATIOS[ratio] * FREF
        try:
            vctrl = lock_voltage(params, trim["band"], target)
        except ModelError:
            vctrl = None
        held = vctrl is not None and WINDOW[0] <= vctrl <= WINDOW[1]
        print(f"drift_lock_held = {int(held)}")
        if not held:
            bandwidths.append(None)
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
        bandwidths.append(bandwidth)
        spice.report("drift_bandwidth_mhz", bandwidth / 1e6)
        spice.report("drift_phase_margin_deg", margin)
        print(f"trimmed at {trim_label}, run at {run_label}, ratio {RATIOS[ratio]}: band "
              f"{trim['band']}, code {trim['icp']}, lock at {trim['vctrl']:.3f} -> {vctrl:.3f} V, "
              f"{trim['bandwidth'] / 1e6:.3f} -> {bandwidth / 1e6:.3f} MHz, "
              f"{trim['margin']:.1f} -> {margin:.1f} deg", file=sys.stderr)
    return bandwidths


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    _, _, folder = spice.environment()
    start = spice.cpu_seconds()

    pair = ends()
    running = {end: start_end(folder, end) for end in pair}
    try:
        found = {end: finish_end(*running.pop(end), end) for end in pair}
    finally:
        for process, _ in running.values():
            process.kill()
            process.wait()

    first, second = pair
    drift(label(first), found[first][1], label(second), found[second][0])
    drift(label(second), found[second][1], label(first), found[first][0])

    # CPU of both ends, whose processes have ended
    spice.report("cpu_s", spice.cpu_seconds() - start)


if __name__ == "__main__":
    # python3 -m txpll.benches.drift TEMP VDD runs one end
    try:
        temperature_end((float(sys.argv[1]), float(sys.argv[2])))
    except (spice.SimulationError, MeasureError, ModelError) as error:
        print(f"temperature end failed: {error}", file=sys.stderr)
        sys.exit(1)
