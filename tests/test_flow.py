import os
import subprocess
import sys
from pathlib import Path

import pytest

from veetra import flow
from veetra.flow import FlowError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# Corner reports

def test_negative_setup_slack_stays_negative():
    setup, hold = flow.corner_slack(CASES / "flow_slow.rpt", "slow")
    assert setup == pytest.approx(-0.1234)
    assert hold == pytest.approx(0.6363)


def test_fast_corner_read_from_its_own_report():
    setup, hold = flow.corner_slack(CASES / "flow_fast.rpt", "fast")
    assert setup == pytest.approx(4.7520)
    assert hold == pytest.approx(0.1595)


@pytest.mark.parametrize("name, corner", [("flow_slow.rpt", "fast"), ("flow_fast.rpt", "slow")])
def test_report_of_the_other_corner_fails(name, corner):
    with pytest.raises(FlowError, match="should name corner"):
        flow.corner_slack(CASES / name, corner)


def test_report_without_corner_fails():
    with pytest.raises(FlowError, match="should name corner"):
        flow.corner_slack(CASES / "flow_no_corner.rpt", "slow")


@pytest.mark.parametrize("name", ["flow_garbled.rpt", "flow_infinite.rpt"])
def test_garbled_slack_fails(name):
    with pytest.raises(FlowError, match="number"):
        flow.corner_slack(CASES / name, "slow")


def test_missing_hold_line_fails():
    with pytest.raises(FlowError, match="worst slack min"):
        flow.corner_slack(CASES / "flow_no_hold.rpt", "fast")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        flow.corner_slack(tmp_path / "slow.rpt", "slow")


def test_empty_report_fails(tmp_path):
    path = tmp_path / "slow.rpt"
    path.write_text("")
    with pytest.raises(FlowError, match="should name corner"):
        flow.corner_slack(path, "slow")


# Route metrics

def test_final_route_count_not_first_iteration():
    assert flow.route_violations(CASES / "flow_route.json") == 3


@pytest.mark.parametrize("name, message", [("flow_route_no_count.json", "no detailedroute"),
                                           ("flow_route_text_count.json", "not a count"),
                                           ("flow_slow.rpt", "not JSON")])
def test_bad_route_metrics_fail(name, message):
    with pytest.raises(FlowError, match=message):
        flow.route_violations(CASES / name)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        flow.route_violations(tmp_path / "5_2_route.json")


# Liberty of each corner

def test_liberty_by_corner():
    libraries = flow.flow_liberty(CASES / "flow_report.log")
    assert libraries["slow"] == ["/pdk/sky130_fd_sc_hd__ss_n40C_1v60.lib"]
    assert libraries["fast"] == ["/pdk/sky130_fd_sc_hd__ff_n40C_1v95.lib"]


def test_missing_corner_in_flow_log_fails():
    with pytest.raises(FlowError, match="no Liberty for corner fast"):
        flow.flow_liberty(CASES / "flow_report_one_corner.log")


def test_timing_session_loads_one_corner(tmp_path):
    libraries = flow.flow_liberty(CASES / "flow_report.log")
    script = flow.sta_script("fast", libraries["fast"], tmp_path, tmp_path / "fast.rpt")
    assert "define_corners fast\n" in script
    assert "ff_n40C_1v95" in script
    assert "ss_n40C_1v60" not in script
    assert script.count("read_liberty") == 1


def test_path_that_tcl_would_read_fails(tmp_path):
    with pytest.raises(FlowError, match="Tcl"):
        flow.sta_script("slow", ["/pdk/lib [1].lib"], tmp_path, tmp_path / "slow.rpt")


# Runs

def test_failing_command_fails(tmp_path):
    with pytest.raises(FlowError, match="exited with 1"):
        flow.run(["false"], tmp_path / "false.log", 1, "false")


def test_time_out_fails(tmp_path):
    with pytest.raises(FlowError, match="took over"):
        flow.run(["sleep", "30"], tmp_path / "sleep.log", 0.01, "sleep")


def test_failing_make_exits_nonzero(tmp_path):
    # A FLOW_HOME with no Makefile stands for a flow that stops at once
    environment = dict(os.environ, FLOW_HOME=str(tmp_path), PDK_ROOT=str(tmp_path),
                       SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, "-m", "veetra.flow"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "the OpenROAD flow exited with" in result.stderr
