"""benches/flow.py on hand-written excerpts of the flow's routed reports."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def work_folder(tmp_path, slow="flow_corner_slow.rpt", fast="flow_corner_fast.rpt", route="flow_route.log",
                power="flow_power_typical.rpt"):
    """A flow folder laid out as ORFS leaves it, from the named case files (None leaves one out)."""
    logs = tmp_path / "logs" / flow.STAGE
    reports = tmp_path / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name, target in ((slow, reports / "6_corner_slow.rpt"), (fast, reports / "6_corner_fast.rpt"),
                         (route, logs / "5_2_route.log"), (power, reports / "6_power_typical.rpt")):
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
    assert "logic_power_mw = 10.53" in lines and "logic_energy_pj_per_bit = 5.265" in lines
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


def test_power_is_the_report_power_total_in_mw(tmp_path):
    figures, _ = flow.collect(work_folder(tmp_path))
    assert figures["logic_power_mw"] == 10.53
    assert figures["logic_energy_pj_per_bit"] == 5.265
    assert figures["logic_internal_mw"] == 7.82
    assert figures["logic_switching_mw"] == 2.71
    assert figures["logic_leakage_uw"] == 0.04
    assert figures["logic_sequential_mw"] == 6.53
    assert figures["logic_clock_mw"] == 2.0
    assert figures["ck125_mhz"] == 125.1
    assert figures["word_toggles_per_cycle"] == 0.502
    assert figures["unannotated_pins"] == 0


def test_an_unparsed_power_total_fails():
    with pytest.raises(flow.FlowError, match="cannot read the report_power row Total"):
        flow.power_report(CASES / "flow_power_unparsed.rpt")


def test_a_missing_power_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="6_power_typical.rpt is missing"):
        flow.collect(work_folder(tmp_path, power=None))


def test_pins_without_simulated_activity_fail(tmp_path):
    text = (CASES / "flow_power_typical.rpt").read_text().replace("unannotated_pins 0", "unannotated_pins 37")
    (tmp_path / "power.rpt").write_text(text)
    with pytest.raises(flow.FlowError, match="37 pins without simulated activity"):
        flow.power_report(tmp_path / "power.rpt")


def test_power_at_another_corner_fails(tmp_path):
    text = (CASES / "flow_power_typical.rpt").read_text().replace("tt_025C_1v80", "ss_100C_1v60")
    (tmp_path / "power.rpt").write_text(text)
    with pytest.raises(flow.FlowError, match="no line 'liberty sky130_fd_sc_hd__tt_025C_1v80.lib'"):
        flow.power_report(tmp_path / "power.rpt")


def test_a_total_that_is_not_the_sum_fails(tmp_path):
    text = (CASES / "flow_power_typical.rpt").read_text().replace("1.0530e-02 100.0%", "1.2530e-02 100.0%")
    (tmp_path / "power.rpt").write_text(text)
    with pytest.raises(flow.FlowError, match="not the sum of its parts"):
        flow.power_report(tmp_path / "power.rpt")


def test_the_vcd_window_runs_from_the_first_to_the_last_time_stamp(tmp_path):
    (tmp_path / "a.vcd").write_text("$timescale\n\t1ps\n$end\n$enddefinitions $end\n#2854085\n$dumpvars\n0!\n"
                                    "$end\n#2856000\n1!\n#7342300\n0!\n")
    assert flow.vcd_window_ns(tmp_path / "a.vcd") == 4488.215
    (tmp_path / "b.vcd").write_text("$timescale 1ps $end\n$enddefinitions $end\n")
    with pytest.raises(flow.FlowError, match="no value changes"):
        flow.vcd_window_ns(tmp_path / "b.vcd")
    (tmp_path / "c.vcd").write_text("$timescale 1ns $end\n$enddefinitions $end\n#0\n#10\n")
    with pytest.raises(flow.FlowError, match="expected 1 ps"):
        flow.vcd_window_ns(tmp_path / "c.vcd")
