# ----------------------------------------------------------------------------
# flow.py      pll_ctrl through the OpenROAD flow, slack and violations
# ----------------------------------------------------------------------------
"""Runs flow/run.sh into build/flow and prints the figures of its reports.

slack_ns is the worst setup and hold slack over the slow and fast corners
after extraction, and violations the detailed router's violations plus the
unrouted nets.  The run's whole output goes to build/flow/flow.log, and a
failed run prints its last lines and no figure.
"""

import subprocess
import sys
import time

from txpll import flow_reports, spice

SCRIPT  = spice.ROOT / "flow" / "run.sh"
WORK    = spice.ROOT / "build" / "flow"
LOG     = WORK / "flow.log"
REPORTS = WORK / "reports" / "sky130hd" / "pll_ctrl" / "base"
RESULTS = WORK / "results" / "sky130hd" / "pll_ctrl" / "base"
FINAL   = ("6_final.odb", "6_final.gds")
TAIL    = 30


def run():
    """Runs the flow, raising SimulationError when it fails."""
    start = time.monotonic()
    done = subprocess.run(["bash", str(SCRIPT)], cwd=spice.ROOT,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        if LOG.is_file():
            print("\n".join(LOG.read_text(errors="replace").splitlines()[-TAIL:]), file=sys.stderr)
        raise spice.SimulationError(f"flow/run.sh failed with status {done.returncode}, see {LOG}")
    missing = [name for name in FINAL if not (RESULTS / name).is_file()]
    if missing:
        raise spice.SimulationError(f"the flow wrote no {', '.join(missing)} in {RESULTS}")
    return seconds


def main():
    seconds = run()
    figures = flow_reports.read(REPORTS)

    for (corner, check), slack in figures.slack.items():
        spice.report(f"{check}_slack_{corner}_ns", slack)
    spice.report("drc_violations", figures.drc_violations)
    spice.report("unrouted_nets", figures.unrouted_nets)
    spice.report("wall_s", seconds)

    spice.report("slack_ns", figures.slack_ns)
    spice.report("violations", figures.violations)
