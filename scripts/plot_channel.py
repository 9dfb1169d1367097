"""Plot SDD21 of the bench channel, analytic and ladder, into doc/img/channel_loss.png."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fukari import channel

# Ladder ac run and analytic model
run_dir = ROOT / "build" / "dev" / "plot_channel"
freq, ladder = channel.ladder_sdd21(run_dir, 10e6, 5e9, 100)
_, point = channel.ladder_sdd21(run_dir, 1e9, 1e9)
analytic = channel.analytic_sdd21(freq)
loss = 20 * np.log10(np.abs(point[0]))

figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
axes.plot(freq / 1e9, 20 * np.log10(np.abs(analytic)), label="analytic RLGC model", linewidth=2.5, color="0.7")
axes.plot(freq / 1e9, 20 * np.log10(np.abs(ladder)), label="ladder, ngspice ac", linewidth=1.2, color="C0")
axes.plot([1.0], [loss], "o", color="C3", label=f"ladder at 1 GHz: {loss:.2f} dB")
axes.set_xlim(0, 5)
axes.set_xlabel("frequency (GHz)")
axes.set_ylabel("SDD21 (dB)")
axes.set_title("30 cm FR-4 channel, 100 ohm differential reference")
axes.grid(True, alpha=0.4)
axes.legend(loc="upper right")
figure.tight_layout()
figure.savefig(ROOT / "doc" / "img" / "channel_loss.png")
print(f"sdd21_1ghz_db = {loss:.3f}")
