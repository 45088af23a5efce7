# ------------------------------------------------------------------------------
# model.py : equations of the ORMA model
# ------------------------------------------------------------------------------
"""The ORMA model: output power and harmonics, and supply-ripple sidebands.

Every function here is an equation and runs no simulation. Their parameters
come from the block simulations of orma/modelbench.py at the same corner:
the match's element values, the switches' on-resistance, SW's edge times,
the follower's load line and the ripple transfers.

Phasors are peak amplitudes: a signal is Re{X exp(j w t)}.
"""

import cmath
import math
from dataclasses import dataclass

import numpy as np

ANTENNA = 50.0                                      # ohm, the specification's load
CHANNELS = [2.402e9 + 2e6 * k for k in range(40)]   # BLE channels, 2 MHz apart
ORDERS = (1, 2, 3, 4, 5)                            # harmonics carried in the rail current


class ModelError(ValueError):
    """A parameter set that the model cannot use, or an operating point that it cannot find."""


# ==============================================================================
# Match network
# ==============================================================================
# SW - L1 - RL1 - CB - M - L2 - RL2 - ANT, with the shunt LT - RLT - CM from
# M to ground. RL1, RL2 and RLT are the inductors' series losses (Q = w L / R),
# RCB and RCM the MIM capacitors' series resistance. LT and CM form a trap at
# the second harmonic; with LT at zero the shunt is CM alone.

@dataclass(frozen=True)
class Match:
    l1: float
    r1: float
    cb: float
    cm: float
    l2: float
    r2: float
    rcb: float = 0.0
    rcm: float = 0.0
    lt: float = 0.0
    rlt: float = 0.0

    def quality(self, frequency):
        """Q of L1 and of L2 at a frequency."""
        w = 2 * math.pi * frequency
        return w * self.l1 / self.r1, w * self.l2 / self.r2


def branches(match, frequency, load=ANTENNA):
    """(Z into SW, Z of the shunt at M, Z of the series branch M to ground through the load)."""
    jw = 2j * math.pi * frequency
    z_out = match.r2 + jw * match.l2 + load                 # L2 and the antenna
    z_shunt = shunt(match, frequency)
    z_m = z_shunt * z_out / (z_shunt + z_out)               # both, seen at M
    z_in = match.r1 + jw * match.l1 + match.rcb + 1 / (jw * match.cb) + z_m
    return z_in, z_m, z_out


def shunt(match, frequency):
    """Impedance of the shunt branch from M to ground: LT, RLT and CM in series."""
    jw = 2j * math.pi * frequency
    return match.rlt + match.rcm + jw * match.lt + 1 / (jw * match.cm)


def trap_frequency(match):
    """Series resonance of the shunt branch; infinite when it holds no inductor."""
    if match.lt <= 0:
        return math.inf
    return 1 / (2 * math.pi * math.sqrt(match.lt * match.cm))


def impedance(match, frequency, load=ANTENNA):
    """Impedance that the match presents at SW."""
    return branches(match, frequency, load)[0]


def transfer(match, frequency, load=ANTENNA):
    """V(ANT) / V(SW): the divider to M, then L2 into the load."""
    z_in, z_m, z_out = branches(match, frequency, load)
    return (z_m / z_in) * (load / z_out)


# ==============================================================================
# Switch node
# ==============================================================================

def trapezoid(v_rail, rise_at, fall_at, rise_time, fall_time, frequency, order):
    """Peak phasor of harmonic `order` of SW's open-circuit wave.

    SW ramps from 0 to v_rail over rise_time centred on rise_at, and back over
    fall_time centred on fall_at. The wave's slope is two pulses, so each edge
    gives exp(-j w t) sinc(w t_edge / 2), and dividing by j w integrates them.
    An ideal square wave (no edges, half duty) gives 2 v_rail / (pi n) on odd n.
    """
    w = 2 * math.pi * frequency * order
    rising = cmath.exp(-1j * w * rise_at) * np.sinc(w * rise_time / 2 / math.pi)
    falling = cmath.exp(-1j * w * fall_at) * np.sinc(w * fall_time / 2 / math.pi)
    return v_rail / (1j * math.pi * order) * (rising - falling)


