import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "check_rules.py")
MAKER = os.path.join(ROOT, "tests", "cases", "make_rule_cases.py")

VIOLATIONS = ["lu_b_violations", "metal1_wide_space_violations",
              "metal25_wide_space_violations", "metal_10um_space_violations",
              "topmetal2_wide_space_violations"]
COUNTS = ["nplus_areas", "substrate_ties", "metal1_wide_lines", "metal25_wide_lines",
          "metal_10um_lines", "topmetal2_wide_lines"]

# each case breaks one rule exactly once
PLANTED = {
    "lu_far": "lu_b_violations",
    "lu_21um": "lu_b_violations",
    "lu_both_far": "lu_b_violations",
    "lu_diagonal_far": "lu_b_violations",
    "lu_long": "lu_b_violations",
    "lu_tie_in_nwell": "lu_b_violations",
    "m1_space": "metal1_wide_space_violations",
    "m1_wide_below": "metal1_wide_space_violations",
    "m1_wide_above": "metal1_wide_space_violations",
    "m1_space_0p21": "metal1_wide_space_violations",
    "m1_run_1p01um": "metal1_wide_space_violations",
    "m1_width_0p31": "metal1_wide_space_violations",
    "m1_hierarchy": "metal1_wide_space_violations",
    "m1_notch": "metal1_wide_space_violations",
    "m2_space": "metal25_wide_space_violations",
    "m3_space": "metal25_wide_space_violations",
    "m4_space": "metal25_wide_space_violations",
    "m5_space": "metal25_wide_space_violations",
    "m3_wide_below": "metal25_wide_space_violations",
    "m3_wide_above": "metal25_wide_space_violations",
    "m1_10um": "metal_10um_space_violations",
    "m2_10um": "metal_10um_space_violations",
    "m5_10um_wide_below": "metal_10um_space_violations",
    "m5_10um_wide_above": "metal_10um_space_violations",
    "tm2_space": "topmetal2_wide_space_violations",
    "tm2_wide_below": "topmetal2_wide_space_violations",
    "tm2_wide_above": "topmetal2_wide_space_violations",
}

# near misses that every rule must pass
PASSING = ["clean", "lu_19um", "lu_20um", "lu_nearest_left", "lu_nearest_right",
           "lu_between", "lu_diagonal_near", "lu_in_nwell",
           "m1_space_0p22", "m1_run_1um", "m1_width_0p3", "m1_comb",
           "m3_space_0p24", "m3_run_1um", "m3_width_0p39",
           "m2_10um_space_0p6", "m2_10um_width_10", "m2_10um_run_10",
           "tm2_space_5um", "tm2_width_5um", "tm2_run_50um", "tm2_inductor"]

PLACE = re.compile(r"^\S+ violation at \((-?\d+\.\d+), (-?\d+\.\d+)\)$")


