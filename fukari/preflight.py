"""Checks run before a bench or a make target, each failing with one line that says what to do."""

import argparse
import os
import shutil
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "fukari.limits.toml"
KIT = "sky130A"
SIGNOFF_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
MODEL_LIBRARY = ROOT / "build" / "model" / "libfukari_ami.so"


class PreflightError(RuntimeError):
    pass


def known_corners():
    try:
        with open(LIMITS, "rb") as handle:
            return [entry["name"] for entry in tomllib.load(handle)["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PreflightError(f"cannot read the corners from {LIMITS.relative_to(ROOT)}: {error}") from None


def corner(name):
    names = known_corners()
    if name not in names:
        raise PreflightError(f"unknown corner '{name}': use one of {', '.join(names)} "
                             f"(from {LIMITS.relative_to(ROOT)}), for example CORNER={names[0]}")


def kit():
    """PDK_ROOT must hold the sky130A models that the headers include."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PreflightError(f"PDK_ROOT is not set: export PDK_ROOT as the folder that holds {KIT} (/opt/pdk on these machines)")
    wanted = os.environ.get("PDK")
    if wanted and wanted != KIT:
        raise PreflightError(f"PDK={wanted}, but the lane is designed in {KIT} only: set PDK={KIT} or unset PDK")
    if not Path(root).is_dir():
        raise PreflightError(f"PDK_ROOT={root} is not a folder: export PDK_ROOT as the folder that holds {KIT}")
    models = Path(root) / KIT / "libs.tech" / "combined" / "continuous"
    if not models.is_dir():
        found = sorted(entry.name for entry in Path(root).iterdir() if entry.is_dir())
        raise PreflightError(f"PDK_ROOT={root} holds no {KIT} models ({models} is missing; found "
                             f"{', '.join(found) or 'nothing'}): point PDK_ROOT at the folder that holds {KIT}")


def tools(names, purpose):
    for name in names:
        if shutil.which(name) is None:
            raise PreflightError(f"{name} is not on PATH, and {purpose} needs it: install it or add its folder to PATH")


def signoff_environment(bench):
    missing = [name for name in SIGNOFF_VARIABLES if not os.environ.get(name)]
    if missing:
        raise PreflightError(f"the {bench} bench runs inside sign-off ({', '.join(missing)} unset): run it with "
                             f"'make {bench} CORNER=tt' or 'signoff sim signoff/fukari.toml {bench} --corner tt'")


def model_library():
    if not MODEL_LIBRARY.is_file():
        raise PreflightError(f"the model library {MODEL_LIBRARY.relative_to(ROOT)} is missing: run 'make model' first")


def lane_bench(bench):
    """benches/lane.py: sign-off's variables, its corner, the kit, ngspice, and Icarus and the model
    for the logic that the model and lane benches run."""
    signoff_environment(bench)
    corner(os.environ["SIGNOFF_CORNER"])
    needed = ["ngspice"] if bench == "interp" else ["ngspice", "iverilog", "vvp"]
    tools(needed, f"the {bench} bench")
    kit()
    if bench != "interp":
        model_library()


def logic_bench():
    tools(["iverilog", "vvp"], "the logic bench")
    model_library()


def run(check, *arguments):
    """Run one check and exit with its line on stderr when it fails."""
    try:
        check(*arguments)
    except PreflightError as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner name that must be in the locked limits file")
    parser.add_argument("--kit", action="store_true", help="PDK_ROOT must hold sky130A")
    parser.add_argument("--tools", default="", help="comma-separated programs that must be on PATH")
    parser.add_argument("--for", dest="purpose", default="this target", help="what needs the tools, for the message")
    arguments = parser.parse_args(argv)
    if arguments.corner is not None:
        run(corner, arguments.corner)
    if arguments.tools:
        run(tools, arguments.tools.split(","), arguments.purpose)
    if arguments.kit:
        run(kit)


if __name__ == "__main__":
    main()