@dataclass(frozen=True)
class Switch:
    """The switching stage at one rail and VDDD level, from the stage simulation."""
    r_high: float        # MH on-resistance, ohm
    r_low: float         # ML on-resistance, ohm
    rise_at: float       # SW's rising crossing of half the rail, s after the carrier's rising zero
    fall_at: float       # SW's falling crossing, s after it
    rise_time: float     # SW's rise, 0 to the rail, s
    fall_time: float     # SW's fall, s
    charge: float = 0.0  # charge per period drawn from the rail by SW's capacitance, per volt of rail, F

    def duty(self, frequency):
        return ((self.fall_at - self.rise_at) * frequency) % 1.0


def source_resistance(switch, frequency):
    """On-resistance in series with SW, MH's for the duty and ML's for the rest."""
    duty = switch.duty(frequency)
    return duty * switch.r_high + (1 - duty) * switch.r_low


@dataclass(frozen=True)
class Output:
    v_sw: dict           # order: SW phasor
    i_sw: dict           # order: current phasor into the match
    v_ant: dict          # order: antenna phasor
    rail_current: float  # mean current from the rail, A

    def pout_dbm(self):
        return 10 * math.log10(abs(self.v_ant[1]) ** 2 / (2 * ANTENNA) / 1e-3)

    def harmonic_dbc(self, order):
        return 20 * math.log10(abs(self.v_ant[order]) / abs(self.v_ant[1]))


def output_stage(v_rail, switch, match, frequency, orders=ORDERS):
    """SW's harmonics into the match, the antenna's harmonics, and the rail current.

    Each harmonic of the open-circuit wave drives the on-resistance in series
    with the match's impedance at that harmonic. The rail gives the current
    that flows while MH is on, from its rising to its falling crossing, plus
    the charge that SW's capacitance takes from it each period.
    """
    r_on = source_resistance(switch, frequency)
    w = 2 * math.pi * frequency
    v_sw, i_sw, v_ant = {}, {}, {}
    rail = switch.charge * v_rail * frequency
    for n in orders:
        z = impedance(match, n * frequency)
        v_open = trapezoid(v_rail, switch.rise_at, switch.fall_at, switch.rise_time, switch.fall_time,
                           frequency, n)
        i_sw[n] = v_open / (r_on + z)
        v_sw[n] = i_sw[n] * z
        v_ant[n] = v_sw[n] * transfer(match, n * frequency)
        # mean over a period of Re{I exp(j n w t)} from rise_at to fall_at
        span = cmath.exp(1j * n * w * switch.fall_at) - cmath.exp(1j * n * w * switch.rise_at)
        rail += (i_sw[n] * span / (1j * n * w)).real * frequency
    return Output(v_sw, i_sw, v_ant, rail)


# ==============================================================================
# Operating point
# ==============================================================================

@dataclass(frozen=True)
class Stage:
    """Switch parameters at a base rail and VDDD level, with their slopes against each."""
    v_rail: float
    v_ddd: float
    base: Switch
    per_rail: Switch     # d(parameter)/d(rail), per volt
    per_ddd: Switch      # d(parameter)/d(VDDD), per volt
    i_ddd: float         # pre-driver current from VDDD at the base, A
    g_ddd: float         # its slope against VDDD, A/V
    span_rail: float = math.inf   # how far from the base the slopes hold, V
    span_ddd: float = math.inf

    def at(self, v_rail, v_ddd):
        """The switch parameters at another rail and VDDD level, linear in both.

        Beyond the spans the parameters stay at the span's edge, so that a
        search far from the base sees no extrapolated nonsense (a negative
        edge time, say) while near the base nothing changes.
        """
        dr = min(max(v_rail - self.v_rail, -self.span_rail), self.span_rail)
        dd = min(max(v_ddd - self.v_ddd, -self.span_ddd), self.span_ddd)
        fields = {}
        for name in Switch.__dataclass_fields__:
            fields[name] = (getattr(self.base, name) + dr * getattr(self.per_rail, name)
                            + dd * getattr(self.per_ddd, name))
        return Switch(**fields)


