import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_fingers.py")
CASE = os.path.join(ROOT, "tests", "cases", "merge_fingers_extracted.spice")


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        source = os.path.join(folder, "in.spice")
        target = os.path.join(folder, "out.spice")
        with open(source, "w") as handle:
            handle.write(text)
        result = subprocess.run([sys.executable, SCRIPT, source, target],
                                capture_output=True, text=True, timeout=60)
        merged = open(target).read() if os.path.exists(target) else None
    return result.returncode, result.stdout + result.stderr, merged


def devices(merged):
    found = {}
    for line in merged.splitlines():
        if line.startswith("X"):
            fields = line.split()
            values = dict(item.split("=") for item in fields[6:] if "=" in item)
            found[fields[0]] = (fields[1:6], values)
    return found


class MergeFingers(unittest.TestCase):

    def setUp(self):
        with open(CASE) as handle:
            self.text = handle.read()

    def test_fingers_of_one_device_merge(self):
        code, log, merged = run(self.text)
        self.assertEqual(code, 0, log)
        nets, values = devices(merged)["X0"]
        self.assertEqual(nets, ["a", "g", "vss", "vss", "sg13_lv_nmos"])
        self.assertEqual(values["ng"], "3")
        self.assertAlmostEqual(float(values["w"]), 9e-6, delta=1e-12)
        # the swapped finger's source area is on the drain side
        self.assertAlmostEqual(float(values["ad"]), 1e-12 + 7e-12 + 0.5e-12, delta=1e-18)
        self.assertAlmostEqual(float(values["as"]), 2e-12 + 5e-12, delta=1e-18)
        self.assertAlmostEqual(float(values["pd"]), 4e-6 + 11e-6 + 3e-6, delta=1e-12)
        self.assertAlmostEqual(float(values["ps"]), 6e-6 + 9e-6, delta=1e-12)
        self.assertEqual(values["l"], "6u")

    def test_other_nets_lengths_and_widths_stay_apart(self):
        code, log, merged = run(self.text)
        found = devices(merged)
        for name in ("X3", "X4", "X7", "X8"):
            self.assertIn(name, found, merged)
            self.assertEqual(found[name][1]["ng"], "1")
        self.assertNotIn("X1", found)
        self.assertNotIn("X2", found)

    def test_shorted_dummies_left_out(self):
        code, log, merged = run(self.text)
        found = devices(merged)
        self.assertNotIn("X5", found)
        self.assertNotIn("X6", found)
        self.assertIn("9 transistors, 5 after merging, 2 shorted dummies left out", log)

    def test_other_lines_copied(self):
        code, log, merged = run(self.text)
        for line in ("X9 a b cap_cmim l=20u w=20u", "C0 a vss 3.1f", "Rfloat0 net_1 0 1e15",
                     ".subckt pair a b g vdd vss", ".ends pair"):
            self.assertIn(line, merged.splitlines())

    def test_merged_netlist_merges_no_further(self):
        code, log, merged = run(self.text)
        code, log, _ = run(merged)
        self.assertNotEqual(code, 0)
        self.assertIn("already merged", log)

    def test_garbled_value_fails(self):
        code, log, merged = run(self.text.replace("ad=5p", "ad=5q"))
        self.assertNotEqual(code, 0)
        self.assertIsNone(merged)

    def test_missing_width_fails(self):
        code, log, merged = run(re.sub(r" w=3u l=3u", " l=3u", self.text))
        self.assertNotEqual(code, 0)
        self.assertIn("no w", log)

    def test_no_transistor_fails(self):
        code, log, merged = run("* empty\n.subckt pair a b\nC0 a b 1f\n.ends pair\n")
        self.assertNotEqual(code, 0)
        self.assertIsNone(merged)

    def test_missing_file_fails(self):
        result = subprocess.run([sys.executable, SCRIPT, "/nonexistent.spice", "/tmp/x.spice"],
                                capture_output=True, text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
