import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import conversion, startup  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402
from tests.test_measure import clock, write_wrdata  # noqa: E402

VDD = 1.8
PERIOD = 40e-9
STEP = 50e-12
LSB = 1.6 / 256


def stage_run(inputs, residue_error, offset=0.0, done_cycle=34):
    """Clocks, reset release at cycle 2, done after done_cycle edges, then one level a cycle."""
    cycles = 2 + done_cycle + 2 + len(inputs)
    time = [index * STEP for index in range(int(cycles * PERIOD / STEP))]
    phi1 = clock(time, [(k * PERIOD + 0.5e-9, k * PERIOD + 19e-9) for k in range(cycles)])
    phi2e = clock(time, [(k * PERIOD + 20.5e-9, k * PERIOD + 38.5e-9) for k in range(cycles)])
    first = 2 + done_cycle + 2
    vod, vid, dhi, dlo = [], [], [], []
    for t in time:
        k = int(t / PERIOD)
        vin = inputs[k - first] if k >= first else 0.0
        d = 1 if vin > 0.2 else (-1 if vin < -0.2 else 0)
        error = residue_error.get(round(vin, 4), 0.0)
        vod.append(2 * vin - d * 0.8 + 2 * offset + error)
        vid.append(vin)
        dhi.append(VDD if d == 1 else 0.0)
        dlo.append(VDD if d == -1 else 0.0)
    n = len(time)
    rst = [0.0 if t < 2 * PERIOD - 10e-9 else VDD for t in time]
    done_at = 2 * PERIOD + (done_cycle - 1) * PERIOD + 1e-9
    done = [VDD if t > done_at else 0.0 for t in time]
    return time, {"vod": vod, "phi2": phi2e, "phi2e": phi2e, "vid": vid, "vref": [0.8] * n, "dhi": dhi,
                  "dlo": dlo, "done": done, "rst_n": rst, "phi1": phi1, "vocm": [0.9] * n,
                  "vicm": [0.8] * n, "vcmi": [0.8] * n, "supply": [5e-4] * n, "vdd": [VDD] * n}


LEVELS = [-0.78, -0.5, -0.21, -0.19, -0.1, 0.0, 0.1, 0.19, 0.21, 0.5, 0.78]


class ConversionTest(unittest.TestCase):
    def errors(self, residue_error, offset=0.0):
        time, signals = stage_run(LEVELS, residue_error, offset)
        cycles, t_done = conversion.trim_cycles(time, signals, VDD / 2)
        records = conversion.conversions(time, signals, VDD / 2, t_done + 80e-9)
        return cycles, records

    def test_trim_cycles(self):
        cycles, _ = self.errors({})
        self.assertEqual(cycles, 34)

    def test_known_offset(self):
        _, records = self.errors({}, offset=3e-3)
        self.assertGreaterEqual(len(records), len(LEVELS))
        for record in records:
            self.assertAlmostEqual(record["error_lsb"], 3e-3 / LSB, delta=1e-3)

    def test_worst_level_in_both_orders(self):
        for first, second in ((0.5, -0.5), (-0.5, 0.5)):
            _, records = self.errors({first: 0.02, second: 0.005})
            worst = max(records, key=lambda record: abs(record["error_lsb"]))
            self.assertAlmostEqual(worst["vin"], first, delta=1e-6)
            self.assertAlmostEqual(worst["error_lsb"], 0.01 / LSB, delta=1e-3)

    def test_decision_sign(self):
        _, records = self.errors({})
        by_input = {round(record["vin"], 2): record["d"] for record in records}
        self.assertEqual(by_input[0.78], 1)
        self.assertEqual(by_input[-0.78], -1)
        self.assertEqual(by_input[0.0], 0)

    def test_done_missing_fails(self):
        time, signals = stage_run(LEVELS, {})
        signals["done"] = [0.0] * len(time)
        with self.assertRaises(WaveformError):
            conversion.trim_cycles(time, signals, VDD / 2)

    def test_command_line(self):
        time, signals = stage_run(LEVELS, {0.5: 0.01})
        path = os.path.join(tempfile.mkdtemp(), "function.dat")
        write_wrdata(path, time, [signals[name] for name in conversion.NAMES])
        self.assertEqual(conversion.main(["conversion", path]), 0)
        with open(path, "a") as handle:
            handle.write("garbage line\n")
        self.assertEqual(conversion.main(["conversion", path]), 1)


