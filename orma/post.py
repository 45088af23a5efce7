# ------------------------------------------------------------------------------
# post.py : figures of the whole-circuit benches from their records
# ------------------------------------------------------------------------------
"""usage: python3 -m orma.post BENCH [FOLDER]

Reads the records that a bench deck wrote in FOLDER (default $SIGNOFF_DIR) and
prints its figures as 'name = number' lines. Any missing or garbled record
stops it with a non-zero exit.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure

ANT = "v(ant)"
RAIL = "v(xorma.rail)"
VDDD = "v(xorma.vddd)"
FG = "v(xorma.fg)"
SUPPLY_CURRENT = "i(vdd)"
SUPPLY = "v(vdd)"
FOLLOWER = "@n.xorma.xcore.xfol.xmf.nsg13_lv_nmos[ids]"
LOAD = 50.0
RIPPLE_HZ = 10e6


def runs(folder, bench):
    """The runs that the deck listed in runs.txt: (record, carrier, range, level)."""
    path = Path(folder, "runs.txt")
    if not path.exists():
        raise measure.RecordError(f"{path}: missing, so the deck listed no run")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 4 or not words[0].startswith(bench):
            raise measure.RecordError(f"{path}:{number}: '{line.strip()}' is not 'record carrier range level'")
        try:
            found.append((Path(folder, words[0]), float(words[1]), int(float(words[2])), float(words[3])))
        except ValueError:
            raise measure.RecordError(f"{path}:{number}: '{line.strip()}' holds a word that is not a number") from None
    if not found:
        raise measure.RecordError(f"{path}: lists no run")
    return found


def say(name, value):
    if not math.isfinite(value):
        raise measure.RecordError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def drift_pct(time, values, carrier, start, stop):
    """Change of the cycle-averaged value between the first and last tenth of a window, in percent."""
    grid, average = measure.cycle_average(time, values, carrier, start, stop)
    tenth = (grid[-1] - grid[0]) / 10
    first = average[grid <= grid[0] + tenth].mean()
    last = average[grid >= grid[-1] - tenth].mean()
    return abs(last - first) / abs(last) * 100


def worse(*values):
    """The larger of sideband levels or overshoots, whatever their order."""
    return max(values)


# ==============================================================================
# Benches
# ==============================================================================
# Each takes the folder, prints its figures and returns nothing.

POWER_WINDOW = 100e-9


def power(folder):
    for record, carrier, high, level in runs(folder, "power"):
        time, data = measure.read_record(record, [ANT, SUPPLY_CURRENT, SUPPLY, VDDD, RAIL, FG, FOLLOWER])
        stop = time[-1]
        start = stop - POWER_WINDOW
        amplitudes = measure.harmonics(time, data[ANT], carrier, start, stop)
        word = "high" if high else "low"
        pout = measure.dbm(amplitudes[1], LOAD)
        supply = measure.mean_over(time, -data[SUPPLY] * data[SUPPLY_CURRENT], start, stop) * 1e3
        say(f"pout_{word}_dbm", pout)
        say(f"h2_{word}_dbc", measure.dbc(amplitudes[2], amplitudes[1]))
        say(f"h3_{word}_dbc", measure.dbc(amplitudes[3], amplitudes[1]))
        say(f"psupply_{word}_mw", supply)
        say(f"eff_{word}_pct", 10 ** (pout / 10) / supply * 100)
        say(f"rail_{word}_v", measure.mean_over(time, data[RAIL], start, stop))
        say(f"vddd_{word}_v", measure.mean_over(time, data[VDDD], start, stop))
        say(f"pout_{word}_{level * 1000:.0f}mv_dbm", pout)
        total = measure.mean_over(time, -data[SUPPLY_CURRENT], start, stop) * 1e3
        rail = measure.mean_over(time, np.abs(data[FOLLOWER]), start, stop) * 1e3
        say(f"isupply_{word}_ma", total)
        say(f"irail_{word}_ma", rail)
        say(f"irest_{word}_ma", total - rail)
        say("drift_pct", max(drift_pct(time, data[name], carrier, start, stop) for name in (VDDD, RAIL, FG)))


RIPPLE_WINDOW = 400e-9


def ripple(folder):
    for record, carrier, high, level in runs(folder, "ripple"):
        time, data = measure.read_record(record, [ANT, RAIL, VDDD])
        stop = time[-1]
        lower, upper = measure.sidebands(time, data[ANT], carrier, RIPPLE_HZ, stop - RIPPLE_WINDOW, stop)
        say("lsb_dbc", lower)
        say("usb_dbc", upper)
        say("spur_dbc", worse(lower, upper))
        say(f"spur_{level * 1000:.0f}mv_dbc", worse(lower, upper))
        start, stop = measure.whole_periods(stop - RIPPLE_WINDOW, stop, RIPPLE_HZ)
        for name, label in ((RAIL, "rail"), (VDDD, "vddd")):
            amplitude = abs(measure.tone(time, data[name], RIPPLE_HZ, start, stop, step=10e-12))
            say(f"{label}_ripple_mv", amplitude * 1e3)
        say("drift_pct", max(ripple_drift_pct(time, data[name], start, stop) for name in (VDDD, RAIL)))


def ripple_drift_pct(time, values, start, stop):
    """Change of the mean over one ripple period between the window's first and last period, in percent."""
    period = 1 / RIPPLE_HZ
    first = measure.mean_over(time, values, start, start + period)
    last = measure.mean_over(time, values, stop - period, stop)
    return abs(last - first) / abs(last) * 100


