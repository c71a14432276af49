import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from integrator import MeasureError  # noqa: E402
from model_figures import (dnl_lsb, inl_lsb, parameter_text, parameters, parse_count, parse_sweep,  # noqa: E402
                           transitions)

VREF = 0.9


def level(vind, error, state=0.0):
    return {"vind": vind, "error": error, "state_mean": state}


def ramp(levels, low, high, bend=None):
    """(x, mean code) of an ideal 1024-clock converter, with an optional code error bend(x)."""
    rows = []
    for index in range(levels):
        x = low + (high - low) * index / (levels - 1)
        rows.append((x, 1024 * x + (bend(x) if bend else 0.0)))
    return rows


class Parameters(unittest.TestCase):

    def test_known_gain_charge_and_offset(self):
        offsets = [1e-3 * (code - 16) for code in range(32)]
        model = parameters(60.0, 0.45, 0.18, offsets, [level(-0.8, 0.0), level(0.8, 0.0)], VREF)
        self.assertAlmostEqual(model["step_k"], 0.1, places=12)
        self.assertAlmostEqual(1 - model["leak_p"], 2 * 0.1 / 1000, places=12)
        self.assertAlmostEqual(model["swing"], 0.25, places=12)
        self.assertAlmostEqual(model["offset"][17], 1e-3 / 1.8, places=12)
        self.assertAlmostEqual(model["offset"][15], -1e-3 / 1.8, places=12)

    def test_transfer_error_per_clock_with_offset_and_leak_removed(self):
        # a lin error of 1 LSB at 1024 clocks is k / 1024 a clock; the offset of code 10000
        # (0.9 mV, one count in 1024 at g = 2) and the leak at a mean state of 0.18 V leave it
        offsets = [0.9e-3] * 32
        levels = [level(-0.3, 1.0, 0.18), level(0.3, -2.0, 0.0)]
        model = parameters(40.0, 0.45, 0.18, offsets, levels, VREF)
        step = 0.1
        leak = 2 * step / 100
        (x_low, e_low), (x_high, e_high) = model["levels"]
        self.assertAlmostEqual(x_low, 1 / 3, places=12)
        self.assertAlmostEqual(x_high, 2 / 3, places=12)
        self.assertAlmostEqual(e_low, step / 1024 - step * 2 * 0.5e-3 + leak * 0.1, places=12)
        self.assertAlmostEqual(e_high, -2 * step / 1024 - step * 2 * 0.5e-3, places=12)

    def test_levels_are_sorted_by_input(self):
        model = parameters(60.0, 0.45, 0.18, [0.0] * 32, [level(0.6, 2.0), level(-0.6, -1.0)], VREF)
        self.assertLess(model["levels"][0][0], model["levels"][1][0])
        self.assertLess(model["levels"][0][1], 0)

    def test_bad_inputs_fail(self):
        good = [level(-0.8, 0.0), level(0.8, 0.0)]
        with self.assertRaises(MeasureError):
            parameters(60.0, 0.45, 0.18, [0.0] * 31, good, VREF)
        with self.assertRaises(MeasureError):
            parameters(float("nan"), 0.45, 0.18, [0.0] * 32, good, VREF)
        with self.assertRaises(MeasureError):
            parameters(60.0, 0.45, -0.18, [0.0] * 32, good, VREF)
        with self.assertRaises(MeasureError):
            parameters(60.0, 0.45, 0.18, [0.0] * 32, good[:1], VREF)
        with self.assertRaises(MeasureError):
            parameters(60.0, 0.45, 0.18, [0.0] * 32, [level(0.3, 0.0), level(0.3, 1.0)], VREF)

    def test_text_lists_every_parameter(self):
        model = parameters(60.0, 0.45, 0.18, [0.0] * 32, [level(-0.8, 0.0), level(0.8, 0.0)], VREF)
        lines = parameter_text(model).splitlines()
        self.assertEqual(len(lines), 3 + 32 + 4)
        self.assertEqual(lines[0].split()[0], "leak_p")
        self.assertEqual([line.split()[0] for line in lines[-4:]], ["level_x", "level_error"] * 2)


