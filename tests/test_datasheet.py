import contextlib
import io
import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "datasheet"))

import make_datasheet as datasheet  # noqa: E402
from make_datasheet import DatasheetError  # noqa: E402

CLOCKS = 128
VREF = 0.9

CONFIG = """
kind = "models"

[[corner]]
name = "tt"
vdd = 1.2
temp = 27
params = {vref = 0.9}

[[corner]]
name = "slow"
vdd = 1.08
temp = -40
params = {vref = 0.9}

[[corner]]
name = "fast"
vdd = 1.32
temp = 105
params = {vref = 0.9}

[[spec]]
name = "count"
figure = "conv.count_error"
min = -2
max = 2
unit = "counts"
at = {vind = [-0.6, 0.0, 0.6]}

[[spec]]
name = "offset_trimmed"
figure = "trim.offset_trimmed_mv"
max = 2
unit = "mV"
samples = 2
corners = ["tt", "slow"]

[[spec]]
name = "controller_bench"
figure = "controller.failures"
max = 0
unit = "failures"
corners = ["tt"]
reason = "a logic bench"
"""


def ideal(vind, clocks=CLOCKS):
    return clocks * (1 + vind / VREF) / 2


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def values_text(lines):
    return "row,where,value,unit,netlist\n" + "".join("%s\n" % line for line in lines)


COMPLETE = [
    "count,tt vind=-0.6,0.5,counts,schematic",
    "count,tt vind=0.0,0,counts,schematic",
    "count,tt vind=0.6,-0.25,counts,schematic",
    "count,slow vind=-0.6,0.1,counts,schematic",
    "count,slow vind=0.0,0.2,counts,schematic",
    "count,slow vind=0.6,-1.5,counts,schematic",
    "count,fast vind=-0.6,0.3,counts,schematic",
    "count,fast vind=0.0,0.1,counts,schematic",
    "count,fast vind=0.6,0.2,counts,schematic",
    "offset_trimmed,tt sample 1,0.2,mV,schematic",
    "offset_trimmed,tt sample 2,0.4,mV,schematic",
    "offset_trimmed,slow sample 1,0.1,mV,schematic",
    "offset_trimmed,slow sample 2,0.7,mV,schematic",
]


class RunFolder:
    """A run folder with a configuration of its own, in a temporary directory."""

    def __init__(self, folder, values=COMPLETE, items=(), report=None):
        self.folder = folder
        self.config = os.path.join(folder, "alkor.toml")
        write(self.config, CONFIG)
        self.run = os.path.join(folder, "run")
        if report is None:
            report = {"verdict": "OPEN", "not_run": [], "checks": {"spec": {"items": list(items)}}}
        write(os.path.join(self.run, "report.json"), json.dumps(report))
        if values is not None:
            write(os.path.join(self.run, "spec", "values.csv"), values_text(values))

    def open(self):
        return datasheet.Run(self.run, self.config)

    def conversion(self, corner, vind, corrected, error=None, clocks=CLOCKS, count_ideal=None, held=None):
        point = "%s_vind_%s" % (corner, vind) if held is None else "%s_held_%s_vind_%s" % (corner, held, vind)
        path = os.path.join(self.run, "spec", "conv", point)
        count_ideal = ideal(vind, clocks) if count_ideal is None else count_ideal
        error = corrected - count_ideal if error is None else error
        write(os.path.join(path, "conv_count.txt"),
              "clocks = %d\ncount = %d\ncount_ideal = %.6g\n" % (clocks, round(corrected), count_ideal))
        write(os.path.join(path, "post.log"),
              "count_corrected = %.6g\ncount_error_corrected = %.6g\n" % (corrected, error))


