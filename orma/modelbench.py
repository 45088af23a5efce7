# ------------------------------------------------------------------------------
# modelbench.py : the model's command benches, block runs and comparison
# ------------------------------------------------------------------------------
"""usage: python3 -m orma.modelbench prediction|model

Runs under signoff as a command bench, once for each corner: it reads
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD, $SIGNOFF_VREF and
$SIGNOFF_FC, works in $SIGNOFF_DIR and prints figures as 'name = number'.

prediction: block runs at the corner (the follower's load line, the filter,
the match, the switching stage at forced rail and VDDD, and the rail's noise),
then the model's equations (orma/model.py) on all 40 channels at both carrier
levels.

model: the same block runs, step runs of the high range's stage and the ripple
transfers, the equations at the carrier $SIGNOFF_FC with the ripple
sidebands, beside short whole-circuit runs on transistors made from the power
and ripple benches' decks, and the errors between them.

Every simulation is a deck written here and run by ngspice, one at a time;
any ngspice error, missing value or unusable figure ends the bench with a
non-zero exit. It reads no file that another bench wrote and keeps no cache.
"""

import cmath
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, model, post

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "circuits" / "orma.spice"
WIRES = ROOT / "circuits" / "orma_wires.spice"
POWER_DECK = ROOT / "benches" / "power.sp"
RIPPLE_DECK = ROOT / "benches" / "ripple.sp"

MID_BAND = 2.441e9
LEVELS = (0.4, 0.2)                 # carrier levels, V peak open-circuit behind 50 ohm
RANGES = (1, 0)                     # RANGE high, low
RIPPLE = 0.02                       # V peak on VDD
RIPPLE_HZ = 10e6
SWEEP_HZ = (1e6, 2e6, 3e6, 5e6, 10e6, 20e6, 30e6, 50e6)
CHANNEL_BAND = (1e3, 1e6)           # baseband of a BLE channel's AM noise, Hz

# stage runs: forced rail and VDDD, measured over the last whole periods.
# They last 60 ns because the pre-driver's bias settles over 20 to 30 ns
# from its idle operating point; after 24 ns the high range at ss_hot still
# read 0.09 dB low against a 140 ns run, after 60 ns 0.02 dB.
STAGE_STOP, STAGE_WINDOW = 60e-9, 8e-9
# The stage's figures are means and crossings of SW, not harmonics, so its
# runs take 8 ps steps, like the benches that read no harmonics.
STAGE_MAX_STEP = 8e-12
# step runs of the high range (VDDD or the rail): the step comes after the
# first settling, and the run lasts about four of the pre-driver bias's time
# constants
STEP_AT, STEP_STOP, STEP_EDGE = 20e-9, 140e-9, 0.5e-9
RAIL_STEP = {1: 0.02, 0: 0.01}      # rail perturbation, V
DDD_STEP = 0.02                     # VDDD perturbation, V
CURRENT_GUESS = {1: 0.6e-3, 0: 0.2e-3}
SPAN = 2                            # the stage's slopes hold within two steps of its base
# SW's edges are timed on their slope between 40% and 60% of the rail. After
# its fall SW sits on ML's drop near 20% of the rail, so a 20% crossing came
# before or after that shoulder as the rail moved (the trap match, ss_hot).
EDGE_BAND = 0.1

# load line: a DC sweep of a sink on RAIL, far enough for a shorted match
LOAD_MAX, LOAD_STEP = 6e-3, 25e-6


class BenchError(RuntimeError):
    """A simulation that failed or gave an unusable result."""


def say(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


# ==============================================================================
# Corner and simulation
# ==============================================================================

@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    vref: float
    header: Path
    netlist: Path
    folder: Path
    carrier: float

    @staticmethod
    def from_environment():
        need = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)}")
        paths = [Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
        for path in paths:
            if not path.exists():
                raise BenchError(f"{path}: missing")
        return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_VREF"]), paths[0], paths[1], paths[2],
                      float(os.environ.get("SIGNOFF_FC") or MID_BAND))

    def preamble(self, title):
        return (f"* {title}\n.include {self.header}\n.include {self.netlist}\n"
                f".param vdd={self.vdd} vref={self.vref}\n")


def simulate(corner, name, text):
    """Run a deck in the corner's folder; return the 'key value' lines it echoed to NAME.values."""
    deck = corner.folder / f"{name}.sp"
    values = corner.folder / f"{name}.values"
    log = corner.folder / f"{name}.log"
    values.unlink(missing_ok=True)
    deck.write_text(text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=stream,
                              stderr=subprocess.STDOUT)
    output = log.read_text()
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|Error|ERROR)\b", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{deck}: ngspice exit {done.returncode}{'; ' + errors[0].strip() if errors else ''}")
    found = {}
    if values.exists():
        for line in values.read_text().splitlines():
            words = line.split()
            if not words:
                continue
            try:
                found[words[0]] = [float(word) for word in words[1:]]
            except ValueError:
                raise BenchError(f"{values}: '{line.strip()}' is not a name and numbers") from None
    return found


def scalar(found, key, source):
    if key not in found or len(found[key]) != 1 or not math.isfinite(found[key][0]):
        raise BenchError(f"{source}: no single finite value {key}")
    return found[key][0]


