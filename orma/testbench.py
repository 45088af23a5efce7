# ------------------------------------------------------------------------------
# testbench.py : corner headers and tables of the plain ngspice testbench
# ------------------------------------------------------------------------------
"""usage: python3 -m orma.testbench header CORNER schematic|extracted [NETLIST]
       python3 -m orma.testbench check FOLDER [CORNER]
       python3 -m orma.testbench table FOLDER CORNER ...

header prints the corner.inc that testbench/orma_en_tb.sp reads from the
folder it runs in. check reads one run's log and records and prints its
figures. table checks the run of each corner under FOLDER and prints the
table. Any missing, garbled or disagreeing figure stops them with exit 1.
"""

import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "orma.limits.toml"
EXTRACTED = ROOT / "build" / "layout" / "orma_core.merged.spice"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI_FILES = ("psp103.osdi", "r3_cmc.osdi", "psp103_nqs.osdi")
LOG = "ngspice.log"
STATES = "states.txt"
LOAD = 50.0

# columns of every record
ANT = "v(ant)"
SUPPLY_CURRENT = "i(vdd)"
REFERENCE_CURRENT = "i(vref)"
RFIN = "v(rfin)"
CARRIER_CURRENT = "i(vrf)"
VDDD = "v(xorma.vddd)"
RAIL = "v(xorma.rail)"
FG = "v(xorma.fg)"
COLUMNS = (ANT, SUPPLY_CURRENT, REFERENCE_CURRENT, RFIN, CARRIER_CURRENT, VDDD, RAIL, FG)

CHANNELS = ("2402", "2441", "2480")
TRANSMITTING = tuple(f"tx_{word}_{channel}" for word in ("high", "low") for channel in CHANNELS)
IDLE = ("idle_high", "idle_low")
FIGURES = {
    "standby": ("idd_na", "iref_na", "pout_dbm", "vddd_mv", "rail_mv"),
    **{name: ("idd_ma", "iref_ua", "vddd_v", "rail_v", "fg_v") for name in IDLE},
    **{name: ("idd_ma", "iref_ua", "pout_dbm", "zin_re_ohm", "zin_im_ohm", "vddd_v", "rail_v", "storage_pct")
       for name in TRANSMITTING},
}

# Largest difference allowed between the deck's figure and the record's, for
# each unit. Both integrate the simulator's own points by the trapezoidal
# rule, and differ by the six digits that the deck prints and by where
# ngspice ends a window, a few parts in 10^4 of the impedance at most.
AGREEMENT = {"na": 0.2, "ua": 0.05, "ma": 0.002, "dbm": 0.01, "mv": 0.05, "v": 5e-5, "ohm": 1.0}


class TestbenchError(ValueError):
    """A run that is missing, failed or disagrees with its records."""


# ==============================================================================
# Corner header
# ==============================================================================

