"""Print the interpolator figures from interp_phase.txt: python3 benches/interp_post.py [TABLE]."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fukari import interp


def main(arguments):
    if arguments:
        path = Path(arguments[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "interp_phase.txt"
    else:
        print("interp_post: give the table's path or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = interp.figures(interp.read_table(path))
    except interp.TableError as error:
        print(f"interp_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
