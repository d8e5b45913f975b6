# ============================================================================
# test_flow_reports.py  --  readers of the decoder's flow reports
# ============================================================================

from pathlib import Path

import pytest

from flow.flow import FlowError, antenna_violations, drc_violations, read, worst, worst_slack

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
def test_known_slacks():
    assert worst_slack(case("flow_setup_slow.rpt")) == pytest.approx(3.445)
    assert worst_slack(case("flow_hold_fast.rpt")) == pytest.approx(0.106)


def test_negative_slack():
    text = case("flow_hold_fast.rpt").replace("0.106   slack (MET)", "-0.042   slack (VIOLATED)")
    assert worst_slack(text) == pytest.approx(-0.042)


def test_garbled_slack_fails():
    text = case("flow_hold_fast.rpt").replace("0.106   slack", "0.1o6   slack")
    with pytest.raises(FlowError):
        worst_slack(text)


def test_path_without_slack_fails():
    text = case("flow_setup_slow.rpt")
    with pytest.raises(FlowError):
        worst_slack(text[: text.rindex("slack (MET)") - 20])


def test_empty_report_fails():
    with pytest.raises(FlowError):
        worst_slack("")
    with pytest.raises(FlowError):
        worst_slack("No paths found.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        read(tmp_path / "setup_slow.rpt")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_corners(order):
    slacks = [worst_slack(case("flow_setup_slow.rpt")), worst_slack(case("flow_hold_fast.rpt"))]
    assert worst(slacks[index] for index in order) == pytest.approx(0.106)
    assert worst([[2.5, -0.3][index] for index in order]) == pytest.approx(-0.3)


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        worst([])


# ----------------------------------------------------------------------------
# Route and antenna violations
# ----------------------------------------------------------------------------
def test_known_drc_count():
    assert drc_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 4


def test_clean_route():
    assert drc_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_drc_report_against_router_count_fails():
    with pytest.raises(FlowError):
        drc_violations("", case("flow_route.log"))
    with pytest.raises(FlowError):
        drc_violations(case("flow_route_drc.rpt"), "")


def test_antenna_count():
    assert antenna_violations(case("flow_report.log")) == 0
    assert antenna_violations("[INFO ANT-0001] Found 3 pin violations.\n") == 3


def test_missing_antenna_summary_fails():
    with pytest.raises(FlowError):
        antenna_violations("Design area 1404 um^2 42% utilization.\n")
