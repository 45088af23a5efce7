# ------------------------------------------------------------------------------
# test_rules.py : wide-metal space and substrate-tie reach on known shapes
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402


def box(x0, y0, x1, y1):
    return db.Box(rules.um(x0), rules.um(y0), rules.um(x1), rules.um(y1))


def region(*boxes):
    found = db.Region()
    for item in boxes:
        found.insert(box(*item))
    return found


def pair(left_width, space, right_width, run=3.0):
    """Two vertical lines side by side, left one first."""
    return region((0, 0, left_width, run),
                  (left_width + space, 0, left_width + space + right_width, run))


class TestWideSpace(unittest.TestCase):

    def test_wide_beside_narrow_either_side(self):
        for shapes in (pair(0.5, 0.23, 0.2), pair(0.2, 0.23, 0.5)):
            found = rules.wide_space(shapes)
            self.assertEqual(len(found), 1)
            x, y, space, run = found[0]
            self.assertAlmostEqual(space, 0.23, places=3)
            self.assertAlmostEqual(run, 3.0, places=3)
            self.assertAlmostEqual(y, 1.5, places=3)

    def test_space_just_over_passes(self):
        self.assertEqual(rules.wide_space(pair(0.5, 0.25, 0.2)), [])

    def test_width_threshold(self):
        self.assertEqual(len(rules.wide_space(pair(0.40, 0.23, 0.2))), 1)
        self.assertEqual(rules.wide_space(pair(0.38, 0.23, 0.38)), [])

    def test_run_threshold(self):
        self.assertEqual(len(rules.wide_space(pair(0.5, 0.23, 0.2, run=1.1))), 1)
        self.assertEqual(rules.wide_space(pair(0.5, 0.23, 0.2, run=0.9)), [])

    def test_run_is_the_shared_length(self):
        # a short line beside a long wide one: the run is the short line's
        shapes = region((0, 0, 0.5, 10.0), (0.73, 4.0, 0.93, 5.5))
        found = rules.wide_space(shapes)
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0][3], 1.5, places=3)
        shapes = region((0, 0, 0.5, 10.0), (0.73, 4.0, 0.93, 4.8))
        self.assertEqual(rules.wide_space(shapes), [])

    def test_narrow_arm_of_a_wide_shape_passes(self):
        # a 1 um pad with a 0.2 um arm; a 0.2 um line 0.23 um from the arm only
        shapes = region((0, 0, 1.0, 1.0), (0, 1.0, 0.2, 4.0), (0.43, 1.5, 0.63, 3.5))
        self.assertEqual(rules.wide_space(shapes), [])
        # the same line beside the pad is caught
        shapes = region((0, 0, 1.0, 3.0), (0, 3.0, 0.2, 4.0), (1.23, 0.5, 1.43, 2.5))
        self.assertEqual(len(rules.wide_space(shapes)), 1)

    def test_two_wide_lines_counted_once(self):
        self.assertEqual(len(rules.wide_space(pair(0.5, 0.23, 0.6))), 1)

    def test_horizontal_lines(self):
        shapes = region((0, 0, 3.0, 0.5), (0, 0.72, 3.0, 0.92))
        found = rules.wide_space(shapes)
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0][2], 0.22, places=3)


def strip(x0, x1, y0=0.0, height=5.0, gap=0.7):
    """N+ Activ from x0 to x1 with a 1 um substrate tie beyond each end."""
    activ = region((x0, y0, x1, y0 + height),
                   (x0 - gap - 1.0, y0 + 2.0, x0 - gap, y0 + 3.0),
                   (x1 + gap, y0 + 2.0, x1 + gap + 1.0, y0 + 3.0))
    psd = region((x0 - gap - 1.03, y0 + 1.97, x0 - gap + 0.03, y0 + 3.03),
                 (x1 + gap - 0.03, y0 + 1.97, x1 + gap + 1.03, y0 + 3.03))
    return activ, psd


