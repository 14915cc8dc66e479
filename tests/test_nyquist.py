import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import nyquist  # noqa: E402

VDD = 1.8
PERIOD = 40e-9
STEP = 0.1e-9
EDGE = 0.1e-9
START = 225e-9                # the sine starts in phi2, as in the deck
OMEGA = 2 * math.pi * 23 / (48 * PERIOD)


def level(t, falls, width):
    """1.8 V for width before each falling edge, 100 ps ramps."""
    phase = (t - falls) % PERIOD
    rise = PERIOD - width
    if phase < EDGE:
        return VDD * (1 - phase / EDGE)
    if phase < rise:
        return 0.0
    if phase < rise + EDGE:
        return VDD * (phase - rise) / EDGE
    return VDD


def stage_signals(delay, hd3_dbc, cycles=57, amplitude=0.39, vref=0.8):
    """Input sine at the pins and the residue of a stage that samples delay after phi1e."""
    def vid(t):
        return amplitude * math.sin(OMEGA * (t - START)) if t > START else 0.0

    def held(t):
        return vid(t) + amplitude * 10 ** (hd3_dbc / 20) * math.sin(3 * OMEGA * (t - START)) if t > START else 0.0

    columns = {name: [] for name in nyquist.NAMES}
    time = [index * STEP for index in range(int(cycles * PERIOD / STEP))]
    for t in time:
        # delay after the 50 % crossing of phi1e
        edge = 8.5e-9 + EDGE / 2 + math.floor((t - 8.5e-9) / PERIOD) * PERIOD
        sample = held(edge + delay) if edge > 0 else 0.0
        d = 1 if sample > 0.2 else (-1 if sample < -0.2 else 0)
        values = {"vod": 2 * sample - d * vref, "phi2": level(t, 29e-9, 18.4e-9),
                  "phi2e": level(t, 28.5e-9, 17.9e-9), "vid": vid(t), "vref": vref,
                  "dhi": VDD if d == 1 else 0.0, "dlo": VDD if d == -1 else 0.0,
                  "done": VDD if t > 200e-9 else 0.0, "rst_n": VDD if t > 70e-9 else 0.0,
                  "phi1": level(t, 9e-9, 18.4e-9), "phi1e": level(t, 8.5e-9, 17.9e-9),
                  "vocm": 0.9, "vicm": 0.7, "vcmi": 0.7, "vdd": VDD}
        for name in nyquist.NAMES:
            columns[name].append(values[name])
    return time, columns


def write(path, time, columns):
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {columns[name][index]:.12e}" for name in nyquist.NAMES) + "\n")


def run(path):
    return subprocess.run([sys.executable, "-m", "measure.nyquist", path], cwd=ROOT,
                          capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


class NyquistTest(unittest.TestCase):
    def test_delay_and_harmonic(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "nyquist.dat")
            write(path, *stage_signals(0.8e-9, -50.0))
            result = run(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["aperture_ns"], 0.8, delta=0.005)
        self.assertAlmostEqual(values["hd3_dbc"], -50.0, delta=0.05)
        self.assertAlmostEqual(values["amplitude_v"], 0.39, delta=1e-4)
        self.assertEqual(values["tone_bin"], 23)

    def test_short_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "nyquist.dat")
            write(path, *stage_signals(0.8e-9, -50.0, cycles=40))
            result = run(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_missing_and_garbled_waveform_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "nyquist.dat")
            self.assertNotEqual(run(path).returncode, 0)
            with open(path, "w") as handle:
                handle.write("0 1 0 2\n" * 20)
            result = run(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
