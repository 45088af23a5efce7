# ------------------------------------------------------------------------------
# post.py : figures of the whole-circuit benches from their records
# ------------------------------------------------------------------------------
"""usage: python3 -m orma.post BENCH [FOLDER]

Reads the records that a bench deck wrote in FOLDER (default $SIGNOFF_DIR) and
prints its figures as 'name = number' lines. Any missing or garbled record
stops it with a non-zero exit. 'sweep FOLDER' prints the table of a ripple
sweep from the run folders under FOLDER, failed runs included.
"""

import math
import os
import re
import sys
from pathlib import Path


import numpy as np

from . import measure

ANT = "v(ant)"
RAIL = "v(xorma.xpa.rail)"
VDDD = "v(xorma.xpa.vddd)"
FG = "v(xorma.xpa.fg)"
SUPPLY_CURRENT = "i(vdd)"
SUPPLY = "v(vdd)"
LOAD = 50.0
RIPPLE_HZ = 10e6

# storage, design values (CD two 1.9 nF PMOS gates, CR five 8 pF MIM, CF 1.44 pF MIM)
STORAGE = {
    VDDD: 3.8e-9,
    RAIL: 40e-12,
    FG:   1.44e-12,
}


def runs(folder, bench, settings=()):
    """The runs that the deck listed in runs.txt: (record, carrier, range, level, {setting: value}).

    A line is 'record carrier range level' followed by one 'name=value' word
    for each of the bench's settings. Blank lines are skipped.
    """
    path = Path(folder, "runs.txt")
    if not path.exists():
        raise measure.RecordError(f"{path}: missing, so the deck listed no run")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4 + len(settings) or not words[0].startswith(bench):
            wanted = " ".join(["record carrier range level", *(f"{name}=value" for name in settings)])
            raise measure.RecordError(f"{path}:{number}: '{line.strip()}' is not '{wanted}'")
        pairs = [word.split("=", 1) for word in words[4:]]
        if [pair[0] for pair in pairs] != list(settings) or any(len(pair) != 2 for pair in pairs):
            raise measure.RecordError(f"{path}:{number}: '{line.strip()}' does not give {', '.join(settings)} in order")
        try:
            values = {name: float(value) for name, value in pairs}
            found.append((Path(folder, words[0]), float(words[1]), int(float(words[2])), float(words[3]), values))
        except ValueError:
            raise measure.RecordError(f"{path}:{number}: '{line.strip()}' holds a word that is not a number") from None
    if not found:
        raise measure.RecordError(f"{path}: lists no run")
    return found


def say(name, value):
    if not math.isfinite(value):
        raise measure.RecordError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def storage_pct(time, data, period, start, stop):
    """Charge that CD, CR and CF give or take over a window, in percent of the supply's."""
    nodes = {name: data[name] for name in STORAGE}
    share, _ = measure.storage_share(time, nodes, STORAGE, -data[SUPPLY_CURRENT], period, start, stop)
    return share


def worse(*values):
    """The larger of sideband levels or overshoots, whatever their order."""
    return max(values)


# ==============================================================================
# Benches
# ==============================================================================
# Each takes the folder, prints its figures and returns nothing.

POWER_WINDOW = 40e-9