class GainAndOffset(unittest.TestCase):

    def test_ideal_counts_give_no_gain_error(self):
        self.assertAlmostEqual(datasheet.gain_error_percent((-0.6, ideal(-0.6)), (0.6, ideal(0.6)), CLOCKS, VREF),
                               0.0, places=12)

    def test_steeper_slope_is_a_positive_gain_error(self):
        # 1% more counts between the levels: 85.333 ideal counts over 1.2 V
        span = ideal(0.6) - ideal(-0.6)
        error = datasheet.gain_error_percent((-0.6, ideal(-0.6)), (0.6, ideal(0.6) + 0.01 * span), CLOCKS, VREF)
        self.assertAlmostEqual(error, 1.0, places=9)

    def test_flatter_slope_is_a_negative_gain_error(self):
        span = ideal(0.6) - ideal(-0.6)
        error = datasheet.gain_error_percent((-0.6, ideal(-0.6) + 0.02 * span), (0.6, ideal(0.6)), CLOCKS, VREF)
        self.assertAlmostEqual(error, -2.0, places=9)

    def test_offset_alone_is_no_gain_error(self):
        error = datasheet.gain_error_percent((-0.6, ideal(-0.6) + 3), (0.6, ideal(0.6) + 3), CLOCKS, VREF)
        self.assertAlmostEqual(error, 0.0, places=9)

    def test_gain_error_scales_with_vref(self):
        # the same counts at half the reference are half the ideal slope
        error = datasheet.gain_error_percent((-0.6, ideal(-0.6)), (0.6, ideal(0.6)), CLOCKS, VREF / 2)
        self.assertAlmostEqual(error, -50.0, places=9)

    def test_levels_out_of_order_fail(self):
        with self.assertRaises(DatasheetError):
            datasheet.gain_error_percent((0.6, ideal(0.6)), (-0.6, ideal(-0.6)), CLOCKS, VREF)
        with self.assertRaises(DatasheetError):
            datasheet.gain_error_percent((-0.6, 1.0), (0.6, 2.0), 0, VREF)

    def test_half_count_at_zero_is_seven_millivolts_and_four_lsb(self):
        # one count of 128 is 1.8 V / 128 = 14.06 mV and 8 LSB at 10 bits
        millivolts, lsb = datasheet.offset_error(64.5, CLOCKS, VREF)
        self.assertAlmostEqual(millivolts, 7.03125, places=9)
        self.assertAlmostEqual(lsb, 4.0, places=9)

    def test_fewer_counts_are_a_negative_offset(self):
        millivolts, lsb = datasheet.offset_error(63.75, CLOCKS, VREF)
        self.assertAlmostEqual(millivolts, -3.515625, places=9)
        self.assertAlmostEqual(lsb, -2.0, places=9)

    def test_offset_scales_with_conversion_length(self):
        millivolts, lsb = datasheet.offset_error(512.5, 1024, VREF)
        self.assertAlmostEqual(millivolts, 0.87890625, places=9)
        self.assertAlmostEqual(lsb, 0.5, places=9)

    def test_offset_needs_positive_clocks_and_vref(self):
        with self.assertRaises(DatasheetError):
            datasheet.offset_error(64, 0, VREF)
        with self.assertRaises(DatasheetError):
            datasheet.offset_error(64, CLOCKS, -VREF)

    def test_input_offset_is_twice_the_ota_offset(self):
        self.assertAlmostEqual(datasheet.input_offset_mv(0.35), 0.7, places=12)


class Worst(unittest.TestCase):

    def test_largest_magnitude_keeps_its_sign_in_both_orders(self):
        self.assertEqual(datasheet.worst([0.1, -0.3, 0.2]), -0.3)
        self.assertEqual(datasheet.worst([0.2, -0.3, 0.1]), -0.3)
        self.assertEqual(datasheet.worst([0.3, -0.1]), 0.3)
        self.assertEqual(datasheet.worst([-0.1, 0.3]), 0.3)

    def test_spread_in_both_orders(self):
        points = [("tt", 1.0), ("slow", -2.0), ("fast", 3.0)]
        for order in (points, points[::-1]):
            self.assertEqual(datasheet.spread(order), (-2.0, 1.0, 3.0))

    def test_typical_mean_and_worst_of_several_tt_values(self):
        points = [("tt", 0.1), ("tt", -0.5), ("tt", 0.3), ("fast", 0.9)]
        for order in (points, points[::-1]):
            self.assertEqual(datasheet.spread(order, "worst"), (-0.5, -0.5, 0.9))
            low, middle, high = datasheet.spread(order, "mean")
            self.assertAlmostEqual(middle, -0.1 / 3, places=12)

    def test_several_tt_values_for_a_single_figure_fail(self):
        with self.assertRaises(DatasheetError):
            datasheet.spread([("tt", 1.0), ("tt", 2.0)])

    def test_no_tt_value_fails(self):
        with self.assertRaises(DatasheetError):
            datasheet.spread([("slow", 1.0)])
        with self.assertRaises(DatasheetError):
            datasheet.spread([])


