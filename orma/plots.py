# ------------------------------------------------------------------------------
# plots.py : datasheet plots from the records of a sign-off run
# ------------------------------------------------------------------------------
"""usage: python3 -m orma.plots [RUNS [OUT]]   (defaults build/signoff/orma/spec and doc)

Writes these plots to OUT:

  spectrum.png   output spectrum, power bench at tt and 2.441 GHz
  range.png      output power as RANGE falls and rises, range bench at tt and 2.402 GHz
  channels.png   output power against BLE channel, both ranges, model and power bench
  ripple.png     sidebands against ripple frequency, model and ripple bench

Each plot's title names its benches and says that the transistor runs simulate
the extracted core. A corner other than tt whose folder is missing is left out,
and the legend lists the corners that a plot holds.
"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.ticker import NullFormatter, ScalarFormatter

from . import measure, post

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt":      "tab:blue",
    "ss_hot":  "tab:red",
    "ss_cold": "tab:purple",
    "ff_cold": "tab:green",
}

CHANNELS   = list(range(2402, 2481, 2))                                   # MHz
POWER_RUNS = (("_fc_2402000000.0", 2402), ("", 2441), ("_fc_2480000000.0", 2480))
WINDOWS    = ((-12, -8), (-22, -18))                                      # dBm, high and low range
RIPPLE_MHZ = (1, 2, 3, 5, 10, 20, 30, 50)
RIPPLE_RUN = "_fc_2480000000.0"
RIPPLE_HZ  = 10e6
SPUR_LIMIT = -40                                                          # dBc


# ==============================================================================
# Logs
# ==============================================================================

def figures(path):
    """Every 'name = number' line of a log as name -> values, in the order printed."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.RecordError(f"{path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 3 or words[1] != "=":
                raise ValueError
            value = float(words[2])
        except ValueError:
            raise measure.RecordError(f"{path}:{number}: '{line.strip()[:60]}' is not 'name = number'") from None
        if not math.isfinite(value):
            raise measure.RecordError(f"{path}:{number}: {words[0]} is not finite")
        found.setdefault(words[0], []).append(value)
    return found


def one(table, name, path):
    values = table.get(name, [])
    if not values:
        raise measure.RecordError(f"{path}: no {name}")
    if len(values) > 1:
        raise measure.RecordError(f"{path}: {name} is printed {len(values)} times, not once")
    return values[0]


def held(folder, corner):
    """Whether a corner's run folder exists. The tt folder must exist."""
    if Path(folder).is_dir():
        return True
    if corner == "tt":
        raise measure.RecordError(f"{folder}: missing")
    return False


def corner_keys(found):
    handles = []
    for corner, kinds in found.items():
        if not kinds:
            continue
        label = corner if len(kinds) == 2 else f"{corner}, {kinds[0]} only"
        handles.append(Line2D([], [], color=CORNERS[corner], marker="o" if "transistor" in kinds else "",
                              markersize=4, linestyle="-" if "model" in kinds else "none", label=label))
    return handles


# ==============================================================================
# Plots
# ==============================================================================

def finish(figure, axes, title, out):
    """Grid, title and file of a plot."""
    axes.grid(alpha=0.3)
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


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
    finish(figure, axes, f"Output spectrum, high range, {carrier / 1e9:.3f} GHz, tt (extracted core, power bench)", out)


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
    finish(figure, axes, f"RANGE falls at {post.RANGE_FALL * 1e9:.0f} ns and rises at {post.RANGE_RISE * 1e9:.0f} ns, {carrier / 1e9:.3f} GHz, tt (extracted core, range bench)", out)


def channels(runs, out):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for low, high in WINDOWS:
        axes.axhspan(low, high, color="grey", alpha=0.12, linewidth=0)
    found = {corner: [] for corner in CORNERS}

    for corner, colour in CORNERS.items():
        # model lines
        log = runs / "prediction" / corner / "command.log"
        if held(log.parent, corner):
            table = figures(log)
            for rng in ("high", "low"):
                for level, style in (("400", "-"), ("200", "--")):
                    power = [one(table, f"ch{mhz}_{rng}_{level}mv_pout_dbm", log) for mhz in CHANNELS]
                    axes.plot(CHANNELS, power, style, color=colour, linewidth=1.0 if level == "400" else 0.7)
            found[corner].append("model")

        # transistor points
        if held(runs / "power" / corner, corner):
            for suffix, mhz in POWER_RUNS:
                log = runs / "power" / f"{corner}{suffix}" / "post.log"
                table = figures(log)
                for rng in ("high", "low"):
                    axes.plot(mhz, one(table, f"pout_{rng}_400mv_dbm", log), "o", color=colour, markersize=4, zorder=3)
            found[corner].append("transistor")

    # legend
    keys = [Line2D([], [], color="black", linestyle="-", linewidth=1.0, label="model, 400 mV"),
            Line2D([], [], color="black", linestyle="--", linewidth=0.7, label="model, 200 mV"),
            Line2D([], [], color="black", marker="o", markersize=4, linestyle="none", label="transistor, 400 mV")]
    axes.legend(handles=corner_keys(found) + keys, fontsize=6, ncol=4, loc="center")
    axes.set_xlim(2398, 2484)
    axes.set_ylim(-24, -6)
    axes.set_xlabel("channel (MHz)")
    axes.set_ylabel("output power (dBm)")
    finish(figure, axes, "Output power against channel, both ranges\n"
           "model lines (prediction bench), transistor points (power bench, extracted core)", out)


def ripple_points(folder):
    """Worse sideband at each carrier level of a ripple run, as {level in mV: dBc}."""
    listed = post.runs(folder, "ripple", ("fripple", "window"))
    for record, carrier, high, level, settings in listed:
        if settings["fripple"] != RIPPLE_HZ:
            raise measure.RecordError(f"{folder}/runs.txt: ripple at {settings['fripple']:.4g} Hz, not {RIPPLE_HZ:.4g} Hz")
    levels = [round(level * 1000) for _, _, _, level, _ in listed]
    log = folder / "post.log"
    table = figures(log)

    # some post logs give only spur_dbc, once per run in the order of runs.txt
    if all(f"spur_{level}mv_dbc" in table for level in levels):
        spur = {level: one(table, f"spur_{level}mv_dbc", log) for level in levels}
    else:
        values = table.get("spur_dbc", [])
        if len(values) != len(levels):
            raise measure.RecordError(f"{log}: spur_dbc is printed {len(values)} times for {len(levels)} runs")
        spur = dict(zip(levels, values))
    if sorted(spur) != [200, 400]:
        raise measure.RecordError(f"{folder}/runs.txt: carrier levels {sorted(spur)} mV, not 200 and 400 mV")
    return spur


def ripple(runs, out):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.axhline(SPUR_LIMIT, color="grey", linewidth=1.0)
    found = {corner: [] for corner in CORNERS}

    for corner, colour in CORNERS.items():
        # model lines
        log = runs / "model" / f"{corner}{RIPPLE_RUN}" / "command.log"
        if held(log.parent, corner):
            table = figures(log)
            for level, style in (("400", "-"), ("200", "--")):
                worse = [max(one(table, f"model_lsb_{mhz}mhz_{level}mv_dbc", log),
                             one(table, f"model_usb_{mhz}mhz_{level}mv_dbc", log)) for mhz in RIPPLE_MHZ]
                axes.plot(RIPPLE_MHZ, worse, style, color=colour, linewidth=1.0 if level == "400" else 0.7)
            found[corner].append("model")

        # transistor points
        folder = runs / "ripple" / f"{corner}{RIPPLE_RUN}"
        if held(folder, corner):
            spur = ripple_points(folder)
            axes.plot(RIPPLE_HZ / 1e6, spur[400], "o", color=colour, markersize=4, zorder=3)
            axes.plot(RIPPLE_HZ / 1e6, spur[200], "o", color=colour, markersize=4, markerfacecolor="none", zorder=3)
            found[corner].append("transistor")

    # legend
    keys = [Line2D([], [], color="black", linestyle="-", linewidth=1.0, label="model, 400 mV"),
            Line2D([], [], color="black", linestyle="--", linewidth=0.7, label="model, 200 mV"),
            Line2D([], [], color="black", marker="o", markersize=4, linestyle="none", label="transistor, 400 mV"),
            Line2D([], [], color="black", marker="o", markersize=4, linestyle="none", markerfacecolor="none",
                   label="transistor, 200 mV"),
            Line2D([], [], color="grey", linewidth=1.0, label=f"limit, {SPUR_LIMIT} dBc")]
    axes.legend(handles=corner_keys(found) + keys, fontsize=6, ncol=3, loc="lower left")
    axes.set_xscale("log")
    axes.set_xticks(RIPPLE_MHZ)
    axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlim(0.9, 56)
    axes.set_ylim(-75, -30)
    axes.set_xlabel("ripple frequency (MHz)")
    axes.set_ylabel("worse sideband (dBc)")
    finish(figure, axes, "Ripple sidebands, 20 mV peak on VDD, high range, 2.480 GHz\n"
           "model lines (model bench), transistor points (ripple bench, extracted core)", out)


def main(argv):
    runs = Path(argv[1] if len(argv) > 1 else ROOT / "build" / "signoff" / "orma" / "spec")
    out = Path(argv[2] if len(argv) > 2 else ROOT / "doc")
    spectrum(runs / "power" / "tt", out / "spectrum.png")
    range_plot(runs / "range" / "tt_fc_2402000000.0", out / "range.png")
    channels(runs, out / "channels.png")
    ripple(runs, out / "ripple.png")
    print(f"plots written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