def load_line(currents, voltages):
    """The follower's rail voltage against its load current, interpolated between simulated points."""
    currents, voltages = np.asarray(currents, float), np.asarray(voltages, float)
    if len(currents) < 2 or np.any(np.diff(currents) <= 0):
        raise ModelError("the load line needs two or more rising load currents")
    if np.any(np.diff(voltages) > 0):
        raise ModelError("the rail rises with its load current")

    def rail(current, clip=False):
        # A bisection may probe outside the line, where only the direction of
        # its miss counts, so clip gives the line's end there.
        if clip:
            return float(np.interp(current, currents, voltages))
        if current < currents[0] or current > currents[-1]:
            raise ModelError(f"rail current {current * 1e6:.1f} uA lies outside the load line, "
                             f"{currents[0] * 1e6:.0f} to {currents[-1] * 1e6:.0f} uA")
        return float(np.interp(current, currents, voltages))
    return rail


def operating_point(stage, match, frequency, rail_of, v_supply, r_filter, steps=60):
    """Rail and VDDD where the stage's currents meet the follower's load line and the filter's drop.

    VDDD is VDD less RD times the pre-driver's current, which is linear in
    VDDD. The rail is found by bisection on rail_of(I(V)) - V with the switch
    parameters at that VDDD.
    """
    v_ddd = (v_supply - r_filter * (stage.i_ddd - stage.g_ddd * stage.v_ddd)) / (1 + r_filter * stage.g_ddd)

    def miss(v):
        current = output_stage(v, stage.at(v, v_ddd), match, frequency).rail_current
        return rail_of(current, clip=True) - v
    low, high = 0.01, 1.0
    if miss(low) < 0 or miss(high) > 0:
        raise ModelError("no rail voltage meets the load line between 0.01 and 1 V")
    for _ in range(steps):
        middle = (low + high) / 2
        if miss(middle) > 0:
            low = middle
        else:
            high = middle
    v_rail = (low + high) / 2
    rail_of(output_stage(v_rail, stage.at(v_rail, v_ddd), match, frequency).rail_current)
    return v_rail, v_ddd


def predict(stage, match, frequency, v_rail, v_ddd):
    """The output at an operating point."""
    return output_stage(v_rail, stage.at(v_rail, v_ddd), match, frequency)


# ==============================================================================
# Supply ripple
# ==============================================================================

def carrier_slopes(stage, match, frequency, v_rail, v_ddd, step=5e-3):
    """d ln V(ANT) / d rail and d ln V(ANT) / d VDDD, each complex.

    The real part is AM (relative amplitude per volt), the imaginary part PM
    (radians per volt). The rail's own path is the output's scale with the
    rail; VDDD's path is the switches' on-resistance and SW's edge times
    moving with the gate drive.
    """
    def carrier(vr, vd):
        return predict(stage, match, frequency, vr, vd).v_ant[1]
    centre = carrier(v_rail, v_ddd)
    per_rail = (cmath.log(carrier(v_rail + step, v_ddd)) - cmath.log(carrier(v_rail - step, v_ddd))) / (2 * step)
    per_ddd = (cmath.log(carrier(v_rail, v_ddd + step)) - cmath.log(carrier(v_rail, v_ddd - step))) / (2 * step)
    if centre == 0:
        raise ModelError("the carrier is zero")
    return per_rail, per_ddd


def rail_current_slopes(stage, match, frequency, v_rail, v_ddd, step=5e-3):
    """d(rail current)/d(rail) and d(rail current)/d(VDDD), A/V."""
    def current(vr, vd):
        return predict(stage, match, frequency, vr, vd).rail_current
    per_rail = (current(v_rail + step, v_ddd) - current(v_rail - step, v_ddd)) / (2 * step)
    per_ddd = (current(v_rail, v_ddd + step) - current(v_rail, v_ddd - step)) / (2 * step)
    return per_rail, per_ddd


