"""scripts/datasheet.py on a small hand-written run: rows, kinds, marks, and one line for a broken input."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def copy_run(tmp_path):
    for name in ("datasheet_fukari", "datasheet_clocking"):
        shutil.copytree(CASES / name, tmp_path / name)
    return tmp_path


def datasheet(run_folder, out, pending=CASES / "datasheet_pending"):
    command = [sys.executable, str(ROOT / "scripts" / "datasheet.py"), "--run", "abc1234",
               "--fukari", str(run_folder / "datasheet_fukari"), "--clocking", str(run_folder / "datasheet_clocking"),
               "--fukari-config", str(CASES / "datasheet_fukari.toml"),
               "--clocking-config", str(CASES / "datasheet_clocking.toml"),
               "--pending", str(pending), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stderr.splitlines()


@pytest.fixture
def sheet(tmp_path):
    status, errors = datasheet(CASES, tmp_path / "datasheet.md")
    assert status == 0, errors
    return (tmp_path / "datasheet.md").read_text()


def row(sheet, words):
    lines = [line for line in sheet.splitlines() if line.startswith(f"| {words}")]
    assert len(lines) == 1, words
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def test_the_top_names_the_generator_and_the_run(sheet):
    lines = sheet.splitlines()
    assert lines[0] == "# Fukari receiver lane datasheet"
    assert "scripts/datasheet.py" in lines[2] and "abc1234" in lines[2]


def test_each_row_has_its_limit_and_a_figure_per_corner(sheet):
    assert row(sheet, "PRBS7 bit errors") == ["PRBS7 bit errors through the channel on transistors",
                                             "at most 0 bits", "0", "0", "schematic, clocking extracted", "met"]
    assert row(sheet, "Interpolator integral")[1:5] == ["at most 15 deg", "3.71", "5.08", "extracted"]
    assert row(sheet, "Largest threshold step")[2:5] == ["0.948", "0.964", "schematic"]


def test_a_row_judged_at_fewer_corners_leaves_the_others_blank(sheet):
    assert row(sheet, "Eye width")[2:4] == ["", "0.808"]
    assert row(sheet, "Sampler input-referred offset")[2:4] == ["0.0938 to 0.940 (3 samples)", ""]


def test_missed_stretch_and_pending_rows_are_marked(sheet):
    assert row(sheet, "Lock from")[3:] == ["5120", "model", "**missed**"]
    assert row(sheet, "Jitter-transfer peaking")[-1] == "stretch, **missed**"
    assert row(sheet, "Worst setup slack")[-1] == "**not measured**, pending (1)"
    assert "1. `datasheet_fukari:spec:flow_setup_slack`: the flow script is not built" in sheet
    assert "- `flow`: the stock flow for the logic is not built" in sheet


def test_the_own_rows_stand_apart_from_the_specification(sheet):
    specification, own = sheet.split("### Specification")[1].split("### Project rows")
    assert "Largest threshold step" in own and "Largest threshold step" not in specification
    assert "Interpolator integral" in specification


def test_the_port_table_comes_from_the_readme(sheet):
    assert "| rxp, rxn | in |" in sheet
    assert "[receiver logic note](notes/logic.md)" in sheet


def broken(tmp_path, path, old, new):
    run = copy_run(tmp_path)
    target = run / path
    text = target.read_text()
    assert old in text
    target.write_text(text.replace(old, new))
    return datasheet(run, tmp_path / "datasheet.md")


def test_a_missing_values_file_fails_in_one_line(tmp_path):
    run = copy_run(tmp_path)
    (run / "datasheet_clocking" / "spec" / "values.csv").unlink()
    status, errors = datasheet(run, tmp_path / "datasheet.md")
    assert status == 1 and len(errors) == 1
    assert errors[0].startswith("datasheet: cannot read") and "values.csv" in errors[0]
    assert not (tmp_path / "datasheet.md").exists()


def test_a_garbled_table_line_fails_in_one_line(tmp_path):
    status, errors = broken(tmp_path, "datasheet_fukari/spec/table.md", "| 0 | bits | tt | 0 | 0 | met on the schematic |",
                            "| 0 | bits | tt | 0 | 0 | fine |")
    assert status == 1 and len(errors) == 1 and "table.md:3: cannot read the line" in errors[0]


def test_a_value_that_is_no_number_fails_in_one_line(tmp_path):
    status, errors = broken(tmp_path, "datasheet_fukari/spec/values.csv", "eye_width,ss_cold,0.807763", "eye_width,ss_cold,wide")
    assert status == 1 and len(errors) == 1 and "values.csv:4: cannot read the line" in errors[0]


def test_a_row_missing_from_the_table_fails_in_one_line(tmp_path):
    status, errors = broken(tmp_path, "datasheet_clocking/spec/table.md",
                            "interpolator integral nonlinearity", "interpolator nonlinearity")
    assert status == 1 and len(errors) == 1 and "lacks row interp_inl" in errors[0]


def test_a_value_at_an_unknown_corner_fails_in_one_line(tmp_path):
    status, errors = broken(tmp_path, "datasheet_clocking/spec/values.csv", "interp_inl,ss_cold", "interp_inl,ff_hot")
    assert status == 1 and len(errors) == 1 and "'ff_hot', which is no corner" in errors[0]


def test_a_pending_row_without_a_reason_fails_in_one_line(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("datasheet_fukari:spec:flow_setup_slack\n")
    status, errors = datasheet(CASES, tmp_path / "datasheet.md", pending)
    assert status == 1 and len(errors) == 1 and "needs a key and a reason" in errors[0]


def test_the_energy_adds_the_routed_logic_to_the_lane(sheet):
    energy = sheet.split("## Energy")[1].split("## ")[0]
    assert "| Lane on transistors, clock path included (pJ/bit) | | 10.7 | 9.50 |" in energy
    assert "| Logic, rx_digital (pJ/bit) | | 2.10 (4.20 mW) |  |" in energy
    assert "| Receiver, the sum (pJ/bit) | at most 22 | 12.8 |  | both | met |" in energy


def test_a_sum_over_the_energy_limit_is_marked_missed(tmp_path):
    run = copy_run(tmp_path)
    log = run / "datasheet_fukari" / "spec" / "flow" / "tt" / "command.log"
    log.write_text(log.read_text().replace("logic_energy_pj_per_bit = 2.1", "logic_energy_pj_per_bit = 13.4"))
    status, errors = datasheet(run, tmp_path / "datasheet.md")
    assert status == 0, errors
    assert "| Receiver, the sum (pJ/bit) | at most 22 | 24.1 |  | both | **missed** |" in (tmp_path / "datasheet.md").read_text()


def test_the_further_figures_come_from_the_bench_logs(sheet):
    assert row(sheet, "Trims found by calibration")[1:3] == ["-1, 1, -1, -1", "-1, 1, 1, -1"]
    assert row(sheet, "ck250 rise to word change")[1:3] == ["266 to 286", "364 to 376"]
    assert row(sheet, "Lowest VDS of the CTLE tails")[1:4] == ["412", "251", "schematic, clocking extracted"]
    assert row(sheet, "Largest differential input")[1:4] == ["at least 1601", "1068", "schematic"]


def test_a_figure_missing_from_a_bench_log_fails_in_one_line(tmp_path):
    status, errors = broken(tmp_path, "datasheet_fukari/spec/model/ss_cold/command.log", "dither_uipp = 0.19\n", "")
    assert status == 1 and len(errors) == 1 and "gives no dither_uipp" in errors[0]


def test_a_missing_flow_log_fails_in_one_line(tmp_path):
    run = copy_run(tmp_path)
    (run / "datasheet_fukari" / "spec" / "flow" / "tt" / "command.log").unlink()
    status, errors = datasheet(run, tmp_path / "datasheet.md")
    assert status == 1 and len(errors) == 1 and "expected one command.log of the flow bench, found 0" in errors[0]
