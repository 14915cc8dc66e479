import math
import os
import sys
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import gen_mdac  # noqa: E402
from measure import model_fit  # noqa: E402
from measure.model_fit import FitError  # noqa: E402

# per-side capacitances of a stage like the tt corner's, F
CAPS = {"input": 614e-15, "reference": 307e-15, "feedback": 307.5e-15, "total": 890e-15}
UNITS = {"s": 12, "f": 14, "d": 1}


class DeckOutputTest(unittest.TestCase):
    def test_records_and_figures(self):
        text = "noise\nlevel: vod 0.1 vid 3.3e-05 gain 2743.6\nc_total_f = 8.88977E-13\nbeta  =  3.4e-01\n"
        self.assertEqual(model_fit.records(text, "level"), [{"vod": 0.1, "vid": 3.3e-05, "gain": 2743.6}])
        self.assertEqual(model_fit.figures(text), {"c_total_f": 8.88977e-13, "beta": 0.34})

    def test_garbled_lines_fail(self):
        with self.assertRaises(FitError):
            model_fit.records("level: vod 0.1 vid\n", "level")
        with self.assertRaises(FitError):
            model_fit.records("level: vod 0.1 vid 3.3e-O5\n", "level")
        with self.assertRaises(FitError):
            model_fit.figures("c_total_f = 8.8.9\n")


class ArrayTest(unittest.TestCase):
    def test_generated_array(self):
        self.assertEqual(model_fit.array_units(gen_mdac.main()), {"s": 12, "f": 14, "d": 1})
        self.assertEqual(model_fit.array_units(gen_mdac.main(2)), {"s": 12, "f": 16, "d": 2})

    def test_netlist_without_the_array_fails(self):
        with self.assertRaises(FitError):
            model_fit.array_units(".subckt ota vdd vss inp inm\n.ends ota\n")

    def test_missing_group_fails(self):
        netlist = "\n".join(line for line in gen_mdac.main().splitlines() if not line.startswith("xcdm"))
        with self.assertRaises(FitError):
            model_fit.array_units(netlist)

    def test_unequal_sides_fail(self):
        netlist = "\n".join(line for line in gen_mdac.main().splitlines() if not line.startswith("xcfm13 "))
        with self.assertRaises(FitError):
            model_fit.array_units(netlist)


class NetworkTest(unittest.TestCase):
    def test_known_network(self):
        result = model_fit.network(CAPS, UNITS)
        self.assertAlmostEqual(result["beta"], 307.5 / 890, places=12)
        self.assertAlmostEqual(result["gain_signal"], 614 / 307.5, places=12)
        self.assertAlmostEqual(result["gain_dac"], 307 / 307.5, places=12)
        self.assertAlmostEqual(result["cs"], 614e-15 * 12 / 26, delta=1e-21)
        self.assertAlmostEqual(result["cu"], 614e-15 * 14 / 26 - 307.5e-15, delta=1e-21)
        total = sum(result[name] for name in ("cs", "cf", "cd", "cu", "cp"))
        self.assertAlmostEqual(total, 890e-15, delta=1e-21)

    def test_twice_the_node_halves_beta(self):
        doubled = dict(CAPS, total=2 * CAPS["total"])
        self.assertAlmostEqual(model_fit.network(doubled, UNITS)["beta"], 307.5 / 1780, places=12)

    def test_sign_and_missing_values_fail(self):
        with self.assertRaises(FitError):
            model_fit.network(dict(CAPS, feedback=-307.5e-15), UNITS)
        with self.assertRaises(FitError):
            model_fit.network({name: value for name, value in CAPS.items() if name != "total"}, UNITS)
        with self.assertRaises(FitError):
            model_fit.network(dict(CAPS, total=500e-15), UNITS)


def ota_levels(inverse_gain, offset, cubic=0.0):
    """(vod, vid) with 1/A = inverse_gain + 3 cubic v^2 about an input offset."""
    levels = [0.0] + [sign * value for value in (0.1, 0.2, 0.3, 0.34, 0.4, 0.5, 0.6, 0.7, 0.76, 0.8)
                      for sign in (1, -1)]
    return [(v, offset + inverse_gain * v + cubic * v ** 3) for v in levels]