def power(folder):
    for record, carrier, high, level, _ in runs(folder, "power"):
        time, data = measure.read_record(record, [ANT, SUPPLY_CURRENT, SUPPLY, VDDD, RAIL, FG])
        stop = time[-1]
        start = stop - POWER_WINDOW
        amplitudes = measure.harmonics(time, data[ANT], carrier, start, stop)
        word = "high" if high else "low"
        pout = measure.dbm(amplitudes[1], LOAD)
        supply = measure.mean_over(time, -data[SUPPLY] * data[SUPPLY_CURRENT], start, stop) * 1e3
        say(f"pout_{word}_dbm", pout)
        say(f"h2_{word}_dbc", measure.dbc(amplitudes[2], amplitudes[1]))
        say(f"h3_{word}_dbc", measure.dbc(amplitudes[3], amplitudes[1]))
        say(f"h2_{word}_dbm", measure.dbm(amplitudes[2], LOAD))
        say(f"h3_{word}_dbm", measure.dbm(amplitudes[3], LOAD))
        say(f"psupply_{word}_mw", supply)
        say(f"eff_{word}_pct", 10 ** (pout / 10) / supply * 100)
        say(f"rail_{word}_v", measure.mean_over(time, data[RAIL], start, stop))
        say(f"vddd_{word}_v", measure.mean_over(time, data[VDDD], start, stop))
        say(f"pout_{word}_{level * 1000:.0f}mv_dbm", pout)

        # The core's devices are not reachable in its extracted netlist, so
        # the rail's share of the supply current is no longer split out.
        say(f"isupply_{word}_ma", measure.mean_over(time, -data[SUPPLY_CURRENT], start, stop) * 1e3)
        say("storage_pct", storage_pct(time, data, 1 / carrier, start, stop))


def ripple(folder):
    for record, carrier, high, level, settings in runs(folder, "ripple", ("fripple", "window")):
        offset = settings["fripple"]
        time, data = measure.read_record(record, [ANT, SUPPLY_CURRENT, VDDD, RAIL, FG])
        start, stop = measure.whole_periods(time[-1] - settings["window"], time[-1], offset)
        lower, upper = measure.sidebands(time, data[ANT], carrier, offset, start, stop)
        say("lsb_dbc", lower)
        say("usb_dbc", upper)
        say("spur_dbc", worse(lower, upper))
        say(f"spur_{level * 1000:.0f}mv_dbc", worse(lower, upper))
        for name, label in ((RAIL, "rail"), (VDDD, "vddd")):
            amplitude = abs(measure.tone(time, data[name], offset, start, stop, step=10e-12))
            say(f"{label}_ripple_mv", amplitude * 1e3)
        say("storage_pct", storage_pct(time, data, 1 / offset, start, stop))


# RANGE falls at 100 ns and rises at 360 ns; each state is held 260 ns.
RANGE_FALL, RANGE_RISE, RANGE_END = 100e-9, 360e-9, 620e-9
FINAL_WINDOW = 50e-9


def range_change(folder):
    for record, carrier, high, level, _ in runs(folder, "range"):
        time, data = measure.read_record(record, [ANT, SUPPLY_CURRENT, VDDD, RAIL, FG])
        down = measure.settle_time(time, data[ANT], carrier, RANGE_FALL, RANGE_FALL - 20e-9, RANGE_RISE, FINAL_WINDOW)
        up = measure.settle_time(time, data[ANT], carrier, RANGE_RISE, RANGE_RISE - 20e-9, time[-1], FINAL_WINDOW)
        say("down_ns", down * 1e9)
        say("up_ns", up * 1e9)
        say("storage_pct", storage_pct(time, data, 1 / carrier, time[0], RANGE_FALL))


# 50 uA is drawn from the rail from 150 ns to 275 ns.
STEP_ON, STEP_OFF, SETTLED = 150e-9, 275e-9, 30e-9


def stability(folder):
    for record, carrier, high, level, _ in runs(folder, "stability"):
        time, data = measure.read_record(record, [SUPPLY_CURRENT, VDDD, RAIL, FG])
        on, step_on = measure.overshoot(time, data[RAIL], carrier, STEP_ON, STEP_ON - 60e-9, STEP_OFF, SETTLED)
        off, step_off = measure.overshoot(time, data[RAIL], carrier, STEP_OFF, STEP_ON, time[-1], SETTLED)
        say("overshoot_on_pct", on)
        say("overshoot_off_pct", off)
        say("overshoot_pct", worse(on, off))
        say("step_mv", abs(step_on) * 1e3)
        say("storage_pct", storage_pct(time, data, 1 / carrier, time[0], STEP_ON))


# The carrier stops at 50 ns and returns at 350 ns, with 1 ns edges.
PAUSE_OFF, PAUSE_ON, PAUSE_FINAL, PAUSE_IDLE = 50e-9, 350e-9, 40e-9, 100e-9


