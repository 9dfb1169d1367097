"""Jitter tolerance against SJ frequency, model with the committed typical parameters: python3 scripts/plot_jtol.py [PNG]."""

import sys
import time
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fukari import model, model_params  # noqa: E402

FREQUENCIES_MHZ = (0.1, 0.2, 0.3, 0.5, 1, 2, 3, 5, 10, 20)
HIGHEST_UIPP = 32.0
SEED = 1


def tolerance(params, hz):
    """The jitter_tolerance search at any SJ frequency, over a wider range because the loop tracks
    many UI at low frequencies. Returns the amplitude and whether the range's top passed."""
    amplitude, _ = model.jitter_tolerance(params, SEED, hz=hz, search=(0.0, HIGHEST_UIPP))
    return amplitude, amplitude >= HIGHEST_UIPP


def main(out):
    params = model_params.TT_PARAMS
    start = time.process_time()
    results = [tolerance(params, megahertz * 1e6) for megahertz in FREQUENCIES_MHZ]
    amplitudes = np.array([amplitude for amplitude, _ in results])
    capped = np.array([top for _, top in results])
    for megahertz, amplitude, top in zip(FREQUENCIES_MHZ, amplitudes, capped):
        print(f"{megahertz:5g} MHz: {'at least ' if top else ''}{amplitude:.2f} UIpp")

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=90)
    axis.loglog(FREQUENCIES_MHZ, amplitudes, marker="o", lw=1, label="tolerated SJ")
    if capped.any():
        axis.plot(np.array(FREQUENCIES_MHZ)[capped], amplitudes[capped], "^", color="tab:blue",
                  label=f"passes at the {HIGHEST_UIPP:g} UIpp searched")
    axis.plot([1], [0.5], "s", color="tab:red", label="specification, 0.5 UIpp")
    axis.plot([1], [1.0], "D", color="tab:orange", fillstyle="none", label="stretch, 1.0 UIpp")
    axis.set_xlabel("SJ frequency (MHz)")
    axis.set_ylabel("SJ tolerated (UIpp)")
    axis.set_title(f"Model, committed typical parameters (model/corners/tt.params)\n"
                   f"BER estimate 1e-12 with {model.JTOL_RJ_UI} UI rms RJ, seed {SEED}", fontsize=9)
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.set_yticks([0.5, 1, 2, 5, 10, 20])
    figure.tight_layout()
    figure.savefig(out)

    # a 16-colour palette keeps the committed plot small
    Image.open(out).convert("RGB").quantize(colors=16).save(out, optimize=True)
    print(f"wrote {out} in {time.process_time() - start:.0f} CPU seconds")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "doc" / "img" / "jtol_tt.png"))
    except (model.ModelError, OSError) as failure:
        print(f"plot_jtol: {failure}", file=sys.stderr)
        sys.exit(1)