class Linearity(unittest.TestCase):

    def test_straight_line_has_no_inl_even_with_gain_and_offset(self):
        rows = [(x, 3.0 + 1.01 * mean) for x, mean in ramp(129, 0.03, 0.97)]
        self.assertAlmostEqual(inl_lsb(rows), 0.0, places=9)

    def test_bow_gives_its_peak(self):
        rows = ramp(129, 0.0, 1.0, bend=lambda x: 4 * 1.5 * x * (1 - x))
        self.assertAlmostEqual(inl_lsb(rows), 1.5, places=9)

    def test_inl_takes_the_largest_deviation_of_either_sign(self):
        for sign in (1, -1):
            rows = ramp(129, 0.0, 1.0, bend=lambda x: sign * (0.8 if 0.24 < x < 0.26 else 0.0)
                        - sign * (0.3 if 0.74 < x < 0.76 else 0.0))
            self.assertAlmostEqual(inl_lsb(rows), 0.8, places=9)

    def test_ideal_ramp_has_no_dnl(self):
        self.assertLess(dnl_lsb(ramp(4096, 0.03, 0.97)), 1e-6)

    def test_transitions_lie_half_a_code_before_each_code(self):
        found = transitions(ramp(4096, 0.03, 0.97))
        self.assertAlmostEqual(found[500] * 1024, 499.5, places=6)

    def test_wide_and_narrow_codes(self):
        # the mean held flat for half a code from 512.0 makes code 512 1.5 codes wide
        flat = ramp(4096, 0.25, 0.75, bend=lambda x: -min(max(1024 * x - 512, 0.0), 0.5))
        self.assertAlmostEqual(dnl_lsb(flat), 0.5, places=2)
        # a jump of 0.4 at 512.0 leaves code 512 only 0.6 wide
        jump = ramp(4096, 0.25, 0.75, bend=lambda x: 0.4 if 1024 * x > 512 else 0.0)
        self.assertAlmostEqual(dnl_lsb(jump), 0.4, places=2)

    def test_too_few_levels_fail(self):
        with self.assertRaises(MeasureError):
            inl_lsb([(0.0, 0.0), (1.0, 1024.0)])
        with self.assertRaises(MeasureError):
            dnl_lsb([(0.0, 0.0), (0.001, 1.2)])
        with self.assertRaises(MeasureError):
            inl_lsb([(1.0, 0.0), (0.5, 1.0), (0.0, 2.0)])


class Parsing(unittest.TestCase):

    def test_sweep_lines(self):
        text = "header\nlevel 0 x 0.100000 mean 102.5\nlevel 1 x 0.200000 mean 204.875\n"
        self.assertEqual(parse_sweep(text, 2), [(0.1, 102.5), (0.2, 204.875)])

    def test_sweep_missing_garbled_or_out_of_order_fails(self):
        with self.assertRaises(MeasureError):
            parse_sweep("level 0 x 0.1 mean 102.5\n", 2)
        with self.assertRaises(MeasureError):
            parse_sweep("level 0 x 0.1 mean 10x2.5\n", 1)
        with self.assertRaises(MeasureError):
            parse_sweep("level 1 x 0.1 mean 102.5\nlevel 0 x 0.2 mean 204\n", 2)
        with self.assertRaises(MeasureError):
            parse_sweep("level 0 x nan mean 102.5\n", 1)

    def test_count_line(self):
        self.assertEqual(parse_count("count 106 last -0.0312\nbits 1011\n"), (106, -0.0312))
        for text in ("", "count 106 last\n", "count 1 last 0.1\ncount 2 last 0.1\n", "count 3 last nan\n"):
            with self.assertRaises(MeasureError):
                parse_count(text)
        self.assertTrue(math.isfinite(parse_count("count 0 last 0\n")[1]))


if __name__ == "__main__":
    unittest.main()
