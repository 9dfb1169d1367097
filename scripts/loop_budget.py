"""Tracking error of the loop on the model under the jitter-tolerance stimulus, and the horizontal half-eye budget."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fukari import model, model_params  # noqa: E402

SJ_UIPP = 0.5
SJ_HZ = 1e6
PPM = 300
RJ_UI = 0.01
SETTLE_PERIODS = 4
MEASURED_PERIODS = 40

# the other terms of the half eye at the slow corner (UI)
RANDOM_JITTER = 7.03 * RJ_UI
SPACING = 11 / 360
DUTY = 8e-12 / 500e-12
APERTURE = 0.015


def tracking(params, extra_latency, seed):
    """Longest one-sided excursion of the data clock from the line (UI, the static offset taken out),
    dither without SJ (UIpp), and the longest vote runs, at one latency."""
    still = model.locked(params, seed=seed, rj_ui=RJ_UI, extra_latency=extra_latency)
    per_period = 1 / (SJ_HZ * model.UPDATE)
    with model.Lane(params, seed, rj_ui=RJ_UI, ppm=PPM, extra_latency=extra_latency) as lane:
        lane.loop(model.LOCK_UPDATES)
        lane.set("sj_hz", SJ_HZ)
        lane.set("sj_uipp", SJ_UIPP)
        lane.loop(int(round(SETTLE_PERIODS * per_period)))
        lane.set("count", 1)
        clock, line, _ = lane.loop(int(round(MEASURED_PERIODS * per_period)))
        runs = max(lane.get("vote_run_high"), lane.get("vote_run_low"))
    error = clock - line
    error = error - np.median(error)
    return {"dither_uipp": still["dither_uipp"], "tracking_ui": float(max(error.max(), -error.min())),
            "runs": int(runs), "runs_locked": int(max(still["vote_run_high"], still["vote_run_low"]))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(model_params.TT_PARAMS))
    parser.add_argument("--seeds", type=int, default=3)
    arguments = parser.parse_args()
    others = RANDOM_JITTER + SPACING + DUTY + APERTURE
    print("| L (updates) | dither, no SJ (UIpp) | one-sided tracking error (UI) | longest vote run, locked / under SJ"
          " | half eye needed (UI) | eye needed (UI) |")
    print("|---|---|---|---|---|---|")
    for extra, latency in ((1, 3), (2, 4)):
        results = [tracking(arguments.params, extra, seed) for seed in range(1, arguments.seeds + 1)]
        worst = {name: max(result[name] for result in results) for name in results[0]}
        half = worst["tracking_ui"] + others
        print(f"| {latency} | {worst['dither_uipp']:.3f} | {worst['tracking_ui']:.3f} | "
              f"{worst['runs_locked']} / {worst['runs']} | {half:.3f} | {2 * half:.2f} |")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, model_params.ParameterError, OSError) as failure:
        print(f"loop budget failed: {failure}", file=sys.stderr)
        sys.exit(1)
