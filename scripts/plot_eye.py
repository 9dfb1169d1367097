"""Eye at the sampler inputs from a lane run: python3 scripts/plot_eye.py [RUN_DIR] [PNG]."""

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

run_dir = Path(sys.argv[1] if len(sys.argv) > 1 else "build/lane/tt")
output = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/img/eye_tt.png")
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
axes.set_title(f"Eye at {run_dir.name}, lane bench, clocking extracted: {width:.2f} UI, {height * 1e3:.0f} mV")
axes.set_xlim(0, 2 * lane.UI * 1e12)
axes.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(output)

# a 16-colour palette keeps the committed plot small
Image.open(output).convert("RGB").quantize(colors=16).save(output, optimize=True)
print(f"{output}: eye_width_ui = {width:.3f}, eye_height_mv = {height * 1e3:.1f}")
