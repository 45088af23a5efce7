# ------------------------------------------------------------------------------
# test_testbench.py : plain ngspice testbench figures against known signals
# ------------------------------------------------------------------------------

import cmath
import math
import os
import re
import shutil
import tempfile
import tomllib
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from orma import measure, testbench

CASES = Path(__file__).parent / "cases"
KNOWN = tomllib.loads((CASES / "testbench.toml").read_text())
DECK = Path(__file__).parent.parent / "testbench" / "orma_en_tb.sp"
RFIN_AMPLITUDE = 0.31


def simulator_time(start, stop, seed, step=3e-12):
    """Time points with uneven steps between 1 and 4 ps, as a transient gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step / 3, step * 4 / 3, int((stop - start) / step * 1.5))
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def columns_for(state, time, scale_current=1.0):
    """Every record column of a state, built from its known figures."""
    known = KNOWN[state]
    angle = 2 * math.pi * known["carrier"] * time
    flat = np.ones_like(time)
    if state == "standby":
        supply, reference = known["idd_na"] * 1e-9, known["iref_na"] * 1e-9
        vddd, rail, fg = known["vddd_mv"] * 1e-3, known["rail_mv"] * 1e-3, 0.0
    else:
        supply, reference = known["idd_ma"] * 1e-3, known["iref_ua"] * 1e-6
        vddd, rail = known["vddd_v"], known["rail_v"]
        fg = known.get("fg_v", 0.8)
    antenna = 0.0
    if "pout_dbm" in known:
        antenna = math.sqrt(2 * testbench.LOAD * 1e-3 * 10 ** (known["pout_dbm"] / 10))
    zin = complex(known.get("zin_re_ohm", 1e6), known.get("zin_im_ohm", 0.0))
    into = RFIN_AMPLITUDE / abs(zin) * np.cos(angle + 0.2 - cmath.phase(zin)) * scale_current
    return {
        testbench.ANT: antenna * (np.cos(angle + 0.5) + 0.05 * np.cos(2 * angle)) + 0.01,
        testbench.SUPPLY_CURRENT: -supply * (1 + 0.4 * np.cos(angle + 1.0) + 0.1 * np.sin(3 * angle)),
        testbench.REFERENCE_CURRENT: -reference * flat,
        testbench.RFIN: RFIN_AMPLITUDE * np.cos(angle + 0.2),
        testbench.CARRIER_CURRENT: -into,
        testbench.VDDD: vddd + 1e-3 * np.cos(angle),
        testbench.RAIL: rail + 5e-3 * np.sin(2 * angle),
        testbench.FG: fg * flat,
    }


def write_record(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    np.savetxt(path, rows, fmt="%.10e", header=" ".join(names), comments="")


def make_run(folder, log_text=None, **changes):
    """A run folder as the deck leaves it, from the known states."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for seed, state in enumerate(KNOWN):
        known = KNOWN[state]
        time = simulator_time(known["start"] - 2e-9, known["stop"], seed)
        columns = columns_for(state, time, **changes.get(state, {}))
        write_record(folder / f"{state}.txt", time, columns)
    shutil.copy(CASES / "testbench_states.txt", folder / testbench.STATES)
    (folder / testbench.LOG).write_text(log_text if log_text is not None else (CASES / "testbench.log").read_text())
    return folder


def log_with(old, new):
    text = (CASES / "testbench.log").read_text()
    if old not in text:
        raise AssertionError(f"'{old}' is not in testbench.log")
    return text.replace(old, new, 1)


# ==============================================================================
# Impedance and power on a synthetic carrier
# ==============================================================================

