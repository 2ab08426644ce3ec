"""Known answers of the flow's figures from report excerpts."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "flow", "flow_figures.py")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


@pytest.mark.parametrize("name, setup, hold", [
    ("flow_timing_slow_first.txt", 0.412, 0.259),
    ("flow_timing_fast_first.txt", -0.125, 0.301),
])
def test_worst_over_corners_and_groups(name, setup, hold):
    tables = flow_figures.slack_tables(case(name))
    assert flow_figures.worst(tables, "setup") == pytest.approx(setup)
    assert flow_figures.worst(tables, "hold") == pytest.approx(hold)


def test_garbled_slack_raises():
    with pytest.raises(flow_figures.ReportError, match="line 10"):
        flow_figures.slack_tables(case("flow_timing_garbled.txt"))


def test_missing_corner_raises():
    text = case("flow_timing_slow_first.txt")
    without_fast_hold = text[:text.index("== hold fast")] + text[text.index("== output slow"):]
    with pytest.raises(flow_figures.ReportError, match="hold slack at the fast corner"):
        flow_figures.slack_tables(without_fast_hold)


def test_route_violations():
    drc = case("flow_route_drc.rpt")
    assert flow_figures.route_violations(drc, case("flow_route_tail.log")) == 2
    assert flow_figures.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0
    with pytest.raises(flow_figures.ReportError, match="lists 2 violations"):
        flow_figures.route_violations(drc, "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow_figures.ReportError, match="no violation count"):
        flow_figures.route_violations("", "")


def test_command_prints_three_figures(tmp_path):
    result = subprocess.run(
        [sys.executable, SCRIPT, "--timing", os.path.join(CASES, "flow_timing_slow_first.txt"),
         "--drc", os.path.join(CASES, "flow_route_drc.rpt"), "--route-log", os.path.join(CASES, "flow_route_tail.log"),
         "--summary", str(tmp_path / "figures.txt")],
        capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == ["setup_slack_ns = 0.412", "hold_slack_ns = 0.259", "route_violations = 2"]
    assert "clock_to_output_slow_ns = 3.970" in (tmp_path / "figures.txt").read_text()


def test_command_fails_on_a_missing_report():
    result = subprocess.run(
        [sys.executable, SCRIPT, "--timing", os.path.join(CASES, "no_such_report.txt"),
         "--drc", os.path.join(CASES, "flow_route_drc.rpt"), "--route-log", os.path.join(CASES, "flow_route_tail.log")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
