import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CLEAN = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0,
         "detailedroute__antenna__violating__pins": 0, "detailedroute__antenna_diodes_count": 3}


def test_slack_and_leakage():
    figures = flow.parse_judge((CASES / "flow_judge.log").read_text())
    assert figures["setup_slack"] == pytest.approx(6.0767)
    assert figures["hold_slack"] == pytest.approx(0.2531)
    assert figures["leakage"] == pytest.approx(6.59e-10)


def test_negative_slack_keeps_its_sign():
    text = (CASES / "flow_judge.log").read_text().replace("hold_slack 0.2531", "hold_slack -0.0120")
    assert flow.parse_judge(text)["hold_slack"] == pytest.approx(-0.012)


def test_missing_hold_slack_fails():
    with pytest.raises(flow.FlowError, match="hold_slack"):
        flow.parse_judge((CASES / "flow_judge_no_hold.log").read_text())


def test_no_clock_fails():
    text = (CASES / "flow_judge.log").read_text().replace("judge clocks 1", "judge clocks 0")
    with pytest.raises(flow.FlowError, match="clocks"):
        flow.parse_judge(text)


def test_route_counts_add_drc_and_antennas():
    metrics = dict(CLEAN, **{"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__pins": 1})
    assert sum(flow.parse_route(metrics).values()) == 3


def test_route_without_antenna_check_fails():
    metrics = dict(CLEAN)
    del metrics["detailedroute__antenna__violating__nets"]
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.parse_route(metrics)
    with pytest.raises(flow.FlowError, match="skipped"):
        flow.parse_route(dict(CLEAN, **{"detailedroute__antenna__violating__nets": -1}))