CONTROL_HEAD = ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"


# ==============================================================================
# Block runs
# ==============================================================================

def around(corner, rng):
    """Supply, reference, RANGE and the blocks around the core, as the benches give them."""
    return (f"vdd vdd 0 dc {{vdd}} ac 1\nvref vref0 0 {{vref}}\nrref vref0 vref 1k\n"
            f"vrange range0 0 {rng * corner.vdd}\nrrange range0 range 1k\nvvss vss 0 0\n"
            "xen vdd vdd enb vdf rail sw vss orma_enable\n"
            "xfilt vdd vddd vdd enb vss orma_filter\n"
            "xcore vdf vddd rfin tap g fg rail sw vss orma_core\n"
            "xbias vdd vref range vdd enb tap g fg vss orma_bias\n"
            "rrf rfin vss 50\n"
            f".include {WIRES}\n")


def load_lines(corner):
    """The rail against a DC sink on RAIL in each range, carrier absent (MH and ML off)."""
    lines = {}
    for rng in RANGES:
        name = f"loadline{rng}"
        text = (corner.preamble(f"ORMA model: follower load line, RANGE {rng}") + around(corner, rng)
                + "iload rail vss 0\n" + CONTROL_HEAD
                + f"dc iload 0 {LOAD_MAX} {LOAD_STEP}\nwrdata {name}.txt v(rail)\n.endc\n.end\n")
        simulate(corner, name, text)
        data = np.loadtxt(corner.folder / f"{name}.txt", skiprows=1)
        if data.ndim != 2 or data.shape[1] != 2 or len(data) < 10:
            raise BenchError(f"{name}.txt: not a load line")
        lines[rng] = (data[:, 0], data[:, 1])
    return lines


def filter_resistance(corner):
    """RD and the header of orma_filter, enabled, from their drop at two DC loads."""
    text = (corner.preamble("ORMA model: VDDD filter resistance")
            + "vdd vdd 0 {vdd}\nvvss vss 0 0\nxfilt vdd vddd vdd vss vss orma_filter\niload vddd vss 1m\n"
            + CONTROL_HEAD
            + "op\necho \"v1 $&v(vddd)\" > filter.values\nalter iload dc = 2m\nop\n"
            + "echo \"v2 $&v(vddd)\" >> filter.values\n.endc\n.end\n")
    found = simulate(corner, "filter", text)
    return (scalar(found, "v1", "filter") - scalar(found, "v2", "filter")) / 1e-3


MATCH_PROBES = {
    "l1": "@l.xmatch.l1[inductance]", "r1": "@r.xmatch.rl1[resistance]",
    "cb": "@c.xmatch.xcb.c1[capacitance]", "rcb": "@r.xmatch.xcb.r1[resistance]",
    "cm": "@c.xmatch.xcm.c1[capacitance]", "rcm": "@r.xmatch.xcm.r1[resistance]",
    "l2": "@l.xmatch.l2[inductance]", "r2": "@r.xmatch.rl2[resistance]",
    "lt": "@l.xmatch.lt[inductance]", "rlt": "@r.xmatch.rlt[resistance]",
}
MATCH_ORDERS = (1, 2, 3)        # the trap acts at 2f, so the equations are checked at the harmonics too
MATCH_TOLERANCE = 0.01


def match_network(corner, frequencies):
    """The match's element values read from its simulation, and its simulated impedance at SW
    and transfer V(ANT) / V(SW) at each frequency."""
    lines = "".join(f"let {key} = {probe}\necho \"{key} $&{key}\" >> match.values\n"
                    for key, probe in MATCH_PROBES.items())
    sweep = "".join(f"ac lin 1 {f} {f}\nlet z = -1/i(vsw)\nlet zr = real(z)\nlet zi = imag(z)\n"
                    f"let tr = real(v(ant))\nlet ti = imag(v(ant))\n"
                    f"echo \"z{k} $&zr $&zi\" >> match.values\necho \"t{k} $&tr $&ti\" >> match.values\n"
                    for k, f in enumerate(frequencies))
    text = (corner.preamble("ORMA model: match network") + "vvss vss 0 0\nvsw sw vss dc 0 ac 1\n"
            + "xmatch sw ant vss orma_match\nrant ant vss 50\n" + CONTROL_HEAD + "op\n" + lines + sweep
            + ".endc\n.end\n")
    found = simulate(corner, "match", text)
    match = model.Match(**{key: scalar(found, key, "match") for key in MATCH_PROBES})
    simulated = []
    for k in range(len(frequencies)):
        for key in (f"z{k}", f"t{k}"):
            if key not in found or len(found[key]) != 2:
                raise BenchError(f"match: no simulated {key}")
        simulated.append((complex(*found[f"z{k}"]), complex(*found[f"t{k}"])))
    return match, simulated


