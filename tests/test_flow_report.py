# Stock-flow figures

import json

import pytest

from mentank import flow_report


def test_parse_slack_known_values():
    text = "noise\nsetup_slack = 5.2828\nhold_slack = -0.0150\nmore\n"
    assert flow_report.parse_slack(text) == {"setup": 5.2828, "hold": -0.015}


def test_parse_slack_missing_or_garbled():
    with pytest.raises(flow_report.FlowError):
        flow_report.parse_slack("setup_slack = 1.0\n")
    with pytest.raises(flow_report.FlowError):
        flow_report.parse_slack("setup_slack = 1.x\nhold_slack = 0.2\n")


def test_route_violations(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow_report.route_violations(path) == 3
    path.write_text("{not json")
    with pytest.raises(flow_report.FlowError):
        flow_report.route_violations(path)
    with pytest.raises(flow_report.FlowError):
        flow_report.route_violations(tmp_path / "none.json")