def pause(folder):
    for record, carrier, high, level, _ in runs(folder, "pause"):
        time, data = measure.read_record(record, [ANT, SUPPLY_CURRENT, RAIL])
        settle = measure.settle_time(time, data[ANT], carrier, PAUSE_ON, PAUSE_ON - 20e-9, time[-1], PAUSE_FINAL)
        say("settle_ns", settle * 1e9)
        say("idle_ma", measure.mean_over(time, -data[SUPPLY_CURRENT], PAUSE_ON - PAUSE_IDLE, PAUSE_ON) * 1e3)
        say("rail_idle_v", measure.mean_over(time, data[RAIL], PAUSE_ON - 10e-9, PAUSE_ON))


STARTUP_FINAL = 100e-9


def startup(folder):
    for record, carrier, high, level, _ in runs(folder, "startup"):
        time, data = measure.read_record(record, [ANT, RAIL, VDDD])
        settle = measure.settle_time(time, data[ANT], carrier, 0.0, 0.0, time[-1], STARTUP_FINAL)
        say("settle_ns", settle * 1e9)


# ==============================================================================
# Ripple sweep
# ==============================================================================
# signoff names each run folder of the sweep after the corner and the swept
# parameters (tt_fc_2402000000.0_fripple_1000000.0); the folder holds the
# deck's run list and the post log.

SWEEP_COLUMNS = ("lsb_dbc", "usb_dbc", "spur_dbc", "storage_pct")


def sweep_rows(folder):
    """One row per carrier level of every run under folder: (corner, carrier, ripple, level, figures or error)."""
    found = []
    for run in sorted(path for path in Path(folder).iterdir() if path.is_dir()):
        corner = re.split(r"_(?:fc|fripple|window)_", run.name)[0]
        try:
            listed = runs(run, "ripple", ("fripple", "window"))
        except measure.RecordError as error:
            found.append((corner, math.nan, math.nan, math.nan, f"failed: {error}"))
            continue
        figures = []
        log = Path(run, "post.log")
        for line in (log.read_text().splitlines() if log.exists() else []):
            name, _, value = line.partition(" = ")
            if name == SWEEP_COLUMNS[0]:
                figures.append({})
            if figures and name in SWEEP_COLUMNS:
                figures[-1][name] = float(value)
        for number, (record, carrier, high, level, settings) in enumerate(listed):
            if number < len(figures) and set(figures[number]) == set(SWEEP_COLUMNS):
                result = figures[number]
            else:
                result = f"failed: no figures in {log}"
            found.append((corner, carrier, settings["fripple"], level, result))
    if not found:
        raise measure.RecordError(f"{folder}: holds no run")
    return found


def sweep(folder):
    print(f"{'corner':<12} {'carrier GHz':>11} {'ripple MHz':>10} {'level mV':>8} {'LSB dBc':>8} {'USB dBc':>8} "
          f"{'worse dBc':>9} {'storage %':>9}")
    for corner, carrier, offset, level, result in sweep_rows(folder):
        head = f"{corner:<12} {carrier / 1e9:>11.3f} {offset / 1e6:>10.0f} {level * 1e3:>8.0f}"
        if isinstance(result, str):
            print(f"{head} {result}")
        else:
            print(f"{head} {result['lsb_dbc']:>8.2f} {result['usb_dbc']:>8.2f} {result['spur_dbc']:>9.2f} "
                  f"{result['storage_pct']:>9.3f}")


# ==============================================================================
# Standby and wake-up
# ==============================================================================
# These benches run orma_en, so its nodes sit one level higher than in orma.

EN_VDDD = "v(xorma.vddd)"
EN_RAIL = "v(xorma.rail)"
EN_FG = "v(xorma.fg)"
REFERENCE_CURRENT = "i(vref)"
EN_STORAGE = {EN_VDDD: STORAGE[VDDD], EN_RAIL: STORAGE[RAIL], EN_FG: STORAGE[FG]}
STANDBY_WINDOW = 20e-9


