import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import cu_sweep  # noqa: E402

# loop bench log: the meas lines are padded and must not be taken for the echoed figures
LOOP_LOG = """\
vocm_v = 0.895281
beta                =  3.625431e-01
pm_deg = 93.2822
fc_mhz = 132.053
loop_gain_db = 51.1407
cm_pm_deg = 152.901
beta = 0.362543
"""

OTA_CU = """\
.subckt ota vdd vss inp inm cup cum outp outm
+ round
xm1p casp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 ad=23.2 as=23.2 pd=160.6 ps=160.6
* CROSS-COUPLED C_U
xcup cup outp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcum cum outm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
.ends ota
"""


def mim_lines(text):
    return [line.split() for line in text.splitlines() if "cap_mim_m3_1" in line]


class FigureTest(unittest.TestCase):
    def test_known_loop_log(self):
        figures = cu_sweep.read_figures(LOOP_LOG, cu_sweep.FIGURES["loop"])
        self.assertEqual(figures, {"beta": 0.362543, "fc_mhz": 132.053, "pm_deg": 93.2822})

    def test_missing_figure_fails(self):
        text = LOOP_LOG.replace("pm_deg = 93.2822\n", "")
        with self.assertRaisesRegex(cu_sweep.SweepError, "pm_deg missing"):
            cu_sweep.read_figures(text, cu_sweep.FIGURES["loop"])

    def test_garbled_figure_fails(self):
        with self.assertRaises(cu_sweep.SweepError):
            cu_sweep.read_figures("t_settle_ns = $&t\n", cu_sweep.FIGURES["settle"])

    def test_empty_log_fails(self):
        with self.assertRaises(cu_sweep.SweepError):
            cu_sweep.read_figures("", cu_sweep.FIGURES["ota_op"])


class TableTest(unittest.TestCase):
    def test_known_lines(self):
        sweep = [((2, "ss_hot"), {"beta": 0.35123, "fc_mhz": 104.26, "pm_deg": 97.04, "t_settle_ns": 14.812})]
        floor = [("ff_hot", 5.83e-15)]
        lines = cu_sweep.format_tables(sweep, floor).splitlines()
        self.assertIn("| 2 | 44.8 | ss_hot | 0.3512 | 104.3 | 97.0 | 14.81 |", lines)
        self.assertIn("| ff_hot | 5.83 | 11.66 |", lines)


class RewriteTest(unittest.TestCase):
    def test_units_per_side(self):
        text = cu_sweep.rewrite_cu(OTA_CU, 3)
        caps = mim_lines(text)
        self.assertEqual([words[0] for words in caps], ["xcum0", "xcum1", "xcum2", "xcup0", "xcup1", "xcup2"])
        self.assertEqual({tuple(words[1:3]) for words in caps[:3]}, {("cum", "outm")})
        self.assertEqual({tuple(words[1:3]) for words in caps[3:]}, {("cup", "outp")})
        self.assertIn("xm1p casp inp tail", text)
        self.assertIn("+ round", text)

    def test_zero_units(self):
        text = cu_sweep.rewrite_cu(OTA_CU, 0)
        self.assertEqual(mim_lines(text), [])
        self.assertIn(".subckt ota vdd vss inp inm cup cum outp outm", text)
        self.assertIn(".ends ota", text)

    def test_numbered_units_are_not_doubled(self):
        text = cu_sweep.rewrite_cu(cu_sweep.rewrite_cu(OTA_CU, 2), 1)
        self.assertEqual([words[0] for words in mim_lines(text)], ["xcum0", "xcup0"])

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(cu_sweep.SweepError):
            cu_sweep.rewrite_cu(OTA_CU.replace(".subckt ota ", ".subckt ota_pair "), 1)

    def test_one_side_missing_fails(self):
        text = OTA_CU.replace("xcum cum outm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2\n", "")
        with self.assertRaises(cu_sweep.SweepError):
            cu_sweep.rewrite_cu(text, 1)

    def test_other_device_fails(self):
        text = OTA_CU.replace("xcum cum outm sky130_fd_pr__cap_mim_m3_1", "xcum cum outm sky130_fd_pr__res_high_po")
        with self.assertRaises(cu_sweep.SweepError):
            cu_sweep.rewrite_cu(text, 1)


class CornerTest(unittest.TestCase):
    def test_locked_corners(self):
        with open(os.path.join(ROOT, cu_sweep.LIMITS)) as handle:
            self.assertIn("ss_hot", cu_sweep.corner_names(handle.read()))

    def test_no_corners_fails(self):
        with self.assertRaises(cu_sweep.SweepError):
            cu_sweep.corner_names('kind = "models"\n')


class GeneratorTest(unittest.TestCase):
    def generate(self, *options):
        return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "gen_mdac.py"), *options],
                              capture_output=True, text=True, check=True).stdout

    def count(self, text, prefix):
        return sum(1 for words in map(str.split, text.splitlines()) if words and words[0].startswith(prefix))

    def test_charge_balance(self):
        for units in (0, 1, 3):
            text = self.generate("--cu-units", str(units))
            self.assertEqual(self.count(text, "xcsp"), 12)
            self.assertEqual(self.count(text, "xcfp"), 12 + 2 * units)
            self.assertEqual(self.count(text, "xcdp"), units)
            self.assertEqual(self.count(text, "xdcmp"), 1 if units else 0)
            self.assertEqual("bdp" in text, units > 0)

    def test_default_is_product(self):
        self.assertEqual(self.generate(), self.generate("--cu-units", "1"))

    def test_negative_units_fail(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "gen_mdac.py"), "--cu-units", "-1"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