class ModelCurves(unittest.TestCase):

    def ramp(self, bend):
        return [(index / 128, 1024 * index / 128 + bend(index)) for index in range(129)]

    def test_inl_per_level_keeps_the_sign_of_a_bump(self):
        rows = self.ramp(lambda index: 0.5 if index == 64 else (-0.25 if index == 32 else 0.0))
        errors = dict(datasheet.inl_per_level(rows))
        self.assertAlmostEqual(errors[0.5], 0.5, places=9)
        self.assertAlmostEqual(errors[0.25], -0.25, places=9)
        self.assertAlmostEqual(errors[0.0], 0.0, places=12)

    def test_inl_is_against_the_end_point_line(self):
        # a gain error alone is no inl
        rows = [(index / 128, 1000 * index / 128 + 3) for index in range(129)]
        self.assertTrue(all(abs(error) < 1e-9 for _, error in datasheet.inl_per_level(rows)))

    def test_dnl_of_a_narrow_and_a_wide_code(self):
        # the mean code steps by 0.25 between x = 9.5 and 10, which moves the transition of
        # code 11 by 0.25 LSB: code 10 is narrow if the step is up and wide if it is down
        for step, expected in ((0.25, -0.25), (-0.25, 0.25)):
            rows = [(index / 2, index / 2 + (step if index >= 20 else 0.0)) for index in range(41)]
            errors = dict(datasheet.dnl_per_code(rows))
            with self.subTest(step=step):
                self.assertAlmostEqual(errors[10], expected, delta=0.03)
                self.assertAlmostEqual(errors[9], 0.0, delta=0.03)
                self.assertAlmostEqual(errors[12], 0.0, delta=0.03)


class Tables(unittest.TestCase):

    def test_places(self):
        self.assertEqual(datasheet.parse_where("tt"), ("tt", None, {}))
        self.assertEqual(datasheet.parse_where("slow sample 12"), ("slow", 12, {}))
        self.assertEqual(datasheet.parse_where("fast vind=-0.6"), ("fast", None, {"vind": -0.6}))
        for garbled in ("", "tt sample x", "tt vind", "tt vind=abc"):
            with self.subTest(where=garbled), self.assertRaises(DatasheetError):
                datasheet.parse_where(garbled)

    def test_values_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "values.csv")
            write(path, values_text(["count,tt vind=0.0,0.25,counts,schematic"]))
            self.assertEqual(datasheet.read_values(path), {"count": [("tt vind=0.0", 0.25)]})
            for garbled in (values_text(["count,tt,abc,counts,schematic"]),
                            values_text(["count,tt,nan,counts,schematic"]),
                            values_text(["count,tt,1.0,counts"]),
                            "name,where,value\ncount,tt,1.0\n"):
                write(path, garbled)
                with self.subTest(text=garbled), self.assertRaises(DatasheetError):
                    datasheet.read_values(path)
            with self.assertRaises(DatasheetError):
                datasheet.read_values(os.path.join(folder, "missing.csv"))

    def test_printed_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            write(os.path.join(folder, "run.log"), "tvalid = 1e-5 at= 3\ngain_db = 61.2\n")
            self.assertEqual(datasheet.printed(folder, "gain_db"), 61.2)
            with self.assertRaises(DatasheetError):
                datasheet.printed(folder, "tvalid")
            write(os.path.join(folder, "post.log"), "gain_db = 60\nvicm = abc\n")
            with self.assertRaises(DatasheetError):
                datasheet.printed(folder, "gain_db")
            with self.assertRaises(DatasheetError):
                datasheet.printed(folder, "vicm")
            with self.assertRaises(DatasheetError):
                datasheet.printed(os.path.join(folder, "empty"), "gain_db")

    def test_wrdata_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "loops.dat")
            write(path, " frequency a b\n 1 2 3\n 10 4 5\n 100 6 7\n")
            self.assertEqual(datasheet.read_columns(path, ("frequency", "b")),
                             {"frequency": [1, 10, 100], "b": [3, 5, 7]})
            for garbled in (" frequency a b\n 1 2 3\n 10 4\n 100 6 7\n",
                            " frequency a b\n 1 2 3\n 10 x 5\n 100 6 7\n",
                            " frequency a b\n 1 2 3\n 1 4 5\n 100 6 7\n",
                            " frequency a\n 1 2\n 10 4\n 100 6\n"):
                write(path, garbled)
                with self.subTest(text=garbled), self.assertRaises(DatasheetError):
                    datasheet.read_columns(path, ("frequency", "b"))


    def test_hand_written_section_title(self):
        self.assertTrue(datasheet.titled("Checks run outside CI\n=====================\n\ntext\n"))
        self.assertTrue(datasheet.titled("\nModel check\n-----------\n"))
        self.assertFalse(datasheet.titled("The model check ran at slow.\n\nIt agreed.\n"))
        self.assertFalse(datasheet.titled("Model check\n===\n"))


