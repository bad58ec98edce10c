# ----------------------------------------------------------------------------
# model.py     loop model from the blocks measured at the corner
# ----------------------------------------------------------------------------
"""Loop dynamics and cold start of the model, from blocks measured here.

The blocks are measured at the corner of the run and written to params.json
in the run folder.  For each ratio the logic runs a cold start against the
model, and the sampled loop is linearised at the band, code and control
voltage it locks with.  At tt the blocks are measured again at -40 and
125 C (the header with only its temperature changed), each end in a process
and subfolder of its own beside the corner's runs, and the loop trimmed at
one end runs at the other with the same codes.

The random jitter is estimated at the ratio whose trimmed loop is slowest,
from the noise of the oscillator, pump, filter, divider and detector at the
lock point, shaped by the sampled loop.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

from txpll import characterise, jitter, spice
from txpll.measure import MeasureError
from txpll.model import RATIOS, ModelError, load_params, lock_voltage, sampled_loop

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
FREF        = 50e6
WINDOW      = (0.45, 1.25)
DRIFT_TEMPS = (-40, 125)
DRIFT_AT    = "tt"
SPECTRA     = "phase_noise.csv"


def _cold_start(path, ratio, build):
    from txpll.logic import BenchError, cold_start

    try:
        result = cold_start(str(Path(path).resolve()), ratio, str(Path(build).resolve()))
    except BenchError as error:
        raise spice.SimulationError(f"cold start at ratio {ratio}: {error}") from None
    if not isinstance(result, dict):
        raise spice.SimulationError(f"cold start at ratio {ratio} reported no figures")
    return result


def _loop(params, ratio, band, icp, vctrl):
    try:
        return sampled_loop(params, ratio, band, icp, vctrl)
    except ModelError as error:
        raise spice.SimulationError(f"sampled loop at ratio {ratio}: {error}") from None


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def measured(name, generated, temp=None):
    """Parameters measured at the corner, or at temp with the corner's header."""
    _, _, folder = spice.environment()
    header = None if temp is None else characterise.header_at(temp)
    tag = "" if temp is None else f"_{temp:g}C"
    params = characterise.parameters(generated, header, temp, tag)
    path = folder / name
    characterise.write(params, path)
    try:
        return path, load_params(path)
    except ModelError as error:
        raise spice.SimulationError(f"{name}: {error}") from None


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def trimmed_loops(path, params, folder):
    """Cold start and sampled loop for every ratio."""
    results = {}
    for ratio in RATIOS:
        start = _cold_start(path, ratio, folder / f"logic_ratio{ratio}")
        locked = bool(start.get("locked")) and not start.get("cal_fail")
        band, icp, vctrl = int(start["band"]), int(start["icp"]), float(start["vctrl"])
        bandwidth, margin = _loop(params, ratio, band, icp, vctrl)
        results[ratio] = dict(start, locked=locked, band=band, icp=icp, vctrl=vctrl,
                              bandwidth=bandwidth, margin=margin)
        lock_time = start.get("lock_time_s")
        state = "locked" if locked else "not locked"
        if lock_time is not None:
            state += f" after {lock_time * 1e6:.2f} us"
        print(f"ratio {RATIOS[ratio]}: band {band}, code {icp}, lock at {vctrl:.3f} V, {state}, "
              f"{bandwidth / 1e6:.3f} MHz, {margin:.1f} deg", file=sys.stderr)
    return results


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
# Random jitter
# ----------------------------------------------------------------------------

def slowest(results):
    """Ratio whose trimmed loop has the lowest bandwidth."""
    return min(results, key=lambda ratio: (results[ratio]["bandwidth"], ratio))