def check_match(match, frequencies, simulated, tolerance=MATCH_TOLERANCE):
    """Fail unless the equations give the simulated impedance at SW and transfer to ANT at every frequency."""
    if len(simulated) != len(frequencies) or not frequencies:
        raise BenchError(f"match: {len(simulated)} simulated points for {len(frequencies)} frequencies")
    for f, (z_seen, t_seen) in zip(frequencies, simulated):
        for what, computed, seen in (("impedance", model.impedance(match, f), z_seen),
                                     ("transfer", model.transfer(match, f), t_seen)):
            if not (math.isfinite(abs(seen)) and abs(seen) > 0):
                raise BenchError(f"match: simulated {what} at {f / 1e9:.3f} GHz is {seen}")
            error = abs(computed - seen) / abs(seen)
            if not error <= tolerance:
                raise BenchError(f"match: the equations give a {what} of {computed:.4g} at {f / 1e9:.3f} GHz,"
                                 f" the simulation {seen:.4g}")


def stepped(level, step):
    return f"pwl(0 {level} {STEP_AT} {level} {STEP_AT + STEP_EDGE} {level + step})"


def stage_deck(corner, name, v_rail, v_ddd, level, frequency, stop, step=None):
    """The core at a forced rail and VDDD, driven by the carrier into orma_match and 50 ohm.

    FG, G and TAP are grounded, so MF and MR are off and the rail source alone
    feeds the switches. The operating point first gives the idle rail and
    VDDD currents, with the carrier at zero. step ("vddd" or "rail") steps
    that source up at STEP_AT. A run longer than STAGE_STOP is recorded from
    shortly before STEP_AT, so that a step run and its reference can be
    compared.
    """
    rail = stepped(v_rail, RAIL_STEP[1]) if step == "rail" else f"{v_rail}"
    supply = stepped(v_ddd, DDD_STEP) if step == "vddd" else f"{v_ddd}"
    record_from = STEP_AT - 4e-9 if stop > STAGE_STOP else stop - STAGE_WINDOW - 1e-9
    return (corner.preamble(f"ORMA model: switching stage, rail {v_rail:.4f} V, VDDD {v_ddd:.4f} V")
            + f"vvss vss 0 0\nvdd vdd 0 {{vdd}}\nvrail rail 0 {rail}\nvvddd vddd 0 {supply}\n"
            + "vfg fg vss 0\nvg g vss 0\nvtap tap vss 0\n"
            + f"vrf rf0 0 sin(0 {level} {frequency})\nrrf rf0 rfin 50\n"
            + "xcore vdd vddd rfin tap g fg rail sw vss orma_core\n"
            + "vsense sw swm 0\nxmatch swm ant vss orma_match\nrant ant vss 50\n"
            + f".include {WIRES}\n" + CONTROL_HEAD
            + f"op\nlet idle_rail = -i(vrail)\nlet idle_ddd = -i(vvddd)\n"
            + f"echo \"idle_rail $&idle_rail\" > {name}.values\necho \"idle_ddd $&idle_ddd\" >> {name}.values\n"
            + f"tran {STAGE_MAX_STEP} {stop} {record_from} {STAGE_MAX_STEP}\n"
            + f"wrdata {name}.txt v(sw) i(vsense) i(vrail) i(vvddd) v(ant)\n.endc\n.end\n")


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated."""
    above = values - level
    if rising:
        index = np.where((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.where((above[:-1] > 0) & (above[1:] <= 0))[0]
    return time[index] - above[index] * (time[index + 1] - time[index]) / (above[index + 1] - above[index])


def phase_time(times, frequency):
    """Mean time within the carrier period, in [0, T), by the circular mean."""
    if len(times) < 3:
        raise BenchError("SW crosses too few times; the stage does not switch")
    angle = np.angle(np.mean(np.exp(2j * math.pi * frequency * times)))
    return (angle / (2 * math.pi * frequency)) % (1 / frequency)


def edge_time(time, values, top, rising, frequency, band=EDGE_BAND):
    """Mean 0-to-top edge time of a wave from its slope at each 50% crossing.

    Each edge is timed between the last crossing of 50% - band (or + band)
    before its 50% crossing and the first crossing of 50% + band (or - band)
    after it. A wiggle or a shoulder on a level then never enters the figure,
    and an edge that crosses 50% more than once is counted once.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    if (time.ndim != 1 or time.shape != values.shape or len(time) < 2 or not np.all(np.isfinite(time))
            or not np.all(np.isfinite(values)) or np.any(np.diff(time) <= 0)):
        raise BenchError("SW's record is not a finite wave at rising times")
    if not (top > 0 and frequency > 0 and 0 < band < 0.5):
        raise BenchError(f"no edge time for a top of {top} V, {frequency} Hz and a band of {band}")
    first, last = (0.5 - band, 0.5 + band) if rising else (0.5 + band, 0.5 - band)
    middles = crossings(time, values, 0.5 * top, rising)
    starts = crossings(time, values, first * top, rising)
    ends = crossings(time, values, last * top, rising)
    edges = set()
    for middle in middles:
        before, after = starts[starts <= middle], ends[ends >= middle]
        if len(before) and len(after):
            edges.add((before[-1], after[0]))
    periods = (time[-1] - time[0]) * frequency
    if len(edges) < 3:
        raise BenchError("SW makes too few whole edges")
    if len(edges) > periods + 1:
        raise BenchError(f"SW makes {len(edges)} edges in {periods:.1f} carrier periods")
    return float(np.mean([end - start for start, end in edges])) / (2 * band)


