# ----------------------------------------------------------------------------
# flow_reports.py   figures from the reports of pll_ctrl's flow
# ----------------------------------------------------------------------------
"""Worst slack and routing violations from the reports of one flow run.

Two reports are read from the flow's reports folder.  6_corners.rpt is
written in the flow's last stage by flow/corners.tcl, after extraction, with
the worst setup and hold slack of each corner and the count of unrouted nets.
5_route_drc.rpt is the detailed router's list of the violations it left,
which is empty when it left none.  A missing report, a missing entry or a
line that does not parse raises ReportError.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from txpll.measure import MeasureError

CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")

CORNER_REPORT = "6_corners.rpt"
DRC_REPORT    = "5_route_drc.rpt"

# A slack this large means that no path was timed at all.
UNTIMED_NS = 1e6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(MeasureError):
    """A report of the flow is missing or cannot be read."""


@dataclass
class FlowFigures:
    slack: dict             # (corner, check) -> ns
    drc_violations: int
    unrouted_nets: int

    @property
    def slack_ns(self):
        return min(self.slack.values())

    @property
    def violations(self):
        return self.drc_violations + self.unrouted_nets


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text().splitlines()


def read_corners(path):
    """Slack by (corner, check) and unrouted nets from 6_corners.rpt."""
    slack, unrouted, routed = {}, None, None
    for number, line in enumerate(_lines(path), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"
        if words[0] == "slack" and len(words) == 4 and re.fullmatch(NUMBER, words[3]):
            key = (words[1], words[2])
            if key[0] not in CORNERS or key[1] not in CHECKS:
                raise ReportError(f"{where}: unknown corner or check in '{line}'")
            if key in slack:
                raise ReportError(f"{where}: {key[0]} {key[1]} slack given twice")
            value = float(words[3])
            if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
                raise ReportError(f"{where}: no path timed for {key[0]} {key[1]}")
            slack[key] = value
        elif words[0] == "unrouted_nets" and len(words) == 2 and words[1].isdigit():
            if unrouted is not None:
                raise ReportError(f"{where}: unrouted nets given twice")
            unrouted = int(words[1])
        elif words[0] == "design_is_routed" and len(words) == 2 and words[1] in ("0", "1"):
            if routed is not None:
                raise ReportError(f"{where}: routing state given twice")
            routed = words[1] == "1"
        else:
            raise ReportError(f"{where}: cannot read '{line}'")

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    if unrouted is None or routed is None:
        raise ReportError(f"{path}: no count of unrouted nets")

    if routed != (unrouted == 0):
        raise ReportError(f"{path}: {unrouted} unrouted nets against design_is_routed {int(routed)}")
    return slack, unrouted


def read_drc(path):
    """Violations listed in the detailed router's report, 0 for an empty one."""
    count, bbox = 0, True
    for number, line in enumerate(_lines(path), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not bbox:
                raise ReportError(f"{path}:{number}: violation before it without a bbox")
            count, bbox = count + 1, False
        elif count and line[0].isspace() and line.split()[0] in ("srcs:", "bbox", "comment:"):
            bbox = bbox or line.split()[0] == "bbox"
        else:
            raise ReportError(f"{path}:{number}: cannot read '{line}'")
    if not bbox:
        raise ReportError(f"{path}: last violation without a bbox")
    return count


def read(folder):
    """Figures of the flow run whose reports are in folder."""
    folder = Path(folder)
    slack, unrouted = read_corners(folder / CORNER_REPORT)
    return FlowFigures(slack, read_drc(folder / DRC_REPORT), unrouted)
