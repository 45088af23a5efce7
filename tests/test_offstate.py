# ------------------------------------------------------------------------------
# test_offstate.py : standby and wake-up figures against known signals
# ------------------------------------------------------------------------------

import contextlib
import io
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from orma import measure, post
from test_measure import simulator_time, within, write_record

CARRIER = 2.441e9


def amplitude_of(dbm):
    return math.sqrt(2 * 50 * 10 ** (dbm / 10) * 1e-3)


def figures(bench, folder):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        bench(folder)
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.getvalue().splitlines())}


# ==============================================================================
# Standby
# ==============================================================================

def standby_record(folder, dbm=-65.0, supply=-40e-9, reference=-6e-9, slope=0.0, drop=()):
    time = simulator_time(40e-9, seed=21)
    flat = np.ones_like(time)
    columns = {
        "v(ant)": amplitude_of(dbm) * np.cos(2 * math.pi * CARRIER * time + 0.3),
        "i(vdd)": supply * flat + slope * (time - 30.17e-9), "i(vref)": reference * flat,
        "v(xorma.vddd)": -1e-5 - 1e-3 * time, "v(xorma.rail)": 0 * flat, "v(xorma.fg)": 0 * flat}
    for name in drop:
        del columns[name]
    write_record(Path(folder, "standby1.txt"), time, columns)
    Path(folder, "runs.txt").write_text(f"standby1.txt {CARRIER} 1 0.4\n")


class Standby(unittest.TestCase):

    def test_currents_output_and_drift(self):
        with tempfile.TemporaryDirectory() as folder:
            standby_record(folder, slope=-1e-1)
            found = figures(post.standby, folder)
        within(self, found["ivdd_na"], 40.0, 0.05, "ivdd_na")
        within(self, found["ivref_na"], 6.0, 0.01, "ivref_na")
        within(self, found["istandby_na"], 46.0, 0.05, "istandby_na")
        within(self, found["pout_dbm"], -65.0, 0.05, "pout_dbm")
        # the current rises by 1 nA over the window's 19.7 ns, half of it between the halves' means
        within(self, found["drift_pct"], 100 * 0.1 * 19.66e-9 / 2 / 46e-9, 0.2, "drift_pct")
        within(self, found["held_vddd_fc"], -3.8e-9 * 1e-3 * (19.66e-9 - 1 / CARRIER) * 1e15, 0.5, "held_vddd_fc")

    def test_doubled_output_reads_6_db_up(self):
        with tempfile.TemporaryDirectory() as folder:
            standby_record(folder, dbm=-65.0 + 20 * math.log10(2))
            found = figures(post.standby, folder)
        within(self, found["pout_dbm"], -58.98, 0.05, "pout_dbm")

    def test_supply_and_reference_are_not_swapped(self):
        with tempfile.TemporaryDirectory() as folder:
            standby_record(folder, supply=-6e-9, reference=-40e-9)
            found = figures(post.standby, folder)
        within(self, found["ivdd_na"], 6.0, 0.01, "ivdd_na")
        within(self, found["ivref_na"], 40.0, 0.05, "ivref_na")

    def test_missing_reference_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            standby_record(folder, drop=("i(vref)",))
            with self.assertRaises(measure.RecordError):
                figures(post.standby, folder)


# ==============================================================================
# Wake-up and shutdown
# ==============================================================================

RISE, FALL, SETTLE = 5e-9, 400e-9, 50e-9


def wake_record(folder, rise=RISE, fall=FALL, stop=1.46e-6, peak=-8e-3, off_dbm=-70.0):
    time = simulator_time(stop, seed=22, step=4e-12)
    on = (time >= rise) & (time < fall)
    envelope = np.where(on, amplitude_of(-10.0) * (1 - np.exp(-(time - rise) / SETTLE)), amplitude_of(off_dbm))
    hump = np.where(on, peak * np.sin(math.pi * np.clip((time - rise) / 200e-9, 0, 1)), 0.0)
    current = hump + np.where(on, -2.4e-3 * (1 - np.exp(-(time - rise) / SETTLE)), 0.0)
    flat = np.ones_like(time)
    write_record(Path(folder, "wake1.txt"), time, {
        "v(ant)": envelope * np.cos(2 * math.pi * CARRIER * time), "i(vdd)": current, "i(vref)": -17e-6 * flat,
        "v(xorma.vddd)": 1.16 * on, "v(xorma.rail)": 0.36 * on, "v(xorma.fg)": 0.8 * on})
    Path(folder, "runs.txt").write_text(f"wake1.txt {CARRIER} 1 0.4 rise={rise} fall={fall}\n")


class Wake(unittest.TestCase):

    def test_time_inrush_final_and_shutdown(self):
        with tempfile.TemporaryDirectory() as folder:
            wake_record(folder)
            found = figures(post.wake, folder)
        expected = SETTLE * -math.log(1 - 10 ** (-1 / 20))
        within(self, found["wake_ns"], expected * 1e9, 1.0, "wake_ns")
        within(self, found["pout_high_dbm"], -10.0, 0.05, "pout_high_dbm")
        within(self, found["off_dbm"], -70.0, 0.05, "off_dbm")
        self.assertGreater(found["inrush_ma"], 8.0)
        self.assertLess(found["inrush_ma"], 10.4)

    def test_halved_inrush_reads_half(self):
        with tempfile.TemporaryDirectory() as folder:
            wake_record(folder, peak=-4e-3)
            half = figures(post.wake, folder)["inrush_ma"]
            wake_record(folder, peak=-8e-3)
            full = figures(post.wake, folder)["inrush_ma"]
        self.assertLess(half, 0.65 * full)

    def test_record_ending_before_the_shutdown_window_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            wake_record(folder, stop=1.3e-6)
            with self.assertRaises(measure.RecordError):
                figures(post.wake, folder)

    def test_swapped_edges_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            wake_record(folder)
            Path(folder, "runs.txt").write_text(f"wake1.txt {CARRIER} 1 0.4 rise={FALL} fall={RISE}\n")
            with self.assertRaises(measure.RecordError):
                figures(post.wake, folder)


if __name__ == "__main__":
    unittest.main()
