import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import gain, settling  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

VDD = 1.8
STEP = 10e-12


def write_wrdata(path, time, columns):
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {column[index]:.12e}" for column in columns) + "\n")


def clock(time, phases):
    """1.8 V inside any (start, end) phase, 100 ps edges."""
    values = []
    for t in time:
        level = 0.0
        for start, end in phases:
            if start <= t < start + 100e-12:
                level = VDD * (t - start) / 100e-12
            elif start + 100e-12 <= t < end:
                level = VDD
            elif end <= t < end + 100e-12:
                level = VDD * (1 - (t - end) / 100e-12)
        values.append(level)
    return values


def residue(time, phases, finals, taus):
    """First-order settling from zero at each phase's 50 % clock crossing, zero outside."""
    values = []
    for t in time:
        level = 0.0
        for (start, end), final, tau in zip(phases, finals, taus):
            if start + 50e-12 <= t < end:
                level = final * (1 - math.exp(-(t - start - 50e-12) / tau))
        values.append(level)
    return values


def settle_signals(finals, taus, period=100e-9):
    phases = [(k * period + 20e-9, (k + 1) * period - 1e-9) for k in range(len(finals))]
    time = [index * STEP for index in range(int(len(finals) * period / STEP))]
    vod = residue(time, phases, finals, taus)
    return time, {"vod": vod, "phi2": clock(time, phases), "vocm": [0.9] * len(time),
                  "vicm": [0.8] * len(time), "vcmi": [0.8] * len(time)}


class SettlingTest(unittest.TestCase):
    def test_first_order_step(self):
        time, signals = settle_signals([0.8, -0.8], [1e-9, 1e-9])
        records = settling.phases(time, signals, VDD)
        expected = 1e-9 * math.log(1 / 0.002)
        for record in records:
            self.assertAlmostEqual(record["t_settle"], expected, delta=0.01 * expected)
        self.assertAlmostEqual(records[1]["final"], -0.8, delta=1e-4)

    def test_worst_in_both_orders(self):
        for taus in ([1e-9, 1e-9, 2e-9, 1e-9], [1e-9, 1e-9, 1e-9, 2e-9]):
            time, signals = settle_signals([0.8, -0.8, 0.8, -0.8], taus)
            worst = settling.worst_full_scale(settling.phases(time, signals, VDD))
            self.assertAlmostEqual(worst["t_settle"], 2e-9 * math.log(500), delta=0.02e-9)

    def test_same_sign_steps_are_not_full_scale_reversals(self):
        time, signals = settle_signals([0.8, 0.8, -0.8], [1e-9, 3e-9, 1e-9])
        worst = settling.worst_full_scale(settling.phases(time, signals, VDD))
        self.assertAlmostEqual(worst["t_settle"], 1e-9 * math.log(500), delta=0.02e-9)

    def test_output_at_phi2_edge_in_both_orders(self):
        period = 100e-9
        for before in ([0.002, -0.004], [-0.004, 0.002]):
            time, signals = settle_signals([0.8, -0.8], [1e-9, 1e-9], period)
            for k, level in enumerate(before):
                edge = k * period + 20e-9 + 50e-12
                for index, t in enumerate(time):
                    if k * period <= t < edge:
                        signals["vod"][index] = level
                    elif edge <= t < (k + 1) * period - 1e-9:
                        final = 0.8 if k == 0 else -0.8
                        signals["vod"][index] = level + (final - level) * (1 - math.exp(-(t - edge) / 1e-9))
            records = settling.phases(time, signals, VDD)
            worst = max(abs(record["vod_at_start"]) for record in records)
            self.assertAlmostEqual(worst, 0.004, delta=1e-5)

    def test_unsettled_phase_fails(self):
        time, signals = settle_signals([0.8, -0.8], [1e-9, 40e-9])
        with self.assertRaises(WaveformError):
            settling.phases(time, signals, VDD)

    def test_common_mode_out_of_band_fails(self):
        time, signals = settle_signals([0.8, -0.8], [1e-9, 1e-9])
        signals["vocm"] = [0.96] * len(time)
        with self.assertRaises(WaveformError):
            settling.check_common_mode(time, signals, settling.phases(time, signals, VDD), 0.9)


