import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def test_figures_of_a_known_set_of_reports():
    setup, hold, violations = flow.figures(CASES / "reports")
    assert setup == {"slow": 0.125, "fast": -0.03}
    assert hold == {"slow": 0.04, "fast": 0.21}
    # three DRC markers, one unplaced instance and two unrouted nets
    assert violations == 6


def test_the_worst_corner_is_taken_in_either_order():
    lines = flow.summary({"slow": 0.125, "fast": -0.03}, {"slow": 0.04, "fast": 0.21}, 6)
    assert "setup_slack_ns = -0.0300" in lines
    assert "hold_slack_ns = 0.0400" in lines
    lines = flow.summary({"slow": -0.03, "fast": 0.125}, {"slow": 0.21, "fast": 0.04}, 0)
    assert "setup_slack_ns = -0.0300" in lines
    assert "hold_slack_ns = 0.0400" in lines
    assert "violations = 0" in lines


def test_drc_markers_are_counted_one_each():
    text = (CASES / "reports" / "5_route_drc.rpt").read_text()
    assert flow.drc_violations(text) == 3
    assert flow.drc_violations("") == 0


@pytest.mark.parametrize(
    "parse, case",
    [
        (flow.worst_slacks, "slack.rpt"),
        (flow.worst_slacks, "slack_infinite.rpt"),
        (flow.drc_violations, "5_route_drc.rpt"),
        (flow.unplaced_unrouted, "placement_routing.rpt"),
        (flow.timing_setup_clean, "check.rpt"),
    ],
)
def test_a_garbled_report_fails(parse, case):
    with pytest.raises(flow.ReportError):
        parse((CASES / "garbled" / case).read_text())


def test_a_missing_report_fails(tmp_path):
    shutil.copytree(CASES / "reports", tmp_path, dirs_exist_ok=True)
    (tmp_path / "fast.slack.rpt").unlink()
    with pytest.raises(flow.ReportError):
        flow.figures(tmp_path)
