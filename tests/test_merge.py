# ------------------------------------------------------------------------------
# test_merge.py : finger merge of Magic's netlist
# ------------------------------------------------------------------------------

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import merge  # noqa: E402


def fields(line):
    tokens = line.split()
    params = dict(token.split("=", 1) for token in tokens if "=" in token)
    return tokens, params


def number(text):
    return merge.value(text, text)


class TestMergeWithResistance(unittest.TestCase):

    def setUp(self):
        self.text = merge.merge(merge.tie_fingers((CASES / "fingers_rc.spice").read_text()))
        self.lines = [line.split() for line in self.text.splitlines() if line.split()]

    def named(self, name):
        found = [tokens for tokens in self.lines if tokens[0] == name]
        self.assertEqual(len(found), 1, f"{name} appears {len(found)} times")
        return found[0]

    def test_fingers_on_own_nodes_merge(self):
        tokens = self.named("X0")
        params = dict(token.split("=", 1) for token in tokens if "=" in token)
        self.assertEqual(tokens[1:6], ["a__1", "g", "vss__1", "vss__1", "sg13_lv_nmos"])
        self.assertAlmostEqual(number(params["w"]), 4e-6)
        self.assertEqual(params["ng"], "2")
        self.assertAlmostEqual(number(params["ad"]), 0.9e-12)
        self.assertFalse([tokens for tokens in self.lines if tokens[0] == "X1"])

    def test_device_strips_dropped_and_wiring_kept(self):
        names = [tokens[0] for tokens in self.lines]
        self.assertNotIn("R0", names)
        self.assertNotIn("R1", names)
        self.assertEqual(self.named("R2")[1:4], ["a__1", "a__3", "12.5"])
        self.assertEqual(self.named("R3")[1:4], ["vss__1", "vss__3", "3.0"])
        self.assertEqual(self.named("R4")[1:4], ["vss__1", "vss", "0.5"])
        self.assertEqual(self.named("C0")[1:3], ["a__3", "vss__3"])

    def test_other_device_keeps_its_nodes(self):
        self.assertEqual(self.named("X2")[1:5], ["out", "a__3", "vss__3", "vss__3"])

    def test_command_line_rc(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder, "merged.spice")
            done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), "--rc",
                                   str(CASES / "fingers_rc.spice"), str(out)], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("3 MOS lines into 2", done.stdout)


class TestMerge(unittest.TestCase):

    def setUp(self):
        self.lines = merge.merge((CASES / "fingers.spice").read_text()).splitlines()

    def line(self, name):
        found = [line for line in self.lines if line.split() and line.split()[0] == name]
        self.assertEqual(len(found), 1, f"{name} appears {len(found)} times")
        return fields(found[0])

    def test_fingers_in_both_orders_merge(self):
        tokens, params = self.line("X0")
        self.assertEqual(tokens[1:6], ["a", "g", "vss", "vss", "sg13_lv_nmos"])
        self.assertFalse(any(line.startswith("X1 ") for line in self.lines))
        self.assertAlmostEqual(number(params["w"]), 4e-6, delta=1e-12)
        self.assertEqual(params["ng"], "2")
        self.assertEqual(params["l"], "0.13u")

    def test_swapped_finger_adds_its_source_to_the_drain(self):
        _, params = self.line("X0")
        self.assertAlmostEqual(number(params["ad"]), 2.1e-12, delta=1e-18)
        self.assertAlmostEqual(number(params["as"]), 0.8e-12, delta=1e-18)
        self.assertAlmostEqual(number(params["pd"]), 11.0e-6, delta=1e-12)
        self.assertAlmostEqual(number(params["ps"]), 3.6e-6, delta=1e-12)

    def test_other_length_stays_apart(self):
        _, short = self.line("X2")
        _, long = self.line("X3")
        self.assertEqual(short["ng"], "1")
        self.assertEqual(long["l"], "0.26u")

    def test_capacitors_and_resistors_survive(self):
        for name in ("X4", "X5", "C0", "C1"):
            self.line(name)
        _, params = self.line("X5")
        self.assertEqual(params["ps"], "0.18u")

    def test_garbled_line_fails(self):
        with self.assertRaises(merge.Garbled):
            merge.merge((CASES / "garbled_fingers.spice").read_text())
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"),
                                     str(CASES / "garbled_fingers.spice"), str(Path(folder) / "out.spice")],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse((Path(folder) / "out.spice").exists())

    def test_missing_input_fails(self):
        result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"),
                                 str(CASES / "no_such_netlist.spice"), "/dev/null"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