def standby(folder):
    for record, carrier, high, level, _ in runs(folder, "standby"):
        columns = [ANT, SUPPLY_CURRENT, REFERENCE_CURRENT, EN_VDDD, EN_RAIL, EN_FG]
        time, data = measure.read_record(record, columns)
        start, stop = measure.whole_periods(time[-1] - STANDBY_WINDOW, time[-1], carrier)
        drawn = -(data[SUPPLY_CURRENT] + data[REFERENCE_CURRENT])
        supply = measure.mean_over(time, -data[SUPPLY_CURRENT], start, stop)
        reference = measure.mean_over(time, -data[REFERENCE_CURRENT], start, stop)
        say("ivdd_na", supply * 1e9)
        say("ivref_na", reference * 1e9)
        say("istandby_na", (supply + reference) * 1e9)

        # CD, CR and CF reach VDD and VREF only through devices that are off,
        # so what shows that the current is settled is its own drift between
        # the window's halves. The charge that CD still moves comes from the
        # carrier through the discharge switch and is printed beside it.
        middle = start + round((stop - start) * carrier / 2) / carrier
        first = measure.mean_over(time, drawn, start, middle)
        second = measure.mean_over(time, drawn, middle, stop)
        say("drift_pct", abs(second - first) / abs(supply + reference) * 100)
        for name, capacitance in EN_STORAGE.items():
            change = measure.mean_over(time, data[name], stop - 1 / carrier, stop) \
                - measure.mean_over(time, data[name], start, start + 1 / carrier)
            say(f"held_{name[len('v(xorma.'):-1]}_fc", capacitance * change * 1e15)
        say("pout_dbm", measure.dbm(measure.harmonics(time, data[ANT], carrier, start, stop, (1,))[1], LOAD))


WAKE_FINAL = 100e-9
OFF_DELAY, OFF_WINDOW = 1e-6, 50e-9


def wake(folder):
    for record, carrier, high, level, settings in runs(folder, "wake", ("rise", "fall")):
        rise, fall = settings["rise"], settings["fall"]
        columns = [ANT, SUPPLY_CURRENT, REFERENCE_CURRENT, EN_VDDD, EN_RAIL, EN_FG]
        time, data = measure.read_record(record, columns)
        if time[-1] < fall + OFF_DELAY + OFF_WINDOW:
            raise measure.RecordError(f"{record}: ends {time[-1] * 1e9:.0f} ns, before the shutdown window")
        settle = measure.settle_time(time, data[ANT], carrier, rise, rise, fall, WAKE_FINAL)
        say("wake_ns", settle * 1e9)
        grid, current = measure.cycle_average(time, -data[SUPPLY_CURRENT], carrier, rise, fall)
        say("inrush_ma", float(np.max(current)) * 1e3)
        start, stop = measure.whole_periods(fall - WAKE_FINAL, fall, carrier)
        pout = measure.dbm(measure.harmonics(time, data[ANT], carrier, start, stop, (1,))[1], LOAD)
        say(f"pout_{'high' if high else 'low'}_dbm", pout)
        say("vddd_v", measure.mean_over(time, data[EN_VDDD], start, stop))
        nodes = {name: data[name] for name in EN_STORAGE}
        share, _ = measure.storage_share(time, nodes, EN_STORAGE, -data[SUPPLY_CURRENT], 1 / carrier, start, stop)
        say("storage_pct", share)
        start, stop = measure.whole_periods(fall + OFF_DELAY, fall + OFF_DELAY + OFF_WINDOW, carrier)
        say("off_dbm", measure.dbm(measure.harmonics(time, data[ANT], carrier, start, stop, (1,))[1], LOAD))
        say("off_vddd_mv", measure.mean_over(time, data[EN_VDDD], start, stop) * 1e3)


BENCHES = {"power": power, "ripple": ripple, "range": range_change, "stability": stability, "startup": startup,
           "pause": pause, "standby": standby, "wake": wake, "sweep": sweep}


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