def corners():
    with open(LIMITS, "rb") as stream:
        return {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TestbenchError("PDK_ROOT is not set")
    return Path(root)


def header(name, core, netlist=EXTRACTED):
    """The corner.inc of one locked corner, with the kit's files checked.

    core is 'schematic' or 'extracted'. The extracted netlist is included
    ahead of circuits/orma.spice, because ngspice keeps the first definition
    of a subcircuit and ignores the schematic orma_core with a warning.
    """
    known = corners()
    if name not in known:
        raise TestbenchError(f"no corner {name} in {LIMITS.name} (has {', '.join(known)})")
    if core not in ("schematic", "extracted"):
        raise TestbenchError(f"core must be schematic or extracted, not {core}")
    corner = known[name]
    sections = {"cornerMOSlv.lib": f"mos_{corner['process']}",
                "cornerRES.lib": f"res_{corner.get('res', 'typ')}",
                "cornerCAP.lib": f"cap_{corner.get('cap', 'typ')}"}
    root = kit_root()
    missing = [str(root / MODELS / file) for file in sections if not (root / MODELS / file).is_file()]
    missing += [str(root / OSDI / file) for file in OSDI_FILES if not (root / OSDI / file).is_file()]
    if missing:
        raise TestbenchError(f"the kit has no {', '.join(missing)}")
    vref = corner.get("params", {}).get("vref", 0.6)
    lines = ["* " + "-" * 78,
             f"* corner.inc : corner {name} and {core} core for orma_en_tb.sp",
             "* " + "-" * 78, ""]
    lines += [f'.lib "$PDK_ROOT/{MODELS}/{file}" {section}' for file, section in sections.items()]
    lines += [f".temp {corner['temp']:g}",
              f".param vdd={corner['vdd']:.2f} vref={vref:g} celsius={corner['temp']:g} "
              f"extracted={int(core == 'extracted')}"]
    if core == "extracted":
        netlist = Path(netlist).resolve()
        if not netlist.is_file():
            raise TestbenchError(f"no extracted core at {netlist}; run make extract or use CORE=schematic")
        lines.append(f'.include "{netlist}"')
    return "\n".join(lines) + "\n"


# ==============================================================================
# Figures from the records
# ==============================================================================

def phasor(time, values, frequency, start, stop):
    """Complex amplitude at one frequency, 2 mean(x exp(-j w t)), over whole periods.

    The products are integrated on the record's own points by the trapezoidal
    rule, as ngspice's meas avg does in the deck.
    """
    begin, end = measure.whole_periods(start, stop, frequency)
    angle = 2 * math.pi * frequency * time
    cosine = measure.mean_over(time, values * np.cos(angle), begin, end)
    sine = measure.mean_over(time, values * np.sin(angle), begin, end)
    return 2 * (cosine - 1j * sine)


def impedance(time, voltage, current, frequency, start, stop):
    """V/I at one frequency, with I flowing into the node."""
    into = phasor(time, current, frequency, start, stop)
    if abs(into) == 0:
        raise measure.RecordError("no current at the carrier")
    return phasor(time, voltage, frequency, start, stop) / into


def output_dbm(time, antenna, frequency, start, stop):
    return measure.dbm(abs(phasor(time, antenna, frequency, start, stop)), LOAD)


def whole_window(start, stop, carrier):
    """The deck's window, put back on whole periods after its six printed digits."""
    periods = round((stop - start) * carrier)
    if periods < 1 or abs((stop - start) * carrier - periods) > 1e-3:
        raise TestbenchError(f"the window {start:.6g} to {stop:.6g} s is not whole periods of {carrier:.6g} Hz")
    return stop - periods / carrier, stop


def record_figures(path, state, carrier, start, stop):
    """The figures of one state from its record, named and scaled as the deck's."""
    time, data = measure.read_record(path, COLUMNS)
    mean = lambda column: measure.mean_over(time, data[column], start, stop)
    if state == "standby":
        return {"idd_na": -mean(SUPPLY_CURRENT) * 1e9, "iref_na": -mean(REFERENCE_CURRENT) * 1e9,
                "pout_dbm": output_dbm(time, data[ANT], carrier, start, stop),
                "vddd_mv": mean(VDDD) * 1e3, "rail_mv": mean(RAIL) * 1e3}
    found = {"idd_ma": -mean(SUPPLY_CURRENT) * 1e3, "iref_ua": -mean(REFERENCE_CURRENT) * 1e6,
             "vddd_v": mean(VDDD), "rail_v": mean(RAIL)}
    if state in IDLE:
        found["fg_v"] = mean(FG)
        return found

    # i(vrf) flows from RF0 through the source to ground, so the current into RFIN is its negative.
    zin = impedance(time, data[RFIN], -data[CARRIER_CURRENT], carrier, start, stop)
    found.update(pout_dbm=output_dbm(time, data[ANT], carrier, start, stop), zin_re_ohm=zin.real, zin_im_ohm=zin.imag)
    return found


# ==============================================================================
# Runs
# ==============================================================================

FIGURE_LINE = re.compile(r"^(\w+)\.(\w+) =(.*)$")
FAILURES = re.compile(r"^(Error|ERROR)\b|\bfailed!|no such (variable|vector)|checkvalid|\bnan\b|\binf\b", re.IGNORECASE)


def read_log(path):
    """(figures {state: {figure: value}}, settings) from the deck's output.

    settings holds the temperatures of the analyses, the supply and the core
    as the deck printed them, and whether ngspice dropped a second orma_core.
    """
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise TestbenchError(f"{path}: {error.strerror}") from None
    lines = text.splitlines()
    errors = [line.strip() for line in lines if FAILURES.search(line)]
    if errors:
        raise TestbenchError(f"{path}: {errors[0]}" + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""))
    if "testbench: done" not in lines:
        raise TestbenchError(f"{path}: the deck did not reach its end")
    figures = {}
    for number, line in enumerate(lines, start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        state, name, word = match.groups()
        try:
            value = float(word.strip())
        except ValueError:
            raise TestbenchError(f"{path}:{number}: '{line.strip()}' holds no number") from None
        if not math.isfinite(value):
            raise TestbenchError(f"{path}:{number}: '{line.strip()}' is not finite")
        if name in figures.setdefault(state, {}):
            raise TestbenchError(f"{path}:{number}: {state}.{name} is printed twice")
        figures[state][name] = value
    for state, names in FIGURES.items():
        missing = [name for name in names if name not in figures.get(state, {})]
        if missing:
            raise TestbenchError(f"{path}: no {', '.join(f'{state}.{name}' for name in missing)}")
    supply = re.search(r"^testbench: VDD (\S+) V, (\S+) C", text, re.M)
    core = re.search(r"^testbench: core (extracted from the layout|from the schematic)$", text, re.M)
    if not supply or not core:
        raise TestbenchError(f"{path}: the deck printed no supply or core line")
    settings = {"temperatures": {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)},
                "vdd": float(supply[1]), "celsius": float(supply[2]), "extracted": core[1].startswith("extracted"),
                "core_dropped": "redefinition of .subckt orma_core, ignored" in text}
    return figures, settings


