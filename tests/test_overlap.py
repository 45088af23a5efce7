# ------------------------------------------------------------------------------
# test_overlap.py : switch probes and figures of the overlap run
# ------------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import overlap  # noqa: E402

CORE = """* extracted
.subckt orma_core vdd vddd rfin tap g fg rail sw vss
X9 sw gh rail vss sg13_lv_nmos w=220u ng=44 l=0.13u
X18 {ml} gl {ml_source} vss sg13_lv_nmos w=40u ng=10 l=0.13u
X3 rail fg vdd vss sg13_lv_nmos w=100u l=1u
C1 gh vss 1f
.ends
.subckt orma_filter vdd vddd vss
X1 sw gh rail vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class TestSwitches(unittest.TestCase):

    def find(self, text):
        with tempfile.TemporaryDirectory() as folder:
            return overlap.switches(write(folder, "cells.spice", text))

    def test_both_orders(self):
        found = self.find(CORE.format(ml="vss", ml_source="sw"))
        self.assertEqual(found["MH"], ("@n.xorma.xpa.xcore.x9.nsg13_lv_nmos[ids]", 1))
        self.assertEqual(found["ML"], ("@n.xorma.xpa.xcore.x18.nsg13_lv_nmos[ids]", 1))
        found = self.find(CORE.format(ml="sw", ml_source="vss"))
        self.assertEqual(found["ML"], ("@n.xorma.xpa.xcore.x18.nsg13_lv_nmos[ids]", 1))

    def test_other_cells_are_ignored(self):
        text = CORE.format(ml="vss", ml_source="sw").replace("X9 sw gh rail", "X9 sw gh vdd")
        with self.assertRaises(overlap.Failed):
            self.find(text)

    def test_two_candidates_fail(self):
        text = CORE.format(ml="vss", ml_source="sw").replace("X3 rail fg vdd", "X3 rail gh sw")
        with self.assertRaises(overlap.Failed):
            self.find(text)


class TestDeck(unittest.TestCase):

    def test_header_stops_at_the_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            run = write(folder, "run.sp", ".lib models mos_tt\n.param vdd=1.2\n.param fc=2.48e9\n"
                                          ".include cells.spice\n.param vdd=9\n"
                                          ".subckt orma_switch a b\n.ends orma_switch\n"
                                          ".subckt orma_en vdd vss en\nxcore vdd vss orma_core\n.ends orma_en\n"
                                          ".subckt orma vdd vss\nxpa vdd vss vdd orma_en\n.ends orma\n")
            text = overlap.header(run)
            lines = text.splitlines()
        self.assertIn(".param vdd=1.2", lines)
        self.assertNotIn("fc=", text)
        self.assertNotIn("vdd=9", text)
        self.assertNotIn("orma_switch", text)
        self.assertTrue(lines[2].endswith("cells.spice"))
        self.assertEqual(lines[3:], [".subckt orma_en vdd vss en", "xcore vdd vss orma_core", ".ends orma_en",
                                     ".subckt orma vdd vss", "xpa vdd vss vdd orma_en", ".ends orma"])

    def test_header_without_top_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = write(folder, "run.sp", ".lib models mos_tt\n.include cells.spice\n")
            with self.assertRaises(overlap.Failed):
                overlap.header(run)

    def test_header_without_cells_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = write(folder, "run.sp", ".lib models mos_tt\n")
            with self.assertRaises(overlap.Failed):
                overlap.header(run)

    def test_markers_are_filled(self):
        found = {"MH": ("@n.a[ids]", -1), "ML": ("@n.b[ids]", 1)}
        text = overlap.deck("@HEADER@\nlet x = @MH_SIGN@*@MH@ + @ML_SIGN@*@ML@\n", "* corner", found)
        self.assertEqual(text, "* corner\nlet x = -1*@n.a[ids] + 1*@n.b[ids]\n")
        with self.assertRaises(overlap.Failed):
            overlap.deck("@HEADER@ @OTHER@", "* corner", found)

    def test_figures(self):
        self.assertEqual(overlap.figures("overlap_ps = 12.5\noverlap_fc = 8.4\n"),
                         {"overlap_ps": 12.5, "overlap_fc": 8.4})
        with self.assertRaises(overlap.Failed):
            overlap.figures("overlap_ps = 12.5\n")
        with self.assertRaises(overlap.Failed):
            overlap.figures("overlap_ps = 12.5\noverlap_fc = x\n")


if __name__ == "__main__":
    unittest.main()
