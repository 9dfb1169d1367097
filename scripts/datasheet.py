#!/usr/bin/env python3
"""Datasheet from the spec tables of a sign-off run: scripts/datasheet.py --run COMMIT [--fukari DIR] [--clocking DIR]."""

import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# What each bench simulates. signoff labels a figure "schematic" unless its own configuration
# gives the layout, and cannot tell that the lane and model benches carry the extracted clocking cells.
KINDS = {
    "lane": "schematic, clocking extracted",
    "interp": "extracted",
    "trim": "schematic",
    "offset": "schematic",
    "model": "model",
    "logic": "model",
    "flow": "routed, extracted parasitics",
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
STATUS = re.compile(r"(met|missed|not measured)( on the schematic)?( \(stretch\))?")
SAMPLE = re.compile(r"(\S+) sample (\d+)")

FUNCTION = """\
Fukari is a 2 Gb/s NRZ receiver lane in SKY130 at 1.8 V for links between accelerators over a board \
trace or a short cable. The line is terminated on chip and equalised by two CML CTLE stages, and four \
StrongARM samplers take even and odd data and even and odd edge samples at half rate from 1 GHz \
quadrature clocks. Two current-mode phase interpolators with 64 codes per clock period place the data \
and edge clocks 90 degrees apart, and a bang-bang CDR with Alexander phase detection in the logic \
(rx_digital) steers them. The lane delivers 8-bit data and edge words at 250 MHz, which the logic \
widens to 16-bit words at 125 MHz with a lock flag. An IBIS-AMI GetWave model runs the same loop bit \
by bit for channel simulation, with its parameters taken from the block simulations at each corner."""


# Figures that no row judges, from what the command benches print: words, bench, figures, kind, joined by
FURTHER = [
    ("Data code found by the logic", "lane", ["code_data"], "model", ", "),
    ("Trims found by calibration, D0, D1, E0, E1 (bit 7 as the sign)", "lane", ["trim_d0", "trim_d1", "trim_e0", "trim_e1"],
     "model", "trim"),
    ("Alexander votes at the found code, early and late", "lane", ["votes_early", "votes_late"], KINDS["lane"], ", "),
    ("ck250 rise to word change (ps)", "lane", ["word_delay_min_ps", "word_delay_max_ps"], KINDS["lane"], " to "),
    ("Lowest VDS of the CTLE tails in the lane run (mV)", "lane", ["tail_vds_min_mv"], KINDS["lane"], ", "),
    ("Largest differential input at the pads before a CTLE tail reaches its knee (mVppd)", "lane",
     ["largest_input_mvppd", "largest_input_knee_reached"], "schematic", "input"),
    ("Dither when locked (UIpp)", "model", ["dither_uipp"], "model", ", "),
    ("Latency from the earliest sample of a word (updates)", "model", ["latency_updates"], "model", ", "),
    ("Longest runs of equal votes, high and low (updates)", "model", ["vote_run_high", "vote_run_low"], "model", ", "),
]

LOGIC_KIND = "routed, extracted parasitics, typical Liberty"


class DatasheetError(RuntimeError):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


class Configuration:
    """One sign-off configuration: its corners, its rows (locked or its own) and the run's results."""

    def __init__(self, path, run_dir):
        self.path = Path(path)
        config = read_toml(self.path)
        self.name = config.get("name", self.path.stem)
        includes = config.get("include", [])
        includes = [includes] if isinstance(includes, str) else includes
        self.corners = []
        self.rows = []
        for include in includes:
            locked = read_toml(ROOT / include)
            self.corners += locked.get("corner", [])
            self.rows += [dict(row, locked=True) for row in locked.get("spec", [])]
        self.corners += config.get("corner", [])
        self.rows += [dict(row, locked=False) for row in config.get("spec", [])]
        self.run_dir = Path(run_dir)
        self.table_path = Path(run_dir) / "spec" / "table.md"
        self.values_path = Path(run_dir) / "spec" / "values.csv"
        self.table = read_table(self.table_path)
        self.values = read_values(self.values_path)
        self.join()

    def join(self):
        """Each row of the configuration must be in table.md (by its words) and nothing else may be."""
        names = {row["name"] for row in self.rows}
        for name in self.values:
            if name not in names:
                raise DatasheetError(f"{self.values_path} holds row {name}, which {self.path} lacks: "
                                     "is the run from another version of the configuration?")
        left = dict(self.table)
        for row in self.rows:
            about = row.get("about", row["name"])
            if about not in left:
                raise DatasheetError(f"{self.table_path} lacks row {row['name']} ('{about}') of {self.path}: "
                                     "is the run from another version of the configuration?")
            row["result"] = left.pop(about)
            if row["result"]["unit"] != row.get("unit", ""):
                raise DatasheetError(f"{self.table_path}: row {row['name']} is in {row['result']['unit']}, "
                                     f"but {self.path} says {row.get('unit', '')}")
            row["values"] = self.values.get(row["name"], [])
        if left:
            raise DatasheetError(f"{self.table_path} has row '{next(iter(left))}', which {self.path} lacks")


def split_row(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """signoff's spec/table.md: {row words: {limit, unit, status, stretch}}."""
    lines = read_text(path).strip().splitlines()
    if len(lines) < 2 or split_row(lines[0]) != TABLE_HEADER or not re.fullmatch(r"[|\- ]+", lines[1]):
        raise DatasheetError(f"{path}: the first two lines are not the header of signoff's spec table")
    rows = {}
    for number, line in enumerate(lines[2:], 3):
        cells = split_row(line.strip())
        status = STATUS.fullmatch(cells[7]) if cells and len(cells) == 8 else None
        if status is None:
            raise DatasheetError(f"{path}:{number}: cannot read the line '{line}'")
        if cells[0] in rows:
            raise DatasheetError(f"{path}:{number}: row '{cells[0]}' appears twice")
        rows[cells[0]] = {"limit": cells[1], "unit": cells[3], "status": status.group(1),
                          "stretch": status.group(3) is not None}
    return rows


def read_values(path):
    """signoff's spec/values.csv: {row name: [(where, value, netlist)]}."""
    values = {}
    with_header = read_text(path).splitlines()
    lines = list(csv.reader(with_header))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not '{','.join(VALUES_HEADER)}'")
    for number, cells in enumerate(lines[1:], 2):
        try:
            if len(cells) != len(VALUES_HEADER):
                raise ValueError
            name, where, value, _, netlist = cells
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read the line '{with_header[number - 1]}'") from None
        values.setdefault(name, []).append((where, value, netlist))
    return values


def bench_figures(run_dir, bench, corner=None):
    """What a command bench printed at one corner ('name = value' lines of its command.log), or in its one run."""
    folder = Path(run_dir) / "spec" / bench
    if corner is None:
        logs = sorted(folder.glob("*/command.log"))
        if len(logs) != 1:
            raise DatasheetError(f"{folder}: expected one command.log of the {bench} bench, found {len(logs)}")
        path = logs[0]
    else:
        path = folder / corner / "command.log"
    figures = {}
    for line in read_text(path).splitlines():
        found = FIGURE.fullmatch(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                continue
    return path, figures


def bench_figure(run_dir, bench, corner, names):
    path, figures = bench_figures(run_dir, bench, corner)
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path} gives no {missing[0]}")
    return [figures[name] for name in names]


def signed_trim(code):
    """A trim code of sign and 7-bit magnitude as a signed number of steps."""
    code = int(code)
    return str(-(code & 127) if code & 128 else code & 127)


def further_table(run_dir, corners):
    lines = ["| Figure | " + " | ".join(corners) + " | Kind |", "|---|" + "---|" * len(corners) + "---|"]
    for words, bench, names, kind, joint in FURTHER:
        cells = []
        for corner in corners:
            values = bench_figure(run_dir, bench, corner, names)
            if joint == "trim":
                cells.append(", ".join(signed_trim(value) for value in values))
            elif joint == "input":
                # a ramp that ends with every tail clear gives only a bound
                cells.append(number(values[0]) if values[1] else f"at least {number(values[0])}")
            else:
                cells.append(joint.join(number(value) for value in values))
        lines.append(f"| {words} | " + " | ".join(cells) + f" | {kind} |")
    return lines


def energy_table(config, corners):
    """The lane's energy row beside the routed logic's, and their sum held to the row's limit at tt."""
    run_dir = config.run_dir
    rows = [row for row in config.rows if row["figure"] == "lane.energy_pj_per_bit"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise DatasheetError(f"{config.path} has no one row with a maximum on lane.energy_pj_per_bit")
    limit = rows[0]["max"]
    lane = [bench_figure(run_dir, "lane", corner, ["energy_pj_per_bit"])[0] for corner in corners]
    power, energy = bench_figure(run_dir, "flow", None, ["logic_power_mw", "logic_energy_pj_per_bit"])
    typical = corners.index("tt") if "tt" in corners else 0
    blank = [""] * len(corners)
    logic = list(blank)
    logic[typical] = f"{number(energy)} ({number(power)} mW)"
    total = list(blank)
    total[typical] = number(lane[typical] + energy)
    status = "met" if lane[typical] + energy <= limit else "**missed**"
    return ["| Part | Limit | " + " | ".join(corners) + " | Kind | Status |",
            "|---|---|" + "---|" * len(corners) + "---|---|",
            "| Lane on transistors, clock path included (pJ/bit) | | " + " | ".join(number(value) for value in lane)
            + f" | {KINDS['lane']} | |",
            "| Logic, rx_digital (pJ/bit) | | " + " | ".join(logic) + f" | {LOGIC_KIND} | |",
            f"| Receiver, the sum (pJ/bit) | at most {number(limit)} | " + " | ".join(total)
            + f" | both | {status} |"]


def read_pending(path):
    """signoff/pending: [(key, reason)], a row each after the comments."""
    entries = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: a pending row needs a key and a reason: '{line}'")
        entries.append((parts[0], parts[1].strip()))
    return entries


def number(value):
    """Three significant figures, whole numbers as they are."""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    digits = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{digits}f}"


def judged_corners(config, row):
    """A row's corners: its own list, the typical corner for mismatch samples, or every corner."""
    if "corners" in row:
        return row["corners"]
    if "samples" in row:
        return [corner["name"] for corner in config.corners if corner.get("process") == "tt"]
    return [corner["name"] for corner in config.corners]


def corner_cells(config, row, corners):
    """The row's figure at each corner, a range where mismatch samples give several."""
    found = {corner: [] for corner in corners}
    for where, value, _ in row["values"]:
        sample = SAMPLE.fullmatch(where)
        corner = sample.group(1) if sample else where
        if corner not in found:
            raise DatasheetError(f"{config.values_path}: row {row['name']} has a value at '{where}', "
                                 f"which is no corner of {config.path}")
        found[corner].append(value)
    judged = judged_corners(config, row)
    cells = []
    for corner in corners:
        values = found[corner]
        if not values:
            cells.append("not measured" if corner in judged and row["result"]["status"] != "not measured" else "")
        elif len(values) == 1:
            cells.append(number(values[0]))
        else:
            cells.append(f"{number(min(values))} to {number(max(values))} ({len(values)} samples)")
    return cells


def row_kind(config, row):
    bench = row["figure"].split(".")[0]
    if bench not in KINDS:
        raise DatasheetError(f"{config.path}: row {row['name']} comes from bench {bench}, which has no kind "
                             "in KINDS of scripts/datasheet.py")
    return KINDS[bench]


def row_status(config, row, pending, notes):
    status = row["result"]["status"]
    key = f"{config.name}:spec:{row['name']}"
    reasons = [reason for pattern, reason in pending if fnmatch.fnmatchcase(key, pattern)]
    text = "met" if status == "met" else f"**{status}**"
    if row["result"]["stretch"]:
        text = f"stretch, {text}"
    if reasons:
        notes.append((key, reasons[0]))
        text += f", pending ({len(notes)})"
    return text


def rows_table(configs, corners, pending, notes, locked):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Kind | Status |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for config in configs:
        for row in config.rows:
            if row["locked"] != locked:
                continue
            words = row.get("about", row["name"])
            limit = f"{row['result']['limit']} {row.get('unit', '')}".strip()
            cells = corner_cells(config, row, corners)
            status = row_status(config, row, pending, notes)
            lines.append(f"| {words[0].upper() + words[1:]} | {limit} | " + " | ".join(cells)
                         + f" | {row_kind(config, row)} | {status} |")
    return lines


def port_table(readme):
    """The lane's port table from the README, so that both say the same."""
    lines = read_text(readme).splitlines()
    try:
        start = lines.index("## Lane ports") + 1
    except ValueError:
        raise DatasheetError(f"{readme} has no '## Lane ports' section") from None
    table = []
    for line in lines[start:]:
        if line.startswith("|"):
            table.append(line.replace("(see Results)", "(see the Results section of the README)"))
        elif table or line.startswith("#"):
            break
    if len(table) < 3:
        raise DatasheetError(f"{readme}: no table under '## Lane ports'")
    return table


def corner_table(corners):
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for corner in corners:
        try:
            passives = "typical" if "res" not in corner else f"{corner['res']} R, {corner['cap']} C"
            lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} | {passives} |")
        except KeyError as missing:
            raise DatasheetError(f"corner {corner.get('name', '?')} has no {missing}") from None
    return lines


def write(run, configs, pending, readme):
    corners = [corner["name"] for corner in configs[0].corners]
    if not corners:
        raise DatasheetError(f"{configs[0].path} names no corner")
    for config in configs[1:]:
        if [corner["name"] for corner in config.corners] != corners:
            raise DatasheetError(f"{config.path} has other corners than {configs[0].path}")
    notes = []
    specification = rows_table(configs, corners, pending, notes, locked=True)
    own = rows_table(configs, corners, pending, notes, locked=False)
    names = " and ".join(f"`{config.path.relative_to(ROOT) if config.path.is_relative_to(ROOT) else config.path}`"
                         for config in configs)

    text = [
        "# Fukari receiver lane datasheet",
        "",
        f"Generated by `scripts/datasheet.py` (`make datasheet`) from the sign-off run of {names} "
        f"at commit {run}. Edit the script, not this file.",
        "",
        "## Function",
        "",
        FUNCTION,
        "",
        "## Ports",
        "",
        *port_table(readme),
        "",
        "The ports and registers of rx_digital, the logic behind the lane, are listed in the Ports and Registers "
        "sections of the [receiver logic note](notes/logic.md).",
        "",
        "## Operating conditions",
        "",
        "The lane is specified for a supply of 1.8 V +-5 % and temperatures from -40 to 105 C, and the "
        "figures below are taken at four corners. Both slow corners are held, because headroom is worst "
        "cold and speed is worst hot.",
        "",
        *corner_table(configs[0].corners),
        "",
        "## Figures",
        "",
        f"Every figure comes from the sign-off run at commit {run} and is tagged with what its bench simulates. "
        "\"Model\" is the GetWave model with its parameters from the block decks at the same corner, and the "
        "logic bench runs rx_digital around it. \"Schematic\" is the transistor netlists with junction areas and "
        "estimated wire loads. \"Extracted\" means that clkin_buf, interp and cml2cmos are simulated as Magic "
        "extracts them from their layouts (capacitance only). The lane bench runs the whole lane on "
        "transistors, with the data path as schematics and the clocking cells extracted.",
        "",
        "| Bench | Kind |",
        "|---|---|",
        *[f"| {bench} | {kind} |" for bench, kind in KINDS.items()],
        "",
        "The interpolator rows stand in both configurations, and each configuration runs the interpolator deck itself.",
        "",
        "A blank cell is a corner at which the row is not judged, because the specification names fewer "
        "corners for it or its mismatch samples run at the typical corner only. Where samples were run, the "
        "cell gives their range. "
        "Stretch rows are printed and gate nothing. A PRBS figure is a count of bits simulated, not a rate, "
        "and a BER from the model is an estimate under 0.01 UI rms random jitter, 2 mV rms sampler noise and "
        "offsets of +6 and -6 mV on the data samplers.",
        "",
        "### Specification",
        "",
        *specification,
        "",
        "### Project rows",
        "",
        *own,
        "",
        "## Energy",
        "",
        "The lane's figure is the supply current of the transistor lane over the compared bits, which holds every "
        "analog block and the clock path. The logic's is OpenROAD's power report of the routed rx_digital at the "
        "typical Liberty corner (flow note, Power), divided by the 2 Gb/s line rate. Their sum at the typical corner "
        "is the receiver's energy per bit, which is held here to the limit of the energy row.",
        "",
        *energy_table(configs[0], corners),
        "",
        "## Further figures",
        "",
        "These figures come from the same benches and gate nothing. The codes and trims are those that rx_digital "
        "found on the model at that corner, and the transistor lane runs at them.",
        "",
        *further_table(configs[0].run_dir, corners),
        "",
    ]
    if notes:
        text += ["### Pending rows", "",
                 "These rows stand open in `signoff/pending`, with these reasons:",
                 ""]
        text += [f"{index}. `{key}`: {reason}" for index, (key, reason) in enumerate(notes, 1)]
        text.append("")
    others = [(key, reason) for key, reason in pending if ":" not in key]
    if others:
        text += ["## Open items", "", "Parts not yet built and tests kept as expected failures:", ""]
        text += [f"- `{key}`: {reason}" for key, reason in others]
        text.append("")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="commit of the sign-off run, for the datasheet's words")
    parser.add_argument("--fukari", default=ROOT / "build" / "signoff" / "fukari", type=Path,
                        help="output folder of signoff run signoff/fukari.toml")
    parser.add_argument("--clocking", default=ROOT / "build" / "signoff" / "clocking", type=Path,
                        help="output folder of signoff run signoff/clocking.toml")
    parser.add_argument("--fukari-config", default=ROOT / "signoff" / "fukari.toml", type=Path)
    parser.add_argument("--clocking-config", default=ROOT / "signoff" / "clocking.toml", type=Path)
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending", type=Path)
    parser.add_argument("--readme", default=ROOT / "README.md", type=Path)
    parser.add_argument("--out", default=ROOT / "doc" / "datasheet.md", type=Path)
    arguments = parser.parse_args(argv)
    try:
        configs = [Configuration(arguments.fukari_config.resolve(), arguments.fukari),
                   Configuration(arguments.clocking_config.resolve(), arguments.clocking)]
        text = write(arguments.run, configs, read_pending(arguments.pending), arguments.readme)
        arguments.out.write_text(text)
    except DatasheetError as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        return 1
    except OSError as failure:
        print(f"datasheet: cannot write {arguments.out}: {failure.strerror}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
