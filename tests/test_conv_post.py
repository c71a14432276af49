import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from integrator_waves import CLOCK, integrator, run_post, write_table  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "conv_post.py")
CHARGE = 0.18
CLOCKS = 165
LAST = 160
ENVIRONMENT = {"SIGNOFF_VDD": "1.2"}


def loop_bits(density, clocks, start=0.0):
    """Bits of an ideal first-order loop, one for each clock."""
    state, bits = start, []
    for _ in range(clocks):
        bit = 1 if state >= 0 else 0
        bits.append(bit)
        state += density - bit
    return bits


def write_conversion(folder, density, drift=0.0, count_shift=0, valid_clock=LAST, ideal=None,
                     start=0.0, held=0, start_bit=None, lines=("clocks", "count", "count_ideal", "held", "start_bit")):
    bits = loop_bits(density, CLOCKS, start)
    rise = 250e-9 + valid_clock * CLOCK + 3e-9

    def valid(time):
        return 1.2 if rise <= time < rise + CLOCK else 0.0

    columns = integrator(bits, density, CHARGE, drift=drift, start=start * CHARGE, extra=(("valid", valid),))
    write_table(os.path.join(folder, "conv.dat"), columns)
    count = sum(bits[LAST - 127:LAST + 1]) + count_shift
    figures = {
        "clocks": 128,
        "count": count,
        "count_ideal": 128 * density if ideal is None else ideal,
        "held": held,
        "start_bit": held if start_bit is None else start_bit,
    }
    with open(os.path.join(folder, "conv_count.txt"), "w") as handle:
        for name in lines:
            handle.write("%s = %.6g\n" % (name, figures[name]))
    return count


def run(folder, environment=ENVIRONMENT):
    return run_post(SCRIPT, folder, environment)