class Carrier(unittest.TestCase):
    def setUp(self):
        known = KNOWN["tx_high_2441"]
        self.carrier, self.start, self.stop = known["carrier"], known["start"], known["stop"]
        self.zin = complex(known["zin_re_ohm"], known["zin_im_ohm"])
        self.time = simulator_time(self.start - 2e-9, self.stop, seed=7)
        self.columns = columns_for("tx_high_2441", self.time)

    def zin_of(self, current):
        return testbench.impedance(self.time, self.columns[testbench.RFIN], current, self.carrier, self.start, self.stop)

    def test_impedance(self):
        found = self.zin_of(-self.columns[testbench.CARRIER_CURRENT])
        self.assertLess(abs(found - self.zin) / abs(self.zin), 1e-3, f"{found:.2f} against {self.zin:.2f}")

    def test_doubled_current_is_caught(self):
        found = self.zin_of(-2 * self.columns[testbench.CARRIER_CURRENT])
        self.assertLess(abs(found - self.zin / 2) / abs(self.zin), 1e-3)
        self.assertGreater(abs(found - self.zin), testbench.AGREEMENT["ohm"] * 100)

    def test_source_current_sign(self):
        # i(vrf) flows out of RFIN's source, so taken as it is, Re Z comes out negative.
        found = self.zin_of(self.columns[testbench.CARRIER_CURRENT])
        self.assertLess(found.real, 0)
        self.assertGreater(abs(found - self.zin), 2 * abs(self.zin) * 0.99)

    def test_phase_of_the_voltage_does_not_matter(self):
        shifted = RFIN_AMPLITUDE * np.cos(2 * math.pi * self.carrier * self.time + 1.7)
        into = RFIN_AMPLITUDE / abs(self.zin) * np.cos(2 * math.pi * self.carrier * self.time + 1.7 - cmath.phase(self.zin))
        found = testbench.impedance(self.time, shifted, into, self.carrier, self.start, self.stop)
        self.assertLess(abs(found - self.zin) / abs(self.zin), 1e-3)

    def test_output_power(self):
        known = KNOWN["tx_high_2441"]["pout_dbm"]
        found = testbench.output_dbm(self.time, self.columns[testbench.ANT], self.carrier, self.start, self.stop)
        self.assertLess(abs(found - known), 0.005, f"{found:.4f} against {known:.4f}")

    def test_doubled_amplitude_is_caught(self):
        known = KNOWN["tx_high_2441"]["pout_dbm"]
        found = testbench.output_dbm(self.time, 2 * self.columns[testbench.ANT], self.carrier, self.start, self.stop)
        self.assertLess(abs(found - known - 6.02), 0.005)

    def test_phasor_of_a_sine(self):
        values = 0.25 * np.sin(2 * math.pi * self.carrier * self.time)
        found = testbench.phasor(self.time, values, self.carrier, self.start, self.stop)
        self.assertLess(abs(found - (-0.25j)), 1e-4)

    def test_no_current(self):
        with self.assertRaises(measure.RecordError):
            self.zin_of(np.zeros_like(self.time))


# ==============================================================================
# Runs checked against their records
# ==============================================================================

class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.run = Path(self.folder.name, "tt")

    def test_good_run(self):
        figures, settings = testbench.check(make_run(self.run), "tt")
        self.assertEqual(figures["tx_low_2480"]["zin_im_ohm"], KNOWN["tx_low_2480"]["zin_im_ohm"])
        self.assertTrue(settings["extracted"])

    def test_power_off_by_6_db(self):
        value = KNOWN["tx_high_2441"]["pout_dbm"]
        make_run(self.run, log_with(f"tx_high_2441.pout_dbm = {value:g}", f"tx_high_2441.pout_dbm = {value + 6.02:g}"))
        with self.assertRaisesRegex(testbench.TestbenchError, "tx_high_2441.pout_dbm"):
            testbench.check(self.run)

    def test_impedance_of_swapped_sign(self):
        value = KNOWN["tx_low_2402"]["zin_re_ohm"]
        make_run(self.run, log_with(f"tx_low_2402.zin_re_ohm = {value:g}", f"tx_low_2402.zin_re_ohm = {-value:g}"))
        with self.assertRaisesRegex(testbench.TestbenchError, "tx_low_2402.zin_re_ohm"):
            testbench.check(self.run)

    def test_record_with_doubled_current(self):
        make_run(self.run, tx_high_2480={"scale_current": 2.0})
        with self.assertRaisesRegex(testbench.TestbenchError, "tx_high_2480.zin_"):
            testbench.check(self.run)

    def test_missing_figure(self):
        make_run(self.run, log_with(f"idle_low.idd_ma = {KNOWN['idle_low']['idd_ma']:g}\n", ""))
        with self.assertRaisesRegex(testbench.TestbenchError, "no idle_low.idd_ma"):
            testbench.check(self.run)

    def test_empty_figure(self):
        value = KNOWN["standby"]["idd_na"]
        make_run(self.run, log_with(f"standby.idd_na = {value:g}", "standby.idd_na = "))
        with self.assertRaisesRegex(testbench.TestbenchError, "holds no number"):
            testbench.check(self.run)

    def test_garbled_figure(self):
        value = KNOWN["standby"]["idd_na"]
        make_run(self.run, log_with(f"standby.idd_na = {value:g}", f"standby.idd_na = {value:g}.5"))
        with self.assertRaisesRegex(testbench.TestbenchError, "holds no number"):
            testbench.check(self.run)

    def test_failed_measure(self):
        make_run(self.run, log_with("testbench: done", " meas tran idd avg i(vdd) from=2e-08 to=4e-08 failed!\ntestbench: done"))
        with self.assertRaisesRegex(testbench.TestbenchError, "failed!"):
            testbench.check(self.run)

    def test_unfinished_deck(self):
        make_run(self.run, log_with("testbench: done", ""))
        with self.assertRaisesRegex(testbench.TestbenchError, "did not reach its end"):
            testbench.check(self.run)

    def test_missing_record(self):
        make_run(self.run)
        (self.run / "tx_low_2441.txt").unlink()
        with self.assertRaisesRegex(testbench.TestbenchError, "tx_low_2441.txt"):
            testbench.check(self.run)

    def test_garbled_record(self):
        make_run(self.run)
        shutil.copy(CASES / "garbled_record.txt", self.run / "idle_high.txt")
        with self.assertRaises(testbench.TestbenchError):
            testbench.check(self.run)

    def test_missing_state_list(self):
        make_run(self.run)
        (self.run / testbench.STATES).unlink()
        with self.assertRaisesRegex(testbench.TestbenchError, "listed no state"):
            testbench.check(self.run)

    def test_wrong_corner(self):
        make_run(self.run)
        with self.assertRaisesRegex(testbench.TestbenchError, "not 70"):
            testbench.check(self.run, "ss_hot")

    def test_core_not_dropped(self):
        make_run(self.run, log_with("Warning: redefinition of .subckt orma_core, ignored", ""))
        with self.assertRaisesRegex(testbench.TestbenchError, "kept the schematic orma_core"):
            testbench.check(self.run)

    def test_table(self):
        make_run(self.run)
        text = testbench.table(self.folder.name, ["tt"])
        self.assertIn("extracted core", text)
        known = KNOWN["tx_high_2441"]
        zin = f"{known['zin_re_ohm']:.1f}-j{-known['zin_im_ohm']:.1f}"
        self.assertRegex(text, rf"RFIN impedance, high range, 2441 MHz \(ohm\) +{re.escape(zin)}\n")
        self.assertRegex(text, rf"Supply current, standby \(nA\) +{KNOWN['standby']['idd_na']:.2f}\n")
        self.assertRegex(text, rf"Output power, low range, 2480 MHz \(dBm\) +{KNOWN['tx_low_2480']['pout_dbm']:.2f}\n")

    def test_table_without_a_corner(self):
        make_run(self.run)
        with self.assertRaisesRegex(testbench.TestbenchError, "corner ss_cold was not run"):
            testbench.table(self.folder.name, ["tt", "ss_cold"])