def random_jitter(params, results, folder):
    """Jitter estimate at the slowest trimmed loop, with its share table."""
    from txpll import ring_noise

    ratio = slowest(results)
    trim = results[ratio]
    band, icp, vctrl = trim["band"], trim["icp"], trim["vctrl"]
    try:
        locked = jitter.locked_loop(params, ratio, band, icp, vctrl)
        sources = list(ring_noise.sources(band, vctrl)) + jitter.block_sources(params, icp, vctrl)
        result = jitter.estimate(locked, sources)
    except (jitter.JitterError, ModelError) as error:
        raise spice.SimulationError(f"jitter estimate: {error}") from None
    jitter.write_spectra(result, folder / SPECTRA)
    spice.report("jitter_ps", result.jitter_s * 1e12)

    lo, hi = jitter.BAND
    print(f"random jitter {result.jitter_s * 1e12:.2f} ps rms from {lo / 1e3:g} kHz to "
          f"{hi / 1e6:g} MHz at ratio {RATIOS[ratio]}, band {band}, code {icp}, "
          f"lock at {vctrl:.3f} V, {trim['bandwidth'] / 1e6:.3f} MHz", file=sys.stderr)
    print("This is an estimate from simulated sensitivities and device noise (model, "
          "schematic blocks and the extracted pump), not a noise simulation of the loop. The reference is "
          "external and not included.", file=sys.stderr)
    for line in jitter.table(result):
        print(line, file=sys.stderr)


# ----------------------------------------------------------------------------
# Main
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
        f"model bench at {corner} with the temperature set to {end:g} C, transistor "
        f"schematics of every block, the pump extracted from its layout", end)
    results = trimmed_loops(path, params, folder)
    (folder / f"trimmed_{end:g}C.json").write_text(json.dumps(results, indent=1, default=float) + "\n")


def start_end(folder, end):
    """Start a temperature end beside the corner's own runs."""
    sub = folder / f"{end:g}C"
    sub.mkdir(parents=True, exist_ok=True)
    log = (sub / "command.log").open("w")
    process = subprocess.Popen([sys.executable, "-m", "txpll.benches.model", f"{end:g}"],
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


def main():
    _, _, folder = spice.environment()
    corner, vdd, temp = spice.corner()
    start = spice.cpu_seconds()

    # The temperature ends at tt run beside the corner's own runs, each in a
    # process and run folder of its own, so the bench ends within its time
    # limit.
    ends = {}
    try:
        if corner == DRIFT_AT:
            ends = {end: start_end(folder, end) for end in DRIFT_TEMPS}

        # corner of the run
        path, params = measured("params.json", f"model bench at {corner} ({vdd:g} V, {temp:g} C), "
                                               f"transistor schematics of every block, the pump extracted from its layout")
        results = trimmed_loops(path, params, folder)
        for ratio, result in results.items():
            print(f"locked = {int(result['locked'])}")
            spice.report("band", result["band"])
            spice.report("icp_code", result["icp"])
            spice.report("vctrl_lock_v", result["vctrl"])
            if result["locked"] and result.get("lock_time_s") is not None:
                spice.report("lock_time_us", result["lock_time_s"] * 1e6)
            spice.report("bandwidth_mhz", result["bandwidth"] / 1e6)
            spice.report("phase_margin_deg", result["margin"])

        # A failed estimate is raised once the temperature ends have run, so
        # their figures still print.
        failed = None
        try:
            random_jitter(params, results, folder)
        except (spice.SimulationError, MeasureError) as error:
            failed = error

        # temperature ends at tt
        if ends:
            found = {end: finish_end(*ends.pop(end), end) for end in DRIFT_TEMPS}
            cold, hot = DRIFT_TEMPS
            drift(f"{cold:g} C", found[cold][1], f"{hot:g} C", found[hot][0])
            drift(f"{hot:g} C", found[hot][1], f"{cold:g} C", found[cold][0])
    finally:
        for process, _ in ends.values():
            process.kill()
            process.wait()

    # CPU of every simulator and logic run of the bench, the ends included
    spice.report("cpu_s", spice.cpu_seconds() - start)
    if failed:
        raise failed


if __name__ == "__main__":
    # python3 -m txpll.benches.model END runs one temperature end
    try:
        temperature_end(float(sys.argv[1]))
    except (spice.SimulationError, MeasureError, ModelError) as error:
        print(f"temperature end failed: {error}", file=sys.stderr)
        sys.exit(1)
