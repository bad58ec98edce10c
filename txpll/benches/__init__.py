# ----------------------------------------------------------------------------
# benches      command benches of the sign-off configuration
# ----------------------------------------------------------------------------

import sys

import numpy as np


def nearest_band(frequency, target, bands=16):
    """Band whose frequency is nearest the target on a log scale.

    frequency(band) runs the oscillator; a binary search calls it about five
    times, since frequency rises with the band code.
    """
    found = {}

    def run(band):
        if band not in found:
            found[band] = frequency(band)
        return found[band]

    low, high = 0, bands - 1
    while high - low > 1:
        middle = (low + high) // 2
        if run(middle) < target:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda b: abs(np.log(run(b) / target)))
    print("bands " + " ".join(f"{b}:{found[b] / 1e9:.3f}" for b in sorted(found)) + " GHz",
          file=sys.stderr)
    return band