def stage_run(corner, name, v_rail, v_ddd, level, frequency, match, stop=STAGE_STOP, step=None):
    """A Switch, the pre-driver's current and other figures from one stage run, over its last periods."""
    found = simulate(corner, name, stage_deck(corner, name, v_rail, v_ddd, level, frequency, stop, step))
    if step == "rail":
        v_rail += RAIL_STEP[1]
    if step == "vddd":
        v_ddd += DDD_STEP
    idle_rail = scalar(found, "idle_rail", name)
    columns = ["v(sw)", "i(vsense)", "i(vrail)", "i(vvddd)"]
    time, data = measure.read_record(corner.folder / f"{name}.txt", columns)
    start, stop = measure.whole_periods(time[-1] - STAGE_WINDOW, time[-1], frequency)
    grid, sw = measure.uniform(time, data["v(sw)"], start, stop, 0.25e-12)
    current = np.interp(grid, time, data["i(vsense)"])
    period = 1 / frequency

    rise_at = phase_time(crossings(grid, sw, v_rail / 2, True), frequency)
    fall_at = phase_time(crossings(grid, sw, v_rail / 2, False), frequency)
    if fall_at < rise_at:
        fall_at += period
    rise_time = edge_time(grid, sw, v_rail, True, frequency)
    fall_time = edge_time(grid, sw, v_rail, False, frequency)

    # on-resistance: least squares over the middle half of each phase
    where = (grid - rise_at) % period
    high_span = fall_at - rise_at
    on_high = (where > 0.25 * high_span) & (where < 0.75 * high_span)
    low_span = period - high_span
    on_low = (where > high_span + 0.25 * low_span) & (where < high_span + 0.75 * low_span)
    if on_high.sum() < 10 or on_low.sum() < 10:
        raise BenchError(f"{name}: too few points in the on phases")
    r_high = np.sum((v_rail - sw[on_high]) * current[on_high]) / np.sum(current[on_high] ** 2)
    r_low = -np.sum(sw[on_low] * current[on_low]) / np.sum(current[on_low] ** 2)

    rail_current = measure.mean_over(time, -data["i(vrail)"], start, stop) - idle_rail
    ddd_current = measure.mean_over(time, -data["i(vvddd)"], start, stop)
    switch = model.Switch(r_high, r_low, rise_at, fall_at, rise_time, fall_time)
    # the charge per period that the model's harmonics do not carry is SW's capacitance's
    carried = model.output_stage(v_rail, switch, match, frequency).rail_current
    charge = (rail_current - carried) / (v_rail * frequency)
    switch = model.Switch(r_high, r_low, rise_at, fall_at, rise_time, fall_time, charge)
    seen = {"idle_ddd": scalar(found, "idle_ddd", name)}
    if time[-1] - time[0] > 2 * STAGE_WINDOW:
        seen["carrier"] = period_phasors(time, data["v(sw)"], frequency, STEP_AT - 3e-9)
        seen["rail_periods"] = period_means(time, -data["i(vrail)"], frequency, STEP_AT - 3e-9)
    return switch, ddd_current, seen


def period_means(time, values, frequency, start):
    """(middle of each carrier period from start on, the mean of values over it)."""
    period = 1 / frequency
    count = int((time[-1] - start) / period)
    if count < 3:
        raise BenchError("the record holds fewer than three carrier periods")
    edges = start + period * np.arange(count + 1)
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    return edges[:-1] + period / 2, np.diff(np.interp(edges, time, integral)) / period


def period_phasors(time, values, frequency, start, points=1024):
    """(middle of each carrier period from start on, the fundamental's phasor over it)."""
    period = 1 / frequency
    count = int((time[-1] - start) / period)
    if count < 3:
        raise BenchError("the record holds fewer than three carrier periods")
    grid = start + period * (np.arange(count)[:, None] + (np.arange(points) + 0.5) / points)
    samples = np.interp(grid, time, values)
    phasors = 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid), axis=1)
    return start + period * (np.arange(count) + 0.5), phasors


def difference(a, b, step):
    return model.Switch(**{key: (getattr(b, key) - getattr(a, key)) / step for key in model.Switch.__dataclass_fields__})


def step_response(reference, moved, frequency, size):
    """(time after the step, change per volt of the step) of a per-period figure, from two runs.

    Each run gives (times, values) once a period; the two must start on the
    same period. Periods that hold the step's edge are left out, since the
    forced source then also charges the capacitance on its node.
    """
    period = 1 / frequency
    count = min(len(reference[0]), len(moved[0]))
    if abs(reference[0][0] - moved[0][0]) > period / 4:
        raise BenchError("the step run and its reference do not start on the same period")
    shift = moved[1][:count] - reference[1][:count]
    after = reference[0][:count] - (STEP_AT + STEP_EDGE / 2)
    keep = after >= period / 2 + STEP_EDGE
    return after[keep], shift[keep] / size


def carrier_response(reference, moved, frequency, size):
    """(time after the step, delay per volt, relative gain per volt) of the carrier, from two runs' period phasors."""
    count = min(len(reference[1]), len(moved[1]))
    ratio = moved[1][:count] / reference[1][:count]
    if not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
        raise BenchError("the carrier vanishes in a step run or its reference")
    times = reference[0][:count]
    after, gain = step_response((times, np.zeros(count)), (moved[0][:count], np.log(np.abs(ratio))), frequency, size)
    _, turn = step_response((times, np.zeros(count)), (moved[0][:count], np.angle(ratio)), frequency, size)
    return after, -turn / (2 * math.pi * frequency), gain


