# ----------------------------------------------------------------------------
# plots.py     figures drawn from bench run folders
# ----------------------------------------------------------------------------
"""Figures drawn from bench run folders.

python3 -m txpll.plots lock RUN_FOLDER OUTPUT.png draws the lock transient,
python3 -m txpll.plots noise RUN_FOLDER OUTPUT.png the phase noise by source,
python3 -m txpll.plots cold_start PARAMS.json OUTPUT.png the model's cold start.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from txpll import jitter, logic, measure  # noqa: E402
from txpll.model import RATIOS  # noqa: E402

LOCK_FILE  = "lock_waveform.npz"
NOISE_FILE = "phase_noise.csv"

# cold start at 1.0 GHz, traced in a run folder of its own
COLD_START_RATIO  = 2
COLD_START_FOLDER = logic.ROOT / "build" / "cold_start"
COLD_START_LEAD   = 25         # reference cycles shown before pd falls
STEP_NAMES        = ("power-down", "power-up", "band search", "trim", "acquisition", "locked")

# sources under this share of the variance are drawn as one curve
NOISE_SHOWN = 0.01


def measure_fref(ref):
    """Reference frequency from its edges."""
    return (ref.size - 1) / (ref[-1] - ref[0])


def lock(folder, output):
    data = np.load(Path(folder) / LOCK_FILE)
    ref, fb = data["ref_edges"], data["fb_edges"]

    # fb runs before the reference starts, and those edges have no partner
    fb = fb[fb >= ref[0] - 0.5 / measure_fref(ref)]
    errors = measure.phase_errors(ref, fb)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(data["time"] * 1e6, data["vctrl"], color="tab:blue", linewidth=1)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Lock transient, corner {data['corner']}, band {int(data['band'])}")
    top.grid(alpha=0.3)

    bottom.plot(fb * 1e6, errors * 1e12, ".", color="tab:red", markersize=3, label="transistors")
    if "model_errors" in data.files:
        ref = ref[:data["model_errors"].size]
        bottom.plot(ref * 1e6, data["model_errors"] * 1e12, "-", color="tab:grey",
                    linewidth=1, label="model")
        bottom.legend(loc="lower right")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def phase_noise(folder, output):
    """Output phase noise of each source and the total, from the model bench's table."""
    folder = Path(folder)
    f_hz, columns = jitter.read_spectra(folder / NOISE_FILE)
    total = columns.pop("total")
    if not columns:
        raise jitter.JitterError(f"{folder / NOISE_FILE} holds no source")
    variance = {name: jitter.integrate(f_hz, values) for name, values in columns.items()}
    whole = sum(variance.values())
    shown = sorted((name for name in columns if variance[name] >= NOISE_SHOWN * whole),
                   key=lambda name: -variance[name])
    rest = [name for name in columns if name not in shown]

    figure, axes = plt.subplots(figsize=(9, 5.5), dpi=100)
    colours = plt.cm.tab20(np.linspace(0, 1, 20))
    for k, name in enumerate(shown):
        axes.semilogx(f_hz, jitter.dbc(columns[name]), color=colours[k % 20], linewidth=1,
                      label=f"{name} ({100 * variance[name] / whole:.1f}%)")
    if rest:
        others = sum(columns[name] for name in rest)
        share = sum(variance[name] for name in rest) / whole
        axes.semilogx(f_hz, jitter.dbc(np.maximum(others, 1e-300)), color="tab:grey",
                      linestyle="--", linewidth=1,
                      label=f"{len(rest)} other sources ({100 * share:.1f}%)")
    axes.semilogx(f_hz, jitter.dbc(total), color="black", linewidth=2, label="total")
    axes.set_xlim(f_hz[0], f_hz[-1])
    axes.set_ylim(np.floor(jitter.dbc(total).max() / 10) * 10 - 60,
                  np.ceil(jitter.dbc(total).max() / 10) * 10 + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, model bench at {folder.name}\n(estimate from "
                   f"simulated device noise; schematic blocks, extracted pump)", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def cold_start(params, output):
    """vctrl, oscillator frequency and sequencer step of pll_ctrl's cold start on the model."""
    params = Path(params).resolve()
    trace = COLD_START_FOLDER / "cold_start_trace.npz"
    trace.unlink(missing_ok=True)
    case = f"cold_start_{COLD_START_RATIO}"
    results = logic.run_cases([case], {"tt": params}, COLD_START_FOLDER, name="cold_start",
                              trace=trace)
    result = results.get(case, {})
    if not result.get("passed") or not trace.is_file():
        raise logic.BenchError(f"cold start did not lock or wrote no trace: {result}")
    data = np.load(trace)

    # time from pd falling, the step held over cycles where the bus is busy
    released = int(np.flatnonzero((data["pd"][:-1] == 1) & (data["pd"][1:] == 0))[0]) + 1
    shown = slice(max(released - COLD_START_LEAD, 0), None)
    time = (data["cycle"][shown] - data["cycle"][released]) * data["period_s"] * 1e6
    state = data["state"][shown].copy()
    for k in range(1, state.size):
        if state[k] < 0:
            state[k] = state[k - 1]
    changes = np.flatnonzero(np.diff(state) != 0) + 1
    lock = data["lock"][shown]
    lock_at = time[np.flatnonzero(lock > 0)[0]]
    target = RATIOS[COLD_START_RATIO] / float(data["period_s"]) / 1e9

    figure, (top, middle, bottom) = plt.subplots(
        3, 1, sharex=True, figsize=(8, 6.4), dpi=90, gridspec_kw={"height_ratios": [3, 3, 2]})
    top.plot(time, data["vctrl"][shown], color="tab:blue", linewidth=1, label="vctrl")
    top.plot(time, data["vc1"][shown], color="tab:grey", linewidth=1, linestyle="--", label="C1")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    top.set_title(f"Cold start at tt, N = {RATIOS[COLD_START_RATIO]}: pll_ctrl against the loop model",
                  fontsize=10)

    middle.plot(time, data["frequency"][shown] / 1e9, color="tab:green", linewidth=1)
    middle.axhline(target, color="black", linewidth=0.8, linestyle=":")
    middle.set_ylabel("oscillator (GHz)")

    bottom.step(time, state, where="post", color="tab:red", linewidth=1.2)
    bottom.set_yticks(range(len(STEP_NAMES)))
    bottom.set_yticklabels(STEP_NAMES, fontsize=7)
    bottom.set_ylim(-0.5, len(STEP_NAMES) - 0.5)
    bottom.set_ylabel("step")
    bottom.set_xlabel("time after pd falls (us)")
    bottom.annotate(f"lock at {lock_at:.2f} us", (lock_at, len(STEP_NAMES) - 1),
                    xytext=(-6, -12), textcoords="offset points", ha="right", fontsize=8)

    # step boundaries on every panel
    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
        for k in changes:
            axes.axvline(time[k], color="black", linewidth=0.5, alpha=0.4)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


PLOTS = {"lock": lock, "noise": phase_noise, "cold_start": cold_start}


def main(argv):
    if len(argv) != 3 or argv[0] not in PLOTS:
        print(f"usage: python3 -m txpll.plots {{{','.join(PLOTS)}}} RUN_FOLDER|PARAMS OUTPUT.png",
              file=sys.stderr)
        return 2
    PLOTS[argv[0]](argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
