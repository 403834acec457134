"""Reader of the flow's route and timing reports."""

import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from lemcas import flow_report
from lemcas.flow_report import FlowReportError

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def flow_folder(tmp_path, slow="corner_slow.rpt", fast="corner_fast.rpt", log="route_clean.log", drc="route_clean_drc.rpt"):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    for source, target in ((slow, reports / "corner_slow.rpt"), (fast, reports / "corner_fast.rpt"),
                           (log, logs / "5_2_route.log"), (drc, reports / "5_route_drc.rpt")):
        if source is not None:
            shutil.copy(CASES / source, target)
    return reports, logs


# Router violations
def test_clean_route_reads_the_last_count():
    print("clean route: 527 violations at the first iteration, 0 at the last")
    assert flow_report.router_violations(case("route_clean.log"), case("route_clean_drc.rpt")) == 0


def test_dirty_route_counts_two():
    assert flow_report.router_violations(case("route_dirty.log"), case("route_dirty_drc.rpt")) == 2


def test_route_log_and_drc_report_must_agree():
    with pytest.raises(FlowReportError, match="counts 2 violations but its DRC report lists 0"):
        flow_report.router_violations(case("route_dirty.log"), case("route_clean_drc.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowReportError, match="no violation count"):
        flow_report.router_violations(case("route_garbled.log"), case("route_clean_drc.rpt"))


def test_drc_report_without_entries_fails():
    with pytest.raises(FlowReportError, match="lists no violation type"):
        flow_report.router_violations(case("route_clean.log"), case("route_garbled.log"))


# Slack at one corner
def test_known_slack_at_each_corner():
    assert flow_report.corner_slack(case("corner_slow.rpt"), "slow") == {"setup": 20.7082, "hold": 0.5710}
    assert flow_report.corner_slack(case("corner_fast.rpt"), "fast") == {"setup": 20.9124, "hold": 0.2155}


def test_negative_slack_keeps_its_sign():
    slack = flow_report.corner_slack(case("corner_negative.rpt"), "slow")
    print(f"negative report: {slack}")
    assert slack == {"setup": -1.25, "hold": -0.0375}


def test_report_of_the_other_corner_fails():
    with pytest.raises(FlowReportError, match="made at the slow corner"):
        flow_report.corner_slack(case("corner_slow.rpt"), "fast")


def test_unconstrained_hold_fails():
    with pytest.raises(FlowReportError, match="no constrained hold path"):
        flow_report.corner_slack(case("corner_unconstrained.rpt"), "fast")


def test_garbled_slack_fails():
    with pytest.raises(FlowReportError, match="worst setup slack as 'nan\\(ind\\)'"):
        flow_report.corner_slack(case("corner_garbled.rpt"), "slow")


def test_missing_hold_line_fails():
    text = case("corner_slow.rpt").replace("worst hold slack 0.5710 ns\n", "")
    with pytest.raises(FlowReportError, match="lacks the worst hold slack"):
        flow_report.corner_slack(text, "slow")


# Whole folder, each corner's figures from its own report
def test_figures_of_a_clean_flow(tmp_path):
    assert flow_report.figures(*flow_folder(tmp_path)) == {
        "router_violations": 0,
        "setup_slack_slow_ns": 20.7082, "hold_slack_slow_ns": 0.5710,
        "setup_slack_fast_ns": 20.9124, "hold_slack_fast_ns": 0.2155,
    }


def test_slow_corner_worse(tmp_path):
    found = flow_report.figures(*flow_folder(tmp_path, slow="corner_negative.rpt"))
    assert (found["setup_slack_slow_ns"], found["setup_slack_fast_ns"]) == (-1.25, 20.9124)
    assert (found["hold_slack_slow_ns"], found["hold_slack_fast_ns"]) == (-0.0375, 0.2155)


def test_fast_corner_worse(tmp_path):
    found = flow_report.figures(*flow_folder(tmp_path, fast="corner_fast_negative.rpt"))
    assert (found["setup_slack_slow_ns"], found["setup_slack_fast_ns"]) == (20.7082, -0.5)
    assert (found["hold_slack_slow_ns"], found["hold_slack_fast_ns"]) == (0.5710, 0.9)


def test_swapped_corner_reports_fail(tmp_path):
    with pytest.raises(FlowReportError, match="made at the"):
        flow_report.figures(*flow_folder(tmp_path, slow="corner_fast.rpt", fast="corner_slow.rpt"))


@pytest.mark.parametrize("missing", ["slow", "fast", "log", "drc"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(FlowReportError, match="is missing"):
        flow_report.figures(*flow_folder(tmp_path, **{missing: None}))


# Command line
def run_reader(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "lemcas" / "flow_report.py"), *map(str, arguments)],
                          capture_output=True, text=True, check=False)


def test_command_prints_five_figures(tmp_path):
    result = run_reader(*flow_folder(tmp_path, slow="corner_negative.rpt"))
    print(result.stdout)
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "router_violations = 0",
        "setup_slack_slow_ns = -1.2500",
        "hold_slack_slow_ns = -0.0375",
        "setup_slack_fast_ns = 20.9124",
        "hold_slack_fast_ns = 0.2155",
    ]


def test_command_fails_on_garbled_report(tmp_path):
    result = run_reader(*flow_folder(tmp_path, slow="corner_garbled.rpt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow_report:" in result.stderr


def test_command_fails_without_folders(tmp_path):
    result = run_reader(tmp_path / "none", tmp_path / "none")
    assert result.returncode != 0
    assert "is missing" in result.stderr
