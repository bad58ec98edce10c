# ----------------------------------------------------------------------------
# pumpgain.py  pump pulse gain over its DC current
# ----------------------------------------------------------------------------
"""Pulse gain of detector and pump over the pump's DC current, at the preset.

The gain deck of the model benches runs one session a code.  Pulse and DC
runs of a code share that session and so one mismatch draw, which the ratio
needs.  The trim takes the pulse gain to go as code + TRIM_OFFSET where the
DC current goes as code, so the ratio is read against that.
"""

import sys

from txpll import characterise, spice
from txpll.logic import trim_constants

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
PRESET = 0.85
CODES  = (16, 32, 48)


def main():
    start = spice.cpu_seconds()
    _, offset = trim_constants()
    for code, gain in zip(CODES, characterise.pump_gains(PRESET, CODES)):
        ratio = gain["pulse_gain_a"] / (0.5 * (gain["up_dc_a"] + gain["dn_dc_a"]))
        print(f"code {code} at {PRESET:.2f} V: pulse gain {gain['pulse_gain_a'] * 1e6:.1f} uA, "
              f"DC {gain['up_dc_a'] * 1e6:.1f} / {gain['dn_dc_a'] * 1e6:.1f} uA", file=sys.stderr)
        spice.report("pulse_gain_ratio", ratio * code / (code + offset))
    spice.report("cpu_s", spice.cpu_seconds() - start)
