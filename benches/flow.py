"""Sign-off bench flow: rx_digital through the stock OpenROAD flow (flow/run.sh), then the routed
slack at the slow and fast corners, the detailed-route violations, and the routed power at the typical
corner with the activity of a gate-level run of the logic bench."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
STAGE = Path("sky130hd") / "rx_digital" / "base"

# lines of flow/corner_report.tcl: name, type
CORNER_LINES = {"cell_count": int, "cell_area_um2": float, "core_area_um2": float, "utilisation_pct": float,
                "setup_slack_ns": float, "hold_slack_ns": float, "setup_violations": int, "hold_violations": int}

# power at the typical corner
POWER_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
LANE_RATE_GBPS = 2.0
POWER_LINES = {"annotated_pins": int, "unannotated_pins": int, "antenna_diode_pins": int, "activity_window_ns": float,
               "ck250_mhz": float, "ck125_mhz": float, "clk_cfg_mhz": float, "word_toggles_per_cycle": float}
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Total")

# The activity comes from the logic bench's case lane_settings on the routed netlist, tracking PRBS7
# at the specification's +300 ppm, dumped from the first rise of lock to the end of the case.
TRACKING_PPM = 300.0
ACTIVITY_DUMP = ROOT / "flow" / "activity_dump.sv"
ACTIVITY_SCOPE = "logic_bench/dut"


class FlowError(RuntimeError):
    pass


def read_path(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def read(path):
    return read_path(path).read_text()


def typed_lines(path, text, kinds):
    """The lines 'name value' of a report, one per name, converted to their types."""
    figures = {}
    for name, kind in kinds.items():
        lines = re.findall(rf"^{name} (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"{path}: {len(lines)} lines for {name}, expected one")
        number = r"-?\d+" if kind is int else r"-?\d+(\.\d+)?"
        if not re.fullmatch(number, lines[0]):
            raise FlowError(f"{path}: cannot read '{name} {lines[0]}'")
        figures[name] = kind(lines[0])
    return figures


def corner_report(path, corner):
    """Figures, clock skews and worst paths of one corner's routed timing report."""
    text = read(path)
    named = re.search(r"^corner (\S+)$", text, re.MULTILINE)
    if not named or named.group(1) != corner:
        raise FlowError(f"{path}: no line 'corner {corner}'")

    figures = typed_lines(path, text, CORNER_LINES)

    skews = {}
    for clock, body in re.findall(r"^Clock (\S+)\n(.*?)(?=^Clock |^Startpoint|\Z)", text, re.MULTILINE | re.DOTALL):
        found = re.search(r"^\s*(-?\d+\.\d+) (setup|hold) skew$", body, re.MULTILINE)
        if not found:
            raise FlowError(f"{path}: no skew line for clock {clock}")
        skews.setdefault(found.group(2), {})[clock] = float(found.group(1))
    if set(skews) != {"setup", "hold"}:
        raise FlowError(f"{path}: setup and hold clock skew reports expected, found {sorted(skews)}")

    paths = []
    for block in re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)[1:]:
        start = re.search(r"^Startpoint: (\S+)", block, re.MULTILINE)
        end = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        kind = re.search(r"^Path Type: (max|min)$", block, re.MULTILINE)
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", block, re.MULTILINE)
        if not (start and end and kind and slack):
            raise FlowError(f"{path}: cannot read the path from {start.group(1) if start else 'an unnamed start'}")
        paths.append({"start": start.group(1), "end": end.group(1), "type": kind.group(1),
                      "slack": float(slack.group(1))})
    for kind in ("max", "min"):
        if not any(entry["type"] == kind for entry in paths):
            raise FlowError(f"{path}: no {kind} path reported")
    return figures, skews, paths


