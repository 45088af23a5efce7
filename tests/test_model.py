# ------------------------------------------------------------------------------
# test_model.py : model equations against hand cases
# ------------------------------------------------------------------------------

import math
import tempfile
import unittest
from dataclasses import replace
from pathlib import Path

import numpy as np

from orma import model, modelbench

CARRIER   = 2.441e9
PERIOD    = 1 / CARRIER
OMEGA     = 2 * math.pi * CARRIER
TINY      = 1e-21                   # F, a shunt CM that is open at every harmonic
HUGE      = 1.0                     # F, a CB that is shorted at every harmonic
MATCH     = model.Match(l1=17e-9, r1=26.1, cb=0.28e-12, cm=0.75e-12, l2=3.6e-9, r2=5.52, rcb=0.8, rcm=0.4)
LOSSLESS  = replace(MATCH, r1=0.0, r2=0.0, rcb=0.0, rcm=0.0)
RESISTIVE = model.Match(l1=0.0, r1=10.0, cb=HUGE, cm=TINY, l2=0.0, r2=5.0)
TRAP      = model.Match(l1=17e-9, r1=26.1, cb=0.28e-12, cm=0.562e-12, l2=3.6e-9, r2=5.52, rcb=0.055, rcm=0.055,
                        lt=1.9e-9, rlt=2.91)


def switch(**changes):
    ideal = model.Switch(r_high=3.0, r_low=2.0, rise_at=0.0, fall_at=PERIOD / 2, rise_time=0.0, fall_time=0.0)
    return replace(ideal, **changes)


def power_in(match, frequency, v_sw):
    return 0.5 * abs(v_sw) ** 2 * (1 / model.impedance(match, frequency)).real


def power_out(match, frequency, v_sw):
    return abs(v_sw * model.transfer(match, frequency)) ** 2 / (2 * model.ANTENNA)


# ==============================================================================
# Match network
# ==============================================================================

