import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from spicebench import run_bench  # noqa: E402

# the stand-in alkor_top replaces the modulator and the controller, so the
# bench's includes of spice/alkor_mod.spice and spice/alkor_top.spice are
# left out, and the d_cosim model that nothing instantiates stays unused
DROP = (".include $ROOT/spice/",)

# 107 is 0001101011, which read in the wrong bit order is 856
NOMINAL = {
    "vind": 0.6,
    "conv_code_before": 107,
    "conv_code_after": 107,
    "conv_change": 40e-6,
    "conv_valid_rise": 80e-6,
    "conv_valid_fall": 81e-6,
}


def conv_bench(cells=("conv_top.sp",), **changes):
    return run_bench("conv.sp", cells, dict(NOMINAL, **changes), drop=DROP)


def ideal(vind):
    return 128 * (1 + vind / 0.9) / 2


class ConversionMeasurement(unittest.TestCase):

    def figures(self, **changes):
        code, log, figures = conv_bench(**changes)
        self.assertEqual(code, 0, log)
        self.assertIn("count", figures, log)
        return figures

    def test_count_and_error(self):
        figures = self.figures()
        self.assertEqual(figures["count"], 107)
        self.assertAlmostEqual(figures["count_error"], 107 - 106.667, delta=0.01)

    def test_error_at_negative_input(self):
        figures = self.figures(vind=-0.6)
        self.assertEqual(figures["count"], 107)
        self.assertAlmostEqual(figures["count_error"], 107 - 21.333, delta=0.01)

    def test_data_settling_while_valid_is_high(self):
        # 0 until 0.5 us after valid rises, read at its fall 0.5 us later
        figures = self.figures(conv_code_before=0, conv_change=80.5e-6)
        self.assertEqual(figures["count"], 107)

    def test_data_changing_after_valid_falls(self):
        figures = self.figures(conv_code_after=1023, conv_change=81.2e-6)
        self.assertEqual(figures["count"], 107)

    def test_supply_current(self):
        # 1.2 v across 40 kohm and 1 ohm, 0.9 v across 75 kohm and 10 ohm
        expected = 1e6 * (1.2 / 40001 + 0.9 / 75010)
        figures = self.figures()
        self.assertGreater(figures["idd_ua"], 0)
        self.assertAlmostEqual(figures["idd_ua"], expected, delta=0.02 * expected)

    def test_late_valid_is_waited_for(self):
        # a longer wait after reset, as a clipped integrator gives, moves valid later
        figures = self.figures(conv_change=90e-6, conv_valid_rise=160e-6, conv_valid_fall=160.5e-6)
        self.assertEqual(figures["count"], 107)
        self.assertAlmostEqual(figures["valid_us"], 160.0, delta=0.01)

    def test_missing_valid_fails(self):
        # valid after the run's limit of 162.5 us: every read of the data fails, and with no
        # valid strobe no count is printed
        for vind in (-0.6, 0.0, 0.6):
            with self.subTest(vind=vind):
                code, log, figures = conv_bench(vind=vind, conv_valid_rise=170e-6,
                                                conv_valid_fall=171e-6)
                self.assertRegex(log, r"meas tran level find v\(data0\) .* failed!")
                self.assertNotIn("valid_us", figures)
                failed = (code != 0 or "count_error" not in figures
                          or abs(figures["count_error"]) > 2)
                self.assertTrue(failed, log)

    def test_missing_valid_gives_no_count(self):
        code, log, figures = conv_bench(conv_valid_rise=170e-6, conv_valid_fall=171e-6)
        self.assertTrue(code != 0 or "count" not in figures, log)

    def test_garbled_top_fails(self):
        code, log, figures = conv_bench(cells=("conv_garbled.sp",))
        self.assertNotEqual(code, 0, log)
        self.assertNotIn("count", figures)


if __name__ == "__main__":
    unittest.main()