class HeldInputTest(unittest.TestCase):
    def test_known_gain(self):
        offset, coefficients = model_fit.held_input(ota_levels(1 / 2750, -3e-6, 2e-4))
        self.assertAlmostEqual(offset, -3e-6, delta=1e-12)
        self.assertAlmostEqual(coefficients[0], 1 / 2750, delta=1e-9)
        self.assertAlmostEqual(coefficients[2], 6e-4, delta=1e-8)

    def test_half_the_gain_doubles_the_coefficient(self):
        _, coefficients = model_fit.held_input(ota_levels(2 / 2750, 0.0))
        self.assertAlmostEqual(coefficients[0], 2 / 2750, delta=1e-9)

    def test_wrong_sign_fails(self):
        with self.assertRaises(FitError):
            model_fit.held_input(ota_levels(-1 / 2750, 0.0))

    def test_one_sided_or_short_levels_fail(self):
        with self.assertRaises(FitError):
            model_fit.held_input([point for point in ota_levels(1 / 2750, 0.0) if point[0] >= 0])
        with self.assertRaises(FitError):
            model_fit.held_input(ota_levels(1 / 2750, 0.0)[:6])

    def test_nan_fails(self):
        levels = ota_levels(1 / 2750, 0.0)
        levels[3] = (levels[3][0], float("nan"))
        with self.assertRaises(FitError):
            model_fit.held_input(levels)

    def test_a_step_the_polynomial_cannot_follow_fails(self):
        levels = [(v, v / 2750 + (2e-5 if v > 0.65 else 0.0)) for v, _ in ota_levels(1 / 2750, 0.0)]
        with self.assertRaises(FitError):
            model_fit.held_input(levels)


# INPUT NETWORK RUNS
SLOPE = 5e7
RAMPED = (0.0, 0.085, 0.39, 0.6, 0.78)
STEADY = (0.0, 0.085, 0.17, 0.25, 0.375, 0.5, 0.64, 0.78)


def delay_of(x, terms=(-80e-12, -5e-12, 250e-12, 40e-12, -600e-12)):
    return sum(term * x ** power for power, term in enumerate(terms))


def kickback_of(u, d, inner=-1.4e-3, outer=-1.9e-3, step=0.1e-3):
    return inner * u if d == 0 else outer * u + d * step


def network_runs(delay=delay_of, kickback=kickback_of, rate=SLOPE, ramped=RAMPED, steady=STEADY):
    """Readouts of the sampling deck for a network with a known delay on each side and a known kickback.

    Each side samples its source at its delay after the edge, and the kickback splits between the
    sides; the summing node then reads C_total V_top = C_ref V_dac + C_fb (V_out - V_cm) - C_in v,
    with the outputs at 2 u - d vref.
    """
    runs = []
    vcmi = 0.76
    plan = [(level, direction * rate) for level in ramped for direction in (-1, 1)]
    plan += [(level, 0.0) for level in steady]
    for level, slope in plan:
        d = 1 if level > 0.2 else 0
        run = {"level": level, "slope": slope, "edge": 8.55e-9, "vcm": 0.9, "vcmi": vcmi,
               "ref_p": 1.3, "ref_m": 0.5, "dhi": 1.8 * d, "dlo": 0.0}
        residue = 2 * level - d * 0.8
        run["out_p"], run["out_m"] = 0.9 + residue / 2, 0.9 - residue / 2
        for side, sign in (("p", 1), ("m", -1)):
            source = 0.9 + sign * level / 2
            x = source - 0.9
            side_rate = sign * slope / 2
            sampled = source + side_rate * delay(x) + sign * kickback(level, d) / 2
            run[f"source_{side}"] = source
            run[f"pin_{side}"] = source - side_rate * 30e-12
            dac = {1: 1.3, 0: 0.9}[d] if side == "p" else {1: 0.5, 0: 0.9}[d]
            output = run[f"out_{side}"] - 0.9
            run[f"top_{side}"] = (vcmi + (CAPS["reference"] * (dac - 0.9) + CAPS["feedback"] * output
                                          - CAPS["input"] * (sampled - 0.9)) / CAPS["total"])
        runs.append(run)
    return runs


