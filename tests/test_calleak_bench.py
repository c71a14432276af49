import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from spicebench import run_bench  # noqa: E402

CELLS = ("calleak_cells.sp",)

NOMINAL = {
    "calleak_into_p": 0.0,
    "calleak_into_n": 0.0,
    "calleak_off_p": 1 / 45e9,
    "calleak_off_n": 1 / 45e9,
    "calleak_closed": 0,
}

# an offset at the ota input reaches the output 1 + 10 Mohm / 450 kohm times
NOISE_GAIN = 1 + 10e6 / 450e3


def calleak_bench(cells=CELLS, **changes):
    return run_bench("calleak.sp", cells, dict(NOMINAL, **changes))


def offset_uv(leak_difference):
    """Offset at the ota input that a change of leak_difference (amperes, into vgn less into
    vgp) between the two inputs stands for."""
    return 1e6 * 10e6 * abs(leak_difference) / NOISE_GAIN


class CalibrationLeakageMeasurement(unittest.TestCase):

    def figures(self, **changes):
        code, log, figures = calleak_bench(**changes)
        self.assertEqual(code, 0, log)
        self.assertIn("cal_leak_uv", figures, log)
        return figures

    def test_open_switches_see_the_full_scale_input(self):
        # 0.9 V more across the pair of open 45 Gohm switches at full scale: 8.6 uV
        figures = self.figures()
        self.assertAlmostEqual(figures["cal_leak_uv"], offset_uv(0.9 / 45e9), delta=0.02)
        self.assertAlmostEqual(figures["offset_gain"], -NOISE_GAIN, delta=0.01 * NOISE_GAIN)

    def test_twice_the_leak(self):
        figures = self.figures(calleak_off_p=2 / 45e9, calleak_off_n=2 / 45e9)
        self.assertAlmostEqual(figures["cal_leak_uv"], offset_uv(1.8 / 45e9), delta=0.04)

    def test_one_switch_leaks(self):
        # either switch alone sees 0.45 V more at full scale
        for off_p, off_n in ((1 / 45e9, 0.0), (0.0, 1 / 45e9)):
            with self.subTest(off_p=off_p, off_n=off_n):
                figures = self.figures(calleak_off_p=off_p, calleak_off_n=off_n)
                self.assertAlmostEqual(figures["cal_leak_uv"], offset_uv(0.45 / 45e9), delta=0.02)

    def test_leaks_that_do_not_follow_the_input(self):
        # junction leaks that are the same at both inputs are offset, which the trim removes
        figures = self.figures(calleak_into_p=10e-12, calleak_into_n=40e-12,
                               calleak_off_p=0.0, calleak_off_n=0.0)
        self.assertAlmostEqual(figures["cal_leak_uv"], 0.0, delta=0.02)

    def test_closed_switches(self):
        # the full-scale input reaches the integrator through 451 kohm, and the closed
        # input resistors raise the gain from offset to output to 1 + 10 Mohm / 225 kohm
        figures = self.figures(calleak_closed=1, calleak_off_p=0.0, calleak_off_n=0.0)
        parallel = 450e3 * 451e3 / (450e3 + 451e3)
        expected = 1e6 * (10e6 / 451e3 * 0.9) / (1 + 10e6 / parallel)
        self.assertAlmostEqual(figures["cal_leak_uv"], expected, delta=0.02 * expected)

    def test_garbled_network_fails(self):
        code, log, figures = calleak_bench(cells=("calleak_garbled.sp",))
        self.assertNotEqual(code, 0, log)
        self.assertEqual(figures, {})

    def test_missing_cells_fail(self):
        code, log, figures = calleak_bench(cells=())
        self.assertNotEqual(code, 0, log)
        self.assertRegex(log, r"unknown subckt")
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