def read_states(folder):
    """{state: (record, carrier, start, stop)} from the list that the deck wrote."""
    path = Path(folder, STATES)
    if not path.exists():
        raise TestbenchError(f"{path}: missing, so the deck listed no state")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 8:
            raise TestbenchError(f"{path}:{number}: '{line.strip()}' is not 'state record carrier range level en start stop'")
        try:
            carrier, start, stop = float(words[2]), float(words[6]), float(words[7])
        except ValueError:
            raise TestbenchError(f"{path}:{number}: '{line.strip()}' holds a word that is not a number") from None
        found[words[0]] = (Path(folder, words[1]), carrier, start, stop)
    missing = [state for state in FIGURES if state not in found]
    if missing:
        raise TestbenchError(f"{path}: no {', '.join(missing)}")
    return found


def unit(name):
    return name.rsplit("_", 1)[1]


def check(folder, corner=None):
    """The figures of one run, each checked against the run's own record.

    With a corner, the temperature and supply must be the corner's, and the
    core must be the one that its corner.inc names.
    """
    figures, settings = read_log(Path(folder, LOG))
    if corner is not None:
        wanted = corners()[corner]
        if settings["temperatures"] != {float(wanted["temp"])}:
            raise TestbenchError(f"{folder}: ran at {sorted(settings['temperatures'])} C, not {wanted['temp']} C")
        if abs(settings["vdd"] - wanted["vdd"]) > 1e-6:
            raise TestbenchError(f"{folder}: ran at VDD {settings['vdd']} V, not {wanted['vdd']} V")
    if settings["extracted"] != settings["core_dropped"]:
        raise TestbenchError(f"{folder}: the deck printed the {'extracted' if settings['extracted'] else 'schematic'} "
                             f"core, but ngspice {'kept' if settings['extracted'] else 'dropped'} the schematic orma_core")
    for state, (record, carrier, start, stop) in read_states(folder).items():
        if state not in FIGURES:
            continue
        if state in IDLE:
            begin, end = start, stop
        else:
            begin, end = whole_window(start, stop, carrier)
        try:
            found = record_figures(record, state, carrier, begin, end)
        except measure.RecordError as error:
            raise TestbenchError(str(error)) from None
        for name, value in found.items():
            printed = figures[state][name]
            if abs(printed - value) > AGREEMENT[unit(name)]:
                raise TestbenchError(f"{folder}: {state}.{name} is {printed:.6g} in the log and {value:.6g} "
                                     f"from {record.name}")
    return figures, settings


