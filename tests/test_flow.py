import pytest

from measure import flow


def test_last_violation_count_wins():
    log = "[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations(log) == 0
    assert flow.route_violations(log.replace("= 0.", "= 3.")) == 3


def test_missing_violation_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("Total number of vias = 1884.\n")


def test_setup_and_hold_are_not_swapped():
    report = "worst slack max 360.337\nworst slack min 0.874\n"
    assert flow.worst_slacks(report) == (360.337, 0.874)
    assert flow.worst_slacks("worst slack min -0.2\nworst slack max 3.5\n") == (3.5, -0.2)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("worst slack max 360.337\n")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("worst slack max 360.337\nworst slack min INF_x\n")
