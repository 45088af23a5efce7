# ------------------------------------------------------------------------------
# test_measure.py : measurement code against known signals
# ------------------------------------------------------------------------------

import contextlib
import io
import math
import tempfile
import tomllib
import unittest
from pathlib import Path

import numpy as np

from orma import measure, post

CASES = Path(__file__).parent / "cases"
SIGNALS = tomllib.loads((CASES / "signals.toml").read_text())


def simulator_time(stop, seed, step=3e-12):
    """Time points with uneven steps between 1 and 4 ps, as a transient gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step / 3, step * 4 / 3, int(stop / step * 1.2))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def write_record(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    np.savetxt(path, rows, fmt="%.12e", header=" ".join(names), comments="")


def within(test, value, expected, tolerance, what):
    test.assertLessEqual(abs(value - expected), tolerance, f"{what}: {value:.4f} against {expected:.4f}")


# ==============================================================================
# Tones and harmonics
# ==============================================================================

def tone_record(case, stop=150e-9, scale=1.0):
    time = simulator_time(stop, seed=1)
    carrier, amplitude = case["carrier"], case["amplitude"] * scale
    values = amplitude * (np.cos(2 * math.pi * carrier * time)
                          + 10 ** (case["h2_dbc"] / 20) * np.cos(4 * math.pi * carrier * time + 0.7)
                          + 10 ** (case["h3_dbc"] / 20) * np.sin(6 * math.pi * carrier * time))
    return time, values + 0.05  # the DC at the antenna must not count


class Tones(unittest.TestCase):
    def test_power_and_harmonics(self):
        for case in SIGNALS["tone"]:
            time, values = tone_record(case)
            found = measure.harmonics(time, values, case["carrier"], 50e-9, time[-1])
            within(self, measure.dbm(found[1]), case["dbm"], 0.02, case["name"])
            within(self, measure.dbc(found[2], found[1]), case["h2_dbc"], 0.1, case["name"])
            within(self, measure.dbc(found[3], found[1]), case["h3_dbc"], 0.1, case["name"])

    def test_halved_amplitude_is_caught(self):
        case = SIGNALS["tone"][0]
        time, values = tone_record(case, scale=0.5)
        found = measure.dbm(measure.harmonics(time, values, case["carrier"], 50e-9, time[-1])[1])
        within(self, found, case["dbm"] - 6.02, 0.02, "halved amplitude")
        self.assertGreater(abs(found - case["dbm"]), 2.0, "a halved amplitude would pass a 2 dB window")


# ==============================================================================
# Sidebands
# ==============================================================================

def sideband_record(carrier, lsb_dbc, usb_dbc, stop=520e-9):
    time = simulator_time(stop, seed=2)
    offset = post.RIPPLE_HZ
    values = (0.1 * np.cos(2 * math.pi * carrier * time)
              + 0.1 * 10 ** (lsb_dbc / 20) * np.cos(2 * math.pi * (carrier - offset) * time + 0.3)
              + 0.1 * 10 ** (usb_dbc / 20) * np.cos(2 * math.pi * (carrier + offset) * time - 1.1))
    return time, values


class Sidebands(unittest.TestCase):
    def test_each_sideband_and_the_worse(self):
        for case in SIGNALS["sidebands"]:
            time, values = sideband_record(case["carrier"], case["lsb_dbc"], case["usb_dbc"])
            lower, upper = measure.sidebands(time, values, case["carrier"], post.RIPPLE_HZ, time[-1] - 400e-9, time[-1])
            within(self, lower, case["lsb_dbc"], 0.1, case["name"] + ", lower")
            within(self, upper, case["usb_dbc"], 0.1, case["name"] + ", upper")
            within(self, post.worse(lower, upper), -40.0, 0.1, case["name"] + ", worse")

    def test_worse_in_both_orders(self):
        self.assertEqual(post.worse(-40.0, -46.0), -40.0)
        self.assertEqual(post.worse(-46.0, -40.0), -40.0)

    def test_swapped_sidebands_are_told_apart(self):
        first, second = SIGNALS["sidebands"]
        time, values = sideband_record(first["carrier"], second["lsb_dbc"], second["usb_dbc"])
        lower, upper = measure.sidebands(time, values, first["carrier"], post.RIPPLE_HZ, time[-1] - 400e-9, time[-1])
        self.assertGreater(abs(lower - first["lsb_dbc"]), 5.0, "swapped sidebands read as the original")
        self.assertGreater(abs(upper - first["usb_dbc"]), 5.0, "swapped sidebands read as the original")

    def test_am_and_pm(self):
        for case in SIGNALS["modulation"]:
            time = simulator_time(520e-9, seed=3)
            offset, carrier = post.RIPPLE_HZ, case["carrier"]
            envelope = 1 + case["am_index"] * np.cos(2 * math.pi * offset * time)
            phase = case["pm_peak"] * np.cos(2 * math.pi * offset * time - math.radians(case["phase"]))
            values = 0.1 * envelope * np.cos(2 * math.pi * carrier * time + phase)
            lower, upper = measure.sidebands(time, values, carrier, offset, time[-1] - 400e-9, time[-1])
            within(self, lower, case["lsb_dbc"], 0.1, case["name"] + ", lower")
            within(self, upper, case["usb_dbc"], 0.1, case["name"] + ", upper")
        quadrature = SIGNALS["modulation"][0]
        self.assertGreater(abs(quadrature["usb_dbc"] - quadrature["lsb_dbc"]), 6.0)

    def test_am_and_pm_phasors(self):
        for case in SIGNALS["modulation"]:
            for sign in (1, -1):
                time = simulator_time(520e-9, seed=3)
                offset, carrier = post.RIPPLE_HZ, case["carrier"]
                lag = sign * math.radians(case["phase"])
                envelope = 1 + case["am_index"] * np.cos(2 * math.pi * offset * time)
                phase = case["pm_peak"] * np.cos(2 * math.pi * offset * time - lag)
                values = 0.1 * envelope * np.cos(2 * math.pi * carrier * time + phase)
                am, pm = measure.modulation(time, values, carrier, offset, time[-1] - 400e-9, time[-1])
                what = f"{case['name']}, phase {sign * case['phase']} degrees"
                within(self, abs(am), case["am_index"], 0.02 * case["am_index"], what + ", AM")
                within(self, abs(pm), case["pm_peak"], 0.02 * case["pm_peak"], what + ", PM")
                within(self, math.degrees(np.angle(pm / am)), -math.degrees(lag), 2.0, what + ", PM against AM")


# ==============================================================================
# Settling and overshoot
# ==============================================================================

class Transients(unittest.TestCase):
    def test_overshoot_with_carrier_ripple(self):
        case = SIGNALS["step"][0]
        time = simulator_time(400e-9, seed=4)
        zeta = -math.log(case["overshoot"] / 100) / math.hypot(math.pi, math.log(case["overshoot"] / 100))
        omega = 2 * math.pi * case["natural_hz"]
        damped = omega * math.sqrt(1 - zeta ** 2)
        after = np.maximum(time - 150e-9, 0)
        response = 1 - np.exp(-zeta * omega * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after))
        rail = case["initial"] + (case["final"] - case["initial"]) * response
        rail = rail + case["ripple"] * np.sin(2 * math.pi * case["carrier"] * time)
        found, step = measure.overshoot(time, rail, case["carrier"], 150e-9, 90e-9, time[-1], 30e-9)
        within(self, found, case["overshoot"], 1.0, case["name"])
        within(self, step * 1e3, (case["final"] - case["initial"]) * 1e3, 0.05, "step")
        raw = (rail[time > 150e-9].min() - case["final"]) / (case["final"] - case["initial"]) * 100
        self.assertGreater(raw, 2 * case["overshoot"], "the ripple should spoil an unaveraged reading")

    def test_settle_time(self):
        for case in SIGNALS["settle"]:
            time = simulator_time(600e-9, seed=5)
            start, end = 10 ** (case["before"] / 20), 10 ** (case["after"] / 20)
            amplitude = np.where(time < 100e-9, start, end + (start - end) * np.exp(-(time - 100e-9) / case["tau"]))
            values = 0.1 * amplitude * np.cos(2 * math.pi * case["carrier"] * time)
            found = measure.settle_time(time, values, case["carrier"], 100e-9, 80e-9, time[-1], 50e-9)
            bound = 10 ** ((-1 if end > start else 1) / 20)
            expected = case["tau"] * math.log(abs(start - end) / abs(end * bound - end))
            within(self, found * 1e9, expected * 1e9, 1.0, case["name"])

    def test_unsettled_record_fails(self):
        time = simulator_time(300e-9, seed=6)
        values = 0.1 * np.exp(-time / 100e-9) * np.cos(2 * math.pi * 2.441e9 * time)
        with self.assertRaises(measure.RecordError):
            measure.settle_time(time, values, 2.441e9, 0.0, 0.0, time[-1], 50e-9)


# ==============================================================================
# Storage
# ==============================================================================

class Storage(unittest.TestCase):
    def test_charge_of_each_node_and_the_share(self):
        time = simulator_time(200e-9, seed=9)
        carrier, start, stop = 2.441e9, 100e-9, time[-1]
        slope = -0.01 / 1e-6
        vddd = 1.165 + slope * time + 0.004 * np.sin(2 * math.pi * carrier * time)
        rail = 0.33 - 2 * slope * time + 0.02 * np.cos(2 * math.pi * carrier * time)
        current = 2.5e-3 + 1e-3 * np.sin(2 * math.pi * carrier * time)
        capacitance = {"vddd": 3.8e-9, "rail": 40e-12}
        share, stored = measure.storage_share(time, {"vddd": vddd, "rail": rail}, capacitance, current,
                                              1 / carrier, start, stop)
        span = stop - start - 1 / carrier
        within(self, stored["vddd"] * 1e12, 3.8e-9 * slope * span * 1e12, 0.01, "CD's charge in pC")
        within(self, stored["rail"] * 1e12, -40e-12 * 2 * slope * span * 1e12, 0.001, "CR's charge in pC")
        drawn = 2.5e-3 * (stop - start)
        expected = (abs(stored["vddd"]) + abs(stored["rail"])) / drawn * 100
        within(self, share, expected, 0.01, "share")
        within(self, share, (3.8e-9 + 80e-12) * abs(slope) * span / drawn * 100, 0.02, "share from the slopes")

    def test_opposite_charges_do_not_cancel(self):
        time = simulator_time(120e-9, seed=10)
        up, down = 0.3 + 1e4 * time, 0.9 - 1e4 * time
        current = np.full_like(time, 1e-3)
        for first, second in ((up, down), (down, up)):
            share, stored = measure.storage_share(time, {"a": first, "b": second}, {"a": 1e-9, "b": 1e-9},
                                                  current, 1e-9, 20e-9, 120e-9)
            self.assertAlmostEqual(stored["a"], -stored["b"], delta=1e-15)
            within(self, share, 2 * 1e-9 * 1e4 * 99e-9 / (1e-3 * 100e-9) * 100, 0.05, "both charges by magnitude")

    def test_bad_inputs_fail(self):
        time = simulator_time(100e-9, seed=11)
        flat, current = np.full_like(time, 1.0), np.full_like(time, 1e-3)
        cases = {
            "capacitance missing": ({"a": flat}, {"b": 1e-9}, current, 1e-9, 10e-9, 90e-9),
            "no charge drawn": ({"a": flat}, {"a": 1e-9}, -current, 1e-9, 10e-9, 90e-9),
            "window shorter than two periods": ({"a": flat}, {"a": 1e-9}, current, 50e-9, 10e-9, 90e-9),
            "window outside the record": ({"a": flat}, {"a": 1e-9}, current, 1e-9, 10e-9, 150e-9),
        }
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(measure.RecordError):
                measure.storage_share(time, *arguments)


# ==============================================================================
# Records
# ==============================================================================

class Records(unittest.TestCase):
    def test_bad_records_fail(self):
        for name in ("garbled_record.txt", "short_record.txt", "no_column_record.txt", "nan_record.txt", "absent_record.txt"):
            with self.subTest(name), self.assertRaises(measure.RecordError):
                measure.read_record(CASES / name, ["v(ant)", "i(vdd)"])

    def test_window_outside_record_fails(self):
        time = simulator_time(50e-9, seed=7)
        with self.assertRaises(measure.RecordError):
            measure.harmonics(time, np.cos(2 * math.pi * 2.441e9 * time), 2.441e9, -10e-9, 40e-9)

    def test_post_reads_power_runs(self):
        case = SIGNALS["tone"][0]
        with tempfile.TemporaryDirectory() as folder:
            time, values = tone_record(case)
            steady = np.ones_like(time)
            vddd = 1.165 - 1e4 * (time - 100e-9)
            write_record(Path(folder, "power1.txt"), time, {
                "v(ant)": values, "i(vdd)": -2e-3 * steady, "v(vdd)": 1.2 * steady,
                "v(xorma.xpa.vddd)": vddd, "v(xorma.xpa.rail)": 0.32 * steady, "v(xorma.xpa.fg)": 0.9 * steady})
            Path(folder, "runs.txt").write_text(f"power1.txt {case['carrier']} 1 0.4\n")
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                post.power(folder)
            figures = dict(line.split(" = ") for line in printed.getvalue().splitlines())
            within(self, float(figures["pout_high_dbm"]), -10.0, 0.02, "pout_high_dbm")
            within(self, float(figures["h2_high_dbm"]), -40.0, 0.1, "h2_high_dbm")
            within(self, float(figures["h3_high_dbm"]), -50.0, 0.1, "h3_high_dbm")
            within(self, float(figures["psupply_high_mw"]), 2.4, 0.001, "psupply_high_mw")
            within(self, float(figures["eff_high_pct"]), 100 * 0.1 / 2.4, 0.01, "eff_high_pct")
            within(self, float(figures["isupply_high_ma"]), 2.0, 0.001, "isupply_high_ma")
            window = post.POWER_WINDOW
            start = time[-1] - window
            expected = 3.8e-9 * 1e4 * (window - 1 / case["carrier"]) / (2e-3 * window) * 100
            within(self, float(figures["storage_pct"]), expected, 0.01, "storage_pct")

    def test_run_settings(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "runs.txt").write_text("\nripple1.txt 2.441e9 1 0.4 fripple=1e6 window=2e-6\n")
            found = post.runs(folder, "ripple", ("fripple", "window"))
            self.assertEqual(len(found), 1)
            self.assertEqual(found[0][4], {"fripple": 1e6, "window": 2e-6})
            for line in ("ripple1.txt 2.441e9 1 0.4 window=2e-6 fripple=1e6",
                         "ripple1.txt 2.441e9 1 0.4 fripple=1e6",
                         "ripple1.txt 2.441e9 1 0.4 fripple=fast window=2e-6",
                         "ripple1.txt 2.441e9 1 0.4 fripple window=2e-6"):
                Path(folder, "runs.txt").write_text(line + "\n")
                with self.subTest(line), self.assertRaises(measure.RecordError):
                    post.runs(folder, "ripple", ("fripple", "window"))
            Path(folder, "runs.txt").write_text("\n\n")
            with self.assertRaises(measure.RecordError):
                post.runs(folder, "ripple", ("fripple", "window"))

    def test_post_reads_pause_run(self):
        carrier = 2.441e9
        with tempfile.TemporaryDirectory() as folder:
            time = simulator_time(600e-9, seed=12)
            amplitude = np.where((time > post.PAUSE_OFF) & (time < post.PAUSE_ON), 0.0, 0.1)
            recovery = time >= post.PAUSE_ON
            amplitude[recovery] = 0.1 * (1 + 0.5 * np.exp(-(time[recovery] - post.PAUSE_ON) / 30e-9))
            current = np.where((time > post.PAUSE_OFF) & (time < post.PAUSE_ON), -0.6e-3, -2.4e-3)
            write_record(Path(folder, "pause1.txt"), time, {
                "v(ant)": amplitude * np.cos(2 * math.pi * carrier * time), "i(vdd)": current,
                "v(xorma.xpa.rail)": np.full_like(time, 0.5)})
            Path(folder, "runs.txt").write_text(f"pause1.txt {carrier} 1 0.4\n")
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                post.pause(folder)
            figures = dict(line.split(" = ") for line in printed.getvalue().splitlines())
            expected = 30e-9 * math.log(0.5 / (10 ** (1 / 20) - 1))
            within(self, float(figures["settle_ns"]), expected * 1e9, 1.0, "settle_ns")
            within(self, float(figures["idle_ma"]), 0.6, 0.001, "idle_ma")

    def test_sweep_table_keeps_failures(self):
        with tempfile.TemporaryDirectory() as folder:
            good = Path(folder, "tt_fc_2441000000.0_fripple_1000000.0")
            bad = Path(folder, "ss_hot_fc_2441000000.0_fripple_1000000.0")
            good.mkdir()
            bad.mkdir()
            line = "ripple{} 2.441e9 1 {} fripple=1e6 window=2e-6\n"
            Path(good, "runs.txt").write_text(line.format(1, 0.4) + line.format(2, 0.2))
            Path(bad, "runs.txt").write_text(line.format(1, 0.4))
            figures = "lsb_dbc = {}\nusb_dbc = {}\nspur_dbc = {}\nspur_400mv_dbc = -1\nstorage_pct = 0.01\n"
            Path(good, "post.log").write_text(figures.format(-45, -41, -41) + figures.format(-39, -47, -39))
            rows = {(row[0], row[3]): row[4] for row in post.sweep_rows(folder)}
            self.assertEqual(rows[("tt", 0.4)]["lsb_dbc"], -45)
            self.assertEqual(rows[("tt", 0.4)]["spur_dbc"], -41)
            self.assertEqual(rows[("tt", 0.2)]["usb_dbc"], -47)
            self.assertEqual(rows[("tt", 0.2)]["spur_dbc"], -39)
            self.assertTrue(rows[("ss_hot", 0.4)].startswith("failed"))

    def test_post_without_run_list_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(post.main(["post", "power", folder]), 1)
            Path(folder, "runs.txt").write_text("power1.txt 2.441e9 high\n")
            self.assertEqual(post.main(["post", "power", folder]), 1)


if __name__ == "__main__":
    unittest.main()
