import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from spicebench import run_bench  # noqa: E402

CELLS = ("bias_step_cells.sp",)

NOMINAL = {
    "bias_ip": 5e-6,
    "bias_in": 5e-6,
    "bias_ratio": 0.5,
    "bias_drift": 0.0,
    "ip_fast": 0.0,
    "ip_slow": 0.0,
    "in_fast": 0.0,
    "in_slow": 0.0,
    "vcm_fast": 0.0,
}

# time constants of the stand-in's two responses, and the bench's window after the step
FAST = 200e-9
SLOW = 2e-6
WINDOW = 5e-6


def excursions(fast, slow):
    """Largest and smallest deviation in percent that the stand-in makes in the window.

    The 1 ns edge takes 0.25 % off the fast response, which the tolerances cover.
    """
    values = []
    for step in range(1, 50001):
        t = WINDOW * step / 50000
        decay = math.exp(-t / FAST)
        values.append(100 * (fast * decay + slow * (math.exp(-t / SLOW) - decay)))
    return max(values), min(values)


def step_bench(cells=CELLS, **changes):
    return run_bench("bias_step.sp", cells, dict(NOMINAL, **changes))


class SupplyStep(unittest.TestCase):

    def figures(self, **changes):
        code, log, figures = step_bench(**changes)
        self.assertEqual(code, 0, log)
        self.assertEqual(figures.get("bias_step_settled"), 1, log)
        for name in ("bias_step_ip_pct", "bias_step_in_pct", "bias_step_vcm_mv"):
            self.assertIn(name, figures, log)
        return figures

    def test_quiet_bias(self):
        figures = self.figures()
        self.assertAlmostEqual(figures["bias_step_ip_ua"], 5.0, delta=1e-3)
        self.assertAlmostEqual(figures["bias_step_in_ua"], 5.0, delta=1e-3)
        self.assertAlmostEqual(figures["bias_step_vcm_v"], 0.6, delta=1e-4)
        self.assertLess(figures["bias_step_ip_pct"], 0.01)
        self.assertLess(figures["bias_step_in_pct"], 0.01)

    def test_known_rise_of_ibias_p(self):
        # 5 % up at the edge, decaying; ibias_n is left alone
        figures = self.figures(ip_fast=0.05)
        self.assertAlmostEqual(figures["bias_step_ip_high_pct"], 5.0, delta=0.05)
        self.assertAlmostEqual(figures["bias_step_ip_pct"], 5.0, delta=0.05)
        self.assertLess(figures["bias_step_in_pct"], 0.01)

    def test_known_fall_of_ibias_n(self):
        # a fall keeps its sign in the low figure and is judged by its size
        figures = self.figures(in_fast=-0.04)
        self.assertAlmostEqual(figures["bias_step_in_low_pct"], -4.0, delta=0.04)
        self.assertLess(figures["bias_step_in_high_pct"], 0.01)
        self.assertAlmostEqual(figures["bias_step_in_pct"], 4.0, delta=0.04)
        self.assertLess(figures["bias_step_ip_pct"], 0.01)

    def test_deviation_is_relative_to_the_current(self):
        # the same 0.15 uA rise on 3 uA instead of 5 uA
        figures = self.figures(bias_ip=3e-6, ip_fast=0.05)
        self.assertAlmostEqual(figures["bias_step_ip_ua"], 3.0, delta=1e-3)
        self.assertAlmostEqual(figures["bias_step_ip_pct"], 5.0, delta=0.05)

    def test_worse_side_in_either_order(self):
        for fast, slow in ((0.05, -0.02), (0.01, -0.06)):
            high, low = excursions(fast, slow)
            with self.subTest(fast=fast, slow=slow):
                figures = self.figures(ip_fast=fast, ip_slow=slow, in_fast=fast, in_slow=slow)
                for output in ("ip", "in"):
                    self.assertAlmostEqual(figures["bias_step_%s_high_pct" % output], high,
                                           delta=0.02 + 0.01 * abs(high))
                    self.assertAlmostEqual(figures["bias_step_%s_low_pct" % output], low,
                                           delta=0.02 + 0.01 * abs(low))
                    self.assertAlmostEqual(figures["bias_step_%s_pct" % output],
                                           max(abs(high), abs(low)),
                                           delta=0.02 + 0.01 * max(abs(high), abs(low)))

    def test_vcm_following_the_supply(self):
        # half the step stays on vcm, which is the figure where nothing overshoots
        figures = self.figures()
        self.assertAlmostEqual(figures["bias_step_vcm_mv"], 30.0, delta=0.05)

    def test_vcm_overshoot_and_undershoot(self):
        # a quarter of the step more at the edge reads 45 mV; a quarter less ends at 30 mV
        figures = self.figures(vcm_fast=0.25)
        self.assertAlmostEqual(figures["bias_step_vcm_high_mv"], 45.0, delta=0.2)
        self.assertAlmostEqual(figures["bias_step_vcm_mv"], 45.0, delta=0.2)
        figures = self.figures(vcm_fast=-0.25)
        self.assertAlmostEqual(figures["bias_step_vcm_mv"], 30.0, delta=0.05)

    def test_dead_bias_gives_no_figure(self):
        code, log, figures = step_bench(bias_ip=0.0, bias_in=0.0)
        self.assertEqual(code, 0, log)
        self.assertEqual(figures.get("bias_step_settled"), 0, log)
        for name in ("bias_step_ip_pct", "bias_step_in_pct", "bias_step_vcm_mv"):
            self.assertNotIn(name, figures)

    def test_missing_output_gives_no_figure(self):
        for changes in ({"bias_in": 0.0}, {"bias_ip": 0.0}, {"bias_ratio": 0.0}):
            with self.subTest(**changes):
                code, log, figures = step_bench(**changes)
                self.assertEqual(figures.get("bias_step_settled"), 0, log)
                self.assertNotIn("bias_step_ip_pct", figures)
                self.assertNotIn("bias_step_vcm_mv", figures)

    def test_unsettled_bias_gives_no_figure(self):
        # currents still rising by 1 % in the 20 us before the step
        code, log, figures = step_bench(bias_drift=0.01, ip_fast=0.05)
        self.assertEqual(code, 0, log)
        self.assertEqual(figures.get("bias_step_settled"), 0, log)
        self.assertNotIn("bias_step_ip_pct", figures)

    def test_garbled_bias_fails(self):
        code, log, figures = step_bench(cells=("bias_step_garbled.sp",))
        self.assertNotEqual(code, 0, log)
        self.assertNotIn("bias_step_ip_pct", figures)

    def test_missing_bias_fails(self):
        code, log, figures = step_bench(cells=())
        self.assertNotEqual(code, 0, log)
        self.assertNotIn("bias_step_ip_pct", figures)


if __name__ == "__main__":
    unittest.main()
