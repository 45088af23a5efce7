# ------------------------------------------------------------------------------
# measure.py : spectra, sidebands, settling and overshoot of bench records
# ------------------------------------------------------------------------------

import math

import numpy as np


class RecordError(ValueError):
    """A record that is missing, cut short or garbled."""


# ==============================================================================
# Records
# ==============================================================================

def read_record(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns (time, {column: values}). Every column asked for must be present,
    every line must hold one finite number per column, and time must rise.
    """
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise RecordError(f"{path}: {len(lines)} lines, too short to be a record")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise RecordError(f"{path}: the first line names no time column")
    lowered = [name.lower() for name in names]
    missing = [name for name in columns if name.lower() not in lowered]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise RecordError(f"{path}:{number}: {len(words)} fields, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        rows.append(values)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise on every line")
    return time, {name: data[:, lowered.index(name.lower())] for name in columns}


def uniform(time, values, start, stop, step):
    """Resample onto a uniform grid from start to stop (stop excluded)."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise RecordError(f"window {start:.4g} to {stop:.4g} s lies outside the record, {time[0]:.4g} to {time[-1]:.4g} s")
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, values)


# ==============================================================================
# Tones and harmonics
# ==============================================================================

def whole_periods(start, stop, frequency):
    """The latest window that ends at stop and holds a whole number of periods."""
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise RecordError(f"the window {start:.4g} to {stop:.4g} s is shorter than one period")
    return stop - periods / frequency, stop


def tone(time, values, frequency, start, stop, step=0.5e-12):
    """Complex amplitude of one frequency over a window of whole periods of it."""
    grid, samples = uniform(time, values, start, stop, step)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def harmonics(time, values, carrier, start, stop, orders=(1, 2, 3)):
    """Amplitudes of the carrier's harmonics, over whole carrier periods."""
    start, stop = whole_periods(start, stop, carrier)
    return {order: abs(tone(time, values, order * carrier, start, stop)) for order in orders}


def dbm(amplitude, load=50.0):
    """Power of a sine of this peak amplitude into the load, in dBm."""
    if amplitude <= 0:
        raise RecordError("the tone has no amplitude")
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


def dbc(amplitude, carrier):
    if carrier <= 0:
        raise RecordError("the carrier has no amplitude")
    return 20 * math.log10(max(amplitude, 1e-300) / carrier)