class OffsetTest(unittest.TestCase):
    def run_offset(self, vocm, vicm):
        time, signals = stage_run([0.0, 0.0, 0.0], {}, offset=1e-3)
        n = len(time)
        signals["vocm"] = [vocm] * n
        signals["vicm"] = [vicm] * n
        for bit in range(5):
            signals[f"trim{bit}"] = [VDD if bit == 4 else 0.0] * n
        path = os.path.join(tempfile.mkdtemp(), "offset.dat")
        write_wrdata(path, time, [signals[name] for name in conversion.OFFSET_NAMES])
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = conversion.main(["conversion", "--offset", path])
        return status, output.getvalue()

    def test_common_modes_printed(self):
        status, text = self.run_offset(0.912, 0.793)
        self.assertEqual(status, 0)
        self.assertIn("offset_mv = 1.0000", text)
        self.assertIn("trim_code = 16", text)
        self.assertIn("vocm_v = 0.9120", text)
        self.assertIn("vicm_offset_mv = -7.00", text)

    def test_summing_nodes_out_of_band_fail(self):
        status, text = self.run_offset(0.9, 0.775)
        self.assertEqual(status, 1)
        self.assertNotIn("offset_mv", text)


class StartupTest(unittest.TestCase):
    def signals(self, ready_at):
        cycles = 20
        time = [index * 100e-12 for index in range(int(cycles * PERIOD / 100e-12))]
        phi2 = clock(time, [(k * PERIOD + 20.5e-9, k * PERIOD + 39e-9) for k in range(cycles)])
        n = len(time)
        vocm = [0.9 if t > ready_at else 0.5 for t in time]
        return time, {"vdd": [VDD] * n, "phi2": phi2, "vocm": vocm, "vicm": [0.8] * n, "vcmi": [0.8] * n,
                      "vbn": [0.6] * n, "vcn": [1.0] * n, "vcp": [0.4] * n, "vbp": [0.6] * n,
                "vcmfb": [0.7] * n}

    def test_known_ready_time(self):
        time, signals = self.signals(300e-9)
        # the first check after 300 ns is near the end of the phi2 of cycle 7
        self.assertAlmostEqual(startup.ready_time(time, signals), 7 * PERIOD + 37e-9, delta=0.2e-9)

    def test_kick_at_the_last_sample(self):
        time, signals = self.signals(300e-9)
        signals["vcn"][-1] += 0.007
        self.assertAlmostEqual(startup.ready_time(time, signals), 7 * PERIOD + 37e-9, delta=0.2e-9)

    def test_bias_moving_in_the_last_cycle_fails(self):
        time, signals = self.signals(300e-9)
        signals["vbn"] = [0.606 if t > 19 * PERIOD + 10e-9 else 0.6 for t in time]
        with self.assertRaises(WaveformError):
            startup.ready_time(time, signals)

    def test_cmfb_amplifier_moving_in_the_last_cycle_fails(self):
        time, signals = self.signals(300e-9)
        signals["vcmfb"] = [0.694 if t > 19 * PERIOD + 10e-9 else 0.7 for t in time]
        with self.assertRaises(WaveformError):
            startup.ready_time(time, signals)

    def test_never_ready_fails(self):
        time, signals = self.signals(10e-6)
        with self.assertRaises(WaveformError):
            startup.ready_time(time, signals)


if __name__ == "__main__":
    unittest.main()
