# ----------------------------------------------------------------------------
# test_flow_reports.py   reader of the flow's reports on known inputs
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from txpll import flow_reports
from txpll.flow_reports import ReportError
from txpll.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


# ----------------------------------------------------------------------------
# Known reports
# ----------------------------------------------------------------------------

def test_known_run():
    figures = flow_reports.read(CASES / "known")
    assert figures.slack == {
        ("slow", "setup"): pytest.approx(0.1287),
        ("slow", "hold"):  pytest.approx(0.2581),
        ("fast", "setup"): pytest.approx(6.3231),
        ("fast", "hold"):  pytest.approx(0.0979),
    }
    assert figures.slack_ns == pytest.approx(0.0979)
    assert figures.drc_violations == 2
    assert figures.unrouted_nets == 0
    assert figures.violations == 2


def test_negative_hold_slack():
    figures = flow_reports.read(CASES / "negative")
    assert figures.slack_ns == pytest.approx(-0.0412)
    assert figures.violations == 0


def test_unrouted_nets_count_as_violations(tmp_path):
    text = (CASES / "known" / "6_corners.rpt").read_text()
    text = text.replace("unrouted_nets 0", "unrouted_nets 3").replace("design_is_routed 1", "design_is_routed 0")
    (tmp_path / "6_corners.rpt").write_text(text)
    (tmp_path / "5_route_drc.rpt").write_text("")
    assert flow_reports.read(tmp_path).violations == 3


# ----------------------------------------------------------------------------
# Reports that must raise
# ----------------------------------------------------------------------------

def test_garbled_corner_report():
    with pytest.raises(ReportError, match="cannot read"):
        flow_reports.read_corners(CASES / "garbled" / "6_corners.rpt")


def test_garbled_drc_report():
    with pytest.raises(ReportError):
        flow_reports.read_drc(CASES / "garbled" / "5_route_drc.rpt")


def test_missing_report():
    with pytest.raises(ReportError, match="missing report"):
        flow_reports.read(CASES / "missing")


def test_report_error_fails_the_bench():
    assert issubclass(ReportError, MeasureError)


@pytest.mark.parametrize("old, new", [
    ("slack fast   hold   0.0979\n", ""),
    ("unrouted_nets 0\n", ""),
    ("design_is_routed 1\n", ""),
    ("design_is_routed 1", "design_is_routed 0"),
    ("0.0979", "1e+21"),
    ("0.0979", "nan"),
    ("slack slow   hold", "slack typical hold"),
    ("unrouted_nets 0", "unrouted_nets 0\nunrouted_nets 0"),
])
def test_incomplete_corner_report(tmp_path, old, new):
    text = (CASES / "known" / "6_corners.rpt").read_text()
    assert old in text
    path = tmp_path / "6_corners.rpt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ReportError):
        flow_reports.read_corners(path)


def test_empty_corner_report(tmp_path):
    path = tmp_path / "6_corners.rpt"
    path.write_text("")
    with pytest.raises(ReportError, match="no slack"):
        flow_reports.read_corners(path)


def test_empty_drc_report_is_clean(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("")
    assert flow_reports.read_drc(path) == 0
