import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, path) for path in
           ("model/alkor_model.sv", "rtl/alkor_ctrl.sv", "benches/model_sweep.sv")]

# Design and Realization of Delta-Sigma ADC in LTPS Technology, Table 1: x = 0.6, v[0] = 0.1
TABLE_BITS = "1010110"


class Model(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise RuntimeError("Icarus Verilog is not installed")
        cls.folder = tempfile.mkdtemp()
        cls.binary = os.path.join(cls.folder, "model_sweep.vvp")
        subprocess.run(["iverilog", "-g2012", "-Wall", "-o", cls.binary] + SOURCES, check=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def run_model(self, *arguments, params=None):
        command = ["vvp", "-n", self.binary] + list(arguments)
        if params is not None:
            path = os.path.join(self.folder, "params.txt")
            with open(path, "w") as handle:
                handle.write(params)
            command.append("+params=" + path)
        return subprocess.run(command, capture_output=True, text=True)

    def count(self, x, start, clocks, params=None):
        result = self.run_model("+mode=count", "+x=%g" % x, "+start=%g" % start, "+clocks=%d" % clocks,
                                params=params)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        lines = dict(line.split(" ", 1) for line in result.stdout.splitlines() if line[:5] in ("count", "bits "))
        ones, _, last = lines["count"].split()
        return int(ones), float(last), lines["bits"].strip()

    def test_ideal_model_gives_the_table_bits(self):
        ones, last, bits = self.count(0.6, 0.1, 7)
        self.assertEqual(bits, TABLE_BITS)
        self.assertEqual(ones, 4)
        # v[6] = -0.3 (the table's -3 in its units of 0.1), so v[7] = 0.3
        self.assertAlmostEqual(last, 0.3, places=9)

    def test_offset_counts_twice_in_conversion(self):
        # 0.05 of offset at code 10000 moves x = 0.5 to 0.6 only with a gain of 2
        params = "offset_16 0.05\n"
        _, last, bits = self.count(0.5, 0.1, 7, params=params)
        self.assertEqual(bits, TABLE_BITS)
        self.assertAlmostEqual(last, 0.3, places=9)

    def test_transfer_error_adds_each_clock(self):
        params = "level_x 0.0\nlevel_error 0.1\nlevel_x 1.0\nlevel_error 0.1\n"
        _, _, bits = self.count(0.5, 0.1, 7, params=params)
        self.assertEqual(bits, TABLE_BITS)

    def test_step_leak_and_clip(self):
        # k = 0.4 scales each step: 0.1, -0.06, 0.18, 0.02, -0.14
        _, last, bits = self.count(0.6, 0.1, 4, params="step_k 0.4\n")
        self.assertEqual(bits, "1011")
        self.assertAlmostEqual(last, -0.14, places=9)
        # p = 0.5 halves the state before each step: 0.1, -0.35, 0.425
        _, last, bits = self.count(0.6, 0.1, 2, params="leak_p 0.5\n")
        self.assertEqual(bits, "10")
        self.assertAlmostEqual(last, 0.425, places=9)
        # a swing of 0.2 clips -0.3 and then 0.4
        _, last, bits = self.count(0.6, 0.1, 3, params="swing 0.2\n")
        self.assertEqual(bits, "101")
        self.assertAlmostEqual(last, -0.2, places=9)

    def test_sweep_of_ideal_model_is_linear(self):
        result = self.run_model("+mode=sweep", "+levels=5", "+conversions=2", "+drop=1", "+low=0.1", "+high=0.9")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        means = [float(line.split()[-1]) for line in result.stdout.splitlines() if line.startswith("level")]
        self.assertEqual(len(means), 5)
        for index, mean in enumerate(means):
            self.assertAlmostEqual(mean, 1024 * (0.1 + 0.2 * index), delta=1.0)

    def test_garbled_or_unknown_parameters_fail(self):
        for params in ("leak_p\n", "leak_q 1.0\n", "offset_40 1e-3\n", "level_x 0.5\n",
                       "level_error 0.1\n", "level_x 0.5\nlevel_error 0\nlevel_x 0.4\nlevel_error 0\n"):
            result = self.run_model("+mode=count", "+x=0.5", "+start=0", "+clocks=4", params=params)
            self.assertNotEqual(result.returncode, 0, params)
        result = self.run_model("+mode=count", "+x=0.5", "+start=0", "+clocks=4", "+params=/nonexistent/params")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_mode_fails(self):
        self.assertNotEqual(self.run_model().returncode, 0)
        self.assertNotEqual(self.run_model("+mode=count", "+x=0.5").returncode, 0)


if __name__ == "__main__":
    unittest.main()