def power_report(path):
    """Figures of the typical corner's routed power report (flow/power_report.tcl), powers in mW."""
    text = read(path)
    for name, expected in (("corner", "typical"), ("liberty", POWER_LIB)):
        found = re.search(rf"^{name} (\S+)$", text, re.MULTILINE)
        if not found or found.group(1) != expected:
            raise FlowError(f"{path}: no line '{name} {expected}'")
    figures = typed_lines(path, text, POWER_LINES)
    if figures["annotated_pins"] == 0 or figures["unannotated_pins"] != 0:
        raise FlowError(f"{path}: {figures['unannotated_pins']} pins without simulated activity, "
                        f"{figures['annotated_pins']} with")

    number = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    groups = {}
    for group in POWER_GROUPS:
        row = re.search(rf"^{group}\s+{number}\s+{number}\s+{number}\s+{number}\s+[\d.]+%$", text, re.MULTILINE)
        if not row:
            raise FlowError(f"{path}: cannot read the report_power row {group}")
        groups[group] = [float(value) * 1e3 for value in row.groups()]
    internal, switching, leakage, total = groups["Total"]
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"{path}: the total {total:g} mW is not the sum of its parts")

    power = {
        "logic_power_mw": round(total, 4),
        "logic_energy_pj_per_bit": round(total / LANE_RATE_GBPS, 4),
        "logic_internal_mw": round(internal, 4),
        "logic_switching_mw": round(switching, 4),
        "logic_leakage_uw": round(leakage * 1e3, 4),
    }
    for group in POWER_GROUPS[:-1]:
        power[f"logic_{group.lower()}_mw"] = round(groups[group][3], 4)
    return {**power, **figures}


def route_violations(path):
    """Violations left after the last pass of the detailed router."""
    counts = re.findall(r"Number of violations = (\d+)", read(path))
    if not counts:
        raise FlowError(f"{path}: no 'Number of violations' line")
    return int(counts[-1])


