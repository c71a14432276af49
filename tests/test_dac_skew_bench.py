import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from spicebench import run_bench  # noqa: E402

CELLS = ["dac_skew_comparator.sp", "dac_skew_dac.sp"]

# each dac end crosses vref/2 ln 2 of its time constant after the falling clock edge
NOMINAL = {
    "comp_sign": 1,
    "dac_p_fall": 1e-9,
    "dac_p_rise": 1e-9,
    "dac_n_fall": 1e-9,
    "dac_n_rise": 1e-9,
    "dac_stop_p": 1.0,
    "dac_stop_n": 1.0,
}


def skew_bench(cells=CELLS, **changes):
    return run_bench("dac_skew.sp", cells, dict(NOMINAL, **changes))


def picoseconds(late, early):
    return 1e12 * math.log(2) * (late - early)


class DacSkewMeasurement(unittest.TestCase):

    def figures(self, **changes):
        code, log, figures = skew_bench(**changes)
        self.assertEqual(code, 0, log)
        return figures

    def test_equal_ends(self):
        figures = self.figures()
        self.assertEqual(figures["dac_rise_ok"], 1)
        self.assertEqual(figures["dac_fall_ok"], 1)
        self.assertAlmostEqual(figures["dac_skew_rise_ps"], 0, delta=2)
        self.assertAlmostEqual(figures["dac_skew_fall_ps"], 0, delta=2)
        self.assertLess(figures["dac_skew_ps"], 2)

    def test_dacp_late_on_both_decisions(self):
        # bit rising takes dacp down and dacn up, bit falling the reverse
        figures = self.figures(dac_p_fall=1.3e-9, dac_p_rise=1.3e-9)
        self.assertAlmostEqual(figures["dac_skew_rise_ps"], picoseconds(1.3e-9, 1e-9), delta=2)
        self.assertAlmostEqual(figures["dac_skew_fall_ps"], picoseconds(1.3e-9, 1e-9), delta=2)
        self.assertAlmostEqual(figures["dac_skew_ps"], 208, delta=2)

    def test_dacn_late_on_both_decisions(self):
        figures = self.figures(dac_n_fall=1.3e-9, dac_n_rise=1.3e-9)
        self.assertAlmostEqual(figures["dac_skew_rise_ps"], -picoseconds(1.3e-9, 1e-9), delta=2)
        self.assertAlmostEqual(figures["dac_skew_fall_ps"], -picoseconds(1.3e-9, 1e-9), delta=2)
        self.assertAlmostEqual(figures["dac_skew_ps"], 208, delta=2)

    def test_slow_falling_end(self):
        # the falling end is dacp on a rising bit and dacn on a falling one
        figures = self.figures(dac_p_fall=1.3e-9, dac_n_fall=1.3e-9)
        self.assertAlmostEqual(figures["dac_skew_rise_ps"], 208, delta=2)
        self.assertAlmostEqual(figures["dac_skew_fall_ps"], -208, delta=2)
        self.assertAlmostEqual(figures["dac_skew_ps"], 208, delta=2)

    def test_larger_skew_on_rising_bit(self):
        figures = self.figures(dac_p_fall=1.3e-9, dac_n_fall=1.1e-9)
        self.assertAlmostEqual(figures["dac_skew_rise_ps"], 208, delta=2)
        self.assertAlmostEqual(figures["dac_skew_fall_ps"], -69, delta=2)
        self.assertAlmostEqual(figures["dac_skew_ps"], 208, delta=2)

    def test_larger_skew_on_falling_bit(self):
        figures = self.figures(dac_p_fall=1.1e-9, dac_n_fall=1.3e-9)
        self.assertAlmostEqual(figures["dac_skew_rise_ps"], 69, delta=2)
        self.assertAlmostEqual(figures["dac_skew_fall_ps"], -208, delta=2)
        self.assertAlmostEqual(figures["dac_skew_ps"], 208, delta=2)

    def test_dacn_stuck_on_falling_bit(self):
        # dacn stops moving between the two decisions, so only the first one counts
        figures = self.figures(dac_n_fall=1.3e-9, dac_stop_n=1.2e-6)
        self.assertEqual(figures["dac_rise_ok"], 1)
        self.assertEqual(figures["dac_fall_ok"], 0)
        self.assertNotIn("dac_skew_fall_ps", figures)
        self.assertNotIn("dac_skew_ps", figures)

    def test_dacp_never_moves(self):
        figures = self.figures(dac_stop_p=0)
        self.assertEqual(figures["dac_rise_ok"], 0)
        self.assertEqual(figures["dac_fall_ok"], 0)
        self.assertNotIn("dac_skew_rise_ps", figures)
        self.assertNotIn("dac_skew_ps", figures)

    def test_edge_after_the_window(self):
        # a 400 ns time constant still holds dacp above vref/2 at the next rising edge
        figures = self.figures(dac_p_fall=400e-9)
        self.assertEqual(figures["dac_rise_ok"], 0)
        self.assertNotIn("dac_skew_ps", figures)

    def test_stuck_comparator_gives_no_figure(self):
        # q held low never sets the bit, so neither decision has an edge
        figures = self.figures(comp_sign=0)
        self.assertEqual(figures["dac_rise_ok"], 0)
        self.assertEqual(figures["dac_fall_ok"], 0)
        self.assertNotIn("dac_skew_ps", figures)

    def test_garbled_cell_fails(self):
        code, log, figures = skew_bench(cells=["dac_skew_comparator.sp", "dac_skew_garbled.sp"])
        self.assertNotEqual(code, 0, log)
        self.assertNotIn("dac_skew_ps", figures)


if __name__ == "__main__":
    unittest.main()
