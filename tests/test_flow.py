from pathlib import Path

import pytest

from giebel import flow
from giebel.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# KNOWN ANSWERS
def test_route_and_antenna_counts():
    log = text("route_two.log")
    assert flow.route_violations(text("route_drc_two.rpt"), log) == 2
    assert flow.antenna_violations(log) == 1


def test_clean_route_report_is_empty():
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations("", log) == 0


def test_layout_drc_counts():
    assert flow.layout_drc_count(text("drc_two.lyrdb")) == 2
    assert flow.layout_drc_count(text("drc_clean.lyrdb")) == 0


def test_timing_summary():
    summary = flow.timing_summary(text("timing_slow.txt"))
    assert summary["corner"] == "slow"
    assert summary["setup_slack_ns"] == pytest.approx(17.5097)
    assert summary["hold_slack_ns"] == pytest.approx(0.3530)
    assert summary["max_capacitance_violations"] == 1


def test_figures_add_every_count():
    summaries = [flow.timing_summary(text("timing_slow.txt")), flow.timing_summary(text("timing_fast.txt"))]
    results = flow.figures(2, 1, 2, summaries)
    assert results["violations"] == 2 + 1 + 2 + 1 + 2


# WORST OF TWO CORNERS
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_in_either_order(order):
    summaries = [flow.timing_summary(text(f"timing_{corner}.txt")) for corner in order]
    results = flow.figures(0, 0, 0, summaries)
    assert results["setup_slack_ns"] == pytest.approx(17.5097)
    assert results["hold_slack_ns"] == pytest.approx(0.1171)


# MISSING OR GARBLED REPORTS
def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no such report"):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.figures(0, 0, 0, [])


def test_garbled_route_report_fails():
    with pytest.raises(FlowError):
        flow.route_violations(text("route_drc_garbled.rpt"), text("route_two.log"))


def test_route_report_and_log_must_agree():
    with pytest.raises(FlowError, match="router's log"):
        flow.route_violations("", text("route_two.log"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="detailed router"):
        flow.route_violations("", text("route_no_count.log"))


def test_antenna_lines_missing_fails():
    with pytest.raises(FlowError, match="antenna"):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_truncated_layout_drc_fails():
    with pytest.raises(FlowError):
        flow.layout_drc_count(text("drc_truncated.lyrdb"))


@pytest.mark.parametrize("name", ["timing_garbled.txt", "timing_no_hold.txt",
                                  "timing_unconstrained.txt", "timing_check_setup.txt"])
def test_bad_timing_summary_fails(name):
    with pytest.raises(FlowError):
        flow.timing_summary(text(name))