def stage(corner, rng, level, frequency, match, rail_of, r_filter, steps):
    """The stage's parameters about its operating point: a first run at a guess, then three about the solution.

    With steps (high range only), the base run is long, and the rail and
    VDDD runs step their source after the same settling, so their differences
    from it give the step responses of the rail current and of the carrier's
    delay and gain, read on SW's fundamental period by period.
    """
    tag = f"stage{rng}_{level * 1000:.0f}mv"
    v_ddd = corner.vdd - 0.03
    v_rail = rail_of(CURRENT_GUESS[rng])
    first, i_ddd, _ = stage_run(corner, f"{tag}_guess", v_rail, v_ddd, level, frequency, match)
    still = model.Switch(*(0.0 for _ in model.Switch.__dataclass_fields__))
    guess = model.Stage(v_rail, v_ddd, first, still, still, i_ddd, 0.0)
    v_rail, v_ddd = model.operating_point(guess, match, frequency, rail_of, corner.vdd, r_filter)

    steps = steps and rng == 1
    long = {"stop": STEP_STOP} if steps else {}
    base, i_base, seen = stage_run(corner, f"{tag}_base", v_rail, v_ddd, level, frequency, match, **long)
    if steps:
        up_rail, _, by_rail = stage_run(corner, f"{tag}_rail", v_rail, v_ddd, level, frequency, match,
                                        stop=STEP_STOP, step="rail")
        up_ddd, i_up, by_ddd = stage_run(corner, f"{tag}_vddd", v_rail, v_ddd, level, frequency, match,
                                         stop=STEP_STOP, step="vddd")
        for key, moved, size in (("ddd", by_ddd, DDD_STEP), ("rail", by_rail, RAIL_STEP[rng])):
            after, delay, gain = carrier_response(seen["carrier"], moved["carrier"], frequency, size)
            seen[f"delay_by_{key}"] = (after, delay)
            seen[f"gain_by_{key}"] = (after, gain)
            seen[f"current_by_{key}"] = step_response(seen["rail_periods"], moved["rail_periods"], frequency, size)
    else:
        up_rail, _, _ = stage_run(corner, f"{tag}_rail", v_rail + RAIL_STEP[rng], v_ddd, level, frequency, match)
        up_ddd, i_up, _ = stage_run(corner, f"{tag}_vddd", v_rail, v_ddd + DDD_STEP, level, frequency, match)
    result = model.Stage(v_rail, v_ddd, base, difference(base, up_rail, RAIL_STEP[rng]),
                         difference(base, up_ddd, DDD_STEP), i_base, (i_up - i_base) / DDD_STEP,
                         SPAN * RAIL_STEP[rng], SPAN * DDD_STEP)
    return result, seen


def ripple_paths(corner, v_rail, current, conductance, ddd_extra, frequencies):
    """V(RAIL)/V(VDD), V(VDDD)/V(VDD) and the rail's impedance at the ripple frequencies, and its noise.

    The high range, with the stage's mean current drawn from the rail and
    the pre-driver's extra current under the carrier drawn from VDDD. With a
    conductance, the stage is drawn as that conductance beside a DC sink;
    with none, as the DC sink alone, and the model adds the stage's own
    response. The rail's impedance is V(RAIL) per ampere drawn by IINJ with
    VDD's AC source off.
    """
    def sweep(keys):
        lines = ""
        for k, f in enumerate(frequencies):
            lines += f"ac lin 1 {f} {f}\n"
            for key, node in keys:
                lines += (f"let re = real(v({node}))\nlet im = imag(v({node}))\n"
                          f"echo \"{key}{k} $&re $&im\" >> ripple.values\n")
        return lines
    sink = current - conductance * v_rail
    resistor = f"rstage rail vss {1 / conductance}\n" if conductance else ""
    text = (corner.preamble("ORMA model: ripple transfers and rail noise") + around(corner, 1)
            + resistor + f"istage rail vss dc {sink}\niinj rail vss dc 0 ac 0\n"
            + f"iextra vddd vss {max(ddd_extra, 0.0)}\n" + CONTROL_HEAD
            + "op\n" + sweep((("rail", "rail"), ("ddd", "vddd")))
            + "alter @vdd[acmag] = 0\nalter @iinj[acmag] = 1\n" + sweep((("draw", "rail"),))
            + "alter @vdd[acmag] = 1\nalter @iinj[acmag] = 0\n"
            + f"noise v(rail) vdd dec 20 {CHANNEL_BAND[0]} {CHANNEL_BAND[1]}\n"
            + "echo \"noise $&onoise_total\" >> ripple.values\n.endc\n.end\n")
    found = simulate(corner, "ripple", text)
    rail, ddd, draw = [], [], []
    for k in range(len(frequencies)):
        for key, into in ((f"rail{k}", rail), (f"ddd{k}", ddd), (f"draw{k}", draw)):
            if key not in found or len(found[key]) != 2:
                raise BenchError(f"ripple: no complex value {key}")
            into.append(complex(*found[key]))
    return rail, ddd, draw, scalar(found, "noise", "ripple")