class SampledTest(unittest.TestCase):
    def test_known_network(self):
        result = model_fit.sampled(network_runs(), CAPS, 0.9)
        for index, term in enumerate((-80e-12, -5e-12, 250e-12, 40e-12, -600e-12)):
            self.assertAlmostEqual(result[f"delay_{index}"], term, delta=1e-3 * abs(term))
        self.assertAlmostEqual(result["aperture_pin"], -50e-12, delta=0.01e-12)
        self.assertAlmostEqual(result["error_inner"], -1.4e-3, delta=1e-8)
        self.assertAlmostEqual(result["error_outer"], -1.9e-3, delta=1e-8)
        self.assertAlmostEqual(result["error_step"], 0.1e-3, delta=1e-9)

    def test_twice_the_delay(self):
        result = model_fit.sampled(network_runs(lambda x: 2 * delay_of(x)), CAPS, 0.9)
        self.assertAlmostEqual(result["delay_0"], -160e-12, delta=0.01e-12)
        self.assertAlmostEqual(result["delay_2"], 500e-12, delta=0.5e-12)

    def test_a_late_sample_is_positive(self):
        result = model_fit.sampled(network_runs(lambda x: 300e-12 + 0 * x), CAPS, 0.9)
        self.assertAlmostEqual(result["delay_0"], 300e-12, delta=0.01e-12)

    def test_swapped_slopes_flip_the_delay(self):
        runs = network_runs()
        for run in runs:
            run["slope"] = -run["slope"]
        result = model_fit.sampled(runs, CAPS, 0.9)
        self.assertAlmostEqual(result["delay_0"], 80e-12, delta=0.01e-12)

    def test_kickback_of_either_sign(self):
        result = model_fit.sampled(network_runs(kickback=lambda u, d: -kickback_of(u, d)), CAPS, 0.9)
        self.assertAlmostEqual(result["error_inner"], 1.4e-3, delta=1e-8)
        self.assertAlmostEqual(result["error_step"], -0.1e-3, delta=1e-9)

    def test_missing_run_fails(self):
        with self.assertRaises(FitError):
            model_fit.sampled(network_runs()[1:], CAPS, 0.9)
        with self.assertRaises(FitError):
            model_fit.sampled(network_runs(ramped=(0.0, 0.39, 0.78)), CAPS, 0.9)
        with self.assertRaises(FitError):
            model_fit.sampled(network_runs(ramped=(0.085, 0.39, 0.6, 0.78)), CAPS, 0.9)
        with self.assertRaises(FitError):
            model_fit.sampled(network_runs(steady=(0.0, 0.085, 0.25, 0.5)), CAPS, 0.9)
        with self.assertRaises(FitError):
            model_fit.sampled(network_runs(steady=STEADY[1:]), CAPS, 0.9)

    def test_garbled_run_fails(self):
        runs = network_runs()
        runs[4]["top_p"] = float("nan")
        with self.assertRaises(FitError):
            model_fit.sampled(runs, CAPS, 0.9)
        runs = network_runs()
        runs[4]["dlo"] = 1.8
        with self.assertRaises(FitError):
            model_fit.sampled(runs, CAPS, 0.9)
        runs = network_runs()
        runs.append(dict(runs[-1]))
        with self.assertRaises(FitError):
            model_fit.sampled(runs, CAPS, 0.9)

    def test_delay_the_polynomial_cannot_follow_fails(self):
        with self.assertRaises(FitError):
            model_fit.sampled(network_runs(lambda x: 200e-12 * math.cos(60 * x)), CAPS, 0.9)

    def test_kickback_off_its_lines_fails(self):
        with self.assertRaises(FitError):
            model_fit.sampled(network_runs(kickback=lambda u, d: 2e-3 * math.sin(30 * u)), CAPS, 0.9)


class TrimTest(unittest.TestCase):
    def test_known_step(self):
        self.assertAlmostEqual(model_fit.trim_step(20.584, -10.292e-3, 10.292e-3), 0.664e-3, delta=1e-9)

    def test_wrong_direction_or_disagreement_fails(self):
        with self.assertRaises(FitError):
            model_fit.trim_step(20.584, 10.292e-3, -10.292e-3)
        with self.assertRaises(FitError):
            model_fit.trim_step(41.168, -10.292e-3, 10.292e-3)
        with self.assertRaises(FitError):
            model_fit.trim_step(0.0, -10.292e-3, 10.292e-3)


class BackEndTest(unittest.TestCase):
    def test_known_codes(self):
        self.assertAlmostEqual(model_fit.plain([(1, 0.2)], 0.8)[0], 0.5, places=12)
        self.assertAlmostEqual(model_fit.corrected([(1, 0.2)], 0.8)[0], 208.5 * 0.8 / 128 - 0.8, places=12)
        self.assertAlmostEqual(model_fit.corrected([(-1, -0.9)], 0.8)[0], 0.5 * 0.8 / 128 - 0.8, places=12)
        self.assertAlmostEqual(model_fit.corrected([(1, 0.9)], 0.8)[0], 255.5 * 0.8 / 128 - 0.8, places=12)

    def test_ideal_stage_within_half_an_lsb(self):
        inputs = 0.79 * numpy.sin(2 * math.pi * 491 * numpy.arange(1024) / 1024)
        entries = []
        for u in inputs:
            d = 1 if u > 0.2 else (-1 if u < -0.2 else 0)
            entries.append((d, 2 * u - d * 0.8))
        estimates = numpy.array(model_fit.corrected(entries, 0.8))
        self.assertLessEqual(numpy.max(numpy.abs(estimates - inputs)), 0.8 / 256 + 1e-12)
        self.assertGreater(numpy.max(numpy.abs(estimates - inputs)), 0.8 / 256 * 0.9)

    def test_bad_decision_fails(self):
        with self.assertRaises(FitError):
            model_fit.plain([(2, 0.1)], 0.8)
        with self.assertRaises(FitError):
            model_fit.corrected([(0, 0.1)], 0.0)


if __name__ == "__main__":
    unittest.main()