class Match(unittest.TestCase):
    def test_lossless_match_passes_all_power(self):
        for n in model.ORDERS:
            with self.subTest(order=n):
                sent = power_in(LOSSLESS, n * CARRIER, 0.3 - 0.1j)
                self.assertAlmostEqual(power_out(LOSSLESS, n * CARRIER, 0.3 - 0.1j) / sent, 1.0, delta=1e-9)

    def test_losses_keep_part_of_the_power(self):
        self.assertLess(power_out(MATCH, CARRIER, 0.3) / power_in(MATCH, CARRIER, 0.3), 1.0)
        only_r1 = replace(LOSSLESS, r1=26.1)
        share = power_out(only_r1, CARRIER, 0.3) / power_in(only_r1, CARRIER, 0.3)
        self.assertAlmostEqual(share, 1 - 26.1 / model.impedance(only_r1, CARRIER).real, delta=1e-9)
        only_r2 = replace(LOSSLESS, r2=5.52)
        share = power_out(only_r2, CARRIER, 0.3) / power_in(only_r2, CARRIER, 0.3)
        self.assertAlmostEqual(share, 50 / 55.52, delta=1e-9)

    def test_impedance_at_series_resonance(self):
        match = model.Match(l1=17e-9, r1=2.0, cb=1 / (OMEGA ** 2 * 17e-9), cm=TINY, l2=3.6e-9, r2=1.5, rcb=0.7)
        expected = 2.0 + 0.7 + 1.5 + 50 + 1j * OMEGA * 3.6e-9
        self.assertAlmostEqual(model.impedance(match, CARRIER), expected, delta=1e-6)

    def test_impedance_of_l_section(self):
        reactance = OMEGA * 3.6e-9
        parallel = (50 ** 2 + reactance ** 2) / reactance
        match = model.Match(l1=17e-9, r1=2.0, cb=1 / (OMEGA ** 2 * 17e-9), cm=1 / (OMEGA * parallel),
                            l2=3.6e-9, r2=0.0, rcb=0.7)
        expected = 2.0 + 0.7 + 50 * (1 + (reactance / 50) ** 2)
        self.assertAlmostEqual(model.impedance(match, CARRIER), expected, delta=1e-9)

    def test_lossless_trap_passes_all_power(self):
        lossless = replace(TRAP, r1=0.0, r2=0.0, rcb=0.0, rcm=0.0, rlt=0.0)
        for n in model.ORDERS:
            with self.subTest(order=n):
                sent = power_in(lossless, n * CARRIER, 0.3 - 0.1j)
                self.assertAlmostEqual(power_out(lossless, n * CARRIER, 0.3 - 0.1j) / sent, 1.0, delta=1e-9)

    def test_trap_frequency(self):
        self.assertAlmostEqual(model.trap_frequency(TRAP), 1 / (2 * math.pi * math.sqrt(1.9e-9 * 0.562e-12)),
                               delta=1.0)
        self.assertEqual(model.trap_frequency(MATCH), math.inf)

    def test_shunt_at_trap_resonance_is_its_resistance(self):
        at = model.trap_frequency(TRAP)
        self.assertAlmostEqual(model.shunt(TRAP, at), 2.91 + 0.055, delta=1e-9)
        self.assertAlmostEqual(model.shunt(TRAP, 1.01 * at).imag, -model.shunt(TRAP, at / 1.01).imag, delta=1e-6)
        self.assertGreater(model.shunt(TRAP, 1.01 * at).imag, 0.0)

    def test_lossless_trap_shorts_its_harmonic(self):
        lossless = replace(TRAP, rlt=0.0, rcm=0.0)
        self.assertAlmostEqual(abs(model.transfer(lossless, model.trap_frequency(lossless))), 0.0, delta=1e-12)

    def test_trap_at_carrier_equals_capacitor(self):
        # LT in series with CM reads as CM / (1 - (f/f0)^2) below its resonance.
        ratio = (CARRIER / model.trap_frequency(TRAP)) ** 2
        plain = replace(TRAP, cm=TRAP.cm / (1 - ratio), lt=0.0, rlt=0.0, rcm=0.0)
        lossless = replace(TRAP, rlt=0.0, rcm=0.0)
        self.assertAlmostEqual(model.shunt(lossless, CARRIER), model.shunt(plain, CARRIER), delta=1e-9)
        self.assertAlmostEqual(model.impedance(lossless, CARRIER), model.impedance(plain, CARRIER), delta=1e-9)
        self.assertAlmostEqual(model.transfer(lossless, CARRIER), model.transfer(plain, CARRIER), delta=1e-12)
        self.assertNotAlmostEqual(abs(model.transfer(lossless, 2 * CARRIER)),
                                  abs(model.transfer(plain, 2 * CARRIER)), delta=1e-3)

    def test_quality(self):
        q1, q2 = MATCH.quality(CARRIER)
        self.assertAlmostEqual(q1, OMEGA * 17e-9 / 26.1, delta=1e-12)
        self.assertAlmostEqual(q2, OMEGA * 3.6e-9 / 5.52, delta=1e-12)


# ==============================================================================
# Switch node
# ==============================================================================

def sampled_harmonics(rise_at, fall_at, rise_time, fall_time, orders, points=8192):
    time = np.arange(points) * PERIOD / points
    wave = (np.clip((time - rise_at) / rise_time + 0.5, 0, 1) - np.clip((time - fall_at) / fall_time + 0.5, 0, 1))
    return {n: 2 * np.mean(wave * np.exp(-1j * n * OMEGA * time)) for n in orders}


