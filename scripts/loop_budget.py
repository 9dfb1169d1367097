"""Tracking error of the loop on the model under the jitter-tolerance stimulus, and the horizontal half-eye budget."""

import argparse
import re
import sys
import tempfile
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


# the latency in whole updates for each steering delay (ps) that the table compares: the
# first estimate of 500 ps, and the routed logic at the slow corner with the interpolator
STEERING = ((4, 500.0), (5, 3200.0))


def with_steering(params, delay, folder):
    """A copy of the parameter file with another steering delay."""
    text = Path(params).read_text()
    text, count = re.subn(r"^steer_delay_ps = .*$", f"steer_delay_ps = {delay:g}", text, flags=re.M)
    if count != 1:
        raise model_params.ParameterError(f"{params}: no single steer_delay_ps line")
    path = Path(folder) / f"steer_{delay:g}.params"
    path.write_text(text)
    return path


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
    with tempfile.TemporaryDirectory() as folder:
        rows = [(latency, with_steering(arguments.params, delay, folder)) for latency, delay in STEERING]
        results_by_row = [(latency, [tracking(params, 2, seed) for seed in range(1, arguments.seeds + 1)])
                          for latency, params in rows]
    for latency, results in results_by_row:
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
