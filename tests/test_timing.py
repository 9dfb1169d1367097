"""flow/unplaced.py on hand-written excerpts of the unplaced timing report."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import unplaced  # noqa: E402

GROUPS = {
    "lock run length": ["lock_detect.run_length"],
    "lock window sums": ["lock_detect.*_carry"],
    "PRBS count": ["prbs_check.count_*"],
    "sequencer timer": ["seq.timer"],
}


def test_rows_of_the_excerpt():
    paths = unplaced.parse(CASES / "timing_unplaced.rpt")
    rows = dict(unplaced.recurrence_rows(paths, GROUPS))
    assert {name: row.slack for name, row in rows.items()} == {
        "lock run length": 1.589, "lock window sums": 1.492, "PRBS count": 2.186, "sequencer timer": 10.121}
    assert rows["lock run length"].start == "lock_detect.run_length[4]$_DFFE_PN0P_/Q"
    assert rows["lock run length"].clock == "ck250"

    clocks = {(clock, corner, check): row for clock, corner, check, row in unplaced.clock_rows(paths)}
    assert len(clocks) == 12
    assert clocks["ck250", "slow", "setup"].slack == -0.728
    assert clocks["ck250", "slow", "setup"].end == "filter.down_if_early$_DFF_PN0_/D"
    assert clocks["ck125", "fast", "hold"].slack == 0.136
    assert clocks["ck125", "fast", "hold"].role == "removal"
    assert clocks["clk_cfg", "slow", "setup"].start == "cfg_addr[3]"


def test_a_negative_slack_fails_and_the_table_is_printed(capsys, monkeypatch):
    lines, passed = unplaced.table(unplaced.parse(CASES / "timing_unplaced.rpt"), GROUPS)
    assert not passed
    monkeypatch.setattr(unplaced, "RECURRENCES", GROUPS)
    assert any(line.startswith("lock run length") and "1.589" in line for line in lines)
    assert unplaced.main([str(CASES / "timing_unplaced.rpt")]) == 1
    assert "negative slack" in capsys.readouterr().out


def test_positive_slacks_pass(tmp_path):
    text = (CASES / "timing_unplaced.rpt").read_text().replace(" -0.728 ", " 0.728 ")
    (tmp_path / "report.rpt").write_text(text)
    lines, passed = unplaced.table(unplaced.parse(tmp_path / "report.rpt"), GROUPS)
    assert passed


@pytest.mark.parametrize("first, second", [("0.412", "-0.300"), ("-0.300", "0.412")])
def test_the_worst_of_unequal_values_in_either_order(tmp_path, first, second):
    report = ["cells 10", "corner slow sky130_fd_sc_hd__ss_100C_1v60.lib",
              f"path slow max setup ck250 {first} a.x[0]$_DFF_PN0_/Q lock_detect.run_length[1]$_DFF_PN0_/D",
              f"path slow max setup ck250 {second} a.y[0]$_DFF_PN0_/Q lock_detect.run_length[2]$_DFF_PN0_/D",
              "path slow min hold ck250 0.500 a.x[0]$_DFF_PN0_/Q a.z$_DFF_PN0_/D",
              "corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib",
              f"path fast max setup ck250 {second} a.x[0]$_DFF_PN0_/Q a.z$_DFF_PN0_/D",
              f"path fast max setup ck250 {first} a.y[0]$_DFF_PN0_/Q a.w$_DFF_PN0_/D",
              "path fast min hold ck250 0.200 a.x[0]$_DFF_PN0_/Q a.z$_DFF_PN0_/D", "paths 6"]
    (tmp_path / "report.rpt").write_text("\n".join(report) + "\n")
    paths = unplaced.parse(tmp_path / "report.rpt")
    (name, row), = unplaced.recurrence_rows(paths, {"lock run length": ["lock_detect.run_length"]})
    assert row.slack == -0.3
    assert row.start == ("a.y[0]$_DFF_PN0_/Q" if second == "-0.300" else "a.x[0]$_DFF_PN0_/Q")
    fast = [worst for clock, corner, check, worst in unplaced.clock_rows(paths, ("ck250",))
            if corner == "fast" and check == "setup"]
    assert [worst.slack for worst in fast] == [-0.3]


def test_a_garbled_report_fails():
    with pytest.raises(unplaced.ReportError, match="timing_garbled.rpt:4: cannot read"):
        unplaced.parse(CASES / "timing_garbled.rpt")


def test_a_missing_or_cut_report_fails(tmp_path, capsys):
    with pytest.raises(unplaced.ReportError, match="is missing"):
        unplaced.parse(tmp_path / "missing.rpt")
    assert unplaced.main([str(tmp_path / "missing.rpt")]) == 1
    assert capsys.readouterr().out.startswith("unplaced: ")

    lines = (CASES / "timing_unplaced.rpt").read_text().splitlines()
    (tmp_path / "cut.rpt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(unplaced.ReportError, match="without its path count"):
        unplaced.parse(tmp_path / "cut.rpt")
    (tmp_path / "short.rpt").write_text("\n".join(lines[:-2] + [lines[-1]]) + "\n")
    with pytest.raises(unplaced.ReportError, match="19 paths against a count of 20"):
        unplaced.parse(tmp_path / "short.rpt")
    fast = lines.index("corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib")
    (tmp_path / "slow.rpt").write_text("\n".join(lines[:fast] + [f"paths {fast - 2}"]) + "\n")
    with pytest.raises(unplaced.ReportError, match="no max path at the fast corner"):
        unplaced.parse(tmp_path / "slow.rpt")


def test_a_group_without_a_register_fails():
    paths = unplaced.parse(CASES / "timing_unplaced.rpt")
    with pytest.raises(unplaced.ReportError, match="'offset_cal.balance_.' of recurrence 'offset calibration counts'"
                                                   " matches no register"):
        unplaced.recurrence_rows(paths, {"offset calibration counts": ["offset_cal.balance_*"]})
    # each pattern must match, not only the row
    with pytest.raises(unplaced.ReportError, match="'lock_detect.run_carry' of recurrence"):
        unplaced.recurrence_rows(paths, {"lock run length": ["lock_detect.run_length", "lock_detect.run_carry"]})
    # a port is not a register, whatever its name
    with pytest.raises(unplaced.ReportError, match="matches no register"):
        unplaced.recurrence_rows(paths, {"ports": ["word_data"]})


def test_register_names():
    assert unplaced.register("filter.fine[3][1]$_DFFE_PN0P_/D") == "filter.fine"
    assert unplaced.register("lock_detect.lock$_DFF_PN0_/D") == "lock_detect.lock"
    assert unplaced.register("word_data[10]") is None


def test_every_recurrence_has_patterns():
    assert unplaced.RECURRENCES and all(unplaced.RECURRENCES.values())
