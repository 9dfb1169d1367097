"""Sign-off bench logic: rx_digital's cases on Icarus around the model with the typical parameters,
and the reset test."""

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "logic"))
sys.path.insert(0, str(HERE.parent))
import runner  # noqa: E402
from fukari import preflight  # noqa: E402


def main():
    preflight.run(preflight.logic_bench)
    build = Path(os.environ.get("SIGNOFF_DIR") or runner.ROOT / "build") / "logic"
    return runner.main(["--build", str(build), "--params", str(runner.TYPICAL)])


if __name__ == "__main__":
    sys.exit(main())
