import cmath
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from spicebench import RNET, run_bench  # noqa: E402

# the integrator network is the real one, built by make netlist
CELLS = ("stb_cells.sp", RNET)

# 80 dB with poles at 2.83 kHz and 20 MHz, 45 degrees at 20 MHz
FORTY_FIVE = {"gain": 1e4, "pole1": 2.83e3, "pole2": 20e6}
# 60 dB with poles at 5 kHz and 18.7 MHz, 75.5 degrees at 4.84 MHz
SEVENTY_FIVE = {"gain": 1e3, "pole1": 5e3, "pole2": 18.7e6}

# an input path of alkor_rnet (four rhigh segments and its switch) at tt and 27 C,
# from an operating point with 0.45 V across it
RHIGH = 801.83e3
RFEEDBACK = 10e6
VCM = 0.6


def loop_params(differential, common_mode, **changes):
    params = {"stb_rout": 100.0, "stb_dm_offset": 0.0}
    for prefix, loop in (("stb_dm_", differential), ("stb_cm_", common_mode)):
        for name, value in loop.items():
            params[prefix + name] = value
    params.update(changes)
    return params


def stb_bench(differential=FORTY_FIVE, common_mode=SEVENTY_FIVE, cells=CELLS, **changes):
    return run_bench("stb.sp", cells, loop_params(differential, common_mode, **changes))


def margin(gain, pole1, pole2):
    """Return the phase margin in degrees and the unity-gain frequency in MHz."""
    def loop(frequency):
        return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))

    low, high = 1.0, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop(low))), low / 1e6


class LoopStabilityMeasurement(unittest.TestCase):

    def figures(self, **arguments):
        code, log, figures = stb_bench(**arguments)
        self.assertEqual(code, 0, log)
        return figures

    def check_loop(self, figures, name, loop):
        # the integrator's feedback network adds up to 1 degree of lead near 5 MHz
        degrees, megahertz = margin(**loop)
        self.assertIn("pm_%s_deg" % name, figures)
        self.assertAlmostEqual(figures["pm_%s_deg" % name], degrees, delta=2)
        self.assertAlmostEqual(figures["ugf_%s_mhz" % name], megahertz, delta=0.02 * megahertz)

    def test_margin_hand_values(self):
        self.assertAlmostEqual(margin(**FORTY_FIVE)[0], 45.0, delta=0.1)
        self.assertAlmostEqual(margin(**SEVENTY_FIVE)[0], 75.5, delta=0.1)

    def test_differential_45_common_mode_75(self):
        figures = self.figures()
        self.check_loop(figures, "dm", FORTY_FIVE)
        self.check_loop(figures, "cm", SEVENTY_FIVE)

    def test_differential_75_common_mode_45(self):
        figures = self.figures(differential=SEVENTY_FIVE, common_mode=FORTY_FIVE)
        self.check_loop(figures, "dm", SEVENTY_FIVE)
        self.check_loop(figures, "cm", FORTY_FIVE)

    def test_output_levels(self):
        # the dc loop through 10 Mohm holds the difference near offset / share
        share = (RHIGH / 2) / (RHIGH / 2 + RFEEDBACK)
        for offset in (1e-3, -1e-3):
            with self.subTest(offset=offset):
                figures = self.figures(stb_dm_offset=offset)
                difference = 1e4 * offset / (1 + 1e4 * share)
                self.assertAlmostEqual(figures["voutp"] - figures["voutn"], difference,
                                       delta=0.01 * abs(difference))
                self.assertAlmostEqual(figures["voutp"] + figures["voutn"], 2 * VCM, delta=1e-4)

    def test_no_differential_crossing(self):
        # below unity everywhere, or above it up to 1 GHz: the crossing measure
        # fails, echo prints an empty pm_dm_deg and ngspice logs the errors
        for loop in ({"gain": 0.5, "pole1": 2.83e3, "pole2": 20e6},
                     {"gain": 1e4, "pole1": 1e6, "pole2": 1e9}):
            with self.subTest(**loop):
                code, log, figures = stb_bench(differential=loop)
                self.assertRegex(log, r"meas ac ugf_dm .* failed!")
                self.assertRegex(log, r"(?m)^pm_dm_deg = $")
                self.assertNotIn("pm_dm_deg", figures)
                self.assertNotIn("ugf_dm_mhz", figures)
                self.check_loop(figures, "cm", SEVENTY_FIVE)

    def test_no_common_mode_crossing(self):
        for loop in ({"gain": 0.5, "pole1": 5e3, "pole2": 18.7e6},
                     {"gain": 1e4, "pole1": 1e6, "pole2": 1e9}):
            with self.subTest(**loop):
                code, log, figures = stb_bench(common_mode=loop)
                self.assertRegex(log, r"meas ac ugf_cm .* failed!")
                self.assertRegex(log, r"(?m)^pm_cm_deg = $")
                self.assertNotIn("pm_cm_deg", figures)
                self.assertNotIn("ugf_cm_mhz", figures)
                self.check_loop(figures, "dm", FORTY_FIVE)

    def test_inverted_differential_loop_is_no_pass(self):
        # the loop gain is negative at low frequency, so the bench stops with an error
        code, log, figures = stb_bench(differential=dict(FORTY_FIVE, gain=-1e4))
        passed = code == 0 and figures.get("pm_dm_deg", 0) >= 55
        self.assertFalse(passed, log)

    def test_inverted_common_mode_loop_is_no_pass(self):
        code, log, figures = stb_bench(common_mode=dict(SEVENTY_FIVE, gain=-1e3))
        passed = code == 0 and figures.get("pm_cm_deg", 0) >= 55
        self.assertFalse(passed, log)

    def test_garbled_ota_fails(self):
        code, log, figures = stb_bench(cells=("stb_garbled.sp", RNET))
        self.assertNotEqual(code, 0, log)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