def rail_ripple(rail_transfer, ddd_transfer, rail_impedance, current_per_ddd, current_per_rail=0.0):
    """V(RAIL)/V(VDD): the follower's transfer from VDD, with the stage's current moving with VDDD and the rail.

    rail_impedance is V(RAIL) per ampere drawn from it at the ripple
    frequency. The stage draws current_per_ddd V(VDDD) + current_per_rail
    V(RAIL) more, so V(RAIL) = (H + Z Yd V(VDDD)) / (1 - Z Yr).
    """
    return ((rail_transfer + rail_impedance * current_per_ddd * ddd_transfer)
            / (1 - rail_impedance * current_per_rail))


def sidebands(am, pm):
    """(lower, upper) sideband phasors, relative to the carrier, of AM and PM phasors at the ripple.

    With amplitude 1 + Re{M exp(j wr t)} and phase Re{B exp(j wr t)}, the
    envelope is 1 + (M + jB)/2 exp(j wr t) + (M* + jB*)/2 exp(-j wr t), so AM
    and PM in quadrature give unequal sidebands (design review DR-1).
    """
    upper = (am + 1j * pm) / 2
    lower = (am.conjugate() + 1j * pm.conjugate()) / 2
    return lower, upper


def step_to_frequency(after, response, frequency):
    """Frequency response at `frequency` of a system whose step response is sampled at times `after`.

    With g(t) settling to g_end, H(jw) = g_end + jw integral of (g - g_end)
    exp(-jwt) dt, which is g_end at DC and g(0+) at high frequency. The last
    tenth of the samples gives g_end.
    """
    after, response = np.asarray(after, float), np.asarray(response, float)
    if len(after) < 20 or np.any(np.diff(after) <= 0) or after[0] < 0:
        raise ModelError("the step response needs 20 or more samples at rising times from the step")
    final = np.mean(response[-max(2, len(response) // 10):])
    w = 2 * math.pi * frequency
    return final + 1j * w * np.trapezoid((response - final) * np.exp(-1j * w * after), after)


def ripple_sidebands(per_rail, per_ddd, rail_transfer, ddd_transfer, amplitude, pm_per_ddd=None, pm_per_rail=None,
                     am_per_ddd=None):
    """(lower, upper, AM, PM): sidebands in dBc for a supply ripple of `amplitude` volts peak, and the phasors.

    rail_transfer and ddd_transfer are V(RAIL)/V(VDD) and V(VDDD)/V(VDD) at
    the ripple frequency. AM adds the rail's path and the on-resistance's;
    PM adds the pre-driver's delay against VDDD and the rail's small share.
    pm_per_ddd and pm_per_rail, radians per volt at the ripple frequency,
    replace the static phase slopes where the pre-driver's bias lags, and
    am_per_ddd, relative amplitude per volt, replaces the static AM slope
    against VDDD for the same reason.
    """
    rail = amplitude * rail_transfer
    ddd = amplitude * ddd_transfer
    if pm_per_ddd is None:
        pm_per_ddd = per_ddd.imag
    if pm_per_rail is None:
        pm_per_rail = per_rail.imag
    if am_per_ddd is None:
        am_per_ddd = per_ddd.real
    am = per_rail.real * rail + am_per_ddd * ddd
    pm = pm_per_rail * rail + pm_per_ddd * ddd
    lower, upper = sidebands(am, pm)
    return dbc(lower), dbc(upper), am, pm


def dbc(phasor):
    if phasor == 0:
        return -math.inf
    return 20 * math.log10(abs(phasor))


def noise_am_dbc(per_rail, rail_noise_rms):
    """AM noise in dBc, both sides together, from the rail's rms noise in the channel.

    With amplitude 1 + a v(t), the sidebands carry <(a v)^2>/2 of the
    carrier's power. An estimate: ngspice has no periodic noise analysis.
    """
    share = (per_rail.real * rail_noise_rms) ** 2 / 2
    return 10 * math.log10(share) if share > 0 else -math.inf

