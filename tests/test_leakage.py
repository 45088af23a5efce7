# ------------------------------------------------------------------------------
# test_leakage.py : netlist walk and output parsing of the leakage table
# ------------------------------------------------------------------------------

import unittest
from pathlib import Path

from orma import leakage

CASES = Path(__file__).resolve().parent / "cases"


class TestWalk(unittest.TestCase):

    def test_leaves_are_found_through_includes(self):
        cells = leakage.read_cells(CASES / "leakage_top.spice")
        found = leakage.devices(cells, "top", "xdut")
        self.assertEqual([(path, model) for path, model, _ in found],
                         [("xdut.xleaf.xp", "sg13_lv_pmos"), ("xdut.xinv", "sg13_lv_nmos")])
        self.assertEqual(found[0][2]["w"], "4u")
        self.assertEqual(found[1][2]["w"], "2u")

    def test_probe_names_the_model_instance(self):
        self.assertEqual(leakage.probe("xorma.xfilt.xhd", "sg13_lv_pmos"), "@n.xorma.xfilt.xhd.nsg13_lv_pmos[ids]")

    def test_unknown_top_fails(self):
        cells = leakage.read_cells(CASES / "leakage_top.spice")
        with self.assertRaises(KeyError):
            leakage.devices(cells, "nokit_top", "x")


class TestParse(unittest.TestCase):

    def test_values_are_read(self):
        text = "i(vdd) = -3.5e-08\n@n.x.nsg13_lv_nmos[ids] = 2.0e-09\n"
        values = leakage.parse(text, ["i(vdd)", "@n.x.nsg13_lv_nmos[ids]"])
        self.assertEqual(values["i(vdd)"], -3.5e-08)
        self.assertEqual(values["@n.x.nsg13_lv_nmos[ids]"], 2.0e-09)

    def test_missing_value_fails(self):
        with self.assertRaises(RuntimeError):
            leakage.parse("i(vdd) = -3.5e-08\n", ["i(vdd)", "i(vref)"])

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            leakage.parse("i(vdd) = nokit\n", ["i(vdd)"])