# RANGE falls at 100 ns and rises at 550 ns; each state is held 450 ns.
RANGE_FALL, RANGE_RISE, RANGE_END = 100e-9, 550e-9, 1000e-9
FINAL_WINDOW = 50e-9


def range_change(folder):
    for record, carrier, high, level in runs(folder, "range"):
        time, data = measure.read_record(record, [ANT, RAIL])
        down = measure.settle_time(time, data[ANT], carrier, RANGE_FALL, RANGE_FALL - 20e-9, RANGE_RISE, FINAL_WINDOW)
        up = measure.settle_time(time, data[ANT], carrier, RANGE_RISE, RANGE_RISE - 20e-9, time[-1], FINAL_WINDOW)
        say("down_ns", down * 1e9)
        say("up_ns", up * 1e9)
        say("drift_pct", drift_pct(time, data[RAIL], carrier, time[0], RANGE_FALL))


# 50 uA is drawn from the rail from 150 ns to 275 ns.
STEP_ON, STEP_OFF, SETTLED = 150e-9, 275e-9, 30e-9


def stability(folder):
    for record, carrier, high, level in runs(folder, "stability"):
        time, data = measure.read_record(record, [RAIL])
        on, step_on = measure.overshoot(time, data[RAIL], carrier, STEP_ON, STEP_ON - 60e-9, STEP_OFF, SETTLED)
        off, step_off = measure.overshoot(time, data[RAIL], carrier, STEP_OFF, STEP_ON, time[-1], SETTLED)
        say("overshoot_on_pct", on)
        say("overshoot_off_pct", off)
        say("overshoot_pct", worse(on, off))
        say("step_mv", abs(step_on) * 1e3)
        say("drift_pct", drift_pct(time, data[RAIL], carrier, time[0], STEP_ON))


STARTUP_FINAL = 100e-9


def startup(folder):
    for record, carrier, high, level in runs(folder, "startup"):
        time, data = measure.read_record(record, [ANT, RAIL, VDDD])
        settle = measure.settle_time(time, data[ANT], carrier, 0.0, 0.0, time[-1], STARTUP_FINAL)
        say("settle_ns", settle * 1e9)


BENCHES = {"power": power, "ripple": ripple, "range": range_change, "stability": stability, "startup": startup}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m orma.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except measure.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