class Trapezoid(unittest.TestCase):
    def test_square_wave(self):
        for n in model.ORDERS:
            found = model.trapezoid(0.4, 0.0, PERIOD / 2, 0.0, 0.0, CARRIER, n)
            expected = 2 * 0.4 / (1j * math.pi * n) if n % 2 else 0.0
            self.assertAlmostEqual(found, expected, delta=1e-12, msg=f"order {n}")

    def test_delay_turns_phase(self):
        for n in (1, 3):
            early = model.trapezoid(0.4, 0.0, PERIOD / 2, 0.0, 0.0, CARRIER, n)
            late = model.trapezoid(0.4, 57e-12, 57e-12 + PERIOD / 2, 0.0, 0.0, CARRIER, n)
            self.assertAlmostEqual(late, early * np.exp(-1j * n * OMEGA * 57e-12), delta=1e-12, msg=f"order {n}")

    def test_equal_edges_scale_by_sinc(self):
        for n in (1, 3, 5):
            square = model.trapezoid(0.4, 0.0, PERIOD / 2, 0.0, 0.0, CARRIER, n)
            edged = model.trapezoid(0.4, 0.0, PERIOD / 2, 30e-12, 30e-12, CARRIER, n)
            x = n * OMEGA * 30e-12 / 2
            self.assertAlmostEqual(edged, square * math.sin(x) / x, delta=1e-12, msg=f"order {n}")

    def test_unequal_edges_against_fft(self):
        # Rise and fall differ by a factor of 2, so that swapped edges move every harmonic's phase.
        sampled = sampled_harmonics(60e-12, 250e-12, 40e-12, 80e-12, model.ORDERS)
        for n in model.ORDERS:
            found = model.trapezoid(1.0, 60e-12, 250e-12, 40e-12, 80e-12, CARRIER, n)
            self.assertAlmostEqual(found, sampled[n], delta=1e-4, msg=f"order {n}")


class OutputStage(unittest.TestCase):
    def test_zero_resistance_gives_open_circuit_wave(self):
        edged = switch(r_high=0.0, r_low=0.0, fall_at=0.45 * PERIOD, rise_time=30e-12, fall_time=45e-12)
        found = model.output_stage(0.4, edged, MATCH, CARRIER)
        for n in model.ORDERS:
            wave = model.trapezoid(0.4, 0.0, 0.45 * PERIOD, 30e-12, 45e-12, CARRIER, n)
            self.assertAlmostEqual(found.v_sw[n], wave, delta=1e-12, msg=f"order {n}")

    def test_on_resistance_weighted_by_duty(self):
        found = model.output_stage(0.4, switch(r_high=4.0, r_low=1.0, fall_at=0.3 * PERIOD), RESISTIVE, CARRIER)
        wave = model.trapezoid(0.4, 0.0, 0.3 * PERIOD, 0.0, 0.0, CARRIER, 1)
        self.assertAlmostEqual(found.v_sw[1], wave * 65 / (65 + 0.3 * 4.0 + 0.7 * 1.0), delta=1e-9)

    def test_rail_scales_everything(self):
        edged = switch(fall_at=0.45 * PERIOD, rise_time=30e-12, fall_time=45e-12, charge=0.4e-12)
        low, high = model.output_stage(0.2, edged, MATCH, CARRIER), model.output_stage(0.4, edged, MATCH, CARRIER)
        for n in model.ORDERS:
            for name in ("v_sw", "i_sw", "v_ant"):
                self.assertAlmostEqual(getattr(high, name)[n], 2 * getattr(low, name)[n], delta=1e-12)
        self.assertAlmostEqual(high.rail_current, 2 * low.rail_current, delta=1e-12)

    def test_rail_current_into_resistor(self):
        first = 2 * 0.4 / (math.pi * (2.0 + 10.0 + 50 + 5.0))
        for orders, expected in (((1,), first / math.pi), (model.ORDERS, first / math.pi * (1 + 1 / 9 + 1 / 25))):
            found = model.output_stage(0.4, switch(r_high=2.0), RESISTIVE, CARRIER, orders).rail_current
            self.assertAlmostEqual(found / expected, 1.0, delta=0.01, msg=f"orders {orders}")

    def test_rail_power_meets_dissipation(self):
        short = switch(fall_at=0.45 * PERIOD)
        found, r_on = model.output_stage(0.4, short, MATCH, CARRIER), model.source_resistance(short, CARRIER)
        spent = sum(0.5 * abs(found.i_sw[n]) ** 2 * (r_on + model.impedance(MATCH, n * CARRIER).real)
                    for n in model.ORDERS)
        self.assertAlmostEqual(0.4 * found.rail_current / spent, 1.0, delta=1e-9)


# ==============================================================================
# Supply ripple
# ==============================================================================

def spectrum(am, pm, points=4096):
    """(lower, upper) sidebands of a sampled envelope with AM and PM phasors."""
    turn = np.exp(2j * math.pi * np.arange(points) / points)
    envelope = (1 + (am * turn).real) * np.exp(1j * (pm * turn).real)
    return np.mean(envelope * turn), np.mean(envelope / turn)