class CorrectedCount(unittest.TestCase):

    def measure(self, density, **options):
        with tempfile.TemporaryDirectory() as folder:
            count = write_conversion(folder, density, **options)
            code, log, figures = run(folder)
        self.assertEqual(code, 0, log)
        return count, figures

    def test_quantization_is_removed(self):
        for density in (1 / 6, 0.5, 5 / 6, 0.3):
            with self.subTest(density=density):
                count, figures = self.measure(density, start=0.37)
                self.assertAlmostEqual(figures["count_corrected"], 128 * density, delta=0.01)
                self.assertAlmostEqual(figures["count_error_corrected"], 0.0, delta=0.01)
                self.assertAlmostEqual(figures["count_charge_mv"], 180.0, delta=0.5)

    def test_drift_of_either_sign(self):
        # a drift of q/100 a clock adds 1.28 counts over 128 clocks
        for drift, error in ((CHARGE / 100, 1.28), (-CHARGE / 100, -1.28)):
            with self.subTest(drift=drift):
                _, figures = self.measure(5 / 6, drift=drift)
                self.assertAlmostEqual(figures["count_error_corrected"], error, delta=0.02)

    def test_states_at_the_window_ends(self):
        _, figures = self.measure(0.5, start=0.25)
        # the loop at half scale alternates between 0.25 and -0.25 of the count charge
        self.assertAlmostEqual(abs(figures["state_first_mv"]), 45.0, delta=0.5)
        self.assertAlmostEqual(abs(figures["state_last_mv"]), 45.0, delta=0.5)

    def test_state_when_the_first_bit_is_decided(self):
        # halfway through the clock before the window, between the states at its two ends
        with tempfile.TemporaryDirectory() as folder:
            write_conversion(folder, 5 / 6, start=0.1)
            code, log, figures = run(folder)
        self.assertEqual(code, 0, log)
        state, states = 0.1, [0.1]
        for bit in loop_bits(5 / 6, CLOCKS, 0.1):
            state += 5 / 6 - bit
            states.append(state)
        first = LAST - 127
        expected = 1e3 * CHARGE * (states[first - 1] + states[first]) / 2
        self.assertAlmostEqual(figures["state_decided_mv"], expected, delta=0.5)
        self.assertGreater(abs(figures["state_decided_mv"] - figures["state_first_mv"]), 10.0)

    def test_start_state_of_either_sign(self):
        # a start far outside the loop's range, as a clipped integrator gives
        for start in (2.5, -2.5):
            with self.subTest(start=start):
                _, figures = self.measure(0.5, start=start)
                self.assertAlmostEqual(figures["state_start_mv"], 1e3 * CHARGE * start, delta=0.5)

    def test_first_counted_clock(self):
        _, figures = self.measure(0.3)
        self.assertEqual(figures["first_counted_clock"], LAST - 127)

    def test_either_held_bit(self):
        for held in (0, 1):
            with self.subTest(held=held):
                _, figures = self.measure(0.3, held=held)
                self.assertIn("count_corrected", figures)

    def test_flip_flop_away_from_the_held_bit_fails(self):
        for held, start_bit in ((1, 0.0), (0, 1.0), (1, 0.5)):
            with self.subTest(held=held, start_bit=start_bit):
                with tempfile.TemporaryDirectory() as folder:
                    write_conversion(folder, 0.3, held=held, start_bit=start_bit)
                    code, log, figures = run(folder)
                self.assertNotEqual(code, 0)
                self.assertIn("not at the held bit", log)
                self.assertEqual(figures, {})

    def test_missing_start_fails(self):
        for missing in ("held", "start_bit"):
            with self.subTest(missing=missing):
                lines = [name for name in ("clocks", "count", "count_ideal", "held", "start_bit") if name != missing]
                with tempfile.TemporaryDirectory() as folder:
                    write_conversion(folder, 0.3, lines=lines)
                    code, log, _ = run(folder)
                self.assertNotEqual(code, 0)
                self.assertIn("no %s" % missing, log)

    def test_error_against_the_ideal(self):
        _, figures = self.measure(5 / 6, ideal=106.0)
        self.assertAlmostEqual(figures["count_error_corrected"], 128 * 5 / 6 - 106.0, delta=0.01)

    def test_count_from_another_window_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_conversion(folder, 0.3, count_shift=1)
            code, log, figures = run(folder)
        self.assertNotEqual(code, 0)
        self.assertIn("controller counted", log)
        self.assertEqual(figures, {})

    def test_valid_a_clock_early_fails(self):
        # at this density the window one clock earlier holds one ones fewer
        bits = loop_bits(0.3, CLOCKS)
        self.assertNotEqual(sum(bits[LAST - 128:LAST]), sum(bits[LAST - 127:LAST + 1]))
        with tempfile.TemporaryDirectory() as folder:
            write_conversion(folder, 0.3, valid_clock=LAST - 1)
            code, log, _ = run(folder)
        self.assertNotEqual(code, 0)
        self.assertIn("controller counted", log)

    def test_no_valid_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_conversion(folder, 0.3, valid_clock=CLOCKS + 10)
            code, log, _ = run(folder)
        self.assertNotEqual(code, 0)
        self.assertIn("valid never rises", log)

    def test_missing_count_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_conversion(folder, 0.3)
            os.remove(os.path.join(folder, "conv_count.txt"))
            code, log, _ = run(folder)
        self.assertNotEqual(code, 0)

    def test_garbled_count_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_conversion(folder, 0.3)
            with open(os.path.join(folder, "conv_count.txt"), "w") as handle:
                handle.write("clocks = 128\ncount = 38\ncount_ideal = x\nheld = 0\nstart_bit = 0\n")
            code, log, _ = run(folder)
        self.assertNotEqual(code, 0)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_conversion(folder, 0.3)
            path = os.path.join(folder, "conv.dat")
            with open(path) as handle:
                lines = handle.readlines()
            lines[0] = lines[0].replace("vgp", "vgx")
            with open(path, "w") as handle:
                handle.writelines(lines)
            code, log, _ = run(folder)
        self.assertNotEqual(code, 0)
        self.assertIn("no column vgp", log)


if __name__ == "__main__":
    unittest.main()
