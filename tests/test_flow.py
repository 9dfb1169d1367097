"""benches/flow.py on hand-written excerpts of the flow's routed reports."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def work_folder(tmp_path, slow="flow_corner_slow.rpt", fast="flow_corner_fast.rpt", route="flow_route.log"):
    """A flow folder laid out as ORFS leaves it, from the named case files (None leaves one out)."""
    logs = tmp_path / "logs" / flow.STAGE
    reports = tmp_path / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name, target in ((slow, reports / "6_corner_slow.rpt"), (fast, reports / "6_corner_fast.rpt"),
                         (route, logs / "5_2_route.log")):
        if name:
            shutil.copy(CASES / name, target)
    return tmp_path


def test_figures_are_the_worst_of_both_corners(tmp_path):
    figures, paths = flow.collect(work_folder(tmp_path))
    assert figures["setup_slack_ns"] == -8.312
    assert figures["hold_slack_ns"] == 0.046
    assert figures["setup_slack_fast_ns"] == 0.524
    assert figures["hold_slack_slow_ns"] == 0.211
    assert figures["route_violations"] == 0
    assert figures["cell_count"] == 9316
    assert figures["clock_skew_setup_ck250_slow_ns"] == 0.402
    assert figures["clock_skew_hold_ck125_fast_ns"] == 0.061
    worst = min((entry for entry in paths["slow"] if entry["type"] == "max"), key=lambda entry: entry["slack"])
    assert worst["end"] == "pi_decode.pid_therm[13]$_DFF_PN0_"
    assert worst["slack"] == -8.312


def test_route_violations_are_the_last_count(tmp_path):
    assert flow.route_violations(CASES / "flow_route.log") == 0
    (tmp_path / "route.log").write_text("[INFO DRT-0199]   Number of violations = 12.\n"
                                        "[INFO DRT-0199]   Number of violations = 3.\n")
    assert flow.route_violations(tmp_path / "route.log") == 3


def test_main_prints_the_three_figures_first(tmp_path, monkeypatch, capsys):
    work_folder(tmp_path / "flow")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main(["--reports-only"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["setup_slack_ns = -8.312", "hold_slack_ns = 0.046", "route_violations = 0"]
    assert any(line.startswith("worst setup path at slow: ") for line in lines)


def test_a_missing_report_fails_in_one_line(tmp_path, monkeypatch, capsys):
    work_folder(tmp_path / "flow", fast=None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main(["--reports-only"]) == 1
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and out[0].startswith("flow: ") and "6_corner_fast.rpt is missing" in out[0]


def test_a_missing_route_log_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="5_2_route.log is missing"):
        flow.collect(work_folder(tmp_path, route=None))


def test_an_unparsed_slack_line_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read 'setup_slack_ns"):
        flow.corner_report(CASES / "flow_corner_unparsed.rpt", "slow")


def test_a_route_log_without_a_count_fails(tmp_path):
    (tmp_path / "route.log").write_text("[INFO DRT-0195] Start detailed routing.\n")
    with pytest.raises(flow.FlowError, match="no 'Number of violations' line"):
        flow.route_violations(tmp_path / "route.log")


def test_a_report_of_the_wrong_corner_fails():
    with pytest.raises(flow.FlowError, match="no line 'corner fast'"):
        flow.corner_report(CASES / "flow_corner_slow.rpt", "fast")


def test_a_failing_flow_script_fails_in_one_line(tmp_path):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\necho 'make: *** [Makefile:406: do-1_synth] Error 1'\nexit 2\n")
    script.chmod(0o755)
    with pytest.raises(flow.FlowError, match=r"failed with status 2 \(make: \*\*\* \[Makefile:406"):
        flow.run_flow(tmp_path / "work", script)