# ==============================================================================
# The model at a corner
# ==============================================================================

@dataclass
class Prediction:
    pout: dict          # (range, level, channel) -> dBm
    h2: dict
    h3: dict
    spur: dict          # level -> (lower, upper) dBc at RIPPLE_HZ
    sweep: dict         # level -> [(ripple Hz, lower, upper)]
    rails: dict         # (range, level) -> (rail V, VDDD V, rail current A)
    noise_dbc: float
    match: model.Match
    stages: dict
    paths: dict = None


def run_model(corner, frequencies, ripple):
    """Block runs at the corner, then the model at each carrier in frequencies.

    With ripple, the high range's stage runs include the VDDD and rail steps,
    and the model gives the ripple sidebands at the corner's carrier; without,
    it gives the rail's noise estimate instead.
    """
    lines = load_lines(corner)
    rail_of = {rng: model.load_line(*lines[rng]) for rng in RANGES}
    r_filter = filter_resistance(corner)
    checked = [n * MID_BAND for n in MATCH_ORDERS]
    match, simulated = match_network(corner, checked)
    check_match(match, checked, simulated)

    result = Prediction({}, {}, {}, {}, {}, {}, math.nan, match, {}, {})
    for level in LEVELS:
        for rng in RANGES:
            found, seen = stage(corner, rng, level, MID_BAND, match, rail_of[rng], r_filter, ripple)
            result.stages[(rng, level)] = (found, seen)
            for f in frequencies:
                v_rail, v_ddd = model.operating_point(found, match, f, rail_of[rng], corner.vdd, r_filter)
                out = model.predict(found, match, f, v_rail, v_ddd)
                result.pout[(rng, level, f)] = out.pout_dbm()
                result.h2[(rng, level, f)] = out.harmonic_dbc(2)
                result.h3[(rng, level, f)] = out.harmonic_dbc(3)
                if f == frequencies[0] or f == corner.carrier:
                    result.rails[(rng, level, f)] = (v_rail, v_ddd, out.rail_current)

    # ripple, high range, at the carrier of the comparison
    f = corner.carrier
    found, _ = result.stages[(1, LEVELS[0])]
    v_rail, v_ddd = model.operating_point(found, match, f, rail_of[1], corner.vdd, r_filter)
    out = model.predict(found, match, f, v_rail, v_ddd)
    extra = found.i_ddd - result.stages[(1, LEVELS[0])][1]["idle_ddd"]
    conductance, _ = model.rail_current_slopes(found, match, f, v_rail, v_ddd)
    # with the step runs the stage's rail admittance is the model's, so the AC run sees only its DC current
    if ripple:
        conductance = 0.0
    rail_h, ddd_h, draw, noise = ripple_paths(corner, v_rail, out.rail_current, conductance, extra, SWEEP_HZ)
    if not ripple:
        # the noise is read where the AC run holds the stage's conductance
        per_rail, _ = model.carrier_slopes(found, match, f, v_rail, v_ddd)
        result.noise_dbc = model.noise_am_dbc(per_rail, noise)
        return result
    for level in LEVELS:
        found, _ = result.stages[(1, level)]
        v_rail, v_ddd = model.operating_point(found, match, f, rail_of[1], corner.vdd, r_filter)
        per_rail, per_ddd = model.carrier_slopes(found, match, f, v_rail, v_ddd)
        steps = result.stages[(1, level)][1]
        result.sweep[level] = []
        for fr, hr, hd, zr in zip(SWEEP_HZ, rail_h, ddd_h, draw):
            response = {key: model.step_to_frequency(*steps[key], fr)
                        for key in ("delay_by_ddd", "delay_by_rail", "gain_by_ddd", "current_by_ddd",
                                    "current_by_rail")}
            rail = model.rail_ripple(hr, hd, zr, response["current_by_ddd"], response["current_by_rail"])
            lower, upper, am, pm = model.ripple_sidebands(
                per_rail, per_ddd, rail, hd, RIPPLE, -2 * math.pi * f * response["delay_by_ddd"],
                -2 * math.pi * f * response["delay_by_rail"], am_per_ddd=response["gain_by_ddd"])
            result.sweep[level].append((fr, lower, upper))
            if fr == RIPPLE_HZ:
                result.spur[level] = (lower, upper)
                result.paths[level] = {"am": am, "pm": pm, "rail": rail * RIPPLE, "vddd": hd * RIPPLE,
                                       "per_rail": per_rail, "per_ddd": per_ddd}
    return result


# ==============================================================================
# Whole circuit on transistors
# ==============================================================================
# The power and ripple benches' own decks, with the cells of this corner and
# their loaded start: 40 ns of output power after 50 ns, and two ripple
# periods after 100 ns. The ripple needs that lead because the pre-driver's
# bias takes 20 to 30 ns to follow VDDD; after 30 ns the sidebands at ss_hot
# read 1.5 to 2 dB low. With the trap match a power window from 20 to 60 ns
# left 0.48% of storage charge at ff_cold, so the window is the power
# bench's own, from 50 to 90 ns.