# ==============================================================================
# Corner header and deck
# ==============================================================================

class Header(unittest.TestCase):
    def fake_kit(self, root):
        for folder, names in ((testbench.MODELS, ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib")),
                              (testbench.OSDI, testbench.OSDI_FILES)):
            Path(root, folder).mkdir(parents=True, exist_ok=True)
            for name in names:
                Path(root, folder, name).write_text("")

    def test_slow_hot_corner(self):
        with tempfile.TemporaryDirectory() as root, mock.patch.dict(os.environ, {"PDK_ROOT": root}):
            self.fake_kit(root)
            text = testbench.header("ss_hot", "schematic")
        self.assertIn('.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_ss\n', text)
        self.assertIn("cornerRES.lib\" res_wcs\n", text)
        self.assertIn("cornerCAP.lib\" cap_wcs\n", text)
        self.assertIn(".temp 70\n", text)
        self.assertIn(".param vdd=1.08 vref=0.6 celsius=70 extracted=0\n", text)
        self.assertNotIn(".include", text)

    def test_extracted_core(self):
        with tempfile.TemporaryDirectory() as root, mock.patch.dict(os.environ, {"PDK_ROOT": root}):
            self.fake_kit(root)
            netlist = Path(root, "orma_core.merged.spice")
            netlist.write_text(".subckt orma_core\n.ends\n")
            text = testbench.header("ff_cold", "extracted", netlist)
        self.assertIn(f'.include "{netlist.resolve()}"\n', text)
        self.assertIn("extracted=1", text)

    def test_missing_extracted_core(self):
        with tempfile.TemporaryDirectory() as root, mock.patch.dict(os.environ, {"PDK_ROOT": root}):
            self.fake_kit(root)
            with self.assertRaisesRegex(testbench.TestbenchError, "no extracted core"):
                testbench.header("tt", "extracted", Path(root, "none.spice"))

    def test_wrong_kit(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/nokit"}):
            with self.assertRaisesRegex(testbench.TestbenchError, "/nokit/ihp-sg13g2"):
                testbench.header("tt", "schematic")

    def test_unknown_corner(self):
        with self.assertRaisesRegex(testbench.TestbenchError, "no corner fs_cold"):
            testbench.header("fs_cold", "schematic")

    def test_deck_prints_every_figure(self):
        text = DECK.read_text()
        printed = set(re.findall(r'^\s*echo "(?:\{\$name\}|(standby))\.(\w+) = ', text, re.M))
        single = {name for state, name in printed if state == "standby"}
        looped = {name for state, name in printed if not state}
        self.assertEqual(single, set(testbench.FIGURES["standby"]))
        wanted = set(testbench.FIGURES["idle_high"]) | set(testbench.FIGURES["tx_high_2441"])
        self.assertEqual(looped, wanted)


if __name__ == "__main__":
    unittest.main()