def mean_over(time, values, start, stop):
    """Time average of a signal over a window, by the trapezoidal rule."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise RecordError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    grid = np.concatenate([[start], time[inside], [stop]])
    return np.trapezoid(np.interp(grid, time, values), grid) / (stop - start)


def charge(time, current, start, stop):
    """Charge that a current carries over a window, by the trapezoidal rule."""
    return mean_over(time, current, start, stop) * (stop - start)


# ==============================================================================
# Storage
# ==============================================================================
# A node's charge over a window is its capacitance times the change of its
# mean from the window's first period to its last, so a ripple or carrier of
# that period cancels.

def storage_share(time, nodes, capacitance, current, period, start, stop):
    """Charge given or taken by the storage over a window, in percent of the supply's.

    nodes maps a node to its values and capacitance maps it to farads. current
    is the supply current drawn by the circuit. The charges of the nodes are
    added by magnitude, so charge moved between them still counts. Returns
    (percent, {node: coulombs, positive when the node charges}).
    """
    if set(nodes) != set(capacitance):
        raise RecordError(f"nodes {sorted(nodes)} and capacitances {sorted(capacitance)} differ")
    if period <= 0 or stop - start < 2 * period:
        raise RecordError(f"the window {start:.4g} to {stop:.4g} s holds fewer than two periods of {period:.4g} s")
    drawn = charge(time, current, start, stop)
    if drawn <= 0:
        raise RecordError("the circuit draws no charge from the supply over the window")
    stored = {}
    for name, values in nodes.items():
        change = mean_over(time, values, stop - period, stop) - mean_over(time, values, start, start + period)
        stored[name] = capacitance[name] * change
    return sum(abs(value) for value in stored.values()) / drawn * 100, stored


# ==============================================================================
# Envelope
# ==============================================================================
# Mixing with the carrier and averaging over one carrier period removes the
# carrier's harmonics exactly and leaves the complex envelope.

def envelope(time, values, carrier, start, stop, step=0.5e-12):
    """(grid, complex envelope) from start plus one carrier period to stop."""
    grid, samples = uniform(time, values, start, stop, step)
    mixed = 2 * samples * np.exp(-2j * math.pi * carrier * grid)
    width = int(round(1 / (carrier * step)))
    if width < 4 or width >= len(grid):
        raise RecordError("the window holds fewer than two carrier periods")
    sums = np.concatenate([[0], np.cumsum(mixed)])
    averaged = (sums[width:] - sums[:-width]) / width
    return grid[width - 1:], averaged


def cycle_average(time, values, carrier, start, stop, step=0.5e-12):
    """(grid, values averaged over the carrier period that ends at each point)."""
    grid, samples = uniform(time, values, start, stop, step)
    width = int(round(1 / (carrier * step)))
    if width < 4 or width >= len(grid):
        raise RecordError("the window holds fewer than two carrier periods")
    sums = np.concatenate([[0], np.cumsum(samples)])
    return grid[width - 1:], (sums[width:] - sums[:-width]) / width


def sidebands(time, values, carrier, offset, start, stop):
    """Lower and upper sideband at carrier -+ offset, in dBc, from whole periods of the offset."""
    begin, end = whole_periods(start, stop, offset)
    grid, shape = envelope(time, values, carrier, begin - 1 / carrier, end)
    grid, shape = grid[:-1], shape[:-1]
    level = np.mean(shape)
    upper = np.mean(shape * np.exp(-2j * math.pi * offset * grid))
    lower = np.mean(shape * np.exp(2j * math.pi * offset * grid))
    return dbc(abs(lower), abs(level)), dbc(abs(upper), abs(level))


def modulation(time, values, carrier, offset, start, stop):
    """(AM, PM) phasors at the offset: amplitude 1 + Re{AM exp(j w t)}, phase Re{PM exp(j w t)} in radians.

    The envelope holds (AM + j PM)/2 at +offset and (AM* + j PM*)/2 at -offset.
    """
    begin, end = whole_periods(start, stop, offset)
    grid, shape = envelope(time, values, carrier, begin - 1 / carrier, end)
    grid, shape = grid[:-1], shape[:-1]
    level = np.mean(shape)
    if abs(level) == 0:
        raise RecordError("the carrier has no amplitude")
    upper = np.mean(shape * np.exp(-2j * math.pi * offset * grid)) / level
    lower = np.mean(shape * np.exp(2j * math.pi * offset * grid)) / level
    return upper + np.conj(lower), -1j * (upper - np.conj(lower))


# ==============================================================================
# Settling and overshoot
# ==============================================================================

def settle_time(time, values, carrier, event, start, stop, final_window, tolerance_db=1.0):
    """Time from event until the output power stays within tolerance of its final value.

    The power is that of the complex envelope; its final value is the mean
    over the last final_window seconds before stop.
    """
    grid, shape = envelope(time, values, carrier, start, stop)
    power = np.abs(shape) ** 2
    final = np.mean(power[grid >= stop - final_window])
    if final <= 0:
        raise RecordError("the output has no power at the end of the window")
    with np.errstate(divide="ignore"):
        error = np.abs(10 * np.log10(np.maximum(power, 1e-300) / final))
    outside = np.nonzero((error > tolerance_db) & (grid >= event))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if grid[last] >= stop - final_window:
        raise RecordError("the output power had not settled by the end of the record")
    return grid[last + 1] - event


def overshoot(time, values, carrier, event, start, stop, settled):
    """Overshoot of a step response at event, in percent of the step, on cycle-averaged values.

    The initial value is the mean over the settled seconds before event, the
    final one over the settled seconds before stop. Returns (percent, step).
    """
    grid, average = cycle_average(time, values, carrier, start, stop)
    before = (grid >= event - settled) & (grid < event)
    if before.sum() < 2 or grid[0] > event - settled:
        raise RecordError("the record holds no settled stretch before the step")
    initial = np.mean(average[before])
    final = np.mean(average[grid >= stop - settled])
    step = final - initial
    if abs(step) < 1e-9:
        raise RecordError("the step is too small to measure")
    beyond = (average[grid >= event] - final) / step
    return max(0.0, float(np.max(beyond))) * 100, step
