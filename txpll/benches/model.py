# ----------------------------------------------------------------------------
# model.py     loop model from the blocks measured at the corner
# ----------------------------------------------------------------------------
"""Loop dynamics and cold start of the model, from blocks measured here.

The blocks are measured at the corner of the run and written to params.json
in the run folder.  For each ratio the logic runs a cold start against the
model, and the sampled loop is linearised at the band, code and control
voltage it locks with.  The drift bench measures the same blocks at the
temperature ends.

The random jitter is estimated at every ratio's trimmed lock, from the noise
of the oscillator, pump, filter, divider and detector at the lock point,
shaped by the sampled loop, and the worst ratio is reported in full.
"""

import sys
from pathlib import Path

from txpll import characterise, jitter, spice
from txpll.model import RATIOS, ModelError, TuningCurve, load_params, sampled_loop

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
SPECTRA = "phase_noise.csv"
PHASE_NOISE_AT = (1e5, 1e6, 1e7)


def _cold_starts(path, build, parameters=None):
    """Figures of a cold start at every ratio, all in one logic simulation."""
    from txpll.logic import BenchError, cold_starts

    try:
        return cold_starts(str(Path(path).resolve()), list(RATIOS), str(Path(build).resolve()),
                           parameters=parameters)
    except BenchError as error:
        raise spice.SimulationError(f"cold starts: {error}") from None


def _loop(params, ratio, band, icp, vctrl):
    try:
        return sampled_loop(params, ratio, band, icp, vctrl)
    except ModelError as error:
        raise spice.SimulationError(f"sampled loop at ratio {ratio}: {error}") from None


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def measured(name, generated, temp=None, codes=characterise.PUMP_CODES, vdd=None):
    """Parameters measured at the corner, or at temp (and vdd) with the corner's header."""
    _, _, folder = spice.environment()
    header = None if temp is None else characterise.header_at(temp, vdd)
    tag = "" if temp is None else f"_{temp:g}C" + ("" if vdd is None else f"_{vdd:g}V")
    params = characterise.parameters(generated, header, temp, tag, codes)
    path = folder / name
    characterise.write(params, path)
    try:
        return path, load_params(path)
    except ModelError as error:
        raise spice.SimulationError(f"{name}: {error}") from None


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def trimmed_loops(path, params, folder, parameters=None):
    """Cold start and sampled loop for every ratio, pll_ctrl's defaults overridden by parameters."""
    results = {}
    for ratio, start in _cold_starts(path, folder / "logic", parameters).items():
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


# ----------------------------------------------------------------------------
# Random jitter
# ----------------------------------------------------------------------------

def ratio_jitter(params, ratio, trim):
    """Jitter estimate of one ratio's trimmed loop."""
    from txpll import ring_noise

    band, icp, vctrl = trim["band"], trim["icp"], trim["vctrl"]
    try:
        locked = jitter.locked_loop(params, ratio, band, icp, vctrl)
        frequency = TuningCurve(params["vco"]["vctrl_v"], params["vco"]["f_hz"][band])(vctrl)
        sources = (list(ring_noise.sources(band, vctrl, frequency=frequency))
                   + jitter.block_sources(params, icp, vctrl))
        return jitter.estimate(locked, sources)
    except (jitter.JitterError, ModelError) as error:
        raise spice.SimulationError(f"jitter estimate at ratio {RATIOS[ratio]}: {error}") from None


def worst(estimates):
    """Ratio whose jitter estimate is the largest."""
    return max(estimates, key=lambda ratio: (estimates[ratio].jitter_s, -ratio))


def random_jitter(params, results, folder):
    """Jitter estimate at every trimmed loop, side by side, with the worst one's share table."""
    ratios = sorted(results)
    tasks = [(f"jitter{RATIOS[ratio]}", ratio_jitter, (params, ratio, results[ratio]))
             for ratio in ratios]
    estimates = dict(zip(ratios, characterise.side_by_side(tasks)))

    lo, hi = jitter.BAND
    for ratio in ratios:
        trim = results[ratio]
        spice.report("jitter_ps", estimates[ratio].jitter_s * 1e12)
        print(f"random jitter {estimates[ratio].jitter_s * 1e12:.2f} ps rms from {lo / 1e3:g} kHz to "
              f"{hi / 1e6:g} MHz at ratio {RATIOS[ratio]}, band {trim['band']}, code {trim['icp']}, "
              f"lock at {trim['vctrl']:.3f} V, {trim['bandwidth'] / 1e6:.3f} MHz", file=sys.stderr)
    ratio = worst(estimates)
    result = estimates[ratio]
    jitter.write_spectra(result, folder / SPECTRA)
    print(f"worst at ratio {RATIOS[ratio]}; its sources:", file=sys.stderr)
    print("This is an estimate from simulated sensitivities and device noise (model, "
          "schematic blocks and the extracted pump), not a noise simulation of the loop. The reference is "
          "external and not included.", file=sys.stderr)
    for line in jitter.table(result):
        print(line, file=sys.stderr)
    levels = ", ".join(f"{jitter.phase_noise(result, offset):.1f} dBc/Hz at {offset / 1e6:g} MHz"
                       for offset in PHASE_NOISE_AT)
    print(f"output phase noise {levels}", file=sys.stderr)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner, vdd, temp = spice.corner()
    _, _, folder = spice.environment()
    start = spice.cpu_seconds()

    path, params = measured("params.json", f"model bench at {corner} ({vdd:g} V, {temp:g} C), "
                                           f"transistor schematics of every block, the pump extracted from its layout")
    blocks = spice.cpu_seconds()
    results = trimmed_loops(path, params, folder)
    loops = spice.cpu_seconds()
    for ratio, result in results.items():
        print(f"locked = {int(result['locked'])}")
        spice.report("band", result["band"])
        spice.report("icp_code", result["icp"])
        spice.report("vctrl_lock_v", result["vctrl"])
        if result["locked"] and result.get("lock_time_s") is not None:
            spice.report("lock_time_us", result["lock_time_s"] * 1e6)
        spice.report("bandwidth_mhz", result["bandwidth"] / 1e6)
        spice.report("phase_margin_deg", result["margin"])

    random_jitter(params, results, folder)
    end = spice.cpu_seconds()
    print(f"CPU-s: blocks {blocks - start:.1f}, cold starts {loops - blocks:.1f}, "
          f"jitter {end - loops:.1f}", file=sys.stderr)
    spice.report("cpu_s", end - start)
