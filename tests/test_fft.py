import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import fft  # noqa: E402


def tone(length, cycles, amplitude, harmonics=(), phase=0.3):
    """Sine plus harmonics given as (order, level in dBc, phase)."""
    index = numpy.arange(length)
    record = amplitude * numpy.sin(2 * math.pi * cycles * index / length + phase)
    for order, level, harmonic_phase in harmonics:
        record += amplitude * 10 ** (level / 20) * numpy.sin(2 * math.pi * order * cycles * index / length
                                                             + harmonic_phase)
    return record + 0.9


class KnownToneTest(unittest.TestCase):
    def test_near_nyquist_record(self):
        figures = fft.analyse(tone(48, 23, 0.39, [(2, -70, 1.0), (3, -55, 2.0)]))
        self.assertEqual(figures["tone_bin"], 23)
        self.assertEqual(figures["hd3_bin"], 21)
        self.assertEqual(figures["hd2_bin"], 2)
        self.assertAlmostEqual(figures["amplitude"], 0.39, delta=1e-6)
        self.assertAlmostEqual(figures["hd3_dbc"], -55.0, delta=0.01)
        self.assertAlmostEqual(figures["hd2_dbc"], -70.0, delta=0.01)
        self.assertAlmostEqual(figures["sfdr_db"], 55.0, delta=0.01)
        self.assertEqual(figures["spur_bin"], 21)
        expected = -10 * math.log10(10 ** -5.5 + 10 ** -7.0)
        self.assertAlmostEqual(figures["sndr_db"], expected, delta=0.01)
        self.assertAlmostEqual(figures["enob"], (expected - 1.76) / 6.02, delta=0.01)

    def test_long_record_from_its_own_length(self):
        # HD2 of 401 cycles in 1024 folds from 802 to 222, HD3 wraps from 1203 to 179
        rng = numpy.random.default_rng(7)
        record = tone(1024, 401, 0.39, [(2, -62, 0.5), (3, -58, 1.5)]) + 1e-6 * rng.standard_normal(1024)
        figures = fft.analyse(record)
        self.assertEqual((figures["tone_bin"], figures["hd2_bin"], figures["hd3_bin"]), (401, 222, 179))
        self.assertAlmostEqual(figures["hd2_dbc"], -62.0, delta=0.02)
        self.assertAlmostEqual(figures["hd3_dbc"], -58.0, delta=0.02)
        self.assertAlmostEqual(figures["sfdr_db"], 58.0, delta=0.02)

    def test_spur_that_is_not_a_harmonic(self):
        index = numpy.arange(48)
        record = tone(48, 23, 0.39, [(3, -70, 0.0)]) + 0.39 * 10 ** (-60 / 20) * numpy.cos(
            2 * math.pi * 11 * index / 48)
        figures = fft.analyse(record)
        self.assertEqual(figures["spur_bin"], 11)
        self.assertAlmostEqual(figures["sfdr_db"], 60.0, delta=0.01)
        self.assertAlmostEqual(figures["hd3_dbc"], -70.0, delta=0.01)


class AmplitudeTest(unittest.TestCase):
    def test_half_amplitude_against_the_same_harmonic(self):
        index = numpy.arange(48)
        harmonic = 0.39 * 1e-3 * numpy.sin(2 * math.pi * 69 * index / 48)
        full = fft.analyse(tone(48, 23, 0.39) + harmonic)
        half = fft.analyse(tone(48, 23, 0.195) + harmonic)
        self.assertAlmostEqual(full["amplitude"], 0.39, delta=1e-6)
        self.assertAlmostEqual(half["amplitude"], 0.195, delta=1e-6)
        self.assertAlmostEqual(full["hd3_dbc"], -60.0, delta=0.01)
        self.assertAlmostEqual(half["hd3_dbc"] - full["hd3_dbc"], 20 * math.log10(2), delta=0.01)


class CoherenceTest(unittest.TestCase):
    def test_fraction_of_a_cycle_fails(self):
        for cycles in (23.3, 23.01, 22.998):
            with self.assertRaises(fft.SpectrumError):
                fft.analyse(tone(48, cycles, 0.39))

    def test_strong_harmonic_is_still_coherent(self):
        figures = fft.analyse(tone(48, 23, 0.39, [(3, -30, 1.0), (5, -40, 0.2)]))
        self.assertAlmostEqual(figures["hd3_dbc"], -30.0, delta=0.01)

    def test_shared_factor_fails(self):
        # HD3 of 12 cycles in 48 folds onto the tone's own bin
        with self.assertRaises(fft.SpectrumError):
            fft.analyse(tone(48, 12, 0.39))

    def test_tone_at_nyquist_fails(self):
        with self.assertRaises(fft.SpectrumError):
            fft.analyse(tone(48, 24, 0.39, phase=1.0))


class InputTest(unittest.TestCase):
    def run_main(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "record.txt")
            if text is not None:
                with open(path, "w") as handle:
                    handle.write(text)
            return subprocess.run([sys.executable, "-m", "measure.fft", path], cwd=ROOT,
                                  capture_output=True, text=True)

    def test_command_line(self):
        result = self.run_main("\n".join(f"{value:.12e}" for value in tone(48, 23, 0.39, [(3, -55, 0.0)])))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("hd3_dbc = -55.000", result.stdout)
        self.assertIn("tone_bin = 23", result.stdout)

    def test_missing_file_fails(self):
        result = self.run_main(None)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)

    def test_garbled_line_fails(self):
        values = [f"{value:.12e}" for value in tone(48, 23, 0.39)]
        values[17] = "0.91x"
        result = self.run_main("\n".join(values))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)

    def test_empty_record_fails(self):
        result = self.run_main("# no samples\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)

    def test_nan_fails(self):
        record = tone(48, 23, 0.39)
        record[5] = math.nan
        with self.assertRaises(fft.SpectrumError):
            fft.analyse(record)

    def test_short_record_fails(self):
        with self.assertRaises(fft.SpectrumError):
            fft.analyse([0.1, -0.1, 0.1])


if __name__ == "__main__":
    unittest.main()
