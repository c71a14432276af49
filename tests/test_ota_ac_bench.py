import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from spicebench import RNET, run_bench  # noqa: E402

# the integrator network is the real one, built by make netlist
CELLS = ("ota_ac_cells.sp", RNET)

# 100 uS into 10 Mohm on each side, 60 dB
NOMINAL = {
    "ota_ac_gm": 100e-6,
    "ota_ac_rout": 10e6,
    "ota_ac_cout": 1e-12,
    "ota_ac_offset": 0.0,
    "ota_ac_sign": 1,
}

# an input path of alkor_rnet (four rhigh segments and its switch) at tt and 27 C,
# from an operating point with 0.45 V across it
RHIGH = 801.83e3
RFEEDBACK = 10e6
VCM = 0.6


def ota_ac_bench(cells=CELLS, vref=0.9, **changes):
    return run_bench("ota_ac.sp", cells, dict(NOMINAL, **changes), vref=vref)


def feedback_share():
    # each virtual ground sits between its output, through 10 Mohm, and vref/2,
    # through Rin and Rdac in parallel
    return (RHIGH / 2) / (RHIGH / 2 + RFEEDBACK)


def input_common_mode(vref):
    return vref / 2 + feedback_share() * (VCM - vref / 2)


def output_difference(gm, rout, offset):
    load = 1 / rout + 1 / (RFEEDBACK + RHIGH / 2)
    return gm * offset / (load + gm * feedback_share())


class OpenLoopGainMeasurement(unittest.TestCase):

    def figures(self, **changes):
        code, log, figures = ota_ac_bench(**changes)
        self.assertEqual(code, 0, log)
        self.assertIn("gain_db", figures, log)
        return figures

    def test_gain_60_db(self):
        self.assertAlmostEqual(self.figures()["gain_db"], 60.0, delta=0.2)

    def test_gain_40_db(self):
        figures = self.figures(ota_ac_rout=1e6)
        self.assertAlmostEqual(figures["gain_db"], 40.0, delta=0.2)

    def test_gain_with_offset(self):
        figures = self.figures(ota_ac_offset=2e-3)
        self.assertAlmostEqual(figures["gain_db"], 60.0, delta=0.2)

    def test_input_common_mode(self):
        # 3.06 mV above vref/2, and the same with an offset that moves vgp and vgn apart
        for offset in (0.0, 2e-3):
            with self.subTest(offset=offset):
                figures = self.figures(ota_ac_offset=offset)
                self.assertAlmostEqual(figures["vicm"], input_common_mode(0.9), delta=1e-4)

    def test_input_common_mode_follows_vref(self):
        code, log, figures = ota_ac_bench(vref=0.8)
        self.assertEqual(code, 0, log)
        self.assertAlmostEqual(figures["vicm"], input_common_mode(0.8), delta=1e-4)

    def test_output_levels(self):
        # an offset of 2 mV gives 89 mV across the outputs about vcm, in both signs
        for offset in (2e-3, -2e-3):
            with self.subTest(offset=offset):
                figures = self.figures(ota_ac_offset=offset)
                difference = output_difference(100e-6, 10e6, offset)
                self.assertAlmostEqual(figures["voutp"] - figures["voutn"], difference,
                                       delta=0.01 * abs(difference))
                self.assertAlmostEqual(figures["voutp"] + figures["voutn"], 2 * VCM, delta=1e-4)

    def test_inverted_output_is_no_pass(self):
        code, log, figures = ota_ac_bench(ota_ac_sign=-1)
        passed = code == 0 and figures.get("gain_db", 0) >= 55
        self.assertFalse(passed, log)

    def test_garbled_ota_fails(self):
        code, log, figures = ota_ac_bench(cells=("ota_ac_garbled.sp", RNET))
        self.assertNotEqual(code, 0, log)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
