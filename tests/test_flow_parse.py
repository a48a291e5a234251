import os
import subprocess
import sys
from pathlib import Path

import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "flow.py"

flow = load_script("flow")


@pytest.fixture
def route_log():
    return (CASES / "flow_route_drc.log").read_text()


@pytest.fixture
def drc_report():
    return (CASES / "flow_route_drc.rpt").read_text()


@pytest.fixture
def timing_log():
    return (CASES / "flow_timing_fast.log").read_text()


# ROUTE

def test_route_counts_last_iteration(route_log, drc_report):
    assert flow.route_violations(route_log, drc_report) == 4


def test_route_adds_antenna_nets(route_log, drc_report):
    text = route_log.replace("Found 0 net violations.", "Found 2 net violations.")
    assert flow.route_violations(text, drc_report) == 6


def test_route_clean():
    text = "\n".join([
        "[INFO DRT-0199]   Number of violations = 0.",
        "[INFO DRT-0198] Complete detail routing.",
        "[INFO ANT-0002] Found 0 net violations.",
        "",
    ])
    assert flow.route_violations(text, "") == 0


def test_route_report_disagrees(route_log, drc_report):
    with pytest.raises(flow.FlowError, match="lists 3 violations"):
        flow.route_violations(route_log, "".join(drc_report.splitlines(keepends=True)[:-3]))


def test_route_unfinished(route_log, drc_report):
    text = route_log.split("[INFO DRT-0198]")[0]
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(text, drc_report)


def test_route_no_antenna_check(route_log, drc_report):
    text = route_log.replace("[INFO ANT-0002] Found 0 net violations.\n", "")
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.route_violations(text, drc_report)


def test_route_garbled_report(route_log, drc_report):
    with pytest.raises(flow.FlowError, match="unexpected line"):
        flow.route_violations(route_log, drc_report.replace("\tbbox = ", "bbox ", 1))


def test_route_empty_log(drc_report):
    with pytest.raises(flow.FlowError):
        flow.route_violations("", drc_report)


# TIMING

def test_timing_summary(timing_log):
    assert flow.timing_summary(timing_log) == (36.5392, 0.1535)


def test_timing_dummy_loads_only(timing_log):
    assert flow.annotation_gaps(timing_log) == []


def test_timing_unannotated_net(timing_log):
    text = timing_log.replace("Found 3 unannotated drivers.\n",
                              "Found 4 unannotated drivers.\n _061_/Y\n")
    assert flow.annotation_gaps(text) == ["_061_/Y"]


def test_timing_annotation_list_short(timing_log):
    text = timing_log.replace(" clkload2/Y\n", "")
    with pytest.raises(flow.FlowError, match="3 unannotated drivers but 2 listed"):
        flow.annotation_gaps(text)


def test_timing_no_annotation_report(timing_log):
    with pytest.raises(flow.FlowError, match="annotation"):
        flow.annotation_gaps(timing_log.replace("unannotated", "annotated"))


def test_timing_no_paths(timing_log):
    text = timing_log.replace("setup_slack_ns 36.5392", "setup_slack_ns 1e+39")
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.timing_summary(text)


def test_timing_garbled_value(timing_log):
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.timing_summary(timing_log.replace("hold_slack_ns 0.1535", "hold_slack_ns INF?"))


def test_timing_missing_summary(timing_log):
    lines = timing_log.splitlines()
    text = "\n".join(line for line in lines if not line.startswith("setup_slack_ns"))
    with pytest.raises(flow.FlowError, match="0 lines of setup_slack_ns"):
        flow.timing_summary(text)


def test_timing_no_endpoints(timing_log):
    with pytest.raises(flow.FlowError, match="no endpoints"):
        flow.timing_summary(timing_log.replace("endpoints 64", "endpoints 0"))


# SCRIPT

def test_flow_without_flow_home():
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
