# ------------------------------------------------------------------------------
# plots.py : datasheet plots from the records of a sign-off run
# ------------------------------------------------------------------------------
"""usage: python3 -m orma.plots [RUNS]   (default build/signoff/orma/spec)

Writes doc/spectrum.png from the power bench at tt and doc/range.png from the
range bench at tt and 2.402 GHz. Each plot's title names the bench and says
that the core is the extracted layout.
"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure, post

ROOT = Path(__file__).resolve().parent.parent


def spectrum(folder, out):
    record, carrier, high, level, _ = next(run for run in post.runs(folder, "power") if run[2] == 1 and run[3] == 0.4)
    time, data = measure.read_record(record, [post.ANT])
    start, stop = measure.whole_periods(time[-1] - post.POWER_WINDOW, time[-1], carrier)
    grid, samples = measure.uniform(time, data[post.ANT], start, stop, 0.5e-12)
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    frequency = np.fft.rfftfreq(len(samples), 0.5e-12)
    power = 10 * np.log10(np.maximum(amplitude, 1e-12) ** 2 / (2 * post.LOAD) / 1e-3)
    keep = (frequency > 0.2e9) & (frequency < 4.2 * carrier)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency[keep] / 1e9, power[keep], linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power at ANT (dBm)")
    axes.set_ylim(-90, 0)
    axes.grid(alpha=0.3)
    axes.set_title(f"Output spectrum, high range, {carrier / 1e9:.3f} GHz, tt (extracted core, power bench)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def range_plot(folder, out):
    record, carrier, high, level, _ = post.runs(folder, "range")[0]
    time, data = measure.read_record(record, [post.ANT, post.RAIL])
    grid, shape = measure.envelope(time, data[post.ANT], carrier, time[0], time[-1])
    power = 10 * np.log10(np.maximum(np.abs(shape), 1e-12) ** 2 / (2 * post.LOAD) / 1e-3)
    step = max(1, len(grid) // 4000)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(grid[::step] * 1e9, power[::step], linewidth=0.8, label="output power (dBm)")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("output power (dBm)")
    axes.axvline(post.RANGE_FALL * 1e9, color="grey", linewidth=0.5)
    axes.axvline(post.RANGE_RISE * 1e9, color="grey", linewidth=0.5)
    axes.grid(alpha=0.3)
    axes.set_title(f"RANGE falls at 100 ns and rises at 550 ns, {carrier / 1e9:.3f} GHz, tt (extracted core, range bench)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    runs = Path(argv[1] if len(argv) > 1 else ROOT / "build" / "signoff" / "orma" / "spec")
    spectrum(runs / "power" / "tt", ROOT / "doc" / "spectrum.png")
    range_plot(runs / "range" / "tt_fc_2402000000.0", ROOT / "doc" / "range.png")
    print("plots written to doc/")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