class RowsOfARun(unittest.TestCase):

    def test_complete_row(self):
        with tempfile.TemporaryDirectory() as folder:
            run = RunFolder(folder).open()
            points = run.points("count")
            self.assertEqual(len(points), 9)
            self.assertEqual(datasheet.spread([(corner, value) for corner, _, _, value in points], "worst"),
                             (-1.5, 0.5, 0.5))
            self.assertEqual(len(run.points("offset_trimmed")), 4)

    def test_missing_corner_or_sample_fails(self):
        for dropped in (0, 12):
            with self.subTest(dropped=COMPLETE[dropped]), tempfile.TemporaryDirectory() as folder:
                run = RunFolder(folder, COMPLETE[:dropped] + COMPLETE[dropped + 1:]).open()
                with self.assertRaises(DatasheetError):
                    run.points("count" if dropped == 0 else "offset_trimmed")

    def test_repeated_or_foreign_values_fail(self):
        for extra in ("count,tt vind=0.0,0.5,counts,schematic", "offset_trimmed,fast sample 1,0.1,mV,schematic"):
            with self.subTest(extra=extra), tempfile.TemporaryDirectory() as folder:
                run = RunFolder(folder, COMPLETE + [extra]).open()
                with self.assertRaises(DatasheetError):
                    run.points(extra.split(",")[0])

    def test_row_without_values_must_be_open(self):
        with tempfile.TemporaryDirectory() as folder:
            run = RunFolder(folder).open()
            with self.assertRaises(DatasheetError):
                run.points("controller_bench")
        open_item = {"name": "controller_bench", "status": "fail", "text": "", "pending": "the bench is not written"}
        with tempfile.TemporaryDirectory() as folder:
            run = RunFolder(folder, items=[open_item]).open()
            self.assertIsNone(run.points("controller_bench"))
            self.assertEqual(run.open, {"controller_bench": "the bench is not written"})
            line = datasheet.row_line(run, "Controller bench", "controller_bench")
            self.assertEqual(line.cells[1:4], ["open", "open", "open"])

    def test_unknown_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(DatasheetError):
                RunFolder(folder).open().points("inl")

    def test_run_without_report_or_values_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(DatasheetError):
                RunFolder(folder, values=None).open()
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(DatasheetError):
                RunFolder(folder, report={"checks": {}}).open()
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(DatasheetError):
                RunFolder(folder, report={"verdict": "PARTIAL", "not_run": ["spec"], "checks": {}}).open()


class Conversions(unittest.TestCase):

    def folder_with(self, folder, changes=None, held_one=()):
        changes = changes or {}
        runs = RunFolder(folder)
        for corner in ("tt", "slow", "fast"):
            for vind in (-0.6, 0.0, 0.6):
                options = changes.get((corner, vind), {})
                runs.conversion(corner, vind, options.pop("corrected", ideal(vind) + 0.1), **options)
        for corner, vind, corrected, options in held_one:
            runs.conversion(corner, vind, corrected, held=1, **options)
        return runs.open()

    def test_corrected_counts_by_corner_and_level(self):
        with tempfile.TemporaryDirectory() as folder:
            found = self.folder_with(folder, {("slow", 0.6): {"corrected": 107.0}}).conversions()
            self.assertAlmostEqual(found["slow"][0.6][0], 107.0, places=6)
            self.assertAlmostEqual(found["tt"][-0.6][0], ideal(-0.6) + 0.1, places=4)
            self.assertEqual(found["fast"][0.0][1], CLOCKS)

    def test_runs_with_a_one_held_are_left_out(self):
        with tempfile.TemporaryDirectory() as folder:
            found = self.folder_with(folder, held_one=[("slow", 0.6, 110.0, {})]).conversions()
            self.assertAlmostEqual(found["slow"][0.6][0], ideal(0.6) + 0.1, places=2)

    def test_inconsistent_run_with_a_one_held_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = self.folder_with(folder, held_one=[("tt", 0.0, 64.3, {"error": 0.9})])
            with self.assertRaises(DatasheetError):
                run.conversions()

    def test_inconsistent_or_missing_conversions_fail(self):
        for change in ({("tt", 0.0): {"corrected": 64.3, "error": 0.9}},
                       {("fast", 0.6): {"count_ideal": 100.0}},
                       {("slow", -0.6): {"clocks": 1024, "corrected": ideal(-0.6, 1024)}}):
            with self.subTest(change=change), tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(DatasheetError):
                    self.folder_with(folder, change).conversions()
        with tempfile.TemporaryDirectory() as folder:
            run = self.folder_with(folder)
            os.remove(os.path.join(run.folder, "spec", "conv", "fast_vind_0.0", "post.log"))
            with self.assertRaises(DatasheetError):
                run.conversions()


class Command(unittest.TestCase):

    def test_missing_run_fails_with_its_reason(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "datasheet.rst")
            with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit) as raised:
                datasheet.main([os.path.join(folder, "nothing"), "--output", output])
            self.assertIn("report.json", str(raised.exception.code))
            self.assertFalse(os.path.exists(output))


if __name__ == "__main__":
    unittest.main()