class Ripple(unittest.TestCase):
    def test_equal_sidebands(self):
        cases = {"AM alone":           (0.02, 0.0, 0.01),
                 "PM alone":           (0.0, 0.03, 0.015),
                 "AM and PM in phase": (0.02, 0.01, math.hypot(0.02, 0.01) / 2)}
        for name, (am, pm, half) in cases.items():
            with self.subTest(name):
                lower, upper = model.sidebands(am + 0j, pm + 0j)
                self.assertAlmostEqual(abs(lower), half, delta=1e-12)
                self.assertAlmostEqual(abs(upper), half, delta=1e-12)

    def test_quadrature_in_both_orders(self):
        m, beta = 0.002, 0.0005
        for pm, larger in ((1j * beta, "lower"), (-1j * beta, "upper")):
            with self.subTest(larger):
                lower, upper = model.sidebands(m + 0j, pm)
                sampled_lower, sampled_upper = spectrum(m, pm)
                self.assertAlmostEqual(lower, sampled_lower, delta=2e-6)
                self.assertAlmostEqual(upper, sampled_upper, delta=2e-6)
                big, small = (lower, upper) if larger == "lower" else (upper, lower)
                self.assertAlmostEqual(abs(big), (m + beta) / 2, delta=1e-12)
                self.assertAlmostEqual(abs(small), (m - beta) / 2, delta=1e-12)

    def test_ripple_sidebands_in_dbc(self):
        for ddd_transfer, expected in ((0.1j, (-60.92, -80.0)), (-0.1j, (-80.0, -60.92))):
            found = model.ripple_sidebands(0.8 + 0j, 0.5j, 0.05, ddd_transfer, 0.02)
            self.assertAlmostEqual(found[0], expected[0], delta=0.01, msg=f"lower, VDDD {ddd_transfer}")
            self.assertAlmostEqual(found[1], expected[1], delta=0.01, msg=f"upper, VDDD {ddd_transfer}")

    def test_pm_per_ddd_replaces_static_slope(self):
        static = model.ripple_sidebands(0.0j, 0.5j, 0.0, 0.1, 0.02)
        same = model.ripple_sidebands(0.0j, 0.5j, 0.0, 0.1, 0.02, pm_per_ddd=0.5)
        doubled = model.ripple_sidebands(0.0j, 0.5j, 0.0, 0.1, 0.02, pm_per_ddd=1.0)
        self.assertAlmostEqual(static[1], same[1], delta=1e-9)
        self.assertAlmostEqual(doubled[1] - static[1], 20 * math.log10(2), delta=0.01)

    def test_am_per_ddd_replaces_static_slope(self):
        static = model.ripple_sidebands(0.8 + 0j, 0.5 + 0j, 0.0, 0.1, 0.02)
        same = model.ripple_sidebands(0.8 + 0j, 0.5 + 0j, 0.0, 0.1, 0.02, am_per_ddd=0.5)
        lagging = model.ripple_sidebands(0.8 + 0j, 0.5 + 0j, 0.0, 0.1, 0.02, am_per_ddd=1.0 - 1.0j)
        self.assertAlmostEqual(static[1], same[1], delta=1e-9)
        self.assertAlmostEqual(lagging[2], 0.002 * (1.0 - 1.0j), delta=1e-12)
        self.assertAlmostEqual(lagging[1] - static[1], 20 * math.log10(2 * math.sqrt(2)), delta=0.01)

    def test_rail_ripple_adds_the_stage_current(self):
        found = model.rail_ripple(0.05 - 0.01j, 0.2j, -100.0, 2e-4)
        self.assertAlmostEqual(found, 0.05 - 0.01j - 100.0 * 2e-4 * 0.2j, delta=1e-12)
        loaded = model.rail_ripple(0.05 - 0.01j, 0.2j, -100.0, 2e-4, 2e-3)
        self.assertAlmostEqual(loaded, found / 1.2, delta=1e-12)

    def test_one_pole_step_response(self):
        tau, instant, settled = 30e-9, -100e-12, -50e-12
        after = np.arange(0, 8 * tau, PERIOD)
        response = settled + (instant - settled) * np.exp(-after / tau)
        for frequency in (1e5, 1 / (2 * math.pi * tau), 10e6, 50e6):
            with self.subTest(frequency=frequency):
                expected = settled + (instant - settled) * 1j * 2 * math.pi * frequency * tau / (
                    1 + 1j * 2 * math.pi * frequency * tau)
                found = model.step_to_frequency(after, response, frequency)
                self.assertLess(abs(found - expected), 0.02 * abs(expected))

    def test_bad_step_responses_fail(self):
        after = np.arange(0, 100e-9, PERIOD)
        for name, times in (("too few", after[:10]), ("falling", after[::-1]), ("before the step", after - 5e-9)):
            with self.subTest(name), self.assertRaises(model.ModelError):
                model.step_to_frequency(times, np.zeros(len(times)), 10e6)

    def test_noise_am(self):
        self.assertAlmostEqual(model.noise_am_dbc(1.0 + 0.3j, 1e-3), 10 * math.log10(1e-6 / 2), delta=1e-9)


