import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from integrator_waves import integrator, lin_clocks, pattern, run_post, write_table  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "lin_post.py")
LEVELS = (-18, -6, -3, 2, 3, 6, 18)
CHARGE = 0.2
ENVIRONMENT = {"SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.9"}
VIND = {-18: -0.8, -6: -0.6, -3: -0.3, 2: 0.0, 3: 0.3, 6: 0.6, 18: 0.8}


def write_levels(folder, errors, levels=LEVELS, charge=CHARGE, vg_spike=None):
    """Write one file per level whose count error is errors[level] LSB at 10 bits."""
    for index, level in enumerate(levels):
        period = abs(level)
        minority = 1 if level < 0 else 0
        density = 1 / period if level < 0 else (period - 1) / period
        drift = errors[level] * charge / 1024
        bits = pattern(period, minority, lin_clocks(period))
        columns = integrator(bits, density, charge, drift=drift)
        if vg_spike and vg_spike[0] == level:
            # one differential excursion of the virtual grounds inside the measured periods
            middle = len(columns["vgp"].times) - 20
            columns["vgp"].values[middle] += vg_spike[1] / 2
            columns["vgn"].values[middle] -= vg_spike[1] / 2
        write_table(os.path.join(folder, "lin_%d_%d.dat" % (index, period)), columns)


def run(folder, environment=ENVIRONMENT):
    return run_post(SCRIPT, folder, environment)


class LinMeasurement(unittest.TestCase):

    def measure(self, errors, **options):
        with tempfile.TemporaryDirectory() as folder:
            write_levels(folder, errors, **options)
            code, log, figures = run(folder)
        self.assertEqual(code, 0, log)
        return figures

    def test_errors_of_each_level(self):
        errors = {-18: 1.0, -6: 0.8, -3: 0.5, 2: 0.3, 3: 0.2, 6: 0.0, 18: -0.2}
        figures = self.measure(errors)
        self.assertAlmostEqual(figures["count_charge_mv"], 200.0, delta=0.5)
        names = {-18: "m800", -6: "m600", -3: "m300", 2: "0", 3: "p300", 6: "p600", 18: "p800"}
        for level, name in names.items():
            self.assertAlmostEqual(figures["err_%s_lsb" % name], errors[level], delta=0.01, msg=name)
        # the 17/18 levels reach 16/18 of the count charge, less a little drift
        self.assertAlmostEqual(figures["out_diff_peak_mv"], 200.0 * 16 / 18, delta=1.0)

    def test_straight_error_has_no_inl(self):
        # gain and offset errors lie on the end-point line
        errors = {level: 0.5 - 1.25 * VIND[level] for level in LEVELS}
        figures = self.measure(errors)
        self.assertAlmostEqual(figures["lin_inl_lsb"], 0.0, delta=0.01)

    def test_inl_worst_level_in_both_halves(self):
        # a bow of 0.6 LSB at +1/3 of full scale, then at -1/3, on a line from +1 to -1
        line = {-18: 1.0, -6: 0.75, -3: 0.375, 2: 0.0, 3: -0.375, 6: -0.75, 18: -1.0}
        for bowed, other in ((3, -3), (-3, 3)):
            with self.subTest(bowed=bowed):
                errors = dict(line)
                errors[bowed] += 0.6
                errors[other] += 0.2
                figures = self.measure(errors)
                self.assertAlmostEqual(figures["lin_inl_lsb"], 0.6, delta=0.01)

    def test_even_part(self):
        errors = {-18: 0.4, -6: 0.3, -3: 0.2, 2: 0.0, 3: 0.6, 6: 0.5, 18: 0.2}
        figures = self.measure(errors)
        self.assertAlmostEqual(figures["even_p300_lsb"], 0.4, delta=0.01)
        self.assertAlmostEqual(figures["even_p600_lsb"], 0.4, delta=0.01)
        self.assertAlmostEqual(figures["even_p800_lsb"], 0.3, delta=0.01)

    def test_count_charge_scales_the_error(self):
        # the same drift in volts reads half the error with twice the count charge
        errors = {level: 0.0 for level in LEVELS}
        errors[18] = 1.0
        with tempfile.TemporaryDirectory() as folder:
            write_levels(folder, errors)
            single = run(folder)[2]
        with tempfile.TemporaryDirectory() as folder:
            write_levels(folder, {level: value / 2 for level, value in errors.items()}, charge=2 * CHARGE)
            double = run(folder)[2]
        self.assertAlmostEqual(single["err_p800_lsb"], 1.0, delta=0.01)
        self.assertAlmostEqual(double["err_p800_lsb"], 0.5, delta=0.01)
        self.assertAlmostEqual(double["count_charge_mv"], 400.0, delta=1.0)

    def test_virtual_ground_excursion(self):
        errors = {level: 0.0 for level in LEVELS}
        for level, spike in ((-6, 0.031), (6, 0.031), (3, -0.031)):
            with self.subTest(level=level, spike=spike):
                figures = self.measure(errors, vg_spike=(level, spike))
                self.assertAlmostEqual(figures["vg_diff_peak_mv"], 31.0, delta=0.1)

    def test_swapped_outputs_fail(self):
        # a sign error in the state makes a one clock raise it
        errors = {level: 0.0 for level in LEVELS}
        with tempfile.TemporaryDirectory() as folder:
            write_levels(folder, errors, charge=-CHARGE)
            code, log, _ = run(folder)
        self.assertNotEqual(code, 0)
        self.assertIn("does not lower", log)

    def test_missing_levels_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            code, log, figures = run(folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_middle_level_fails(self):
        errors = {level: 0.0 for level in LEVELS}
        with tempfile.TemporaryDirectory() as folder:
            write_levels(folder, errors, levels=(-18, -6, -3, 3, 6, 18))
            code, log, _ = run(folder)
        self.assertNotEqual(code, 0)
        self.assertIn("period 2", log)

    def test_garbled_file_fails(self):
        errors = {level: 0.0 for level in LEVELS}
        with tempfile.TemporaryDirectory() as folder:
            write_levels(folder, errors)
            path = os.path.join(folder, "lin_2_3.dat")
            with open(path) as handle:
                lines = handle.readlines()
            lines[40] = "0.000002 0.6 oops 0.45 0.45 1.2\n"
            with open(path, "w") as handle:
                handle.writelines(lines)
            code, log, figures = run(folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_short_level_fails(self):
        errors = {level: 0.0 for level in LEVELS}
        with tempfile.TemporaryDirectory() as folder:
            write_levels(folder, errors)
            path = os.path.join(folder, "lin_6_18.dat")
            with open(path) as handle:
                lines = handle.readlines()
            with open(path, "w") as handle:
                handle.writelines(lines[:len(lines) // 2])
            code, log, _ = run(folder)
        self.assertNotEqual(code, 0)
        self.assertIn("no whole period", log)

    def test_missing_supply_fails(self):
        errors = {level: 0.0 for level in LEVELS}
        with tempfile.TemporaryDirectory() as folder:
            write_levels(folder, errors)
            code, log, _ = run(folder, {"SIGNOFF_VREF": "0.9"})
        self.assertNotEqual(code, 0)
        self.assertIn("SIGNOFF_VDD", log)


if __name__ == "__main__":
    unittest.main()
