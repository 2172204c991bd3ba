# =============================================================================
# test_flow_parse.py  Report parsing of the sequencer's flow bench
# =============================================================================

from pathlib import Path

import pytest

from benches import flow
from benches.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"
SETUP = CASES / "flow_sta_setup.log"
HOLD = CASES / "flow_sta_hold_negative.log"
DRC_THREE = CASES / "flow_drc_three.rpt"
ROUTE_THREE = CASES / "flow_route_three.log"
ROUTE_CLEAN = CASES / "flow_route_clean.log"


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def empty_report(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("")
    return path


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------
def test_setup_slack_known():
    result = flow.sta_result(SETUP, "setup")
    assert result["slack_ns"] == pytest.approx(1.0681, abs=1e-6)
    assert result["corner"] == "slow"
    assert (result["unrouted"], result["antenna"]) == (0, 0)


def test_hold_slack_keeps_its_sign():
    result = flow.sta_result(HOLD, "hold")
    assert result["slack_ns"] == pytest.approx(-0.0312, abs=1e-6)
    assert result["corner"] == "fast"


def test_log_of_the_other_corner_fails():
    with pytest.raises(FlowError, match="expected hold"):
        flow.sta_result(SETUP, "hold")
    with pytest.raises(FlowError, match="expected setup"):
        flow.sta_result(HOLD, "setup")


def test_missing_log_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.sta_result(tmp_path / "sta_slow.log", "setup")


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        flow.sta_result(CASES / "flow_sta_garbled.log", "setup")


def test_log_cut_short_fails(tmp_path):
    path = edited(tmp_path, SETUP, "worst_slack_ns = 1.0681", "")
    with pytest.raises(FlowError, match="no worst_slack_ns"):
        flow.sta_result(path, "setup")


def test_slack_off_the_listed_paths_fails(tmp_path):
    doubled = edited(tmp_path, SETUP, "worst_slack_ns = 1.0681", "worst_slack_ns = 2.1362")
    with pytest.raises(FlowError, match="worst listed path"):
        flow.sta_result(doubled, "setup")
    flipped = edited(tmp_path, HOLD, "worst_slack_ns = -0.0312", "worst_slack_ns = 0.0312")
    with pytest.raises(FlowError, match="worst listed path"):
        flow.sta_result(flipped, "hold")


def test_worst_path_found_in_either_order(tmp_path):
    # the hold case lists its worst path first, the setup case last
    violated, met, last = HOLD.read_text().split("\n\n\n")
    cut = violated.index("Startpoint:")
    header, violated = violated[:cut], violated[cut:]
    path = tmp_path / "swapped.log"
    path.write_text("\n\n\n".join([header + met, violated, last]))
    assert flow.path_slacks(path.read_text()) == [0.280, -0.031]
    assert flow.sta_result(path, "hold")["slack_ns"] == pytest.approx(-0.0312, abs=1e-6)


def test_path_marked_against_its_sign_fails(tmp_path):
    path = edited(tmp_path, HOLD, "-0.031   slack (VIOLATED)", "-0.031   slack (MET)")
    with pytest.raises(FlowError, match="marked MET"):
        flow.sta_result(path, "hold")


def test_unconstrained_design_fails(tmp_path):
    faulty = edited(tmp_path, SETUP, "constraints = clean", "constraints = faulty")
    with pytest.raises(FlowError, match="unconstrained"):
        flow.sta_result(faulty, "setup")
    untimed = edited(tmp_path, SETUP, "timed_endpoints = 53", "timed_endpoints = 0")
    with pytest.raises(FlowError, match="no timed path"):
        flow.sta_result(untimed, "setup")


def test_repeated_figure_fails(tmp_path):
    path = edited(tmp_path, SETUP, "antenna_nets = 0", "antenna_nets = 0\nantenna_nets = 2")
    with pytest.raises(FlowError, match="twice"):
        flow.sta_result(path, "setup")


def test_fractional_count_fails(tmp_path):
    path = edited(tmp_path, SETUP, "unrouted_nets = 0", "unrouted_nets = 1.5")
    with pytest.raises(FlowError, match="not a count"):
        flow.sta_result(path, "setup")


# -----------------------------------------------------------------------------
# Violations
# -----------------------------------------------------------------------------
def test_drc_markers_counted():
    assert flow.drc_markers(DRC_THREE) == 3
    assert flow.router_count(ROUTE_THREE) == 3
    assert flow.route_violations(DRC_THREE, ROUTE_THREE) == 3


def test_clean_route(tmp_path):
    assert flow.router_count(ROUTE_CLEAN) == 0
    assert flow.route_violations(empty_report(tmp_path), ROUTE_CLEAN) == 0


def test_report_and_log_disagreeing_fail(tmp_path):
    with pytest.raises(FlowError, match="3 markers"):
        flow.route_violations(DRC_THREE, ROUTE_CLEAN)
    with pytest.raises(FlowError, match="0 markers"):
        flow.route_violations(empty_report(tmp_path), ROUTE_THREE)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.route_violations(tmp_path / "5_route_drc.rpt", ROUTE_CLEAN)
    with pytest.raises(FlowError, match="missing"):
        flow.route_violations(DRC_THREE, tmp_path / "5_2_route.log")


def test_garbled_drc_report_fails(tmp_path):
    path = edited(tmp_path, DRC_THREE, "violation type: Metal Spacing\n\tsrcs: net:count",
                  "violation typ: Metal Spacing\n\tsrcs: net:count")
    with pytest.raises(FlowError, match="unexpected line"):
        flow.drc_markers(path)


def test_router_log_without_count_fails(tmp_path):
    path = tmp_path / "5_2_route.log"
    path.write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(FlowError, match="no count"):
        flow.router_count(path)


def test_violations_take_the_worst_session_in_either_order():
    first = dict(unrouted=2, antenna=0)
    second = dict(unrouted=0, antenna=1)
    assert flow.violations(DRC_THREE, ROUTE_THREE, [first, second]) == (3, 2, 1)
    assert flow.violations(DRC_THREE, ROUTE_THREE, [second, first]) == (3, 2, 1)
