import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from cal_pick import pick, read_tables  # noqa: E402
from trim_search import CHAIN  # noqa: E402

PICK = os.path.join(os.path.dirname(__file__), "..", "benches", "cal_pick.py")
STEP = 0.7e-3


def line(zero, step=STEP):
    return [(code - zero) * step for code in range(32)]


def trim_log(zero):
    """Closed-loop points of the trim deck for a straight table through code zero."""
    lines = []
    for code in CHAIN:
        lines += ["vin_t27_c%02d = %.9g" % (code, (code - zero) * STEP), "vout_t27_c%02d = 0" % code]
    lines += ["vin_t27_step = %.9g" % ((31 - zero) * STEP + 1e-5), "vout_t27_step = 0.01"]
    return "\n".join(lines) + "\n"


class Pick(unittest.TestCase):
    # untrimmed +1.26, -1.4, -0.34 and +0.07 mV; sample 5 ends 0.48 step from zero
    ZEROS = {3: 14.2, 8: 18.0, 5: 16.48, 11: 15.9}

    def test_roles(self):
        tables = {sample: line(zero) for sample, zero in self.ZEROS.items()}
        self.assertEqual(pick(tables), {"positive": 3, "negative": 8, "half_step": 5})

    def test_roles_with_the_samples_renumbered_in_the_other_order(self):
        renumbered = {3: 8, 8: 3, 5: 11, 11: 5}
        tables = {renumbered[sample]: line(zero) for sample, zero in self.ZEROS.items()}
        self.assertEqual(pick(tables), {"positive": 8, "negative": 3, "half_step": 11})

    def test_one_sign_or_too_few_samples_fail(self):
        with self.assertRaises(ValueError):
            pick({1: line(14.0), 2: line(15.0), 3: line(15.5)})
        with self.assertRaises(ValueError):
            pick({1: line(14.0), 2: line(18.0)})

    def test_logs_in_a_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            for sample, zero in self.ZEROS.items():
                os.makedirs(os.path.join(folder, "tt_sample_%d" % sample))
                with open(os.path.join(folder, "tt_sample_%d" % sample, "trim.log"), "w") as handle:
                    handle.write(trim_log(zero))
            tables = read_tables(folder)
            self.assertEqual(sorted(tables), [3, 5, 8, 11])
            self.assertAlmostEqual(tables[8][16], -2.0 * STEP, delta=1e-9)
            result = subprocess.run([sys.executable, PICK, folder], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(result.stdout.strip(), "3,8,5")

    def test_garbled_or_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for sample, zero in self.ZEROS.items():
                os.makedirs(os.path.join(folder, "tt_sample_%d" % sample))
                text = trim_log(zero)
                if sample == 5:
                    text = text.replace("vin_t27_c07 = ", "vin_t27_c07 = x")
                if sample != 11:
                    with open(os.path.join(folder, "tt_sample_%d" % sample, "trim.log"), "w") as handle:
                        handle.write(text)
            with self.assertRaises(ValueError):
                read_tables(folder)
            os.remove(os.path.join(folder, "tt_sample_5", "trim.log"))
            with self.assertRaises(ValueError):
                read_tables(folder)
            result = subprocess.run([sys.executable, PICK, folder], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
