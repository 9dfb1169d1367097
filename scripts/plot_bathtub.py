"""Bathtub: the model's BER estimate against the data sampling phase, at fixed codes, typical parameters."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fukari import model, model_params  # noqa: E402

WORDS = 4000
RJ_UI = 0.01


def main(out=ROOT / "doc" / "img" / "bathtub_tt.png"):
    params = model_params.TT_PARAMS
    codes = np.arange(64)
    ber = np.array([model.fixed_code(params, code, WORDS, seed=3, rj_ui=RJ_UI)[0] for code in codes])
    phase = codes / 32.0

    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.semilogy(phase, np.clip(ber, 1e-40, 1), marker=".", lw=0.8)
    axis.axhline(1e-12, color="k", ls="--", lw=0.8, label="1e-12")
    axis.set_ylim(1e-40, 1)
    axis.set_xlabel("data clock phase (UI after code 0)")
    axis.set_ylabel("BER estimate")
    axis.set_title(f"model, tt, {RJ_UI} UI rms RJ, 2 mV rms noise, {WORDS * 8} bits a code", fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
