import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import fft, model_bench, model_fit  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402

# Cs 12, Cf 14, Cd 1, C_U 1 and Cp 12 units: the residue gain is 26/13 = 2, the DAC gain 13/13 = 1
# and beta 13/40. A is 1000 at every level, and settling is over within a few ns.
IDEAL = {"VREF": 0.8, "APERTURE": 0.0, "DELAY_SLOPE": 0.0, "DELAY_CURVE": 0.0, "DELAY_CUBE": 0.0,
         "DELAY_QUARTIC": 0.0, "ERROR_INNER": 0.0, "ERROR_OUTER": 0.0, "ERROR_STEP": 0.0,
         "CS": 12.0, "CF": 14.0, "CD": 1.0, "CU": 1.0, "CP": 12.0,
         "INV_GAIN_0": 1e-3, "INV_GAIN_1": 0.0, "INV_GAIN_2": 0.0, "INV_GAIN_3": 0.0, "INV_GAIN_4": 0.0,
         "INV_GAIN_5": 0.0, "INV_GAIN_6": 0.0, "INV_GAIN_7": 0.0, "INV_GAIN_8": 0.0,
         "T_START": 0.2, "SLEW_RATE": 5.0, "TAU_LINEAR": 0.3, "TAU_TAIL": 0.3,
         "OFFSET": 0.0, "TRIM_LSB": 0.6e-3}
BETA = 13 / 40
GAIN = 1000.0


def levels_run(values, cratio=0.0):
    folder = Path(tempfile.mkdtemp())
    return model_bench.icarus(folder, values, cratio, [("levels", ["+mode=levels"])])["levels"]


class LevelsTest(unittest.TestCase):
    def test_residue_from_gain_and_beta(self):
        path = levels_run(IDEAL)
        time, signals = model_bench.read_wrdata(path, model_bench.MODEL_NAMES)
        records = model_bench.gain.levels(time, signals, 1.8)
        self.assertEqual([record["d"] for record in records], [-1, -1, -1, 0, 0, 0, 1, 1, 1])
        # vin 0.5 V at d = +1: 2 * 0.5 - 0.8 = 0.2 V, less 1/(1 + A beta) of it
        expected = 0.2 / (1 + 1 / (GAIN * BETA))
        self.assertAlmostEqual(records[7]["vout"], expected, delta=1e-6)
        self.assertAlmostEqual(records[7]["vin"], 0.5, delta=1e-12)
        self.assertAlmostEqual(model_bench.model_gain(path), 1 / (1 + 1 / (GAIN * BETA)) - 1, delta=1e-6)

    def test_offset_moves_every_level_by_offset_over_beta(self):
        values = dict(IDEAL, OFFSET=1e-3)
        time, signals = model_bench.read_wrdata(levels_run(values), model_bench.MODEL_NAMES)
        records = model_bench.gain.levels(time, signals, 1.8)
        expected = (0.2 + 1e-3 / BETA) / (1 + 1 / (GAIN * BETA))
        self.assertAlmostEqual(records[7]["vout"], expected, delta=1e-6)

    def test_ratio_error_and_charge_error(self):
        # cratio 0.01 widens Cs by 1 %: the gain is (12.12 + 14)/13 and beta 13/40.12
        beta = 13 / 40.12
        expected = (26.12 / 13 / 2) / (1 + 1 / (GAIN * beta)) - 1
        self.assertAlmostEqual(model_bench.model_gain(levels_run(IDEAL, 0.01)), expected, delta=1e-6)
        kicked = model_bench.model_gain(levels_run(dict(IDEAL, ERROR_INNER=-1e-3, ERROR_OUTER=-2e-3,
                                                       ERROR_STEP=0.3e-3)))
        self.assertAlmostEqual(kicked, (1 - 2e-3) / (1 + 1 / (GAIN * BETA)) - 1, delta=1e-6)

    def test_garbled_waveform_fails(self):
        path = levels_run(IDEAL)
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:100] + ["1e-9 nan"] + lines[100:]) + "\n")
        with self.assertRaises(WaveformError):
            model_bench.model_gain(path)

    def test_model_that_does_not_compile_fails(self):
        with self.assertRaises(model_bench.BenchError):
            levels_run(dict(IDEAL, NO_SUCH_PARAMETER=1.0))


