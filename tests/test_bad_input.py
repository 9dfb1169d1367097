"""A bad corner, kit, PATH or environment must stop a target or a bench with one line and a non-zero exit."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def run(command, changes=None, unset=()):
    environment = {key: value for key, value in os.environ.items()
                   if key not in unset and key not in MAKE_VARIABLES and not key.startswith("SIGNOFF_")}
    environment.update(changes or {})
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    return result.returncode, (result.stdout + result.stderr).splitlines()


def the_error(lines):
    """The one line that the project prints; make may add its own 'make: ***' line after it."""
    ours = [line for line in lines if not line.startswith("make: ***")]
    assert not any("Traceback" in line for line in lines), lines
    assert len(ours) == 1 and ours[0].startswith("error: "), lines
    return ours[0]


def tool_folder(tmp_path, real=(), fake=()):
    """A PATH of one folder with links to some real programs and do-nothing stand-ins for others."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in real:
        (folder / name).symlink_to(shutil.which(name))
    # python3 may be a shell shim, so the guard's interpreter is linked as itself
    (folder / "python3").symlink_to(os.path.realpath(sys.executable))
    for name in fake:
        (folder / name).write_text("#!/bin/sh\nexit 0\n")
        (folder / name).chmod(0o755)
    return str(folder)


def signoff_variables(tmp_path, corner="tt"):
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}


def lane_bench(bench="lane"):
    return [sys.executable, "benches/lane.py", bench]


# make targets

@pytest.mark.parametrize("target", ["lane", "interp"])
def test_an_unknown_corner_lists_the_known_ones(target):
    status, lines = run(["make", target, "CORNER=bogus"])
    line = the_error(lines)
    assert status != 0
    assert "'bogus'" in line and "tt, ss_hot, ss_cold, ff_cold" in line


def test_a_missing_pdk_root_is_named():
    status, lines = run(["make", "lane"], unset=("PDK_ROOT",))
    assert status != 0 and "PDK_ROOT is not set" in the_error(lines)


def test_a_pdk_root_that_is_no_folder_is_named():
    status, lines = run(["make", "interp"], {"PDK_ROOT": "/nonexistent/fukari-pdk"})
    assert status != 0 and "PDK_ROOT=/nonexistent/fukari-pdk is not a folder" in the_error(lines)


def test_a_pdk_root_without_sky130a_lists_what_it_holds(tmp_path):
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    status, lines = run(["make", "lane"], {"PDK_ROOT": str(tmp_path)})
    line = the_error(lines)
    assert status != 0 and "holds no sky130A" in line and "found nokit" in line


def test_another_kit_name_is_refused():
    status, lines = run(["make", "lane"], {"PDK": "nokit"})
    assert status != 0 and "PDK=nokit" in the_error(lines)


def test_make_rtl_without_yosys(tmp_path):
    status, lines = run(["make", "rtl"], {"PATH": tool_folder(tmp_path, real=("make",))})
    line = the_error(lines)
    assert status != 0 and line.startswith("error: yosys is not on PATH")


def test_make_lane_without_signoff(tmp_path):
    status, lines = run(["make", "lane"], {"PATH": tool_folder(tmp_path, real=("make",))})
    assert status != 0 and the_error(lines).startswith("error: signoff is not on PATH")


# benches run by hand

@pytest.mark.parametrize("bench", ["lane", "model", "interp"])
def test_a_bench_outside_signoff_says_how_to_run_it(bench):
    status, lines = run(lane_bench(bench))
    line = the_error(lines)
    assert status != 0
    assert f"make {bench} CORNER=tt" in line and f"signoff sim signoff/fukari.toml {bench}" in line


def test_a_bench_at_an_unknown_corner(tmp_path):
    status, lines = run(lane_bench(), signoff_variables(tmp_path, corner="bogus"))
    assert status != 0 and "unknown corner 'bogus'" in the_error(lines)


def test_the_lane_bench_without_ngspice(tmp_path):
    changes = signoff_variables(tmp_path) | {"PATH": tool_folder(tmp_path, fake=("iverilog", "vvp"))}
    status, lines = run(lane_bench(), changes)
    assert status != 0 and the_error(lines).startswith("error: ngspice is not on PATH, and the lane bench needs it")


def test_the_model_bench_without_iverilog(tmp_path):
    changes = signoff_variables(tmp_path) | {"PATH": tool_folder(tmp_path, fake=("ngspice", "vvp"))}
    status, lines = run(lane_bench("model"), changes)
    assert status != 0 and the_error(lines).startswith("error: iverilog is not on PATH")


def test_the_lane_bench_with_another_kit(tmp_path):
    changes = signoff_variables(tmp_path) | {"PATH": tool_folder(tmp_path, fake=("ngspice", "iverilog", "vvp")),
                                             "PDK": "nokit"}
    status, lines = run(lane_bench(), changes)
    assert status != 0 and "PDK=nokit" in the_error(lines)


def test_the_lane_bench_with_a_wrong_pdk_root(tmp_path):
    changes = signoff_variables(tmp_path) | {"PATH": tool_folder(tmp_path, fake=("ngspice", "iverilog", "vvp")),
                                             "PDK_ROOT": str(tmp_path / "missing")}
    status, lines = run(lane_bench(), changes)
    assert status != 0 and "is not a folder" in the_error(lines)


def test_the_logic_bench_without_iverilog(tmp_path):
    status, lines = run([sys.executable, "benches/logic.py"], {"PATH": tool_folder(tmp_path, fake=("vvp",))})
    assert status != 0 and the_error(lines).startswith("error: iverilog is not on PATH, and the logic bench needs it")
