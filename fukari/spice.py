"""Run ngspice decks on the lane's cells and read what they print and write."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "fukari.limits.toml"
LEAF_CELLS = ["rx_term", "ctle_stage", "sampler", "clkin_buf", "interp",
              "cml2cmos", "clkdiv", "demux", "bias"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def corner_header(name):
    """Model lines for a corner, in the same form as the sign-off header."""
    corner = corners()[name]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    lines = [f"* {name}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    for part in [f"parameters_fet_{process}", f"parameters_res_{res}",
                 f"parameters_cap_{cap}", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"]:
        lines.append(f".include {kit}/continuous/{part}.spice")
    lines.append(f".include {kit}/corners/{process}.spice")
    lines.append(f".include {kit}/corners/{process}/specialized_cells.spice")
    pair = f"res_{rescap[res]}__cap_{rescap[cap]}"
    lines.append(f".include {kit}/rescap/{pair}.spice")
    lines.append(f".include {kit}/rescap/{pair}__lin.spice")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    return "\n".join(lines) + "\n"


def leaf_netlist():
    """The leaf cells as one netlist, as sign-off hands them to a bench."""
    parts = []
    for cell in LEAF_CELLS:
        path = ROOT / "spice" / f"{cell}.spice"
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


class Setting:
    """Where a run gets its models and cells: sign-off's files, or our own for design work."""

    def __init__(self, corner, run_dir, header=None, netlist=None):
        self.corner = corner
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        if header is None:
            header = self.run_dir / "header.spice"
            header.write_text(corner_header(corner))
        if netlist is None:
            netlist = self.run_dir / "cells.spice"
            netlist.write_text(leaf_netlist())
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = corners()[corner]["vdd"]

    @classmethod
    def from_environment(cls):
        """Inside a sign-off command bench."""
        try:
            return cls(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_DIR"],
                       os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise SimulationError(f"not run by signoff: {missing} is unset") from None


def run(setting, name, body, figures=(), includes=(), timeout=3600):
    """Run one deck and return the figures that it echoes as 'name = value'.

    The deck body holds no models and no cells. ngspice's exit code, an error
    line or a figure in `figures` that was not printed each raise."""
    deck = setting.run_dir / f"{name}.spice"
    lines = [f"* {name} at {setting.corner}",
             f".include {setting.header}",
             f".include {setting.netlist}"]
    lines += [f".include {ROOT / path}" for path in includes]
    deck.write_text("\n".join(lines) + "\n" + body + "\n.end\n")
    log = setting.run_dir / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.run_dir,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    # gmin and source stepping print warnings on the way to a good operating point
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|no such vector|failed|aborted|singular matrix|timestep too small", line, re.I)
           and not re.match(r"\s*(warning|note):", line, re.I)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({result.returncode}): "
                              + "; ".join(bad[:3]) + f" (see {log})")
    values = parse_figures(text)
    missing = [key for key in figures if key not in values]
    if missing:
        raise SimulationError(f"{name}: no figure {', '.join(missing)} (see {log})")
    return values


def signoff_sim(out_dir, name, bench, corners, jobs=1):
    """Run one bench through `signoff sim` at some corners, with sign-off's header, start-up file and cells.

    `bench` holds the bench's keys, such as {"deck": "benches/decks/ctle_ac.sp"} or
    {"command": "...", "cell": [...]}, and the configuration takes the project's cells and corners."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    with open(ROOT / "signoff" / "fukari.toml", "rb") as handle:
        project = tomllib.load(handle)
    quoted = lambda values: "[" + ", ".join(f'"{value}"' for value in values) + "]"
    lines = [f'include = "{project["include"]}"',
             "[library]",
             f"cells = {quoted(project['library']['cells'])}",
             f'schematic = "{project["library"]["schematic"]}"',
             "[spice]",
             f"init = {quoted(project['spice']['init'])}"]
    for cell in project.get("cell", []):
        lines.append("[[cell]]")
        lines += [f'{key} = "{value}"' for key, value in cell.items()]
    lines += ["[[bench]]", f'name = "{name}"', "minutes = 30"]
    for key, value in bench.items():
        lines.append(f"{key} = {quoted(value) if isinstance(value, list) else chr(34) + value + chr(34)}")
    config = out_dir / f"{name}.toml"
    config.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["signoff", "sim", str(config), name, "--corner", ",".join(corners),
                             "--out", str(out_dir / "run"), "-j", str(jobs)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"signoff sim {name} failed ({result.returncode}): "
                              f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def parse_figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_raw(path):
    """Read an ngspice raw file (binary or ASCII, real data) into a dict of arrays."""
    data = Path(path).read_bytes()
    head_end = data.find(b"Binary:\n")
    binary = head_end >= 0
    if not binary:
        head_end = data.find(b"Values:\n")
        if head_end < 0:
            raise SimulationError(f"{path}: no data section")
    header = data[:head_end].decode("latin-1").splitlines()
    count = points = None
    names = []
    flags = ""
    reading = False
    for line in header:
        if line.startswith("Flags:"):
            flags = line.split(":", 1)[1]
        elif line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise SimulationError(f"{path}: garbled header")
    if "complex" in flags:
        raise SimulationError(f"{path}: complex data is not read here")
    body = data[head_end + 8:]
    if binary:
        values = np.frombuffer(body, dtype="<f8", count=count * points)
        if values.size != count * points:
            raise SimulationError(f"{path}: {values.size} values, expected {count * points}")
        table = values.reshape(points, count)
    else:
        table = _ascii_table(body.decode(), count, points, path)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _ascii_table(text, count, points, path):
    rows = []
    tokens = text.split()
    position = 0
    for _ in range(points):
        position += 1
        row = [float(value) for value in tokens[position:position + count]]
        if len(row) != count:
            raise SimulationError(f"{path}: short ASCII data")
        rows.append(row)
        position += count
    return np.array(rows)
