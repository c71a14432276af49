import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))

from flow_report import ReportError, corner_slacks, main, route_violations  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


class CornerSlacks(unittest.TestCase):

    def test_slow_worst_group_last(self):
        # the clk group follows the asynchronous one and is worse in both checks
        setup, hold = corner_slacks(case("flow_sta_slow.rpt"), "slow")
        self.assertEqual(setup, 395.7696)
        self.assertEqual(hold, 0.3114)

    def test_fast_worst_group_first(self):
        # here recovery and removal are the worse checks, and come first
        setup, hold = corner_slacks(case("flow_sta_fast.rpt"), "fast")
        self.assertEqual(setup, 396.8120)
        self.assertEqual(hold, 0.1077)

    def test_negative_hold_keeps_sign(self):
        setup, hold = corner_slacks(case("flow_sta_violated.rpt"), "fast")
        self.assertEqual(setup, 398.0372)
        self.assertEqual(hold, -0.0213)

    def test_wrong_corner(self):
        with self.assertRaisesRegex(ReportError, "not the slow corner"):
            corner_slacks(case("flow_sta_fast.rpt"), "slow")
        with self.assertRaisesRegex(ReportError, "not the fast corner"):
            corner_slacks(case("flow_sta_slow.rpt"), "fast")

    def test_unknown_corner(self):
        with self.assertRaisesRegex(ReportError, "unknown corner"):
            corner_slacks(case("flow_sta_fast.rpt"), "typ")

    def test_garbled_slack(self):
        with self.assertRaisesRegex(ReportError, "unparsed slack line"):
            corner_slacks(case("flow_sta_garbled.rpt"), "fast")

    def test_truncated_report(self):
        with self.assertRaisesRegex(ReportError, "no slack"):
            corner_slacks(case("flow_sta_truncated.rpt"), "fast")

    def test_empty_report(self):
        with self.assertRaises(ReportError):
            corner_slacks("", "slow")

    def test_no_paths(self):
        text = case("flow_sta_fast.rpt")
        header = text[:text.index("Startpoint:")]
        text = header + "No paths found.\nNo paths found.\nworst slack max 396.8120\n"
        with self.assertRaisesRegex(ReportError, "no setup path"):
            corner_slacks(text, "fast")

    def test_infinite_worst_slack(self):
        text = case("flow_sta_fast.rpt").replace("worst slack min 0.1077", "worst slack min INF")
        with self.assertRaisesRegex(ReportError, "unparsed worst slack line"):
            corner_slacks(text, "fast")

    def test_missing_worst_slack(self):
        text = case("flow_sta_fast.rpt").replace("worst slack max 396.8120\n", "")
        with self.assertRaisesRegex(ReportError, "no worst max slack"):
            corner_slacks(text, "fast")

    def test_worst_slack_disagrees(self):
        text = case("flow_sta_slow.rpt").replace("worst slack max 395.7696", "worst slack max 399.1793")
        with self.assertRaisesRegex(ReportError, "disagree"):
            corner_slacks(text, "slow")

    def test_verdict_disagrees_with_sign(self):
        text = case("flow_sta_violated.rpt").replace("slack (VIOLATED)", "slack (MET)")
        with self.assertRaisesRegex(ReportError, "disagree"):
            corner_slacks(text, "fast")

    def test_path_without_type(self):
        text = case("flow_sta_fast.rpt").replace("Path Type: max\n", "", 1)
        with self.assertRaisesRegex(ReportError, "unparsed slack line"):
            corner_slacks(text, "fast")

    def test_unannotated_net(self):
        text = case("flow_sta_slow.rpt").replace(" clkload1/Y", " _0715_/Y")
        with self.assertRaisesRegex(ReportError, "no parasitics on _0715_/Y"):
            corner_slacks(text, "slow")

    def test_unannotated_count_without_list(self):
        text = case("flow_sta_slow.rpt").replace(" clkload1/Y\n", "")
        with self.assertRaisesRegex(ReportError, "not all listed"):
            corner_slacks(text, "slow")

    def test_partly_annotated(self):
        text = case("flow_sta_fast.rpt").replace(
            "Found 0 partially unannotated drivers.",
            "Found 1 partially unannotated drivers.\n _0665_/Y")
        with self.assertRaisesRegex(ReportError, "partly annotated"):
            corner_slacks(text, "fast")

    def test_no_annotation_report(self):
        text = case("flow_sta_fast.rpt").replace("Found 0 unannotated drivers.\n", "")
        with self.assertRaisesRegex(ReportError, "no count of unannotated"):
            corner_slacks(text, "fast")

    def test_two_libraries(self):
        text = "library sg13g2_stdcell_slow_1p08V_125C\n" + case("flow_sta_fast.rpt")
        with self.assertRaisesRegex(ReportError, "one Liberty library"):
            corner_slacks(text, "fast")


