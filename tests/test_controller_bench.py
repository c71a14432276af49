import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import cal  # noqa: E402
from controller import BenchError, compile_bench, run, summary  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


class Summary(unittest.TestCase):

    def test_zero(self):
        self.assertEqual(summary(case("ctrl_tb_zero.log"), "failures", "miss"), (0, []))
        self.assertEqual(summary(case("ctrl_reset_tb_zero.log"), "unknown_outputs", "unknown"), (0, []))

    def test_misses_listed(self):
        value, listed = summary(case("ctrl_tb_misses.log"), "failures", "miss")
        self.assertEqual(value, 2)
        self.assertTrue(listed[0].startswith("miss lossless offset -0.10 mV: search ended at 10000"))
        value, listed = summary(case("ctrl_reset_tb_unknowns.log"), "unknown_outputs", "unknown")
        self.assertEqual(value, 2)
        self.assertEqual(len(listed), 2)

    def test_bench_cut_short(self):
        with self.assertRaisesRegex(BenchError, "did not finish"):
            summary(case("ctrl_tb_missing.log"), "failures", "miss")
        with self.assertRaisesRegex(BenchError, "did not finish"):
            summary("", "unknown_outputs", "unknown")

    def test_garbled(self):
        with self.assertRaisesRegex(BenchError, "garbled"):
            summary(case("ctrl_tb_garbled.log"), "failures", "miss")
        with self.assertRaisesRegex(BenchError, "garbled"):
            summary(case("ctrl_reset_tb_garbled.log"), "unknown_outputs", "unknown")

    def test_duplicated(self):
        with self.assertRaisesRegex(BenchError, "printed 2 times"):
            summary(case("ctrl_tb_duplicated.log"), "failures", "miss")

    def test_list_shorter_than_summary(self):
        with self.assertRaisesRegex(BenchError, "failures = 3, but 2 lines"):
            summary(case("ctrl_tb_short_list.log"), "failures", "miss")

    def test_stray_line_after_summary(self):
        with self.assertRaisesRegex(BenchError, "unexpected line"):
            summary(case("ctrl_tb_stray.log"), "failures", "miss")

    def test_figure_of_the_other_bench(self):
        with self.assertRaisesRegex(BenchError, "did not finish"):
            summary(case("ctrl_reset_tb_zero.log"), "failures", "miss")


class Runs(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_missing_source_fails_the_compile(self):
        with self.assertRaisesRegex(BenchError, "iverilog exited"):
            compile_bench(self.folder, "missing", ["tests/cases/no_such_bench.sv"])

    def test_warning_fails_the_compile(self):
        with self.assertRaisesRegex(BenchError, "iverilog warned: .*expects 8 bit"):
            compile_bench(self.folder, "warning", ["tests/cases/ctrl_warning.sv"])

    def test_fatal_bench_fails(self):
        benches = [("fatal", ["tests/cases/ctrl_fatal.sv"], "failures", "miss")]
        with self.assertRaisesRegex(BenchError, "fatal: vvp exited with 1"):
            run(self.folder, benches)

    def test_unfinished_bench_fails(self):
        benches = [("unfinished", ["tests/cases/ctrl_unfinished.sv"], "failures", "miss")]
        with self.assertRaisesRegex(BenchError, "unfinished: no failures line"):
            run(self.folder, benches)

    def test_real_benches_pass(self):
        done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "controller.py")], cwd=ROOT,
                              env=dict(os.environ, SIGNOFF_DIR=self.folder), capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout, "failures = 0\nunknown_outputs = 0\n")
        with open(os.path.join(self.folder, "ctrl_tb.log")) as handle:
            cases = [line for line in handle if line.startswith("case ")]
        self.assertGreater(len(cases), 100)

    def test_no_folder(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "controller.py")], cwd=ROOT,
                              env=environment, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_DIR is not set", done.stderr)
        self.assertEqual(done.stdout, "")


class CalibrationRecord(unittest.TestCase):

    def test_full_search(self):
        record = cal.parse(case("cal_tt.log"))
        self.assertEqual(record["chosen_code"], "01111")
        self.assertEqual(record["best_code"], "01111")
        self.assertEqual(record["chosen_residual_mv"], -0.3573)
        self.assertEqual(record["steps"][0], ("10000", 4098))
        self.assertEqual(record["steps"][5], ("10000", 4098))
        self.assertEqual(record["conversions"], [512, 511, 512, 512])
        self.assertEqual(record["expected_count"], 511.625)

    def test_search_saturated_in_five_steps(self):
        record = cal.parse(case("cal_saturated.log"))
        self.assertEqual(len(record["steps"]), 5)
        self.assertEqual(record["chosen_code"], "11111")
        self.assertEqual(record["conversions"], [509, 510])

    def test_table_row(self):
        row = cal.table([("tt", cal.parse(case("cal_tt.log")))]).splitlines()[2]
        self.assertEqual(row, "| tt | 01111 | -0.357 | 01111 | -0.357 | 4098 4071 4085 4092 4094 4098 | "
                              "512 511 512 512 | 511.62 |")

    def test_garbled_code(self):
        with self.assertRaisesRegex(cal.CalError, "garbled chosen_code"):
            cal.parse(case("cal_garbled.log"))

    def test_unfinished(self):
        with self.assertRaisesRegex(cal.CalError, "chosen_code printed 0 times"):
            cal.parse(case("cal_unfinished.log"))

    def test_steps_out_of_order(self):
        with self.assertRaisesRegex(cal.CalError, "garbled step line"):
            cal.parse(case("cal_step_order.log"))


if __name__ == "__main__":
    unittest.main()
