import pytest

from scripts import flow

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 30.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0199]   Number of violations = 0.
"""


def test_the_router_last_count_is_taken():
    assert flow.route_violations(ROUTE_LOG) == 0
    assert flow.route_violations(ROUTE_LOG.replace("= 0.", "= 3.")) == 3


def test_antenna_and_slack_figures():
    text = "setup_slack_ns = 1.4476\nhold_slack_ns = -0.0312\n[INFO ANT-0002] Found 2 net violations.\n"
    assert flow.antenna_violations(text) == 2
    assert flow.slack(text, "setup_slack_ns") == pytest.approx(1.4476)
    assert flow.slack(text, "hold_slack_ns") == pytest.approx(-0.0312)


def test_missing_reports_fail():
    with pytest.raises(ValueError):
        flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(ValueError):
        flow.antenna_violations("setup_slack_ns = 1\n")
    with pytest.raises(ValueError):
        flow.slack("hold_slack_ns = 1\n", "setup_slack_ns")


def test_the_worse_slack_is_taken_in_both_orders():
    assert flow.worse_slack("setup_slack_ns = 1.5\nhold_slack_ns = 0.25\n") == pytest.approx(0.25)
    assert flow.worse_slack("setup_slack_ns = -0.5\nhold_slack_ns = 0.25\n") == pytest.approx(-0.5)