# ==============================================================================
# Table
# ==============================================================================

def rows():
    """(label, state, figure, format) for each row of the table."""
    found = [("Supply current, standby (nA)", "standby", "idd_na", "{:.2f}"),
             ("VREF current, standby (nA)", "standby", "iref_na", "{:.2f}"),
             ("Output power, standby (dBm)", "standby", "pout_dbm", "{:.1f}")]
    for word in ("high", "low"):
        found.append((f"Supply current, idle, {word} range (mA)", f"idle_{word}", "idd_ma", "{:.3f}"))
    for word in ("high", "low"):
        for channel in CHANNELS:
            found.append((f"Supply current, {word} range, {channel} MHz (mA)", f"tx_{word}_{channel}", "idd_ma", "{:.3f}"))
    for word in ("high", "low"):
        for channel in CHANNELS:
            found.append((f"Output power, {word} range, {channel} MHz (dBm)", f"tx_{word}_{channel}", "pout_dbm", "{:.2f}"))
    for word in ("high", "low"):
        for channel in CHANNELS:
            found.append((f"RFIN impedance, {word} range, {channel} MHz (ohm)", f"tx_{word}_{channel}", "zin", ""))
    for word in ("high", "low"):
        found.append((f"VDDD, {word} range, 2441 MHz (V)", f"tx_{word}_2441", "vddd_v", "{:.4f}"))
        found.append((f"RAIL, {word} range, 2441 MHz (V)", f"tx_{word}_2441", "rail_v", "{:.4f}"))
    return found


def cell(figures, state, figure, form):
    if figure == "zin":
        real, imaginary = figures[state]["zin_re_ohm"], figures[state]["zin_im_ohm"]
        return f"{real:.1f}{'-' if imaginary < 0 else '+'}j{abs(imaginary):.1f}"
    return form.format(figures[state][figure])


def table(folder, names):
    """Text of the table over the corners, every run checked first."""
    if not names:
        raise TestbenchError("no corner given")
    known = corners()
    runs = {}
    for name in names:
        if name not in known:
            raise TestbenchError(f"no corner {name} in {LIMITS.name}")
        run = Path(folder, name)
        if not run.is_dir():
            raise TestbenchError(f"{run}: missing, so corner {name} was not run")
        runs[name] = check(run, name)
    cores = {settings["extracted"] for _, settings in runs.values()}
    if len(cores) != 1:
        raise TestbenchError("the corners ran on different cores")
    core = "extracted core (build/layout/orma_core.merged.spice)" if cores.pop() else "schematic core"
    storage = max(abs(figures[state]["storage_pct"]) for figures, _ in runs.values() for state in TRANSMITTING)
    width = max(len(label) for label, *_ in rows()) + 2
    lines = [f"orma_en in plain ngspice, {core}, 0.4 V carrier behind 50 ohm, ANT into 50 ohm", "",
             f"{'Corner':<{width}}" + "".join(f"{name:>15}" for name in names),
             f"{'Conditions':<{width}}" + "".join(
                 f"{known[name]['vdd']:.2f} V {known[name]['temp']:>3g} C".rjust(15) for name in names)]
    for label, state, figure, form in rows():
        lines.append(f"{label:<{width}}" + "".join(f"{cell(runs[name][0], state, figure, form):>15}" for name in names))
    lines += ["", f"Every figure agrees with its own record. CD's charge over each transmitting window is at most "
                  f"{storage:.2f} % of the supply's."]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Command line
# ==============================================================================

def main(argv):
    try:
        if len(argv) in (4, 5) and argv[1] == "header":
            netlist = argv[4] if len(argv) == 5 else EXTRACTED
            sys.stdout.write(header(argv[2], argv[3], netlist))
        elif len(argv) in (3, 4) and argv[1] == "check":
            figures, _ = check(argv[2], argv[3] if len(argv) == 4 else None)
            for state, values in figures.items():
                for name, value in values.items():
                    print(f"{state}.{name} = {value:.6g}")
        elif len(argv) >= 3 and argv[1] == "table":
            sys.stdout.write(table(argv[2], argv[3:]))
        else:
            print(__doc__.strip(), file=sys.stderr)
            return 2
    except TestbenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
