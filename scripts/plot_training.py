"""Training trace: the data code against word clocks from +300 ppm, rx_digital on the model with the typical parameters."""

import sys
import json
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import runner  # noqa: E402


def main(out=ROOT / "doc" / "img" / "training_tt.png"):
    build = ROOT / "build" / "plots" / "training"
    build.mkdir(parents=True, exist_ok=True)
    trace = json.loads(Path(runner.training_trace(build / "trace.json", build_dir=build / "logic")).read_text())
    codes = np.unwrap(np.asarray(trace["codes"], float) * 2 * np.pi / 64) * 64 / (2 * np.pi)
    word_clocks = np.arange(codes.size) / 2

    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(word_clocks, codes, lw=0.8)
    if trace["lock_cycle"] is not None:
        axis.axvline(trace["lock_cycle"] / 2, color="k", ls="--", lw=0.8, label="lock flag")
        axis.legend(loc="best", fontsize=8)
    axis.set_xlabel("125 MHz word clocks from the start of acquisition")
    axis.set_ylabel("data code, unwrapped")
    axis.set_title("rx_digital on the model, +300 ppm, tt (model)", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