POWER_WINDOW = (50e-9, 90e-9)
POWER_FORCE = "force=30n"
RIPPLE_WINDOW = "window=200n lead=100n"


def top_cell(corner):
    """circuits/orma.spice with its cells left to the netlist and the wire loads included by path."""
    lines = []
    for line in TOP.read_text().splitlines():
        include = re.match(r"\.include\s+(\S+)", line)
        if include and include.group(1) == WIRES.name:
            line = f".include {WIRES}"
        elif include:
            continue
        lines.append(line)
    path = corner.folder / "top.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def edited(path, changes):
    """A bench deck with each (old, new) made once; an old text that is not found once fails."""
    text = path.read_text()
    for old, new in changes:
        if text.count(old) != 1:
            raise BenchError(f"{path}: '{old}' occurs {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text


def transistors(corner):
    """Output power in both ranges and the ripple sidebands, on the whole circuit."""
    top = top_cell(corner)
    cells = f".include {corner.header}\n.include {corner.netlist}\n.include {top}"
    params = f".param fc={corner.carrier} vdd={corner.vdd} vref={corner.vref}"
    common = [(".include ../circuits/orma.spice", cells), (".param fc=2.441e9 vdd=1.2 vref=0.6", params)]
    figures = {"pout": {}, "spur": {}, "storage": []}

    power_folder = corner.folder / "power"
    ripple_folder = corner.folder / "ripple"
    for folder, deck, changes in (
            (power_folder, POWER_DECK, [("tran $&mstep 90n 45n $&mstep", f"tran $&mstep {POWER_WINDOW[1]} {POWER_WINDOW[0]} $&mstep"),
                                        ("force=30n", POWER_FORCE)]),
            (ripple_folder, RIPPLE_DECK, [("window={max(200n, 2/fripple)} lead=100n", RIPPLE_WINDOW)])):
        folder.mkdir(exist_ok=True)
        sub = Corner(corner.name, corner.vdd, corner.vref, corner.header, corner.netlist, folder, corner.carrier)
        simulate(sub, deck.stem, edited(deck, common + changes))

    for record, carrier, high, level, _ in post.runs(power_folder, "power"):
        time, data = measure.read_record(record, [post.ANT, post.SUPPLY_CURRENT, post.SUPPLY, post.VDDD,
                                                  post.RAIL, post.FG])
        start, stop = measure.whole_periods(POWER_WINDOW[0], time[-1], carrier)
        figures["pout"][(high, level)] = measure.dbm(measure.harmonics(time, data[post.ANT], carrier, start, stop)[1])
        figures["storage"].append(post.storage_pct(time, data, 1 / carrier, start, stop))
        figures.setdefault("rails", {})[(high, level)] = measure.mean_over(time, data[post.RAIL], start, stop)
    for record, carrier, high, level, settings in post.runs(ripple_folder, "ripple", ("fripple", "window")):
        time, data = measure.read_record(record, [post.ANT, post.SUPPLY_CURRENT, post.VDDD, post.RAIL, post.FG])
        start, stop = measure.whole_periods(time[-1] - settings["window"], time[-1], settings["fripple"])
        figures["spur"][level] = measure.sidebands(time, data[post.ANT], carrier, settings["fripple"], start, stop)
        figures.setdefault("paths", {})[level] = {
            "modulation": measure.modulation(time, data[post.ANT], carrier, settings["fripple"], start, stop),
            "rail": measure.tone(time, data[post.RAIL], settings["fripple"], start, stop, step=10e-12),
            "vddd": measure.tone(time, data[post.VDDD], settings["fripple"], start, stop, step=10e-12)}
        figures["storage"].append(post.storage_pct(time, data, 1 / settings["fripple"], start, stop))
    return figures


# ==============================================================================
# Benches
# ==============================================================================

def word(rng):
    return "high" if rng else "low"


def prediction(corner):
    """The model on all 40 channels at both carrier levels, with the block figures it used."""
    result = run_model(corner, model.CHANNELS, ripple=False)
    match = result.match
    q1, q2 = match.quality(MID_BAND)
    say("match_l1_nh", match.l1 * 1e9)
    say("match_cb_pf", match.cb * 1e12)
    say("match_cm_pf", match.cm * 1e12)
    say("match_lt_nh", match.lt * 1e9)
    say("match_trap_ghz", model.trap_frequency(match) / 1e9)
    say("match_l2_nh", match.l2 * 1e9)
    say("match_q1", q1)
    say("match_q2", q2)
    z = model.impedance(match, MID_BAND)
    say("match_r_ohm", z.real)
    say("match_x_ohm", z.imag)
    for (rng, level), (found, seen) in sorted(result.stages.items()):
        tag = f"{word(rng)}_{level * 1000:.0f}mv"
        say(f"ron_high_{tag}_ohm", found.base.r_high)
        say(f"ron_low_{tag}_ohm", found.base.r_low)
        say(f"duty_{tag}_pct", found.base.duty(MID_BAND) * 100)
        say(f"rise_{tag}_ps", found.base.rise_time * 1e12)
        say(f"fall_{tag}_ps", found.base.fall_time * 1e12)
        say(f"charge_{tag}_ff", found.base.charge * 1e15)
        say(f"delay_slope_{tag}_ps_per_v", found.per_ddd.rise_at * 1e12)
    for (rng, level, f), (v_rail, v_ddd, current) in sorted(result.rails.items()):
        tag = f"{word(rng)}_{level * 1000:.0f}mv"
        say(f"rail_{tag}_v", v_rail)
        say(f"vddd_{tag}_v", v_ddd)
        say(f"rail_current_{tag}_ma", current * 1e3)
    for level in LEVELS:
        for rng in RANGES:
            for f in model.CHANNELS:
                tag = f"ch{f / 1e6:.0f}_{word(rng)}_{level * 1000:.0f}mv"
                say(f"{tag}_pout_dbm", result.pout[(rng, level, f)])
                say(f"{tag}_h2_dbc", result.h2[(rng, level, f)])
                say(f"{tag}_h3_dbc", result.h3[(rng, level, f)])
    for rng in RANGES:
        for level in LEVELS:
            for f in model.CHANNELS:
                say(f"pout_{word(rng)}_dbm", result.pout[(rng, level, f)])
                say(f"h2_{word(rng)}_dbc", result.h2[(rng, level, f)])
                say(f"h3_{word(rng)}_dbc", result.h3[(rng, level, f)])
    say("rail_noise_am_estimate_dbc", result.noise_dbc)


def comparison(corner):
    """The model beside the transistors at one carrier: output power in both ranges, and the spur."""
    result = run_model(corner, [corner.carrier], ripple=True)
    seen = transistors(corner)
    errors = []
    for rng in RANGES:
        for level in LEVELS:
            tag = f"{word(rng)}_{level * 1000:.0f}mv"
            predicted = result.pout[(rng, level, corner.carrier)]
            simulated = seen["pout"][(rng, level)]
            say(f"model_pout_{tag}_dbm", predicted)
            say(f"transistor_pout_{tag}_dbm", simulated)
            say(f"model_rail_{tag}_v", result.rails[(rng, level, corner.carrier)][0])
            say(f"transistor_rail_{tag}_v", seen["rails"][(rng, level)])
            errors.append(abs(predicted - simulated))
    say("pout_err_db", max(errors))
    errors = []
    for level in LEVELS:
        tag = f"{level * 1000:.0f}mv"
        predicted, simulated = max(result.spur[level]), max(seen["spur"][level])
        say(f"model_lsb_{tag}_dbc", result.spur[level][0])
        say(f"model_usb_{tag}_dbc", result.spur[level][1])
        say(f"transistor_lsb_{tag}_dbc", seen["spur"][level][0])
        say(f"transistor_usb_{tag}_dbc", seen["spur"][level][1])
        errors.append(abs(predicted - simulated))
        ours, theirs = result.paths[level], seen["paths"][level]
        am, pm = theirs["modulation"]
        say(f"model_am_{tag}_pct", abs(ours["am"]) * 100)
        say(f"transistor_am_{tag}_pct", abs(am) * 100)
        say(f"model_pm_{tag}_mrad", abs(ours["pm"]) * 1e3)
        say(f"transistor_pm_{tag}_mrad", abs(pm) * 1e3)
        say(f"model_am_pm_{tag}_deg", math.degrees(cmath.phase(ours["pm"] / ours["am"])))
        say(f"transistor_am_pm_{tag}_deg", math.degrees(cmath.phase(pm / am)))
        say(f"model_rail_ripple_{tag}_mv", abs(ours["rail"]) * 1e3)
        say(f"transistor_rail_ripple_{tag}_mv", abs(theirs["rail"]) * 1e3)
        say(f"model_vddd_ripple_{tag}_mv", abs(ours["vddd"]) * 1e3)
        say(f"transistor_vddd_ripple_{tag}_mv", abs(theirs["vddd"]) * 1e3)
    say("spur_err_db", max(errors))
    for level in LEVELS:
        for fr, lower, upper in result.sweep[level]:
            tag = f"{fr / 1e6:.0f}mhz_{level * 1000:.0f}mv"
            say(f"model_lsb_{tag}_dbc", lower)
            say(f"model_usb_{tag}_dbc", upper)
        found, seen_stage = result.stages[(1, level)]
        for fr in (1e6, RIPPLE_HZ):
            tag = f"{fr / 1e6:.0f}mhz_{level * 1000:.0f}mv"
            for key in ("ddd", "rail"):
                slope = model.step_to_frequency(*seen_stage[f"delay_by_{key}"], fr)
                current = model.step_to_frequency(*seen_stage[f"current_by_{key}"], fr)
                say(f"delay_by_{key}_{tag}_ps_per_v", abs(slope) * 1e12)
                gain = model.step_to_frequency(*seen_stage[f"gain_by_{key}"], fr)
                say(f"gain_by_{key}_{tag}_pct_per_v", abs(gain) * 100)
                say(f"rail_current_by_{key}_{tag}_ma_per_v", abs(current) * 1e3)
    for share in seen["storage"]:
        say("storage_pct", share)


BENCHES = {"prediction": prediction, "model": comparison}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m orma.modelbench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        corner = Corner.from_environment()
        BENCHES[argv[1]](corner)
    except (BenchError, model.ModelError, measure.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