class RouteViolations(unittest.TestCase):

    def test_counted_violations(self):
        count = route_violations(case("flow_route_metrics.json"), case("flow_route_drc.rpt"))
        self.assertEqual(count, 3)

    def test_clean_route(self):
        self.assertEqual(route_violations(case("flow_route_clean.json"), ""), 0)

    def test_report_and_metrics_disagree(self):
        with self.assertRaisesRegex(ReportError, "count 0 violations, the report lists 3"):
            route_violations(case("flow_route_clean.json"), case("flow_route_drc.rpt"))

    def test_missing_metric(self):
        metrics = case("flow_route_metrics.json").replace(
            '"detailedroute__route__drc_errors": 3,', "")
        with self.assertRaisesRegex(ReportError, "no detailedroute__route__drc_errors"):
            route_violations(metrics, case("flow_route_drc.rpt"))

    def test_metric_not_a_count(self):
        for value in ('"3"', "-1", "3.0", "null", "true"):
            metrics = case("flow_route_metrics.json").replace(
                '"detailedroute__route__drc_errors": 3', f'"detailedroute__route__drc_errors": {value}')
            with self.subTest(value=value), self.assertRaisesRegex(ReportError, "not a count"):
                route_violations(metrics, case("flow_route_drc.rpt"))

    def test_garbled_metrics(self):
        with self.assertRaisesRegex(ReportError, "not JSON"):
            route_violations(case("flow_route_metrics.json")[:40], case("flow_route_drc.rpt"))

    def test_garbled_violation(self):
        report = case("flow_route_drc.rpt").replace("on Layer Metal2\nviolation type: Short",
                                                    "on Layer Metal2\nviolation Short", 1)
        with self.assertRaisesRegex(ReportError, "unparsed violation line"):
            route_violations(case("flow_route_metrics.json"), report)

    def test_violation_without_box(self):
        report = "".join(case("flow_route_drc.rpt").splitlines(keepends=True)[:-1])
        with self.assertRaisesRegex(ReportError, "without a box"):
            route_violations(case("flow_route_metrics.json"), report)


class Command(unittest.TestCase):

    def run_main(self, **paths):
        arguments = {
            "slow": os.path.join(CASES, "flow_sta_slow.rpt"),
            "fast": os.path.join(CASES, "flow_sta_fast.rpt"),
            "metrics": os.path.join(CASES, "flow_route_metrics.json"),
            "drc": os.path.join(CASES, "flow_route_drc.rpt"),
        }
        arguments.update(paths)
        argv = [item for key, value in arguments.items() for item in (f"--{key}", value)]
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            code = main(argv)
        return code, output.getvalue(), errors.getvalue()

    def test_figures(self):
        code, output, _ = self.run_main()
        self.assertEqual(code, 0)
        self.assertEqual(output.splitlines(), [
            "setup_slack_slow_ns = 395.7696",
            "setup_slack_fast_ns = 396.8120",
            "hold_slack_slow_ns = 0.3114",
            "hold_slack_fast_ns = 0.1077",
            "route_violations = 3",
        ])

    def test_swapped_corners(self):
        code, output, errors = self.run_main(slow=os.path.join(CASES, "flow_sta_fast.rpt"),
                                             fast=os.path.join(CASES, "flow_sta_slow.rpt"))
        self.assertEqual(code, 1)
        self.assertEqual(output, "")
        self.assertIn("not the slow corner", errors)

    def test_missing_report(self):
        with tempfile.TemporaryDirectory() as folder:
            code, output, errors = self.run_main(drc=os.path.join(folder, "5_route_drc.rpt"))
        self.assertEqual(code, 1)
        self.assertEqual(output, "")
        self.assertIn("cannot read", errors)


if __name__ == "__main__":
    unittest.main()
