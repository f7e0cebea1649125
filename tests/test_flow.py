import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import flow  # noqa: E402

REPORT_MAX = "worst slack max 1503.18"
REPORT_MIN = "worst slack min 87.68"


def test_slacks_are_setup_then_hold():
    assert flow.parse_slacks(f"{REPORT_MAX}\n{REPORT_MIN}\n") == (1503.18, 87.68)


def test_slacks_in_either_order_and_negative():
    assert flow.parse_slacks("worst slack min -12.50\nStartpoint: x\nworst slack max 20.00\n") == (20.0, -12.5)


@pytest.mark.parametrize("text", [
    REPORT_MAX,
    REPORT_MIN,
    "",
    f"{REPORT_MAX}\n{REPORT_MAX}\n{REPORT_MIN}\n",
    f"{REPORT_MAX}\nworst slack min none\n",
    f"{REPORT_MAX}\n{REPORT_MIN}\nError: cannot read 6_final.spef\n",
])
def test_slacks_reject_garbled_or_missing_reports(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(text)


def test_violations_from_route_metrics():
    metrics = {"detailedroute__route__drc_errors__iter:0": 243, "detailedroute__route__drc_errors": 3}
    assert flow.parse_violations(json.dumps(metrics)) == 3
    assert flow.parse_violations(json.dumps({"detailedroute__route__drc_errors": 0})) == 0


@pytest.mark.parametrize("text", [
    "{}",
    '{"detailedroute__route__drc_errors__iter:3": 0}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": true}',
    '{"detailedroute__route__drc_errors": 0',
    "",
])
def test_violations_reject_garbled_or_missing_metrics(text):
    with pytest.raises(flow.FlowError):
        flow.parse_violations(text)