def gain_signals(inputs, errors, vref=0.8, period=40e-9):
    """Settled residue 2 (1 + error) vin - d vref for each level, error chosen by decision."""
    phases = [(k * period + 20e-9, (k + 1) * period - 1e-9) for k in range(len(inputs))]
    time = [index * 50e-12 for index in range(int(len(inputs) * period / 50e-12))]
    vod, vid, dhi, dlo = [], [], [], []
    for t in time:
        k = min(int(t / period), len(inputs) - 1)
        vin = inputs[k]
        d = 1 if vin > 0.2 else (-1 if vin < -0.2 else 0)
        start, end = phases[k]
        vod.append(2 * (1 + errors[d]) * vin - d * vref if start <= t < end else 0.0)
        vid.append(vin)
        dhi.append(VDD if d == 1 else 0.0)
        dlo.append(VDD if d == -1 else 0.0)
    n = len(time)
    return time, {"vod": vod, "phi2": clock(time, phases), "vid": vid, "vref": [vref] * n,
                  "dhi": dhi, "dlo": dlo, "vocm": [0.9] * n, "vicm": [0.8] * n, "vcmi": [0.8] * n}


LEVELS = [-0.78, -0.5, -0.25, -0.17, 0.0, 0.17, 0.25, 0.5, 0.78]


class GainTest(unittest.TestCase):
    def worst_error(self, errors):
        time, signals = gain_signals(LEVELS, errors)
        return gain.worst(gain.slopes(gain.levels(time, signals, VDD)))["error"]

    def test_known_error(self):
        self.assertAlmostEqual(self.worst_error({-1: -0.003, 0: -0.003, 1: -0.003}), -0.003, delta=1e-6)

    def test_worst_region_in_both_orders(self):
        self.assertAlmostEqual(self.worst_error({-1: -0.003, 0: -0.003, 1: -0.012}), -0.012, delta=1e-6)
        self.assertAlmostEqual(self.worst_error({-1: -0.012, 0: -0.003, 1: -0.003}), -0.012, delta=1e-6)

    def test_sign_of_error(self):
        self.assertAlmostEqual(self.worst_error({-1: 0.004, 0: 0.001, 1: 0.001}), 0.004, delta=1e-6)

    def test_missing_decision_region_fails(self):
        time, signals = gain_signals([0.0, 0.1, 0.15], {-1: 0, 0: 0, 1: 0})
        records = gain.levels(time, signals, VDD)
        self.assertEqual({record["d"] for record in records}, {0})
        names = ["vod", "phi2", "vid", "vref", "dhi", "dlo", "vocm", "vicm", "vcmi"]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "gain.dat")
            write_wrdata(path, time, [signals[name] for name in names])
            result = subprocess.run([sys.executable, "-m", "measure.gain", path], cwd=ROOT,
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("not all three", result.stderr)


class WaveformFileTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def run_main(self, module, path):
        return subprocess.run([sys.executable, "-m", module, path], cwd=ROOT, capture_output=True, text=True)

    def test_missing_file(self):
        result = self.run_main("measure.settling", os.path.join(self.folder, "none.dat"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read waveform", result.stderr)
        self.assertNotIn("t_settle_ns", result.stdout)

    def test_garbled_file(self):
        path = os.path.join(self.folder, "bad.dat")
        with open(path, "w") as handle:
            handle.write("1e-9 0.1 1e-9 0.2 1e-9 0.9 1e-9 0.8 1e-9 0.8\n" * 20 + "1e-9 0.1 garbage\n")
        for module in ("measure.settling", "measure.gain"):
            result = self.run_main(module, path)
            self.assertEqual(result.returncode, 1)
            self.assertIn("error:", result.stderr)

    def test_round_trip(self):
        time, signals = settle_signals([0.8, -0.8, 0.8], [1e-9, 1e-9, 1.5e-9])
        path = os.path.join(self.folder, "settle.dat")
        names = ["vod", "phi2", "vocm", "vicm", "vcmi"]
        write_wrdata(path, time, [signals[name] for name in names])
        read_time, read_signals = read_wrdata(path, names)
        self.assertEqual(len(read_time), len(time))
        result = self.run_main("measure.settling", path)
        self.assertEqual(result.returncode, 0, result.stderr)
        figure = [line for line in result.stdout.splitlines() if line.startswith("t_settle_ns = ")]
        self.assertAlmostEqual(float(figure[0].split("=")[1]), 1.5 * math.log(500), delta=0.03)


if __name__ == "__main__":
    unittest.main()
