# ----------------------------------------------------------------------------
# plots.py     figures drawn from bench run folders
# ----------------------------------------------------------------------------
"""python3 -m txpll.plots lock RUN_FOLDER OUTPUT.png draws the lock transient."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from txpll import measure  # noqa: E402

LOCK_FILE = "lock_waveform.npz"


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


def main(argv):
    if len(argv) != 3 or argv[0] != "lock":
        print("usage: python3 -m txpll.plots lock RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    lock(argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