def collect(work):
    """Every figure of a finished flow run in the folder work."""
    logs = Path(work) / "logs" / STAGE
    reports = Path(work) / "reports" / STAGE
    corners = {corner: corner_report(reports / f"6_corner_{corner}.rpt", corner) for corner in CORNERS}
    figures = {
        "setup_slack_ns": min(corners[corner][0]["setup_slack_ns"] for corner in CORNERS),
        "hold_slack_ns": min(corners[corner][0]["hold_slack_ns"] for corner in CORNERS),
        "route_violations": route_violations(logs / "5_2_route.log"),
        **power_report(reports / "6_power_typical.rpt"),
    }
    first = corners[CORNERS[0]][0]
    for name in ("cell_count", "cell_area_um2", "core_area_um2", "utilisation_pct"):
        figures[name] = first[name]
    for corner, (values, skews, _) in corners.items():
        figures[f"setup_slack_{corner}_ns"] = values["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = values["hold_slack_ns"]
        figures[f"setup_violations_{corner}"] = values["setup_violations"]
        figures[f"hold_violations_{corner}"] = values["hold_violations"]
        for kind, clocks in skews.items():
            for clock, skew in clocks.items():
                figures[f"clock_skew_{kind}_{clock}_{corner}_ns"] = skew
    paths = {corner: corners[corner][2] for corner in CORNERS}
    return figures, paths


def run_flow(work, script=ROOT / "flow" / "run.sh"):
    """flow/run.sh into work; its output goes to work/flow.log."""
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with open(log, "w") as handle:
        status = subprocess.run([str(script), str(work)], cwd=ROOT, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = [line for line in log.read_text().splitlines() if line.strip()][-1:]
        raise FlowError(f"flow/run.sh failed with status {status} ({tail[0] if tail else 'no output'}), see {log}")


def tracking_activity(work):
    """VCD of the routed netlist in the logic bench while the lane tracks; returns its path and window in ns."""
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    import lane_model
    import runner
    from cocotb_tools.runner import Icarus

    # cocotb's runner turns Icarus's dumping off unless it dumps the whole design itself, so we ask
    # for a VCD in place of its -none and let flow/activity_dump.sv choose the signals and the window
    class DumpingIcarus(Icarus):
        def _test_command(self):
            commands = super()._test_command()
            if not any("-none" in command for command in commands):
                raise FlowError("cocotb no longer passes -none to vvp, the dump option needs a new look")
            return [["-vcd" if argument == "-none" else argument for argument in command] for command in commands]

    folder = Path(work).resolve() / "activity"
    netlist = Path(work).resolve() / "results" / STAGE / "6_final.v"
    folder.mkdir(parents=True, exist_ok=True)
    vcd = folder / "activity.vcd"
    results = folder / "results.jsonl"
    for stale in (vcd, results):
        stale.unlink(missing_ok=True)

    try:
        lane_model.load()
        sources, defines = runner.design_sources(folder, netlist)
        simulator = DumpingIcarus()
        simulator.build(sources=[ACTIVITY_DUMP, *sources], hdl_toplevel=runner.TOP, build_dir=folder,
                        defines=defines, build_args=["-g2012", "-s", "activity_dump"], timescale=("1ps", "1ps"),
                        always=True, log_file=folder / "build.log")
        environment = {"FUKARI_MODEL_LIBRARY": str(lane_model.LIBRARY), "FUKARI_PARAMS": str(runner.TYPICAL),
                       "FUKARI_RESULTS": str(results), "FUKARI_SEED": "1",
                       "FUKARI_SETTINGS_PPM": str(TRACKING_PPM), "FUKARI_SETTINGS_START_UI": "0.0"}
        simulator.test(test_module="test_logic", hdl_toplevel=runner.TOP, testcase=["lane_settings"],
                       build_dir=folder, test_dir=folder, extra_env=environment, log_file=folder / "sim.log",
                       timescale=("1ps", "1ps"))
    except (runner.BenchError, lane_model.ModelError, subprocess.CalledProcessError, OSError, RuntimeError) as error:
        raise FlowError(f"gate-level run for the activity failed: {error}") from error
    except SystemExit as error:
        raise FlowError(f"gate-level run for the activity: simulator exited with {error.code}") from error

    records = [json.loads(line) for line in results.read_text().splitlines()] if results.exists() else []
    if len(records) != 1 or not records[0]["passed"]:
        note = records[0]["note"] if records else f"no result, see {folder / 'sim.log'}"
        raise FlowError(f"gate-level run for the activity: lane_settings failed ({note})")
    return vcd, vcd_window_ns(vcd)


def vcd_window_ns(path):
    """Nanoseconds from the first to the last time stamp of a VCD in picoseconds."""
    first = last = None
    header = ""
    with open(read_path(path)) as handle:
        for line in handle:
            if "$enddefinitions" in line:
                break
            header += line
        timescale = re.search(r"\$timescale\s+(.*?)\s*\$end", header, re.DOTALL)
        if not timescale or re.sub(r"\s", "", timescale.group(1)) != "1ps":
            raise FlowError(f"{path}: timescale {timescale.group(1) if timescale else 'missing'}, expected 1 ps")
        for line in handle:
            if line.startswith("#"):
                last = int(line[1:])
                if first is None:
                    first = last
    if first is None or last <= first:
        raise FlowError(f"{path}: no value changes")
    return (last - first) / 1e3


def run_power(work, vcd, window_ns):
    """flow/power_report.tcl on the routed layout of work with the activity of vcd."""
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT must point at the PDK for the power report")
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / POWER_LIB
    read_path(liberty)
    work = Path(work).resolve()
    log = work / "logs" / STAGE / "6_power_typical.log"
    report = work / "reports" / STAGE / "6_power_typical.rpt"
    report.unlink(missing_ok=True)
    environment = {**os.environ, "POWER_LIB": str(liberty), "RESULTS_DIR": str(work / "results" / STAGE),
                   "RX_DIGITAL_SDC": str(ROOT / "flow" / "constraint.sdc"), "ACTIVITY_VCD": str(vcd),
                   "ACTIVITY_SCOPE": ACTIVITY_SCOPE, "ACTIVITY_WINDOW_NS": f"{window_ns:.1f}",
                   "REPORT": str(report)}
    with open(log, "w") as handle:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(ROOT / "flow" / "power_report.tcl")], cwd=work, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"flow/power_report.tcl failed with status {status}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run, run nothing")
    arguments = parser.parse_args(argv)
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"
    try:
        if not arguments.reports_only:
            run_flow(work.resolve())
            run_power(work, *tracking_activity(work))
        figures, paths = collect(work)
    except FlowError as error:
        print(f"flow: {error}")
        return 1

    for name in ("setup_slack_ns", "hold_slack_ns", "route_violations"):
        print(f"{name} = {figures.pop(name)}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    for corner, entries in paths.items():
        for kind, label in (("max", "setup"), ("min", "hold")):
            worst = min((entry for entry in entries if entry["type"] == kind), key=lambda entry: entry["slack"])
            print(f"worst {label} path at {corner}: {worst['start']} to {worst['end']}, slack {worst['slack']} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
