# ------------------------------------------------------------------------------
# test_rc.py : comparison of the resistance extraction's power runs
# ------------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rc  # noqa: E402


def block(word, level, pout, h2):
    return (f"pout_{word}_dbm = {pout}\nh2_{word}_dbc = {h2}\nh3_{word}_dbc = -50\n"
            f"pout_{word}_{level}mv_dbm = {pout}\nstorage_pct = 0.1\n")


def log(high_400=-10.0, h2=-30.0, low_200=-20.0):
    return ("start 1: vddd 1.17 rail 0.36\n" + block("high", 400, high_400, h2) + block("low", 400, -19.5, -40)
            + block("low", 200, low_200, -41) + block("high", 200, -10.4, -29))


def folder_with(root, name, points):
    for point, text in points.items():
        run = os.path.join(root, name, "spec", "power", point)
        os.makedirs(run)
        with open(os.path.join(run, "post.log"), "w") as handle:
            handle.write(text)
    return os.path.join(root, name)


class TestCases(unittest.TestCase):

    def test_blocks_by_range_and_level(self):
        found = rc.cases(log())
        self.assertEqual(set(found), {("high", 400), ("low", 400), ("low", 200), ("high", 200)})
        self.assertEqual(found[("high", 200)]["pout_high_dbm"], -10.4)
        self.assertEqual(found[("low", 200)]["h2_low_dbc"], -41)

    def test_repeated_case_fails(self):
        with self.assertRaises(rc.Missing):
            rc.cases(block("high", 400, -10, -30) * 2)

    def test_garbled_figure_fails(self):
        with self.assertRaises(rc.Missing):
            rc.cases("pout_high_dbm = -1O.2\n")


class TestCompare(unittest.TestCase):

    def compare(self, rc_log, c_log, c_points=None):
        with tempfile.TemporaryDirectory() as root:
            rc_folder = folder_with(root, "rc", {"ss_hot_fc_2480000000.0": rc_log})
            c_folder = folder_with(root, "c", c_points or {"ss_hot_fc_2480000000.0": c_log})
            return rc.compare(rc.points(rc_folder), rc.points(c_folder))

    def test_just_within_and_just_over(self):
        _, passed = self.compare(log(high_400=-10.29), log())
        self.assertTrue(passed)
        rows, passed = self.compare(log(high_400=-10.31), log())
        self.assertFalse(passed)
        self.assertEqual([row[-1] for row in rows].count(False), 1)

    def test_either_sign_counts(self):
        _, passed = self.compare(log(), log(high_400=-10.31))
        self.assertFalse(passed)
        _, passed = self.compare(log(h2=-32.1), log())
        self.assertFalse(passed)
        _, passed = self.compare(log(h2=-28.1), log())
        self.assertTrue(passed)

    def test_missing_point_fails(self):
        with self.assertRaises(rc.Missing):
            self.compare(log(), None, {"tt_fc_2480000000.0": log()})

    def test_missing_case_fails(self):
        short = block("high", 400, -10, -30)
        with self.assertRaises(rc.Missing):
            self.compare(short, log())

    def test_no_run_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(rc.Missing):
                rc.points(root)


if __name__ == "__main__":
    unittest.main()
