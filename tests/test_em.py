# ------------------------------------------------------------------------------
# test_em.py : electromigration table and antenna verdict
# ------------------------------------------------------------------------------

import json
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import antenna  # noqa: E402
import devices  # noqa: E402
import em  # noqa: E402


def strap(name, layer, size, carries):
    return {"name": name, "layer": layer, "size": size, "carries": carries,
            "limit_ma": devices.em_limit(layer, size)}


class TestLimits(unittest.TestCase):

    def test_cut_limit_with_margin(self):
        self.assertAlmostEqual(devices.em_limit("Via1", 1), 0.32)
        self.assertAlmostEqual(devices.em_limit("TopVia1", 3), 0.8 * 1.4 * 3)
        self.assertAlmostEqual(devices.em_limit("Cont", 10), 2.4)

    def test_metal_limit_per_width(self):
        self.assertAlmostEqual(devices.em_limit("Metal1", 2.0), 1.6)
        self.assertAlmostEqual(devices.em_limit("Metal3", 5.0), 8.0)
        self.assertAlmostEqual(devices.em_limit("TopMetal1", 2.0), 24.0)

    def test_narrow_lines(self):
        self.assertAlmostEqual(devices.em_limit("Metal1", 0.3), 0.8 * 0.36)
        self.assertAlmostEqual(devices.em_limit("Metal2", 0.25), 0.8 * 0.6)

    def test_stack_counts(self):
        counts = devices.stack((0, 0, 0.5, 0.5), "Metal1", "Metal3")
        self.assertEqual(counts, {"Via1": 1, "Via2": 1})
        # two rows take the 0.22 um space, so five columns fit in 1.9 um
        counts = devices.stack((0, 0, 2.0, 1.0), "Metal3", "Metal4")
        self.assertEqual(counts["Via3"], 5 * 2)


class TestTable(unittest.TestCase):

    def test_just_passes_and_just_fails(self):
        # 3 Via1 cuts allow 0.96 mA with margin
        straps = [strap("pass", "Via1", 3, ["xpre.xmn:s"]), strap("fail", "Via1", 3, ["xpre.xmp:s"])]
        rows = em.table(straps, {"xpre.xmn": 0.95, "xpre.xmp": 0.97})
        self.assertLess(rows[0][5], 1.0)
        self.assertGreater(rows[1][5], 1.0)
        self.assertAlmostEqual(rows[0][3], 0.95)

    def test_terminals_add(self):
        rows = em.table([strap("rail", "Metal4", 1.0, ["xpre.xmn:s", "xpre.xnh:s"])],
                        {"xpre.xmn": 0.7, "xpre.xnh": 0.6})
        self.assertAlmostEqual(rows[0][3], 1.3)
        self.assertAlmostEqual(rows[0][5], 1.3 / 1.6)

    def test_missing_device_fails(self):
        with self.assertRaises(em.Missing):
            em.table([strap("bus", "Via1", 2, ["xpre.xmn:s"])], {"xpre.xmp": 0.1})

    def test_empty_strap_list_fails(self):
        with self.assertRaises(em.Missing):
            em.table([], {"xpre.xmn": 0.1})

    def test_sign_is_dropped(self):
        found = em.currents({"em.em_xpre_xmp_ma": -0.72, "em.em_xsw_xmh_ma": 2.5, "em.em_vddd_v": 1.2})
        self.assertEqual(found, {"xpre.xmp": 0.72, "xsw.xmh": 2.5})

    def test_no_figures_fails(self):
        with self.assertRaises(em.Missing):
            em.currents({"power.pout_high_dbm": -10.0})

    def test_garbled_figure_fails(self):
        with self.assertRaises(em.Missing):
            em.currents({"em_xpre_xmn_ma": "nan"})
        with self.assertRaises(em.Missing):
            em.currents({"em_xpre_xmn_ma": float("nan")})

    def run_main(self, straps, log):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "straps.json")
            with open(path, "w") as handle:
                handle.write(straps if isinstance(straps, str) else json.dumps(straps))
            run = os.path.join(folder, "sim", "spec", "em", "ff_cold_fc_2402000000.0")
            os.makedirs(run)
            if log is not None:
                with open(os.path.join(run, "run.log"), "w") as handle:
                    handle.write(log)
            out = os.path.join(folder, "em.txt")
            result = subprocess.run([sys.executable, str(ROOT / "layout" / "em.py"), path,
                                     os.path.join(folder, "sim"), out], capture_output=True, text=True)
            if not os.path.exists(out):
                return result.returncode, ""
            with open(out) as handle:
                return result.returncode, handle.read()

    def test_main_passes_and_fails(self):
        straps = {"straps": [strap("bus", "Via1", 3, ["xpre.xmn:s"])]}
        code, text = self.run_main(straps, "xmn = 9.5e-04 from=1e-08\nem_xpre_xmn_ma = 0.95\n")
        self.assertEqual(code, 0, text)
        self.assertIn("PASS", text)
        code, text = self.run_main(straps, "em_xpre_xmn_ma = 0.97\n")
        self.assertEqual(code, 1)
        self.assertIn("FAIL", text)

    def test_main_missing_report_fails(self):
        straps = {"straps": [strap("bus", "Via1", 3, ["xpre.xmn:s"])]}
        code, text = self.run_main(straps, None)
        self.assertEqual(code, 1)
        self.assertIn("FAIL", text)

    def test_main_garbled_strap_list_fails(self):
        code, text = self.run_main("{not json", "em_xpre_xmn_ma = 0.1\n")
        self.assertEqual(code, 1)

    def test_main_garbled_log_fails(self):
        straps = {"straps": [strap("bus", "Via1", 3, ["xpre.xmn:s"])]}
        code, text = self.run_main(straps, "em_xpre_xmn_ma = 0.1x\n")
        self.assertEqual(code, 1)
        code, text = self.run_main(straps, "no figures\n")
        self.assertEqual(code, 1)


class TestAntenna(unittest.TestCase):

    REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <items>
{items}
 </items>
</report-database>
"""
    ITEM = "  <item><category>'{rule}'</category><values/></item>"

    def parse(self, rules):
        items = "\n".join(self.ITEM.format(rule=rule) for rule in rules)
        with tempfile.NamedTemporaryFile("w", suffix=".lyrdb", delete=False) as handle:
            handle.write(self.REPORT.format(items=items))
        try:
            return antenna.violations(handle.name)
        finally:
            os.remove(handle.name)

    def test_clean_report_passes(self):
        line, passed = antenna.verdict(0, self.parse([]))
        self.assertTrue(passed, line)

    def test_violations_fail(self):
        counts = self.parse(["Ant.b_Metal5"] * 4 + ["Ant.b_TopMetal1"])
        self.assertEqual(counts["Ant.b_Metal5"], 4)
        line, passed = antenna.verdict(1, counts)
        self.assertFalse(passed)
        self.assertIn("5 violations", line)

    def test_failed_run_with_empty_report_fails(self):
        line, passed = antenna.verdict(2, self.parse([]))
        self.assertFalse(passed)

    def test_garbled_report_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".lyrdb", delete=False) as handle:
            handle.write("<report-database><items>")
        try:
            with self.assertRaises(antenna.Failed):
                antenna.violations(handle.name)
        finally:
            os.remove(handle.name)

    def test_missing_layout_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(antenna.Failed):
                antenna.run(os.path.join(folder, "none.gds"), "orma_core", os.path.join(folder, "run"))


if __name__ == "__main__":
    unittest.main()
