import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import settle_budget, settling  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402
from tests.test_measure import VDD, clock  # noqa: E402

PERIOD = 40e-9
STEP = 20e-12
DELAY = 1e-9
SLEW_RATE = 0.5e9             # V/s
TAU = 1.5e-9
FULL_SCALE = 0.8


def step_run(finals, delay=DELAY, slew_rate=SLEW_RATE, tau=TAU):
    """Each phi2 holds its start for delay, slews to 10 % of the step, then settles with tau."""
    time = [index * STEP for index in range(int(len(finals) * PERIOD / STEP))]
    starts = [k * PERIOD + 20.5e-9 for k in range(len(finals))]
    phi2 = clock(time, [(start, start + 18e-9) for start in starts])
    vod = []
    for t in time:
        k = int(t / PERIOD)
        previous = finals[k - 1] if k else 0.0
        start = starts[k]
        if t < start:
            vod.append(previous)
            continue
        step = finals[k] - previous
        ramp = 0.9 * abs(step) / slew_rate
        elapsed = t - start - delay
        if elapsed < 0:
            value = previous
        elif elapsed < ramp:
            value = previous + math.copysign(slew_rate * elapsed, step)
        else:
            value = finals[k] - 0.1 * step * math.exp(-(elapsed - ramp) / tau)
        vod.append(value)
    n = len(time)
    return time, {"vod": vod, "phi2": phi2, "vocm": [0.9] * n, "vicm": [0.75] * n, "vcmi": [0.75] * n}


class SettleBudgetTest(unittest.TestCase):
    def fitted(self, **options):
        time, signals = step_run([FULL_SCALE, -FULL_SCALE, FULL_SCALE], **options)
        worst = settling.worst_full_scale(settling.phases(time, signals, VDD))
        return settle_budget.budget(time, signals["vod"], worst)

    def test_known_budget(self):
        result = self.fitted()
        ramp = 0.9 * 2 * FULL_SCALE / SLEW_RATE
        # the 1 ns slope window moves each end of the slewing span by up to 0.3 ns
        self.assertAlmostEqual(result["start"], DELAY, delta=0.35e-9)
        self.assertAlmostEqual(result["slew"], ramp, delta=0.7e-9)
        self.assertAlmostEqual(result["slew_rate"], SLEW_RATE, delta=0.02 * SLEW_RATE)
        self.assertAlmostEqual(result["linear"], TAU, delta=0.02 * TAU)
        self.assertAlmostEqual(result["tail"], TAU, delta=0.02 * TAU)

    def test_slow_step(self):
        # the final value is read 0.5 to 2.5 ns before phi2 falls, where a 2 ns tail has not quite
        # gone, so the tail constant reads a few percent low
        result = self.fitted(tau=2.0e-9)
        self.assertAlmostEqual(result["linear"], 2.0e-9, delta=0.04e-9)
        self.assertGreater(result["tail"], 1.8e-9)
        self.assertLess(result["tail"], 2.0e-9)

    def test_no_step_fails(self):
        time, signals = step_run([FULL_SCALE, -FULL_SCALE, FULL_SCALE])
        worst = settling.worst_full_scale(settling.phases(time, signals, VDD))
        flat = [worst["final"]] * len(time)
        with self.assertRaises(WaveformError):
            settle_budget.budget(time, flat, worst)


if __name__ == "__main__":
    unittest.main()
