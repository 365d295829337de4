from pathlib import Path

import pytest

from haskew import flow

CASES = Path(__file__).parent / "cases"


def corners(name):
    return flow.parse_corner_report((CASES / name).read_text())


def test_corner_report_known_answer():
    slacks = corners("flow_corners_known.rpt")
    assert slacks["slow"] == {"setup_slack": 1.2345, "hold_slack": 0.321}
    assert slacks["fast"] == {"setup_slack": 3.5, "hold_slack": 0.105}
    assert flow.worst_slack(slacks, "setup_slack") == (1.2345, "slow")
    assert flow.worst_slack(slacks, "hold_slack") == (0.105, "fast")


def test_worse_corner_in_either_order():
    # the fast corner comes first here and holds the worse setup, the slow one the worse hold
    slacks = corners("flow_corners_fast_first.rpt")
    assert flow.worst_slack(slacks, "setup_slack") == (0.8, "fast")
    assert flow.worst_slack(slacks, "hold_slack") == (0.07, "slow")


def test_negative_slack_stays_negative():
    slacks = corners("flow_corners_negative.rpt")
    assert flow.worst_slack(slacks, "setup_slack") == (-0.217, "slow")
    assert flow.worst_slack(slacks, "hold_slack") == (-0.03, "fast")


@pytest.mark.parametrize("name", ["flow_corners_missing_hold.rpt", "flow_corners_garbled.rpt"])
def test_corner_report_refuses_bad_input(name):
    with pytest.raises(flow.FlowError):
        corners(name)


def test_corner_report_refuses_empty_and_one_corner():
    with pytest.raises(flow.FlowError):
        flow.parse_corner_report("")
    with pytest.raises(flow.FlowError):
        flow.parse_corner_report("corner slow\nsetup_slack 1.0\nhold_slack 0.2\n")


def test_untimed_corner_fails():
    text = (CASES / "flow_corners_known.rpt").read_text().replace("hold_slack 0.1050", "hold_slack 1000000000000000019884624838656.0000")
    with pytest.raises(flow.FlowError):
        flow.parse_corner_report(text)


def test_route_report_counts():
    assert flow.parse_route_report((CASES / "flow_route_clean.rpt").read_text()) == 0
    assert flow.parse_route_report((CASES / "flow_route_two.rpt").read_text()) == 2


def test_route_report_refuses_garbled():
    with pytest.raises(flow.FlowError):
        flow.parse_route_report((CASES / "flow_route_garbled.rpt").read_text())
    with pytest.raises(flow.FlowError):
        flow.parse_route_report("violation type: Short\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "6_corners.rpt")
