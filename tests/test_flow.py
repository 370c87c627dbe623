# ------------------------------------------------------------------
# test_flow.py
# Route violations and slack read from the flow's reports
# ------------------------------------------------------------------

import pytest

from conftest import CASES
from thrum import flow
from thrum.flow import FlowError


def text(case):
    return (CASES / case).read_text()


def slack(case, corner):
    return flow.read_slack(text(case), corner)


# ------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------

def test_clean_route():
    assert flow.route_violations(text("route_drc_clean.rpt"), text("route_clean.log")) == 0


def test_report_violations_counted():
    assert flow.report_violations(text("route_drc_four.rpt")) == 4


def test_last_logged_count():
    assert flow.logged_violations(text("route_clean.log")) == 0
    assert flow.logged_violations(text("route_four.log")) == 4


@pytest.mark.parametrize("report, log", [
    ("route_drc_four.rpt", "route_clean.log"),
    ("route_drc_clean.rpt", "route_four.log"),
])
def test_route_takes_the_larger_count(report, log):
    assert flow.route_violations(text(report), text(log)) == 4


def test_garbled_route_report():
    with pytest.raises(FlowError, match="line 3"):
        flow.report_violations(text("route_drc_garbled.rpt"))


def test_unfinished_route():
    with pytest.raises(FlowError, match="completed"):
        flow.logged_violations(text("route_unfinished.log"))


def test_missing_route_report(tmp_path):
    with pytest.raises(OSError):
        flow.read_work(tmp_path)


# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------

def test_slack_known():
    assert slack("slack_slow.rpt", "slow") == flow.Slack("slow", 77.8611, 1.0757)


def test_negative_hold_kept():
    assert slack("slack_fast_negative.rpt", "fast").hold_ns == pytest.approx(-0.042)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_corners(order):
    slacks = [slack("slack_slow.rpt", "slow"), slack("slack_fast_negative.rpt", "fast")][::order]
    assert flow.worst(slacks) == (76.5, -0.042)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_each_figure_apart(order):
    slacks = [slack("slack_slow.rpt", "slow"), slack("slack_fast.rpt", "fast")][::order]
    assert flow.worst(slacks) == (77.8611, 0.1724)


def test_corner_missing():
    with pytest.raises(FlowError, match="expected"):
        flow.worst([slack("slack_slow.rpt", "slow")])


def test_report_of_another_corner():
    with pytest.raises(FlowError, match="expected 'fast'"):
        slack("slack_slow.rpt", "fast")


def test_untimed_design():
    with pytest.raises(FlowError, match="no path was timed"):
        slack("slack_untimed.rpt", "slow")


def test_garbled_slack():
    with pytest.raises(FlowError, match="setup_ns"):
        slack("slack_garbled.rpt", "slow")


def test_hold_missing():
    with pytest.raises(FlowError, match="no hold_ns"):
        flow.read_slack("corner slow\nsetup_ns 1.0\n", "slow")