class ToneTest(unittest.TestCase):
    def test_delay_curve_gives_its_third_harmonic(self):
        # each side sampled 1 ns/V^2 times (u/2)^2 late: the sample is u(t + u^2/4 ns), whose third
        # harmonic is c a^2 omega / 16 of the tone
        values = dict(IDEAL, DELAY_CURVE=1.0, INV_GAIN_0=0.0)
        folder = Path(tempfile.mkdtemp())
        tone = model_bench.NYQUIST
        runs = [("nyquist", model_bench.tone_arguments(tone))]
        path = model_bench.icarus(folder, values, 0.0, runs)["nyquist"]
        entries = model_bench.tone_record(path, tone["length"])
        figures = fft.analyse(model_fit.plain(entries, 0.8), tone["bin"])
        omega = 2 * math.pi * 23 / (48 * 40e-9)
        expected = 20 * math.log10(1e-9 * 0.78 ** 2 * omega / 16)
        self.assertAlmostEqual(figures["hd3_dbc"], expected, delta=0.3)
        self.assertAlmostEqual(figures["amplitude"], 0.78, delta=0.01)

    def test_short_record_fails(self):
        path = Path(tempfile.mkdtemp()) / "tone.dat"
        path.write_text("1 0.1\n0 -0.2\n")
        with self.assertRaises(model_bench.BenchError):
            model_bench.tone_record(path, 48)
        path.write_text("1 0.1\nx -0.2\n")
        with self.assertRaises(model_bench.BenchError):
            model_bench.tone_record(path, 2)


class ComposeTest(unittest.TestCase):
    def test_listed_cells_are_dropped_and_others_kept(self):
        cells = {"ota", "mdac", "tgate", "bias", "strongarm", "trimdac"}
        deck = model_bench.compose("benches/gain.sp", "/h.spice", "/n.spice", cells)
        lines = deck.splitlines()
        self.assertTrue(lines[0].startswith("ronresidue static closed-loop gain"))
        self.assertEqual(lines[1:3], ['.include "/h.spice"', '.include "/n.spice"'])
        includes = [line for line in lines if line.startswith(".include")]
        self.assertIn(f'.include "{ROOT}/circuits/cmfb.spice"', includes)
        self.assertIn(f'.include "{ROOT}/benches/stage_env.inc"', includes)
        self.assertFalse(any("ota.spice" in line or "mdac.spice" in line for line in includes))

    def test_stop_time_replaces_the_transient_end(self):
        cells = {"ota", "mdac", "tgate", "bias", "strongarm", "trimdac"}
        deck = model_bench.compose("benches/settle.sp", "/h.spice", "/n.spice", cells, "360n")
        runs = [line for line in deck.splitlines() if line.strip().startswith("tran ")]
        self.assertEqual(runs, ["tran 20p 360n 0 100p"])
        whole = model_bench.compose("benches/settle.sp", "/h.spice", "/n.spice", cells)
        self.assertIn("tran 20p 590n 0 100p", whole)

    def test_stop_time_needs_one_transient_run(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.compose("benches/model_ota.sp", "/h.spice", "/n.spice", set(), "360n")

    def test_netlist_without_the_array_stops_the_bench(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "cells.spice").write_text(".subckt ota vdd vss\n.ends ota\n")
        environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                       "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CRATIO": "0",
                       "SIGNOFF_VDD": "1.8"}
        with self.assertRaises(model_fit.FitError):
            model_bench.run(environment)

    def test_failed_simulation_stops_the_bench(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "header.spice").write_text("* nothing\n")
        (folder / "cells.spice").write_text("* nothing\n")
        with self.assertRaises(model_bench.BenchError):
            model_bench.simulate("trim", folder, folder / "header.spice", folder / "cells.spice", set())


if __name__ == "__main__":
    unittest.main()