# ==============================================================================
# Operating point
# ==============================================================================

def solved():
    """A made-up stage on the load line V = 0.6 - 300 I, with VDD 1.2 V and RD 15 ohm."""
    still = switch(r_high=0.0, r_low=0.0, fall_at=0.0)
    per_rail = replace(still, r_high=-4.0, r_low=-3.0)
    per_ddd = replace(still, r_high=-6.0, rise_at=-20e-12, fall_at=-15e-12)
    base = switch(rise_at=40e-12, fall_at=40e-12 + 0.48 * PERIOD, rise_time=25e-12, fall_time=30e-12, charge=0.3e-12)
    stage = model.Stage(0.4, 1.165, base, per_rail, per_ddd, i_ddd=2e-3, g_ddd=4e-3)
    line = model.load_line([0.0, 2e-3], [0.6, 0.0])
    return (stage, *model.operating_point(stage, MATCH, CARRIER, line, 1.2, 15.0))


class OperatingPoint(unittest.TestCase):
    def test_slopes_hold_within_their_span(self):
        stage, _, _ = solved()
        bounded = replace(stage, span_rail=0.02, span_ddd=0.01)
        for asked, held in (((0.41, 1.17), (0.41, 1.17)), ((0.9, 1.5), (0.42, 1.175)), ((0.0, 0.5), (0.38, 1.155))):
            with self.subTest(asked=asked):
                found, expected = bounded.at(*asked), stage.at(*held)
                for name in model.Switch.__dataclass_fields__:
                    self.assertAlmostEqual(getattr(found, name), getattr(expected, name), delta=1e-15, msg=name)

    def test_load_line_interpolates(self):
        rail = model.load_line([0.0, 1e-3, 2e-3], [0.5, 0.45, 0.35])
        self.assertAlmostEqual(rail(1.5e-3), 0.40, delta=1e-12)

    def test_clipped_outside_the_line(self):
        rail = model.load_line([0.0, 1e-3], [0.5, 0.45])
        self.assertEqual(rail(-1e-6, clip=True), 0.5)
        self.assertEqual(rail(2e-3, clip=True), 0.45)
        with self.assertRaises(model.ModelError):
            rail(2e-3)

    def test_bad_load_lines_fail(self):
        cases = {"one point": ([1e-3], [0.5]), "falling currents": ([2e-3, 1e-3], [0.5, 0.4]),
                 "repeated current": ([0.0, 1e-3, 1e-3], [0.5, 0.45, 0.4]), "rising rail": ([0.0, 1e-3], [0.5, 0.52])}
        for name, (currents, voltages) in cases.items():
            with self.subTest(name), self.assertRaises(model.ModelError):
                model.load_line(currents, voltages)
        rail = model.load_line([0.0, 1e-3], [0.5, 0.45])
        for current in (-1e-6, 1.1e-3):
            with self.subTest(current=current), self.assertRaises(model.ModelError):
                rail(current)

    def test_rail_meets_load_line(self):
        stage, v_rail, v_ddd = solved()
        current = model.output_stage(v_rail, stage.at(v_rail, v_ddd), MATCH, CARRIER).rail_current
        self.assertAlmostEqual(v_rail, 0.6 - 300 * current, delta=1e-4)

    def test_vddd_meets_filter_drop(self):
        _, _, v_ddd = solved()
        self.assertAlmostEqual(v_ddd, 1.2 - 15.0 * (2e-3 + 4e-3 * (v_ddd - 1.165)), delta=1e-9)