class CheckRules(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="rule_cases_")
        subprocess.run([sys.executable, MAKER, cls.folder], check=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def run_script(self, case, *options):
        path = os.path.join(self.folder, case + ".gds")
        return subprocess.run([sys.executable, SCRIPT, path] + list(options),
                              capture_output=True, text=True, timeout=120)

    def figures(self, case, *options):
        result = self.run_script(case, *options)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = {}
        for line in result.stdout.splitlines():
            match = re.fullmatch(r"(\w+) = (\d+)", line)
            self.assertIsNotNone(match, "unparsed line %r" % line)
            figures[match.group(1)] = int(match.group(2))
        self.assertEqual(sorted(figures), sorted(VIOLATIONS + COUNTS))
        places = [PLACE.match(line) for line in result.stderr.splitlines()]
        return figures, [(float(match.group(1)), float(match.group(2)))
                         for match in places if match]

    def test_clean(self):
        figures, places = self.figures("clean")
        for name in VIOLATIONS:
            self.assertEqual(figures[name], 0, name)
        self.assertEqual(places, [])
        # the pmos and the ntap inside the nwell are neither N+ nor tie
        self.assertEqual(figures["nplus_areas"], 1)
        self.assertEqual(figures["substrate_ties"], 1)
        self.assertEqual(figures["metal1_wide_lines"], 2)
        self.assertEqual(figures["metal25_wide_lines"], 4)
        self.assertEqual(figures["metal_10um_lines"], 2)
        self.assertEqual(figures["topmetal2_wide_lines"], 2)

    def test_planted(self):
        for case, broken in PLANTED.items():
            with self.subTest(case=case):
                figures, places = self.figures(case)
                for name in VIOLATIONS:
                    self.assertEqual(figures[name], 1 if name == broken else 0, name)
                self.assertEqual(len(places), 1)

    def test_near_misses(self):
        for case in PASSING:
            with self.subTest(case=case):
                figures, places = self.figures(case)
                for name in VIOLATIONS:
                    self.assertEqual(figures[name], 0, name)
                self.assertEqual(places, [])

    def test_places(self):
        # the N+ area sits at x 100 to 101 um, the gap at y 50.4 to 50.6 um
        self.assertEqual(self.figures("lu_far")[1], [(100.5, 0.5)])
        self.assertEqual(self.figures("m1_space")[1], [(3.0, 50.5)])
        self.assertEqual(self.figures("m1_wide_above")[1], [(3.0, 50.3)])

    def test_wide_line_counts(self):
        self.assertEqual(self.figures("m1_wide_below")[0]["metal1_wide_lines"], 1)
        self.assertEqual(self.figures("m1_width_0p3")[0]["metal1_wide_lines"], 0)
        self.assertEqual(self.figures("m3_width_0p39")[0]["metal25_wide_lines"], 0)
        self.assertEqual(self.figures("m2_10um_width_10")[0]["metal_10um_lines"], 0)
        self.assertEqual(self.figures("tm2_width_5um")[0]["topmetal2_wide_lines"], 0)
        self.assertEqual(self.figures("tm2_inductor")[0]["topmetal2_wide_lines"], 0)
        self.assertEqual(self.figures("lu_tie_in_nwell")[0]["substrate_ties"], 1)

    def test_listing_is_capped(self):
        result = self.run_script("m1_many")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("metal1_wide_space_violations = 60", result.stdout.splitlines())
        listed = [line for line in result.stderr.splitlines() if PLACE.match(line)]
        self.assertEqual(len(listed), 50)
        self.assertIn("10 more", result.stderr)

    def test_top_cell(self):
        figures, _ = self.figures("two_tops", "--top", "spare")
        self.assertEqual(figures["metal1_wide_space_violations"], 1)
        figures, _ = self.figures("two_tops", "--top", "alkor_ota")
        self.assertEqual(figures["metal1_wide_space_violations"], 0)

    def test_several_layouts_add_up(self):
        paths = [os.path.join(self.folder, case + ".gds") for case in ("m1_space", "clean", "lu_far")]
        for order in (paths, paths[::-1]):
            result = subprocess.run([sys.executable, SCRIPT] + order, capture_output=True, text=True,
                                    timeout=120)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(re.fullmatch(r"(\w+) = (\d+)", line).groups() for line in result.stdout.splitlines())
            self.assertEqual(figures["metal1_wide_space_violations"], "1")
            self.assertEqual(figures["lu_b_violations"], "1")
            self.assertEqual(figures["metal1_wide_lines"],
                             str(sum(self.figures(case)[0]["metal1_wide_lines"]
                                     for case in ("m1_space", "clean", "lu_far"))))

    def test_one_bad_layout_among_several_fails(self):
        for bad in ("missing", "garbled", "no_activ"):
            with self.subTest(bad=bad):
                paths = [os.path.join(self.folder, case + ".gds") for case in ("clean", bad)]
                result = subprocess.run([sys.executable, SCRIPT] + paths, capture_output=True, text=True,
                                        timeout=120)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
        paths = [os.path.join(self.folder, case + ".gds") for case in ("clean", "m1_space")]
        result = subprocess.run([sys.executable, SCRIPT, "--top", "alkor_ota"] + paths, capture_output=True,
                                text=True, timeout=120)
        self.assertNotEqual(result.returncode, 0)

    def test_bad_inputs_fail(self):
        for case, options in [("missing", []), ("garbled", []), ("no_activ", []),
                              ("no_metal1", []), ("two_tops", []),
                              ("two_tops", ["--top", "nocell"])]:
            with self.subTest(case=case, options=options):
                result = self.run_script(case, *options)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
                self.assertIn("check_rules:", result.stderr)


if __name__ == "__main__":
    unittest.main()
