import pytest

from kimladder import flow

REPORT = """timed_endpoints = 2
Startpoint: sync1
worst slack max 499.5273
worst slack min 0.1151
"""


def test_timing_report_known_answer():
    assert flow.parse_timing(REPORT) == {"endpoints": 2, "setup": 499.5273, "hold": 0.1151}


def test_negative_slack_is_kept_negative():
    found = flow.parse_timing(REPORT.replace("min 0.1151", "min -0.0420"))
    assert found["hold"] == pytest.approx(-0.042)
    assert found["setup"] == pytest.approx(499.5273)


def test_missing_hold_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing(REPORT.replace("worst slack min 0.1151\n", ""))


def test_no_endpoints_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing(REPORT.replace("timed_endpoints = 2", "timed_endpoints = 0"))


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing(REPORT.replace("max 499.5273", "max INF"))


def test_route_violations_need_the_metrics(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)
