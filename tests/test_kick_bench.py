import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from spicebench import run_bench  # noqa: E402

CELLS = ["kick_comparator.sp", "kick_dac.sp"]

# a charge on inp shows on its 6 pF and 10 fF, and drains through 1 Mohm for the 50 ns
# between the edge and the second reading
SOURCE = 6.01e-12
HELD = math.exp(-50e-9 / (1e6 * SOURCE))


def kick_bench(high, low, sign=1, cells=CELLS):
    params = {"comp_sign": sign, "kick_high": high, "kick_low": low}
    return run_bench("kick.sp", cells, params)


def microvolts(charge):
    return 1e6 * charge / SOURCE * HELD


class KickMeasurement(unittest.TestCase):

    def figures(self, high, low, sign=1):
        code, log, figures = kick_bench(high, low, sign)
        self.assertEqual(code, 0, log)
        return figures

    def test_opposite_kicks(self):
        # 60 aC against each decision is 9.9 uV either way
        figures = self.figures(-60e-18, 60e-18)
        self.assertAlmostEqual(figures["kick_high_uv"], microvolts(-60e-18), delta=0.1)
        self.assertAlmostEqual(figures["kick_low_uv"], microvolts(60e-18), delta=0.1)
        self.assertEqual(figures["kick_decided"], 1)
        self.assertEqual(figures["kick_settled"], 1)
        self.assertAlmostEqual(figures["kick_uv"], microvolts(60e-18), delta=0.1)

    def test_larger_kick_on_high_decision(self):
        figures = self.figures(-60e-18, 30e-18)
        self.assertAlmostEqual(figures["kick_uv"], microvolts(60e-18), delta=0.1)

    def test_larger_kick_on_low_decision(self):
        figures = self.figures(-30e-18, 60e-18)
        self.assertAlmostEqual(figures["kick_uv"], microvolts(60e-18), delta=0.1)

    def test_sign_kept_and_magnitude_judged(self):
        # the same sign on both decisions, as an offset would give
        figures = self.figures(60e-18, 30e-18)
        self.assertAlmostEqual(figures["kick_high_uv"], microvolts(60e-18), delta=0.1)
        self.assertAlmostEqual(figures["kick_low_uv"], microvolts(30e-18), delta=0.1)
        self.assertAlmostEqual(figures["kick_uv"], microvolts(60e-18), delta=0.1)
        figures = self.figures(-30e-18, -60e-18)
        self.assertAlmostEqual(figures["kick_uv"], microvolts(60e-18), delta=0.1)

    def test_no_kick(self):
        figures = self.figures(0, 0)
        self.assertLess(figures["kick_uv"], 0.05)

    def test_wrong_decisions_give_no_figure(self):
        figures = self.figures(-60e-18, 60e-18, sign=-1)
        self.assertEqual(figures["kick_decided"], 0)
        self.assertNotIn("kick_uv", figures)

    def test_stuck_comparator_gives_no_figure(self):
        # q held low decides neither copy high
        code, log, figures = kick_bench(-60e-18, 60e-18, cells=["comp_stuck.sp", "kick_dac.sp"])
        self.assertEqual(figures.get("kick_decided"), 0, log)
        self.assertNotIn("kick_uv", figures)

    def test_unsettled_inputs_give_no_figure(self):
        # the clocked stand-in flip-flop has no operating point, so the run starts from a
        # transient one with the inputs short of their levels
        cells = ["kick_comparator.sp", "comp_dac.sp"]
        params = {"comp_sign": 1, "kick_high": -60e-18, "kick_low": 60e-18, "dac_sign": 1,
                  "dac_level": 1.0, "dac_tau_fall": 2e-9, "dac_tau_rise": 2e-9, "dac_stop": 1.0}
        code, log, figures = run_bench("kick.sp", cells, params)
        self.assertEqual(figures.get("kick_decided"), 1, log)
        self.assertEqual(figures.get("kick_settled"), 0, log)
        self.assertNotIn("kick_uv", figures)

    def test_garbled_comparator_fails(self):
        code, log, figures = kick_bench(-60e-18, 60e-18, cells=["kick_garbled.sp", "kick_dac.sp"])
        self.assertNotEqual(code, 0, log)
        self.assertNotIn("kick_uv", figures)


if __name__ == "__main__":
    unittest.main()
