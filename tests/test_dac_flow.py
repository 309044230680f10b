# ============================================================================
# tests/test_dac_flow.py : code register flow figures from written reports
# ============================================================================

import os
import shutil

import pytest

from droq import dac_flow
from droq.dac_flow import FlowReportError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_folder(folder, route_log="dac_route_clean.log", drc_report=None,
               slow="dac_slack_slow.log", fast="dac_slack_fast.log"):
    logs = folder / "logs" / dac_flow.STAGE
    reports = folder / "reports" / dac_flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, route_log), logs / "5_2_route.log")
    if drc_report:
        shutil.copy(os.path.join(CASES, drc_report), reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    for corner, name in (("slow", slow), ("fast", fast)):
        if name:
            shutil.copy(os.path.join(CASES, name), folder / f"slack_{corner}.log")
    return folder


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_clean_route_after_an_iteration_with_violations():
    assert dac_flow.route_violations(case("dac_route_clean.log"), "") == 0


def test_route_violations_add_antenna_nets_to_the_last_iteration():
    count = dac_flow.route_violations(case("dac_route_dirty.log"),
                                      case("dac_route_dirty_drc.rpt"))
    assert count == 3


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowReportError, match="lists 2"):
        dac_flow.route_violations(case("dac_route_clean.log"),
                                  case("dac_route_dirty_drc.rpt"))


def test_route_log_without_antenna_check_fails():
    text = "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(FlowReportError, match="antenna"):
        dac_flow.route_violations(text, "")


def test_route_log_without_router_count_fails():
    text = "[INFO ANT-0002] Found 0 net violations.\n"
    with pytest.raises(FlowReportError, match="detailed-route"):
        dac_flow.route_violations(text, "")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_slow_corner_takes_hold_below_setup():
    assert dac_flow.corner_slack(case("dac_slack_slow.log"), "slow") == pytest.approx(0.5699)


def test_fast_corner_takes_negative_setup_below_hold():
    assert dac_flow.corner_slack(case("dac_slack_fast.log"), "fast") == pytest.approx(-0.0312)


@pytest.mark.parametrize("name, corner", [("dac_slack_slow.log", "fast"),
                                          ("dac_slack_fast.log", "slow")])
def test_swapped_corner_fails(name, corner):
    with pytest.raises(FlowReportError, match="expected one"):
        dac_flow.corner_slack(case(name), corner)


def test_two_libraries_in_one_session_fail():
    text = "liberty sky130_fd_sc_hd__ff_n40C_1v95\n" + case("dac_slack_slow.log")
    with pytest.raises(FlowReportError, match="expected one"):
        dac_flow.corner_slack(text, "slow")


@pytest.mark.parametrize("name, message", [
    ("dac_slack_garbled.log", "unreadable max"),
    ("dac_slack_unconstrained.log", "not fully constrained"),
    ("dac_slack_untimed.log", "no timed max"),
])
def test_bad_timing_log_fails(name, message):
    corner = "fast" if "untimed" in name else "slow"
    with pytest.raises(FlowReportError, match=message):
        dac_flow.corner_slack(case(name), corner)


def test_missing_hold_slack_fails():
    text = "\n".join(line for line in case("dac_slack_slow.log").splitlines()
                     if "slack min" not in line)
    with pytest.raises(FlowReportError, match="no min slack"):
        dac_flow.corner_slack(text, "slow")


# ----------------------------------------------------------------------------
# Whole run folder
# ----------------------------------------------------------------------------

def test_figures_of_a_run_folder(tmp_path, capsys):
    folder = run_folder(tmp_path)
    assert dac_flow.main([str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["route_violations = 0",
                     "slack_slow_ns = 0.5699",
                     "slack_fast_ns = -0.0312"]


def test_folder_with_swapped_timing_logs_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, slow="dac_slack_fast.log", fast="dac_slack_slow.log")
    assert dac_flow.main([str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_folder_without_a_timing_log_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, fast=None)
    assert dac_flow.main([str(folder)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_folder_without_a_drc_report_fails(tmp_path):
    folder = run_folder(tmp_path)
    os.remove(folder / "reports" / dac_flow.STAGE / "5_route_drc.rpt")
    assert dac_flow.main([str(folder)]) == 1
