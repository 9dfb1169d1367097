"""Sign-off bench flow: rx_digital through the stock OpenROAD flow (flow/run.sh), then the routed
slack at the slow and fast corners and the detailed-route violations."""

import argparse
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


class FlowError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def corner_report(path, corner):
    """Figures, clock skews and worst paths of one corner's routed timing report."""
    text = read(path)
    named = re.search(r"^corner (\S+)$", text, re.MULTILINE)
    if not named or named.group(1) != corner:
        raise FlowError(f"{path}: no line 'corner {corner}'")

    figures = {}
    for name, kind in CORNER_LINES.items():
        lines = re.findall(rf"^{name} (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"{path}: {len(lines)} lines for {name}, expected one")
        number = r"-?\d+" if kind is int else r"-?\d+(\.\d+)?"
        if not re.fullmatch(number, lines[0]):
            raise FlowError(f"{path}: cannot read '{name} {lines[0]}'")
        figures[name] = kind(lines[0])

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run, run nothing")
    arguments = parser.parse_args(argv)
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"
    try:
        if not arguments.reports_only:
            run_flow(work.resolve())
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
