# ----------------------------------------------------------------------------
# test_flow.py  flow report reading on known reports
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
ROUTE = "detailedroute__route__drc_errors"


def test_corner_slack_read():
    slack = flow.corner_slack(CASES / "corner_slack.rpt")

    assert slack[("slow", "setup")] == pytest.approx(0.0312)
    assert slack[("fast", "hold")] == pytest.approx(0.0875)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_either_order(order):
    slack = {(order[0], "setup"): 0.5, (order[1], "setup"): -0.2,
             (order[0], "hold"): -0.1, (order[1], "hold"): 0.3}

    assert flow.worst(slack, "setup") == -0.2
    assert flow.worst(slack, "hold") == -0.1


def test_worst_of_report():
    slack = flow.corner_slack(CASES / "corner_slack.rpt")

    assert flow.worst(slack, "setup") == pytest.approx(0.0312)
    assert flow.worst(slack, "hold") == pytest.approx(0.0875)


@pytest.mark.parametrize("name", ["corner_slack_nan.rpt", "corner_slack_short.rpt", "absent.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(CASES / name)


def test_garbled_slack_line_fails(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text((CASES / "corner_slack.rpt").read_text() + "typ setup_ns 0.1\n")

    with pytest.raises(flow.FlowError):
        flow.corner_slack(report)


def test_route_violations_read():
    assert flow.metric(CASES / "route.json", ROUTE, int) == 3


def test_missing_metric_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.metric(CASES / "route.json", "detailedroute__antenna__violating__nets", int)
    with pytest.raises(flow.FlowError):
        flow.metric(tmp_path / "absent.json", ROUTE, int)

    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"%s": "N/A"}' % ROUTE)
    with pytest.raises(flow.FlowError):
        flow.metric(garbled, ROUTE, int)