class TestTieReach(unittest.TestCase):

    def test_long_strip_fails_with_its_distance(self):
        activ, psd = strip(0.0, 40.4)
        found, worst = rules.tie_reach(activ, psd, db.Region())
        self.assertEqual(len(found), 1)
        x, y, distance = found[0]
        # middle 20.9 um from both ties' edges, 2 um off their centre line
        self.assertAlmostEqual(x, 20.2, delta=0.05)
        self.assertAlmostEqual(distance, (20.9 ** 2 + 2.0 ** 2) ** 0.5, delta=0.05)
        self.assertAlmostEqual(worst[2], distance, delta=0.01)

    def test_shorter_strip_passes(self):
        activ, psd = strip(0.0, 38.0)
        found, worst = rules.tie_reach(activ, psd, db.Region())
        self.assertEqual(found, [])
        self.assertAlmostEqual(worst[0], 19.0, delta=0.05)
        self.assertAlmostEqual(worst[2], (19.7 ** 2 + 2.0 ** 2) ** 0.5, delta=0.05)

    def test_farthest_point_off_centre(self):
        # one tie at the left end only: the far end is farthest, 30.7 um away
        activ, psd = strip(0.0, 30.0)
        right = region((30.7, 2.0, 31.7, 3.0))
        found, worst = rules.tie_reach(activ - right, psd - right.sized(30), db.Region())
        self.assertAlmostEqual(worst[0], 30.0, delta=0.01)
        self.assertAlmostEqual(worst[2], (30.7 ** 2 + 2.0 ** 2) ** 0.5, delta=0.05)
        self.assertEqual(len(found), 1)

    def test_farthest_first_in_both_orders(self):
        near_activ, near_psd = strip(0.0, 42.0)
        far_activ, far_psd = strip(0.0, 44.0, y0=100.0)
        for first, second in (((near_activ, near_psd), (far_activ, far_psd)),
                              ((far_activ, far_psd), (near_activ, near_psd))):
            activ = first[0] + second[0]
            psd = first[1] + second[1]
            found, worst = rules.tie_reach(activ, psd, db.Region())
            self.assertEqual(len(found), 2)
            self.assertAlmostEqual(worst[2], found[0][2], delta=0.06)
            self.assertEqual(worst[1], found[0][1])
            self.assertGreater(found[0][2], found[1][2])
            self.assertGreater(found[0][1], 50.0)
            self.assertAlmostEqual(found[0][2], (22.7 ** 2 + 2.0 ** 2) ** 0.5, delta=0.05)

    def test_tie_inside_nwell_does_not_count(self):
        activ, psd = strip(0.0, 10.0)
        nwell = region((-5.0, -5.0, 0.0, 10.0))
        # the left tie is in NWell, the right one still reaches the strip
        self.assertEqual(rules.tie_reach(activ, psd, nwell)[0], [])
        with self.assertRaises(rules.Failed):
            rules.tie_reach(region((0, 0, 10, 5), (-2, 0, -1, 1)), region((-2.03, -0.03, -0.97, 1.03)),
                            region((-5, -5, 0, 5)))

    def test_nplus_inside_nwell_is_left_out(self):
        activ, psd = strip(0.0, 10.0)
        activ += region((200.0, 0, 260.0, 5.0))
        self.assertEqual(len(rules.tie_reach(activ, psd, db.Region())[0]), 1)
        nwell = region((199.0, -1.0, 261.0, 6.0))
        self.assertEqual(rules.tie_reach(activ, psd, nwell)[0], [])

    def test_missing_ties_or_diffusion_fails(self):
        with self.assertRaises(rules.Failed):
            rules.tie_reach(region((0, 0, 10, 5)), db.Region(), db.Region())
        with self.assertRaises(rules.Failed):
            rules.tie_reach(region((0, 0, 1, 1)), region((-0.03, -0.03, 1.03, 1.03)), db.Region())


def write_gds(path, cell_name="orma_core", skip=(), extra=()):
    """A small layout with every layer that rules.py reads, clean unless extra adds to it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    activ, psd = strip(0.0, 30.0)
    shapes = {"Activ": activ, "pSD": psd, "NWell": region((0, 50, 5, 55))}
    for index, metal in enumerate(rules.METALS):
        shapes[metal] = pair(0.5, 0.3, 0.5).moved(0, rules.um(20.0 * index))
    for name, extra_region in extra:
        shapes[name] = shapes[name] + extra_region
    for name, (number, datatype) in rules.LAYER.items():
        if name in skip:
            continue
        index = layout.layer(number, datatype)
        top.shapes(index).insert(shapes[name])
    layout.write(path)


class TestMain(unittest.TestCase):

    def run_main(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            gds = os.path.join(folder, "core.gds")
            if options.pop("write", True):
                write_gds(gds, **options)
            out = os.path.join(folder, "rules.txt")
            result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), gds, "orma_core", out],
                                    capture_output=True, text=True)
            text = ""
            if os.path.exists(out):
                with open(out) as handle:
                    text = handle.read()
            return result.returncode, text

    def test_clean_layout_passes(self):
        code, text = self.run_main()
        self.assertEqual(code, 0, text)
        self.assertTrue(text.splitlines()[-1].startswith("rules: PASS"))

    def test_violations_fail(self):
        code, text = self.run_main(extra=[("Metal3", region((100.0, 0, 100.5, 3.0), (100.73, 0, 100.93, 3.0)))])
        self.assertEqual(code, 1)
        self.assertIn("M3.e: FAIL, 1", text)
        code, text = self.run_main(extra=[("Activ", region((0, 200.0, 45.0, 205.0)))])
        self.assertEqual(code, 1)
        self.assertIn("LU.b: FAIL, 1", text)

    def test_missing_file_cell_or_layer_fails(self):
        code, text = self.run_main(write=False)
        self.assertEqual(code, 1)
        self.assertIn("rules: FAIL", text)
        code, text = self.run_main(cell_name="other")
        self.assertEqual(code, 1)
        self.assertIn("no cell orma_core", text)
        code, text = self.run_main(skip=("Metal4",))
        self.assertEqual(code, 1)
        self.assertIn("no Metal4", text)


if __name__ == "__main__":
    unittest.main()