# ==============================================================================
# Bench helpers
# ==============================================================================

DELAY = 123.4e-12


def trapezoid_wave(rise, fall, periods=20, step=0.25e-12):
    """A 0-to-1 trapezoid with its rise at the start of each period and its fall at the middle."""
    time = np.arange(0, periods * PERIOD, step)
    phase = (time % PERIOD) / PERIOD
    return time, np.interp(phase, [0, rise / PERIOD, 0.5, 0.5 + fall / PERIOD, 1], [0, 1, 1, 0, 0])


def delayed_sine():
    time = np.cumsum(np.random.default_rng(1).uniform(0.5e-12, 1.5e-12, 20000))
    return time, np.sin(OMEGA * (time - DELAY))


class Bench(unittest.TestCase):
    def test_match_check(self):
        checked = [CARRIER, 2 * CARRIER, 3 * CARRIER]
        exact = [(model.impedance(TRAP, f), model.transfer(TRAP, f)) for f in checked]
        modelbench.check_match(TRAP, checked, exact)
        near = [(z * 1.005, t * (1 - 0.005j)) for z, t in exact]
        modelbench.check_match(TRAP, checked, near)
        bad = {
            "impedance 2 % off": [(exact[0][0] * 1.02, exact[0][1])] + exact[1:],
            "transfer halved at 2f": exact[:1] + [(exact[1][0], exact[1][1] / 2)] + exact[2:],
            "transfer of swapped sign at 3f": exact[:2] + [(exact[2][0], -exact[2][1])],
            "no trap in the equations": exact,
            "missing point": exact[:2],
            "non-finite": exact[:2] + [(complex(math.nan, 0.0), exact[2][1])],
            "zero transfer": exact[:2] + [(exact[2][0], 0j)],
        }
        for name, simulated in bad.items():
            match = replace(TRAP, lt=0.0, rlt=0.0) if name == "no trap in the equations" else TRAP
            with self.subTest(name), self.assertRaises(modelbench.BenchError):
                modelbench.check_match(match, checked, simulated)
        with self.assertRaises(modelbench.BenchError):
            modelbench.check_match(TRAP, [], [])

    def test_crossings_of_a_sine(self):
        time, values = delayed_sine()
        rising = modelbench.crossings(time, values, 0.0, True)
        falling = modelbench.crossings(time, values, 0.0, False)
        np.testing.assert_allclose(rising, DELAY + PERIOD * np.arange(len(rising)), atol=0.1e-12)
        np.testing.assert_allclose(falling, DELAY + PERIOD * (np.arange(len(falling)) + 0.5), atol=0.1e-12)

    def test_phase_time(self):
        time, values = delayed_sine()
        found = modelbench.phase_time(modelbench.crossings(time, values, 0.5, True), CARRIER)
        self.assertAlmostEqual(found, DELAY + PERIOD / 12, delta=0.1e-12)

    def test_phase_time_needs_three_crossings(self):
        with self.assertRaises(modelbench.BenchError):
            modelbench.phase_time(np.array([1e-9, 1e-9 + PERIOD]), CARRIER)

    def test_difference(self):
        slope = modelbench.difference(switch(r_high=3.0), switch(r_high=3.2, rise_time=2e-12), 0.02)
        self.assertAlmostEqual(slope.r_high, 10.0, delta=1e-9)
        self.assertAlmostEqual(slope.rise_time, 1e-10, delta=1e-20)
        self.assertEqual(slope.r_low, 0.0)

    def test_edge_time_of_a_clean_trapezoid(self):
        # Unequal edges in both orders, so that a swapped direction shows.
        for rise, fall in ((30e-12, 80e-12), (80e-12, 30e-12)):
            with self.subTest(rise=rise, fall=fall):
                time, wave = trapezoid_wave(rise, fall)
                self.assertAlmostEqual(modelbench.edge_time(time, 0.4 * wave, 0.4, True, CARRIER), rise, delta=0.2e-12)
                self.assertAlmostEqual(modelbench.edge_time(time, 0.4 * wave, 0.4, False, CARRIER), fall, delta=0.2e-12)

    def test_edge_time_with_a_wiggle(self):
        time, wave = trapezoid_wave(30e-12, 80e-12)
        phase = (time % PERIOD) / PERIOD
        low = phase > 0.5 + 80e-12 / PERIOD
        wiggle = 0.06 * np.sin(2 * math.pi * 3 * phase) * low + 0.17 * low
        self.assertAlmostEqual(modelbench.edge_time(time, wave + wiggle, 1.0, True, CARRIER), 30e-12, delta=0.2e-12)
        self.assertAlmostEqual(modelbench.edge_time(time, wave + wiggle, 1.0, False, CARRIER), 80e-12, delta=0.2e-12)

    def test_edge_time_with_a_shoulder(self):
        # The fall stops on a shoulder just above or just below 20%, and the
        # rise on one near 80%, as SW does on the switches' drop.
        for level in (0.204, 0.196):
            with self.subTest(level=level):
                time = np.arange(0, 20 * PERIOD, 0.25e-12)
                phase = (time % PERIOD) / PERIOD
                rise, fall, shelf = 30e-12 / PERIOD, 80e-12 / PERIOD, 40e-12 / PERIOD
                top = 1 - level
                corners = [0, top * rise, top * rise + shelf, rise + shelf, 0.5, 0.5 + (1 - level) * fall,
                           0.5 + (1 - level) * fall + shelf, 0.5 + fall + shelf, 1]
                wave = np.interp(phase, corners, [0, top, top + 0.01, 1, 1, level, level + 0.01, 0, 0])
                self.assertAlmostEqual(modelbench.edge_time(time, wave, 1.0, True, CARRIER), 30e-12, delta=0.5e-12)
                self.assertAlmostEqual(modelbench.edge_time(time, wave, 1.0, False, CARRIER), 80e-12, delta=0.5e-12)

    def test_edge_time_counts_a_doubled_crossing_once(self):
        time, wave = trapezoid_wave(30e-12, 80e-12)
        phase = (time % PERIOD) / PERIOD
        middle = 0.5 + 40e-12 / PERIOD
        bump = 0.03 * np.exp(-(((phase - middle) * PERIOD / 2e-12) ** 2))
        self.assertAlmostEqual(modelbench.edge_time(time, wave + bump, 1.0, False, CARRIER), 80e-12, delta=1e-12)

    def test_bad_records_fail(self):
        time, wave = trapezoid_wave(30e-12, 80e-12)
        noise = np.random.default_rng(3).uniform(0.0, 1.0, len(time))
        garbled = wave.copy()
        garbled[1000] = math.nan
        cases = {"two periods": (time[time < 2 * PERIOD], wave[time < 2 * PERIOD]),
                 "noise": (time, noise),
                 "not a number": (time, garbled),
                 "time running back": (time[::-1], wave),
                 "lengths differ": (time, wave[:-1]),
                 "flat": (time, np.full(len(time), 0.5))}
        for name, (times, values) in cases.items():
            with self.subTest(name), self.assertRaises(modelbench.BenchError):
                modelbench.edge_time(times, values, 1.0, True, CARRIER)
        for top, frequency in ((0.0, CARRIER), (1.0, 0.0)):
            with self.subTest(top=top, frequency=frequency), self.assertRaises(modelbench.BenchError):
                modelbench.edge_time(time, wave, top, False, frequency)

    def test_period_phasors(self):
        # The carrier's amplitude rises by 10% and its delay by 2 ps at 15 ns.
        time = np.cumsum(np.random.default_rng(7).uniform(0.5e-12, 8e-12, 6000))
        later = time > 15e-9
        values = np.where(later, 0.44, 0.4) * np.sin(OMEGA * (time - DELAY - np.where(later, 2e-12, 0.0)))
        middles, phasors = modelbench.period_phasors(time, values, CARRIER, 1e-9)
        np.testing.assert_allclose(np.diff(middles), PERIOD, rtol=1e-9)
        before, after = middles < 15e-9 - PERIOD, middles > 15e-9 + PERIOD
        np.testing.assert_allclose(np.abs(phasors[before]), 0.4, rtol=2e-3)
        np.testing.assert_allclose(np.abs(phasors[after]), 0.44, rtol=2e-3)
        turn = np.angle(phasors[after][0] / phasors[before][0])
        self.assertAlmostEqual(-turn / OMEGA, 2e-12, delta=0.1e-12)
        self.assertAlmostEqual(phasors[before][0] / 0.4, -1j * np.exp(-1j * OMEGA * DELAY), delta=2e-3)
        with self.assertRaises(modelbench.BenchError):
            modelbench.period_phasors(time[time < 2e-9], values[time < 2e-9], CARRIER, 1e-9)

    def test_step_response(self):
        rises = modelbench.STEP_AT - 3e-9 + PERIOD * np.arange(200)
        reference = (rises, rises + 0.2 * PERIOD)
        moved = np.where(rises > modelbench.STEP_AT + modelbench.STEP_EDGE, 1e-12, 0.0)
        after, response = modelbench.step_response(reference, (rises, rises + 0.2 * PERIOD + moved), CARRIER,
                                                    modelbench.DDD_STEP)
        self.assertGreaterEqual(after[0], 0.0)
        self.assertAlmostEqual(response[-1], 1e-12 / modelbench.DDD_STEP, delta=1e-15)
        with self.assertRaises(modelbench.BenchError):
            modelbench.step_response(reference, (rises + PERIOD / 2, rises), CARRIER, modelbench.DDD_STEP)

    def test_carrier_response(self):
        middles = modelbench.STEP_AT - 3e-9 + PERIOD * (np.arange(200) + 0.5)
        reference = (middles, np.full(200, 0.2 - 0.1j))
        later = middles > modelbench.STEP_AT + modelbench.STEP_EDGE
        moved = reference[1] * np.where(later, 1.01 * np.exp(-1j * OMEGA * 2e-12), 1.0)
        after, delay, gain = modelbench.carrier_response(reference, (middles, moved), CARRIER, 0.02)
        self.assertGreaterEqual(after[0], 0.0)
        self.assertAlmostEqual(delay[-1], 2e-12 / 0.02, delta=1e-15)
        self.assertAlmostEqual(gain[-1], math.log(1.01) / 0.02, delta=1e-9)
        np.testing.assert_allclose(delay, 2e-12 / 0.02, rtol=1e-9)
        for name, shifted in (("another period", (middles + PERIOD / 2, moved)),
                              ("no carrier", (middles, np.zeros(200, complex)))):
            with self.subTest(name), self.assertRaises(modelbench.BenchError):
                modelbench.carrier_response(reference, shifted, CARRIER, 0.02)

    def test_period_means(self):
        time = np.cumsum(np.random.default_rng(5).uniform(0.5e-12, 1.5e-12, 40000))
        values = 2e-3 + 1e-3 * np.sin(OMEGA * time) + np.where(time > 15e-9, 1e-4, 0.0)
        middles, means = modelbench.period_means(time, values, CARRIER, 1e-9)
        np.testing.assert_allclose(np.diff(middles), PERIOD, rtol=1e-9)
        settled = middles > 15e-9 + PERIOD
        np.testing.assert_allclose(means[settled], 2.1e-3, atol=2e-7)
        np.testing.assert_allclose(means[middles < 15e-9 - PERIOD], 2.0e-3, atol=2e-7)
        with self.assertRaises(modelbench.BenchError):
            modelbench.period_means(time[:1000], values[:1000], CARRIER, 0.0)

    def test_edited(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder, "deck.sp")
            deck.write_text("* deck\nvdd vdd 0 1.2\nrload ant 0 50\nrsrc ant 0 50\n")
            self.assertIn("vdd vdd 0 1.1", modelbench.edited(deck, [("1.2", "1.1")]))
            for old in ("1.3", "ant 0 50"):
                with self.subTest(old), self.assertRaises(modelbench.BenchError):
                    modelbench.edited(deck, [(old, "x")])


if __name__ == "__main__":
    unittest.main()
