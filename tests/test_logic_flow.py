"""Tests of the report parsing in benches/logic_flow.py (the trim register's flow script), on the
inputs in tests/cases/logic_flow_*: known slacks and counts, a missing report, a garbled number."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("logic_flow", ROOT / "benches" / "logic_flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def figures(timing: str, route: str) -> dict:
    t, r = CASES / timing, CASES / route
    return flow.collect({"slow": t / "timing_slow.txt", "fast": t / "timing_fast.txt"},
                        r / "5_route_drc.rpt", r / "5_2_route.log")


def test_known_slacks_worst_over_corners():
    # slow: setup 12.3456, hold 0.4321; fast: setup 15.0, hold 0.1875.
    f = figures("logic_flow_ok", "logic_flow_ok")
    assert f["setup_slack_ns"] == pytest.approx(12.3456)
    assert f["hold_slack_ns"] == pytest.approx(0.1875)
    assert f["route_violations"] == 0
    assert f["derate_pct"] == 5


def test_known_route_violations():
    # Two entries in the report, and the log's last count is 2 (an earlier iteration had 7).
    f = figures("logic_flow_ok", "logic_flow_drc")
    assert f["route_violations"] == 2


def test_missing_timing_report_fails():
    with pytest.raises(flow.FlowError, match="timing report missing"):
        figures("logic_flow_missing", "logic_flow_ok")


def test_missing_drc_report_fails():
    with pytest.raises(flow.FlowError, match="route DRC report missing"):
        figures("logic_flow_ok", "logic_flow_missing")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        figures("logic_flow_garbled", "logic_flow_ok")


def test_count_that_disagrees_with_the_log_fails(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text((CASES / "logic_flow_drc" / "5_route_drc.rpt").read_text())
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 3.\n")
    with pytest.raises(flow.FlowError, match="last count"):
        flow.parse_route_drc(tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log")


@pytest.mark.parametrize("old, new, message", [
    ("setup_slack_ns 12.3456", "setup_slack_ns nan", "not a number"),
    ("setup_slack_ns 12.3456", "setup_slack_ns 1e30", "no constrained path"),
    ("setup_slack_ns 12.3456", "setup_slack_ns", "unreadable line"),
    ("hold_slack_ns 0.4321\n", "", "no hold_slack_ns"),
    ("setup_path_ends 15", "setup_path_ends 0", "nothing timed"),
    ("check_setup_clean 1", "check_setup_clean 0", "check_setup"),
    ("corner slow", "corner fast", "not 'slow'"),
])
def test_bad_values_fail(tmp_path, old, new, message):
    text = (CASES / "logic_flow_ok" / "timing_slow.txt").read_text()
    assert old in text
    path = tmp_path / "timing_slow.txt"
    path.write_text(text.replace(old, new))
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_timing(path, "slow")


def test_derate_that_does_not_act_fails(tmp_path):
    text = (CASES / "logic_flow_ok" / "timing_slow.txt").read_text()
    path = tmp_path / "timing_slow.txt"
    path.write_text(text.replace("hold_slack_underated_ns 0.4550", "hold_slack_underated_ns 0.4321"))
    with pytest.raises(flow.FlowError, match="derate"):
        flow.parse_timing(path, "slow")
