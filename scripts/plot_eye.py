"""Eye at the sampler inputs from a lane run: python3 scripts/plot_eye.py [RUN_DIR] [PNG] [--run COMMIT]."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import lane  # noqa: E402
from fukari import measure, spice  # noqa: E402

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("run_dir", nargs="?", default="build/lane/tt", type=Path, help="the lane bench's folder at one corner")
parser.add_argument("output", nargs="?", default="doc/img/eye_tt.png", type=Path)
parser.add_argument("--run", help="commit of the sign-off run, named in the title")
arguments = parser.parse_args()
run_dir, output = arguments.run_dir, arguments.output
if not (run_dir / "lane.raw").is_file():
    sys.exit(f"plot_eye: {run_dir / 'lane.raw'} is missing: give the lane bench's folder of a finished run at one corner")
raw = spice.read_raw(run_dir / "lane.raw")
time = raw["time"]
differential = raw["v(xlane.samp_p)"] - raw["v(xlane.samp_n)"]
first = lane.PATTERN_START + lane.channel.analytic_delay() + lane.FILL_BITS * lane.UI
stop = time[-1]
width, height, centre = measure.eye(time, differential, lane.UI, first, stop)

# two UI wide, centred on the eye
grid = np.arange(first, stop, 2e-12)
trace = np.interp(grid, time, differential)
phase = np.mod(grid - first - centre + lane.UI, 2 * lane.UI)
breaks = np.nonzero(np.diff(phase) < 0)[0] + 1

figure, axes = plt.subplots(figsize=(7, 4.5), dpi=90)
for segment_time, segment in zip(np.split(phase, breaks), np.split(trace, breaks)):
    axes.plot(segment_time * 1e12, segment * 1e3, color="tab:blue", linewidth=0.5)
axes.axvline(lane.UI * 1e12, color="gray", linestyle=":", linewidth=1)
axes.set_xlabel("time (ps)")
axes.set_ylabel("differential voltage at the sampler inputs (mV)")
source = f"lane bench of the sign-off run at {arguments.run}" if arguments.run else "lane bench"
axes.set_title(f"Eye at {run_dir.name}, {source}, clocking extracted\n"
               f"{width:.2f} UI, {height * 1e3:.0f} mV", fontsize=10)
axes.set_xlim(0, 2 * lane.UI * 1e12)
axes.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(output)

# a 16-colour palette keeps the committed plot small
Image.open(output).convert("RGB").quantize(colors=16).save(output, optimize=True)
print(f"{output}: eye_width_ui = {width:.3f}, eye_height_mv = {height * 1e3:.1f}")
