"""Builds and runs the logic bench (cocotb on Icarus) and the reset test, and reads their results."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "logic_bench"
TYPICAL = ROOT / "model" / "corners" / "tt.params"

# Gate-level runs take the routed netlist with the cells' functional models. Their flops get a
# clock-to-Q of 100 ps, which keeps the clock tree's zero-delay buffers from racing the data and
# still lets the bench read the steering 300 ps after ck250, as it does on the RTL.
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
GATE_DEFINES = {"FUNCTIONAL": 1, "UNIT_DELAY": "#0.1"}

sys.path.insert(0, str(HERE))
import lane_model  # noqa: E402


CASES = ["lock_from_offset", "calibration_out_of_reach", "dead_line_then_data", "static_samplers",
         "no_lane_clock", "silence", "dead_line_noise", "other_payload", "loop_latency",
         "settings_locked", "default_line_wait"]


# the lock cases give up after twice the specification's 4,000 word clocks and one lock window
NO_LOCK_WORD_CLOCKS = 2 * 4000 + 256


class BenchError(RuntimeError):
    pass


def expected_names(tests):
    """Case names that the given cocotb tests record."""
    from test_logic import LOCK_PHASES, LOCK_PPM, lock_case_name
    names = []
    for test in tests:
        if test == "lock_from_offset":
            names += [lock_case_name(ppm, phase) for ppm in LOCK_PPM for phase in LOCK_PHASES]
            names.append("lock_worst")
        else:
            names.append(test)
    return names


def cell_models():
    """The sky130_fd_sc_hd Verilog models, last on the command line: they set their own timescale
    and default_nettype, which would carry into any file after them."""
    models = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise BenchError(f"cell models missing: {', '.join(missing)}")
    return models


def gate_bench(netlist, build_dir):
    """logic_bench.sv for the flat netlist: the sequencer state that the bench reads inside the
    design comes from the Q pins of the state registers."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} is missing")
    registers = re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+(\\seq\.state\[(\d)\]\S*)\s", netlist.read_text(),
                           re.MULTILINE)
    found = {int(bit): name for name, bit in registers}
    if len(registers) != 4 or sorted(found) != [0, 1, 2, 3]:
        raise BenchError(f"the four state registers of the sequencer are not in {netlist}: {registers}")
    state = "{" + ", ".join(f"dut.{found[bit]} .Q" for bit in (3, 2, 1, 0)) + "}"
    text = (HERE / "logic_bench.sv").read_text()
    if text.count("dut.seq.state") != 1:
        raise BenchError("logic_bench.sv no longer reads dut.seq.state once")
    bench = Path(build_dir) / "logic_bench_gates.sv"
    bench.write_text(text.replace("dut.seq.state", state))
    return bench


def design_sources(build_dir, netlist=None):
    """Sources and defines of the bench: the RTL, or the netlist with the cell models."""
    if netlist is None:
        return [*RTL, HERE / "logic_bench.sv"], {}
    return [Path(netlist).resolve(), gate_bench(netlist, build_dir), *cell_models()], GATE_DEFINES


def build(build_dir, netlist=None):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    sources, defines = design_sources(build_dir, netlist)
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, defines=defines,
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True,
                 log_file=Path(build_dir) / "build.log")
    return runner


def run(tests, params=TYPICAL, build_dir=None, library=None, seed=1, environment=None, netlist=None):
    """Runs the named cocotb tests; returns {case: record} with a failed record for every case
    that did not report (a crash or a time-out is never a pass). A record named "problem"
    carries the reason when the simulation itself failed."""
    params = Path(params).resolve()
    build_dir = Path(build_dir or ROOT / "build" / "logic").resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    results = build_dir / "results.jsonl"
    results.unlink(missing_ok=True)
    records = {}
    problem = None
    try:
        lane_model.load(library)
        if not params.is_file():
            raise BenchError(f"parameter file {params} is missing")
        runner = build(build_dir, netlist)
        env = {"FUKARI_MODEL_LIBRARY": str(Path(library or lane_model.LIBRARY).resolve()),
               "FUKARI_PARAMS": str(params), "FUKARI_RESULTS": str(results), "FUKARI_SEED": str(seed),
               **(environment or {})}
        runner.test(test_module="test_logic", hdl_toplevel=TOP, testcase=list(tests), build_dir=build_dir,
                    test_dir=build_dir, extra_env=env, log_file=build_dir / "sim.log",
                    timescale=("1ps", "1ps"))
    except (BenchError, lane_model.ModelError, subprocess.CalledProcessError, OSError, RuntimeError) as error:
        problem = str(error)
    except SystemExit as error:
        problem = f"simulator exited with {error.code}"
    if results.exists():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            records[entry["case"]] = entry
    for name in expected_names(tests):
        if name not in records:
            records[name] = {"case": name, "passed": False, "figures": {},
                             "note": f"did not run: {problem or 'no result recorded'}"}
    if problem:
        records["problem"] = {"case": "problem", "passed": False, "figures": {}, "note": problem}
    return records


