# ----------------------------------------------------------------------------
# plots.py     figures drawn from bench run folders
# ----------------------------------------------------------------------------
"""Figures drawn from bench run folders.

python3 -m txpll.plots lock RUN_FOLDER OUTPUT.png draws the lock transient,
python3 -m txpll.plots noise RUN_FOLDER OUTPUT.png the phase noise by source.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from txpll import jitter, measure  # noqa: E402

LOCK_FILE  = "lock_waveform.npz"
NOISE_FILE = "phase_noise.csv"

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


PLOTS = {"lock": lock, "noise": phase_noise}


def main(argv):
    if len(argv) != 3 or argv[0] not in PLOTS:
        print(f"usage: python3 -m txpll.plots {{{','.join(PLOTS)}}} RUN_FOLDER OUTPUT.png",
              file=sys.stderr)
        return 2
    PLOTS[argv[0]](argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