def lock_time(params=TYPICAL, build_dir=None, library=None, seed=1):
    """Worst lock time in 125 MHz word clocks over +-300 ppm and eight start phases, and the
    per-case records. A case that did not lock, or made errors after the flag, counts as the
    word clocks after which the lock cases give up."""
    records = run(["lock_from_offset"], params, build_dir, library, seed)
    cases = {name: entry for name, entry in records.items() if name.startswith("lock_") and name != "lock_worst"}
    if len(cases) != 16:
        raise BenchError(f"{len(cases)} lock cases ran, expected 16: {sorted(records)}")
    times = [entry["figures"]["lock_word_clocks"] if entry["passed"] else NO_LOCK_WORD_CLOCKS
             for entry in cases.values()]
    return max(times), cases


def lane_settings(params=TYPICAL, build_dir=None, library=None, seed=1, ppm=0.0, start_ui=0.0, netlist=None):
    """After lock on the model: the mean code, the four trims (D0, D1, E0, E1, sign and magnitude)
    and rx_pi_decode's steering at the mean code. start_ui sets the phase of the model's line."""
    records = run(["lane_settings"], params, build_dir, library, seed,
                  {"FUKARI_SETTINGS_PPM": str(ppm), "FUKARI_SETTINGS_START_UI": repr(start_ui)}, netlist)
    entry = records["lane_settings"]
    if not entry["passed"]:
        raise BenchError(f"lane settings: {entry['note']}")
    return entry["figures"]


def training_trace(path, params=TYPICAL, build_dir=None, library=None, seed=1):
    """Writes the data code at every update from the start of acquisition at +300 ppm to path (JSON)."""
    records = run(["training_trace"], params, build_dir, library, seed, {"FUKARI_TRACE": str(path)})
    entry = records["training_trace"]
    if not entry["passed"]:
        raise BenchError(f"training trace: {entry['note']}")
    return path


def reset_unknown_bits(build_dir=None, source=HERE / "reset_test.sv", planted=False, netlist=None):
    """Output bits of rx_digital that are X or Z in reset and after its release, from Icarus."""
    build_dir = Path(build_dir or ROOT / "build" / "logic").resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / "reset_test.vvp"
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is missing")
    if netlist is None:
        files, defines = [*RTL, source], []
    else:
        files = [source, Path(netlist).resolve(), *cell_models()]
        defines = [f"-D{name}={value}" for name, value in GATE_DEFINES.items()]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test", *defines,
                    f"-Preset_test.PLANTED_UNKNOWN={int(planted)}", *map(str, files)],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    found = re.findall(r"^reset_unknown_bits = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"reset test printed no count:\n{output}")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=TYPICAL)
    parser.add_argument("--build", default=None)
    parser.add_argument("--library", default=None)
    parser.add_argument("--cases", nargs="*", default=CASES)
    parser.add_argument("--netlist", default=None, help="gate-level netlist to run in place of the RTL")
    args = parser.parse_args(argv)

    records = run(args.cases, args.params, args.build, args.library, netlist=args.netlist)
    problem = records.pop("problem", None)
    try:
        unknown = reset_unknown_bits(args.build, netlist=args.netlist)
    except (BenchError, subprocess.CalledProcessError, OSError) as error:
        print(f"reset test failed to run: {error}")
        unknown = None

    for name, entry in records.items():
        print(f"{'pass' if entry['passed'] else 'FAIL'} {name}: {entry['note']} {entry['figures'] or ''}")
    if problem:
        print(f"simulation failed: {problem['note']}")
    cases = {name: entry for name, entry in records.items() if name != "lock_worst"}
    worst = records.get("lock_worst", {}).get("figures", {}).get("lock_word_clocks")
    latency = records.get("loop_latency", {}).get("figures", {}).get("latency_updates")
    print(f"failures = {sum(not entry['passed'] for entry in cases.values())}")
    print(f"cases = {len(cases)}")
    if unknown is not None:
        print(f"reset_unknown_bits = {unknown}")
    if worst is not None:
        print(f"lock_word_clocks = {worst}")
    if latency is not None:
        print(f"latency_updates = {latency}")
    bringup = records.get("default_line_wait", {}).get("figures", {}).get("bringup_us")
    if bringup is not None:
        print(f"bringup_us = {bringup}")
    return 0 if unknown is not None and problem is None else 1


if __name__ == "__main__":
    sys.exit(main())
