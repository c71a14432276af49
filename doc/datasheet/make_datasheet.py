"""Alkor datasheet (doc/datasheet.rst and its curves) from one whole run of signoff/alkor.toml."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from integrator import STATE, MeasureError, read_table  # noqa: E402
from model import DNL_LEVELS, INL_LEVELS  # noqa: E402
from model_figures import OFFSET_GAIN, dnl_lsb, inl_lsb, parse_sweep, transitions  # noqa: E402

CONFIG = "signoff/alkor.toml"
RUN = "build/signoff/alkor"
OUTPUT = "doc/datasheet.rst"
FIGURES = "doc/datasheet"
OUTSIDE_CI = "doc/outside_ci.rst"
LAYOUT_PICTURE = "doc/alkor_layout.png"
README = "README.md"
CONTROLLER = "rtl/alkor_ctrl.sv"
CONVERSION_BODY = "benches/conv_body.sp"

CORNERS = ("tt", "slow", "fast")
TYPICAL = "tt"
CLOCK_HZ = 2e6
LOGS = ("run.log", "command.log", "post.log")

# conversion levels of the gain and offset errors
LOW, ZERO, HIGH = -0.6, 0.0, 0.6
WAVEFORM_VIND = -0.6
WAVEFORM_START = 40e-6
WAVEFORM_CLOCKS = 16

# analog blocks in the order that a source names them
BLOCKS = (("alkor_ota", "OTA"), ("alkor_rnet", "resistor network"), ("alkor_comp", "comparator"),
          ("alkor_dac", "DAC drivers"), ("alkor_bias", "bias"))

# benches whose figures come from no transistor netlist of the analog blocks
BENCH_SOURCES = {
    "model": "real-number model",
    "model_inl": "real-number model",
    "controller": "controller RTL around the model",
    "flow": "routed controller",
    "rules": "drawn layouts",
}


class DatasheetError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError("%s: %s" % (path, error.strerror))


def finite(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError("%s is not a number: %r" % (what, text))
    if not math.isfinite(value):
        raise DatasheetError("%s is not finite: %r" % (what, text))
    return value


# configuration

def load_config(path):
    """Rows, corners and benches of a configuration and its included file. Rows of the
    included file are the specification's."""
    def load(name):
        try:
            with open(os.path.join(ROOT, name), "rb") as handle:
                return tomllib.load(handle)
        except OSError as error:
            raise DatasheetError("%s: %s" % (name, error.strerror))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError("%s: %s" % (name, error))

    own = load(path)
    parts = [(own, False)]
    if "include" in own:
        parts.append((load(own["include"]), True))
    config = {"rows": {}, "locked": set(), "corners": {}, "benches": {}}
    for part, locked in parts:
        for row in part.get("spec", []):
            config["rows"][row["name"]] = row
            if locked:
                config["locked"].add(row["name"])
        for corner in part.get("corner", []):
            config["corners"][corner["name"]] = corner
        for bench in part.get("bench", []):
            config["benches"][bench["name"]] = bench
    missing = [name for name in CORNERS if name not in config["corners"]]
    if missing:
        raise DatasheetError("%s has no corner %s" % (path, ", ".join(missing)))
    return config


def vref_of(config, corner):
    try:
        return finite(config["corners"][corner]["params"]["vref"], "vref of corner %s" % corner)
    except KeyError:
        raise DatasheetError("corner %s sets no vref" % corner)


# run outputs

def read_values(path):
    """{row: [(where, value)]} from values.csv."""
    text = read_text(path)
    table = list(csv.reader(text.splitlines()))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError("%s: not a values table" % path)
    values = {}
    for line in table[1:]:
        if len(line) != 5:
            raise DatasheetError("%s: unreadable line %r" % (path, ",".join(line)))
        values.setdefault(line[0], []).append((line[1], finite(line[2], "%s at %s" % (line[0], line[1]))))
    return values


def parse_where(where):
    """(corner, sample or None, {parameter: value}) of a values.csv place."""
    words = where.split()
    if not words or not re.fullmatch(r"\w+", words[0]):
        raise DatasheetError("unreadable place %r" % where)
    corner, sample, at = words[0], None, {}
    rest = words[1:]
    if len(rest) >= 2 and rest[0] == "sample":
        if not rest[1].isdigit():
            raise DatasheetError("unreadable sample in %r" % where)
        sample, rest = int(rest[1]), rest[2:]
    for word in rest:
        match = re.fullmatch(r"(\w+)=(\S+)", word)
        if not match:
            raise DatasheetError("unreadable place %r" % where)
        at[match.group(1)] = finite(match.group(2), "%s in %r" % (match.group(1), where))
    return corner, sample, at


def row_points(values, config, name):
    """[(corner, sample, at, value)] of a row, checked against the corners, samples and levels
    that the configuration asks for. None when the run holds no value of the row."""
    if name not in config["rows"]:
        raise DatasheetError("no row %s in the configuration" % name)
    row = config["rows"][name]
    found = values.get(name)
    if not found:
        return None
    corners = row.get("corners", list(CORNERS))
    levels = 1
    for choices in row.get("at", {}).values():
        levels *= len(choices) if isinstance(choices, list) else 1
    each = levels * row.get("samples", 1)

    points, seen = [], set()
    for where, value in found:
        corner, sample, at = parse_where(where)
        key = (corner, sample, tuple(sorted(at.items())))
        if key in seen:
            raise DatasheetError("row %s has two values at %s" % (name, where))
        seen.add(key)
        points.append((corner, sample, at, value))
    for corner in corners:
        count = sum(1 for point in points if point[0] == corner)
        if count != each:
            raise DatasheetError("row %s has %d values at %s where %d are expected" % (name, count, corner, each))
    extra = sorted({point[0] for point in points} - set(corners))
    if extra:
        raise DatasheetError("row %s has values at %s, which it does not name" % (name, ", ".join(extra)))
    return points


def spec_items(report):
    try:
        return {item["name"]: item for item in report["checks"]["spec"]["items"]}
    except (KeyError, TypeError):
        raise DatasheetError("report.json has no spec items")


def printed(folder, name):
    """A figure that a bench printed once as 'name = number' in its logs."""
    found, logs = [], 0
    pattern = re.compile(r"%s = (\S+)" % re.escape(name))
    for log in LOGS:
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        logs += 1
        for line in read_text(path).splitlines():
            match = pattern.fullmatch(line.strip())
            if match:
                found.append(match.group(1))
    if not logs:
        raise DatasheetError("%s: no log" % folder)
    if len(found) != 1:
        raise DatasheetError("%s: %s printed %d times" % (folder, name, len(found)))
    return finite(found[0], "%s in %s" % (name, folder))


def cells_of(folder):
    """(cells, cells simulated from their extraction) that a run folder's cells.spice holds."""
    text = read_text(os.path.join(folder, "cells.spice"))
    cells = set(re.findall(r"^\* (\w+)$", text, re.M))
    extracted = set(re.findall(r"^\* (\w+), extracted by the project$", text, re.M))
    if not cells:
        raise DatasheetError("%s/cells.spice names no cell" % folder)
    return cells, extracted


def read_columns(path, names):
    """Columns of a wrdata table (wr_singlescale, wr_vecnames) by name."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError("%s: too few rows" % path)
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError("%s: no column %s" % (path, ", ".join(missing)))
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if len(line) != len(header):
            raise DatasheetError("%s: unreadable row" % path)
        row = [finite(text, "a value in %s" % path) for text in line]
        for name in names:
            columns[name].append(row[header.index(name)])
    scale = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise DatasheetError("%s: %s does not rise" % (path, names[0]))
    return columns


# measurements of the datasheet's own

def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise DatasheetError("no values")
    return max(values, key=abs)


def spread(points, typical="single"):
    """(minimum, typical, maximum) of [(corner, value)]. Typical is the tt value, or over
    several tt values their mean or the worst of them."""
    if not points:
        raise DatasheetError("no values")
    values = [value for _, value in points]
    at_typical = [value for corner, value in points if corner == TYPICAL]
    if not at_typical:
        raise DatasheetError("no value at %s" % TYPICAL)
    if typical == "mean":
        middle = sum(at_typical) / len(at_typical)
    elif typical == "worst":
        middle = worst(at_typical)
    elif len(at_typical) == 1:
        middle = at_typical[0]
    else:
        raise DatasheetError("%d values at %s for a single figure" % (len(at_typical), TYPICAL))
    return min(values), middle, max(values)


def input_offset_mv(ota_offset_mv):
    """Offset at the converter input from the OTA's own: it stands across the input and the
    DAC resistor of each side, which are equal."""
    return OFFSET_GAIN * ota_offset_mv


def gain_error_percent(low, high, clocks, vref):
    """Slope error of the corrected count between two levels, (vind, count) each, against the
    ideal clocks / (2 vref) per volt, in % of full scale."""
    (vind_low, count_low), (vind_high, count_high) = low, high
    if clocks <= 0 or vref <= 0:
        raise DatasheetError("clocks and vref must be positive")
    if vind_high <= vind_low:
        raise DatasheetError("the gain error needs two rising levels")
    slope = (count_high - count_low) / (vind_high - vind_low)
    return 100 * (slope * 2 * vref / clocks - 1)


def offset_error(count_zero, clocks, vref, bits=10):
    """(mV, LSB) at the converter input from the corrected count at 0 V."""
    if clocks <= 0 or vref <= 0:
        raise DatasheetError("clocks and vref must be positive")
    error = count_zero - clocks / 2
    return 1e3 * error * 2 * vref / clocks, error * 2 ** bits / clocks


def inl_per_level(rows):
    """[(x, INL)] of a model sweep against the line through its end levels, whose largest
    magnitude is inl_lsb's."""
    (x0, m0), (x1, m1) = rows[0], rows[-1]
    slope = (m1 - m0) / (x1 - x0)
    errors = [(x, mean - m0 - slope * (x - x0)) for x, mean in rows]
    if not math.isclose(max(abs(error) for _, error in errors), inl_lsb(rows), rel_tol=1e-9, abs_tol=1e-12):
        raise DatasheetError("the inl per level disagrees with inl_lsb")
    return errors


def dnl_per_code(rows):
    """[(code, DNL)] of a model sweep from its transitions, whose largest magnitude is
    dnl_lsb's."""
    found = transitions(rows)
    codes = sorted(found)
    width = (found[codes[-1]] - found[codes[0]]) / (codes[-1] - codes[0])
    errors = [(code, (found[code + 1] - found[code]) / width - 1) for code in codes[:-1] if code + 1 in found]
    if not math.isclose(max(abs(error) for _, error in errors), dnl_lsb(rows), rel_tol=1e-9, abs_tol=1e-12):
        raise DatasheetError("the dnl per code disagrees with dnl_lsb")
    return errors


def agrees(printed_value, computed, what):
    """A figure printed with six digits against the same figure computed here."""
    if not math.isclose(printed_value, computed, rel_tol=1e-5, abs_tol=1e-6):
        raise DatasheetError("%s: %g printed, %g computed" % (what, printed_value, computed))


# text

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return "%.0f" % value
    return "%.3g" % value


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return "%s to %s" % (number(low), number(high))
    if low is not None:
        return "at least %s" % number(low)
    if high is not None:
        return "at most %s" % number(high)
    return "none"


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        for index, cell in enumerate(line):
            text.append((("   * - " if index == 0 else "     - ") + str(cell)).rstrip())
    return "\n".join(text) + "\n"


def heading(title, mark):
    return "%s\n%s\n" % (title, mark * len(title))


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 92, break_on_hyphens=False) + "\n"


def ohms(text):
    match = re.fullmatch(r"([0-9.]+)(k|meg)?", text.lower())
    if not match:
        raise DatasheetError("unreadable resistance %r" % text)
    return float(match.group(1)) * {None: 1, "k": 1e3, "meg": 1e6}[match.group(2)]


class Run:
    """The outputs of one signoff run and the configuration that it ran."""

    def __init__(self, name, config_path):
        self.name = name
        self.folder = os.path.join(ROOT, name)
        self.config_path = config_path
        self.config = load_config(config_path)
        self.report_path = os.path.join(self.folder, "report.json")
        try:
            self.report = json.loads(read_text(self.report_path))
        except json.JSONDecodeError as error:
            raise DatasheetError("%s: %s" % (self.report_path, error))
        if not isinstance(self.report, dict) or "verdict" not in self.report:
            raise DatasheetError("%s has no verdict" % self.report_path)
        if self.report.get("not_run"):
            raise DatasheetError("the run left out %s, so it is not a whole run" % self.report["not_run"])
        self.items = spec_items(self.report)
        self.values = read_values(os.path.join(self.folder, "spec", "values.csv"))
        self.open = {}
        self.sources = {}
        self.clocks = None

    def bench_folder(self, bench, point):
        path = os.path.join(self.folder, "spec", bench, point)
        if not os.path.isdir(path):
            raise DatasheetError("%s is missing" % path)
        return path

    def bench_points(self, bench):
        path = os.path.join(self.folder, "spec", bench)
        if not os.path.isdir(path):
            raise DatasheetError("%s is missing" % path)
        return sorted(os.listdir(path))

    def points(self, name):
        """A row's points, or None for a row that the run lists as open."""
        points = row_points(self.values, self.config, name)
        if points is None:
            item = self.items.get(name)
            if not item or "pending" not in item or item.get("status") == "pass":
                raise DatasheetError("row %s has no value in the run and is not listed as open" % name)
            self.open[name] = item["pending"]
        return points

    def netlist(self, bench):
        """Where a bench's figures come from: the model, the logic or the transistor netlists."""
        if bench in self.sources:
            return self.sources[bench]
        if bench in BENCH_SOURCES:
            source = BENCH_SOURCES[bench]
        else:
            kinds = set()
            for point in self.bench_points(bench):
                cells, extracted = cells_of(self.bench_folder(bench, point))
                drawn = [name for cell, name in BLOCKS if cell in extracted]
                kinds.add("extracted " + words(drawn) if drawn else "schematic")
            if len(kinds) != 1:
                raise DatasheetError("bench %s mixes %s" % (bench, " and ".join(sorted(kinds))))
            source = kinds.pop()
        self.sources[bench] = source
        return source

    def source_text(self, name, extra=""):
        row = self.config["rows"][name]
        bench = row["figure"].split(".")[0]
        corners = row.get("corners", list(CORNERS))
        if self.config["benches"].get(bench, {}).get("no_corners"):
            corners = ["no corner"]
        words = [bench, ", ".join(corners)]
        if "samples" in row:
            words.append("%d samples each" % row["samples"])
        for parameter, choices in row.get("at", {}).items():
            if isinstance(choices, list) and len(choices) > 1:
                words.append("%d levels" % len(choices))
        words.append(self.netlist(bench))
        return ", ".join(words) + extra

    def conversions(self):
        """{corner: {vind: (corrected count, clocks)}} from the conversion runs that start with the
        flip-flop holding a zero; the runs with a one held are checked alike and left out."""
        found = {}
        for point in self.bench_points("conv"):
            match = re.fullmatch(r"(\w+?)(_held_(\S+?))?_vind_(\S+)", point)
            if not match:
                raise DatasheetError("unexpected conv run %s" % point)
            corner, vind = match.group(1), finite(match.group(4), "vind of %s" % point)
            held = finite(match.group(3), "held bit of %s" % point) if match.group(2) else 0
            folder = self.bench_folder("conv", point)
            vref = vref_of(self.config, corner)
            clocks = printed_file(os.path.join(folder, "conv_count.txt"), "clocks")
            ideal = printed_file(os.path.join(folder, "conv_count.txt"), "count_ideal")
            corrected = printed(folder, "count_corrected")
            error = printed(folder, "count_error_corrected")
            agrees(ideal, clocks * (1 + vind / vref) / 2, "%s: ideal count" % point)
            agrees(corrected - error, ideal, "%s: corrected count less its error" % point)
            if self.clocks not in (None, clocks):
                raise DatasheetError("the conversions differ in length")
            self.clocks = clocks
            if held == 0:
                found.setdefault(corner, {})[vind] = (corrected, clocks)
        for corner in CORNERS:
            levels = found.get(corner, {})
            for vind in (LOW, ZERO, HIGH):
                if vind not in levels:
                    raise DatasheetError("no conversion at %s and %g V" % (corner, vind))
        return found


def printed_file(path, name):
    values = [line.split("=", 1)[1].strip() for line in read_text(path).splitlines()
              if line.split("=", 1)[0].strip() == name]
    if len(values) != 1:
        raise DatasheetError("%s: %s written %d times" % (path, name, len(values)))
    return finite(values[0], "%s in %s" % (name, path))


# the table of characteristics

class Line:
    def __init__(self, parameter, low, typical, high, limit, unit, source):
        self.cells = [parameter, low, typical, high, limit, unit, source]


def row_line(run, parameter, name, typical="single", scale=1.0, limit=None, unit=None, source=""):
    row = run.config["rows"][name]
    points = run.points(name)
    if limit is None:
        limit = limit_text(row)
        if name not in run.config["locked"] and limit != "none":
            limit += " (design)"
        if row.get("stretch") and limit != "none":
            limit += " (stretch)"
    unit = unit or row.get("unit", "")
    text = run.source_text(name, source)
    if points is None:
        return Line(parameter, "open", "open", "open", limit, unit, text)
    low, middle, high = spread([(corner, scale * value) for corner, _, _, value in points], typical)
    return Line(parameter, number(low), number(middle), number(high), limit, unit, text)


def controller_parameters(path):
    """(bits, clocks of a conversion) of the controller RTL."""
    text = read_text(path)
    clocks = re.search(r"parameter\s+int\s+CONV_CLOCKS\s*=\s*(\d+)", text)
    data = re.search(r"output\s+logic\s+\[(\d+):0\]\s+data\b", text)
    if not clocks or not data:
        raise DatasheetError("%s: no CONV_CLOCKS or data output" % path)
    return int(data.group(1)) + 1, int(clocks.group(1))


def characteristics(run):
    bits, conversion_clocks = controller_parameters(os.path.join(ROOT, CONTROLLER))
    corners = ", ".join(CORNERS)
    lines = [
        Line("Resolution", "", str(bits), "", "", "bit", "controller RTL"),
        Line("Conversion time, %d clocks at 2 MHz" % conversion_clocks, "",
             number(1e6 * conversion_clocks / CLOCK_HZ), "", "", "us", "controller RTL"),
        row_line(run, "Count error at 128 clocks, at -0.6, 0 and +0.6 V, a zero held at power-up", "count",
                 "worst"),
        row_line(run, "Count error at 128 clocks, at -0.6, 0 and +0.6 V, a one held at power-up",
                 "count_held_one", "worst"),
        row_line(run, "Count error corrected by the integrator state, at -0.6, 0 and +0.6 V",
                 "count_corrected", "worst"),
    ]

    # gain and offset error from the corrected counts
    conversions = run.conversions()
    gains, offsets_mv, offsets_lsb = [], [], []
    for corner in CORNERS:
        levels = conversions[corner]
        vref = vref_of(run.config, corner)
        clocks = levels[ZERO][1]
        gains.append((corner, gain_error_percent((LOW, levels[LOW][0]), (HIGH, levels[HIGH][0]), clocks, vref)))
        millivolts, lsb = offset_error(levels[ZERO][0], clocks, vref, bits)
        offsets_mv.append((corner, millivolts))
        offsets_lsb.append((corner, lsb))
    conv_source = "conv, %s, corrected counts, %s" % (corners, run.netlist("conv"))
    for parameter, points, unit in (
            ("Gain error, from -0.6 V to +0.6 V", gains, "% FS"),
            ("Offset error at the input, at 0 V", offsets_mv, "mV"),
            ("Offset error at the input, at 0 V, in 10-bit LSB", offsets_lsb, "LSB")):
        low, middle, high = spread(points)
        lines.append(Line(parameter, number(low), number(middle), number(high), "none", unit, conv_source))

    lines += [
        row_line(run, "Supply current, vdd and vref, converting", "supply_current", "mean"),
        row_line(run, "Residual OTA offset after trim, code chosen at 27 C", "offset_trimmed", "mean",
                 limit="at most %s (stretch %s)" % (number(run.config["rows"]["offset_trimmed"]["max"]),
                                                    number(run.config["rows"]["offset_trimmed_stretch"]["max"]))),
        row_line(run, "Input offset after trim (OTA residual x %g)" % OFFSET_GAIN, "offset_trimmed", "mean",
                 scale=OFFSET_GAIN,
                 limit="at most %s" % number(input_offset_mv(run.config["rows"]["offset_trimmed"]["max"])),
                 source=", x %g to the input" % OFFSET_GAIN),
        row_line(run, "Residual OTA offset at 105 C, code chosen at -40 C", "offset_cold_to_hot", "mean"),
        row_line(run, "OTA offset before trim", "offset_untrimmed", "mean"),
    ]

    # trim step of every sample
    row = run.config["rows"]["offset_trimmed"]
    steps = []
    for corner in row.get("corners", list(CORNERS)):
        for sample in range(1, row["samples"] + 1):
            steps.append((corner, printed(run.bench_folder("trim", "%s_sample_%d" % (corner, sample)), "trim_step_mv")))
    low, middle, high = spread(steps, "mean")
    lines.append(Line("Trim step at the OTA input", number(low), number(middle), number(high), "none", "mV",
                      "trim, %s, %d samples each, %s" % (corners, row["samples"], run.netlist("trim"))))

    lines += [
        row_line(run, "INL, 129 levels over +-0.85 V", "inl"),
        row_line(run, "DNL, 4096 levels over +-0.85 V", "dnl_stretch"),
        row_line(run, "Model against transistors, 128-clock count at +0.6 V", "model_agreement",
                 source=" against the transistor conversion of the same bench"),
        row_line(run, "Front-end transfer error (lin_inl)", "lin_inl"),
        row_line(run, "OTA DC gain", "ota_gain"),
        row_line(run, "Differential loop phase margin", "pm_differential"),
        row_line(run, "CMFB loop phase margin", "pm_common_mode"),
        row_line(run, "Bias settled, after the supply reaches 1.08 V", "startup"),
        row_line(run, "Controller bench, failed checks", "controller_bench"),
        row_line(run, "Controller outputs unknown after reset", "controller_reset"),
        row_line(run, "Controller setup slack, slow Liberty", "flow_setup_slow"),
        row_line(run, "Controller setup slack, fast Liberty", "flow_setup_fast"),
        row_line(run, "Controller hold slack, slow Liberty", "flow_hold_slow"),
        row_line(run, "Controller hold slack, fast Liberty", "flow_hold_fast"),
        row_line(run, "Controller routing violations", "flow_violations"),
    ]
    return lines


# curves

def model_sweeps(run):
    """{corner: (inl rows, dnl rows)} of the model bench, each checked against its row."""
    inl_points = {corner: value for corner, _, _, value in run.points("inl") or []}
    dnl_points = {corner: value for corner, _, _, value in run.points("dnl_stretch") or []}
    sweeps = {}
    for corner in CORNERS:
        folder = run.bench_folder("model", corner)
        inl_rows = parse_sweep(read_text(os.path.join(folder, "inl.log")), INL_LEVELS)
        dnl_rows = parse_sweep(read_text(os.path.join(folder, "dnl.log")), DNL_LEVELS)
        inl = inl_per_level(inl_rows)
        dnl = dnl_per_code(dnl_rows)
        if corner in inl_points:
            agrees(inl_points[corner], max(abs(error) for _, error in inl), "inl at %s" % corner)
        if corner in dnl_points:
            agrees(dnl_points[corner], max(abs(error) for _, error in dnl), "dnl at %s" % corner)
        vref = vref_of(run.config, corner)
        sweeps[corner] = {
            "transfer": [((2 * x - 1) * vref, mean) for x, mean in inl_rows],
            "inl": [((2 * x - 1) * vref, error) for x, error in inl],
            "dnl": dnl,
        }
    return sweeps


def trim_offsets(run):
    """{corner: [(sample, before, after)]} from the trim bench, checked against its rows."""
    row = run.config["rows"]["offset_trimmed"]
    points = run.points("offset_trimmed")
    if points is None:
        raise DatasheetError("the trim curve needs the offset_trimmed row")
    trimmed = {(corner, sample): value for corner, sample, _, value in points}
    found = {}
    for corner in row.get("corners", list(CORNERS)):
        for sample in range(1, row["samples"] + 1):
            folder = run.bench_folder("trim", "%s_sample_%d" % (corner, sample))
            before = printed(folder, "offset_untrimmed_mv")
            after = printed(folder, "offset_trimmed_mv")
            agrees(trimmed[(corner, sample)], after, "trimmed offset at %s sample %d" % (corner, sample))
            found.setdefault(corner, []).append((sample, before, after))
    return found


def loop_gains(run):
    names = ("frequency", "ac2.tdm_db", "ac2.tdm_ph", "tcm_db", "tcm_ph")
    found = {}
    for corner in CORNERS:
        folder = run.bench_folder("stb", corner)
        columns = read_columns(os.path.join(folder, "stb_loops.dat"), names)
        found[corner] = {
            "frequency": columns["frequency"],
            "differential": (columns["ac2.tdm_db"], columns["ac2.tdm_ph"]),
            "common": (columns["tcm_db"], columns["tcm_ph"]),
            "margins": (printed(folder, "pm_dm_deg"), printed(folder, "pm_cm_deg")),
            "crossovers": (printed(folder, "ugf_dm_mhz"), printed(folder, "ugf_cm_mhz")),
        }
    return found


def startups(run):
    found = {}
    for corner in CORNERS:
        folder = run.bench_folder("startup", corner)
        columns = read_columns(os.path.join(folder, "startup.dat"), ("time", "v(vdd)", "out_p", "out_n"))
        vdd = finite(run.config["corners"][corner]["vdd"], "vdd of corner %s" % corner)
        found[corner] = {
            "time": columns["time"], "vdd": columns["v(vdd)"],
            "ibias_p": columns["out_p"], "ibias_n": columns["out_n"],
            "reference": 100e-6 * 1.08 / vdd,
            "settle_us": printed(folder, "settle_us"),
        }
    return found


def waveform(run):
    folder = run.bench_folder("conv", "%s_vind_%g" % (TYPICAL, WAVEFORM_VIND))
    try:
        columns = read_table(os.path.join(folder, "conv.dat"), STATE + ("valid",))
    except MeasureError as error:
        raise DatasheetError(str(error))
    stop = WAVEFORM_START + WAVEFORM_CLOCKS / CLOCK_HZ
    keep = [index for index, time in enumerate(columns["time"]) if WAVEFORM_START <= time <= stop]
    if not keep or columns["time"][-1] < stop:
        raise DatasheetError("%s/conv.dat does not reach %.1f us" % (folder, 1e6 * stop))
    return {name: [values[index] for index in keep] for name, values in columns.items()}


# document

def pins():
    """The port table of the README."""
    text = read_text(os.path.join(ROOT, README))
    match = re.search(r"^## Ports\n(.*?)(?=^## )", text, re.M | re.S)
    if not match:
        raise DatasheetError("README.md has no Ports section")
    rows = [line for line in match.group(1).splitlines() if line.startswith("|")]
    if len(rows) < 3 or [cell.strip() for cell in rows[0].strip("|").split("|")] != ["Port", "Direction", "Function"]:
        raise DatasheetError("README.md: no port table")
    return [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in rows[2:]]


def source_resistances():
    text = read_text(os.path.join(ROOT, CONVERSION_BODY))
    source = re.search(r"^\.param rsource=(\S+)$", text, re.M)
    clock = re.search(r"^rclk clks clk (\S+)$", text, re.M)
    if not source or not clock:
        raise DatasheetError("%s: no source resistance of the input or the clock" % CONVERSION_BODY)
    return source.group(1), clock.group(1)


def commit_text(report):
    """Short commit, the files that the run read whose content differs from it, and whether the
    working tree holds changes other than the datasheet's own outputs."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError("git rev-parse: %s" % error)
    changed = []
    for path, digest in sorted(report.get("inputs", {}).items()):
        if path.startswith("build/"):
            continue
        shown = subprocess.run(["git", "show", "HEAD:" + path], cwd=ROOT, capture_output=True)
        if shown.returncode != 0 or hashlib.sha256(shown.stdout).hexdigest() != digest:
            changed.append(path)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if status.returncode != 0:
        raise DatasheetError("git status: %s" % status.stderr.strip())
    outputs = (OUTPUT, FIGURES + "/")
    dirty = any(not line[3:].startswith(outputs) for line in status.stdout.splitlines())
    return commit, changed, dirty


def failed_items(report):
    """(check, item, text) of every item that did not pass and is not listed as open."""
    found = []
    for check, result in sorted(report.get("checks", {}).items()):
        for item in result.get("items", []) if isinstance(result, dict) else []:
            if item.get("status") != "pass" and "pending" not in item:
                found.append((check, item.get("name", "?"), item.get("text", "")))
    return found


def titled(text):
    """Whether a document starts with a section title of its own."""
    lines = text.lstrip("\n").splitlines()
    return (len(lines) >= 2 and lines[0].strip() != "" and len(set(lines[1])) == 1
            and lines[1][0] in "=-~^\"'`#*+" and len(lines[1]) >= len(lines[0].rstrip()))


def outside_ci():
    path = os.path.join(ROOT, OUTSIDE_CI)
    if not os.path.isfile(path):
        return None
    return read_text(path)


def document(run, lines, curves, commit, changed, dirty, when):
    vdd = [run.config["corners"][corner]["vdd"] for corner in CORNERS]
    temps = [run.config["corners"][corner]["temp"] for corner in CORNERS]
    vref = vref_of(run.config, TYPICAL)
    rsource, rclock = source_resistances()
    parts = [
        ".. Generated by doc/datasheet/make_datasheet.py from the signoff run in %s (configuration\n"
        "   %s, report.json of %s, its inputs compared with commit %s). Edit the script, not this file.\n"
        % (run.name, run.config_path, when, commit),
        heading("Alkor datasheet", "="),
        paragraph(
            "Alkor is a 10-bit housekeeping ADC for a power-management chip on IHP SG13G2 at 1.2 V. It is "
            "a first-order continuous-time delta-sigma modulator whose bit stream is counted over 1024 "
            "clocks of a 2 MHz clock. Input and DAC resistors (rhigh) meet at a fully differential "
            "integrator (cap_cmim) around a folded-cascode OTA, and a StrongARM comparator and a "
            "flip-flop close the loop through DAC drivers supplied from the 0.9 V reference. A 5-bit "
            "current trim in the OTA cancels its offset, and the controller finds the trim code at "
            "start-up with a binary search on the count while the input is shorted."),
    ]

    # the run
    # the run's commit is not recorded, so its inputs are compared with the one checked out now
    text = ("The figures below come from one whole run of ``signoff run %s``, whose report is dated %s "
            "and which ended SIGNOFF %s. The files that it read are compared with commit %s, the one "
            "checked out when this datasheet was built."
            % (run.config_path, when, run.report["verdict"], commit))
    if changed:
        text += (" The run read %d files that differ from that commit or are not in it (%s)."
                 % (len(changed), ", ".join(changed)))
    if dirty:
        text += (" The working tree held changes not in that commit when this datasheet was built, "
                 "and the scripts that the command benches run are not among the files compared.")
    parts.append(paragraph(text))
    by_source = {}
    for bench, source in sorted(run.sources.items()):
        if source.startswith("extracted ") or source == "schematic":
            by_source.setdefault(source, []).append(bench)
    sentences = []
    for source, benches in sorted(by_source.items()):
        if source == "schematic":
            sentences.append("In the benches %s every block is simulated from its schematic." % words(benches))
        else:
            drawn = source[len("extracted "):]
            one = " and " not in drawn and "," not in drawn
            sentences.append("In the benches %s the %s %s simulated from %s extracted %s, and every "
                             "other block from its schematic." % (words(benches), drawn, "is" if one else "are",
                                                                  "its" if one else "their",
                                                                  "layout" if one else "layouts"))
    text = " ".join(sentences)
    text += (" The model rows come from the real-number model, whose parameters are taken from block "
             "simulations at the same corner with the blocks that the model bench lists. The controller rows "
             "come from its RTL and from the controller routed through the kit's OpenROAD flow.")
    parts.append(paragraph(text))

    parts.append(heading("Pins", "-"))
    parts.append(list_table(["Pin", "Direction", "Function"], pins(), [20, 12, 68]))

    parts.append(heading("Operating conditions", "-"))
    parts.append(list_table(
        ["Parameter", "Min", "Typ", "Max", "Unit"],
        [["Supply vdd", number(min(vdd)), number(run.config["corners"][TYPICAL]["vdd"]), number(max(vdd)), "V"],
         ["Temperature", number(min(temps)), number(run.config["corners"][TYPICAL]["temp"]), number(max(temps)), "C"],
         ["Clock", "", number(CLOCK_HZ / 1e6), "", "MHz"],
         ["Reference vref", "", number(vref), "", "V"],
         ["Input common mode (vref/2)", "", number(vref / 2), "", "V"],
         ["Differential input full scale", number(-vref), "", number(vref), "V"],
         ["Source resistance of each input", "", number(ohms(rsource)), "", "ohm"],
         ["Source resistance of the clock", "", number(ohms(rclock)), "", "ohm"]],
        [40, 12, 12, 12, 12]))
    parts.append(paragraph(
        "The conversion and linearity benches feed both inputs and the clock through the source "
        "resistances above, and place "
        "100 nF across vdd and across vref and 1 pF on the clock pin. The slow corner is ss devices, "
        "%s V and %s C with wcs passives, and the fast corner ff devices, %s V and %s C with bcs passives."
        % (number(min(vdd)), number(min(temps)), number(max(vdd)), number(max(temps)))))

    parts.append(heading("Electrical characteristics", "-"))
    parts.append(list_table(["Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Source"],
                            [line.cells for line in lines], [30, 7, 7, 7, 14, 7, 28]))
    parts.append(paragraph(
        "Min and max are taken over the corners, input levels and mismatch samples that the source "
        "names. Typ is the value at tt. Where tt has several values, it is their mean over mismatch "
        "samples and over the supply current's input levels, and the largest of them for a count "
        "error. A limit is the specification's unless it is marked as the design's own, and a stretch "
        "limit gates nothing. Offsets are magnitudes."))
    parts.append(paragraph(
        "The gain error is the slope of the corrected count between -0.6 V and +0.6 V against the ideal "
        "slope of %d counts per 2 vref, and the offset error is the corrected count at 0 V less %d, "
        "referred to the input. Both come from the %d-clock conversion bench, which runs with "
        "calibration off (trim code 10000), so the offset error holds the OTA offset of that code. Each "
        "conversion bench run is the first conversion after power-up with the clock stopped, with the "
        "flip-flop holding a zero or a one and the integrator clipped on that bit's side. The "
        "start-up time is counted from the moment the supply ramp passes 1.08 V, and a negative value "
        "means that the bias had settled before. No noise figure is given, because every bench is a "
        "noiseless transient or DC run and no .noise estimate was made."
        % (run.clocks, run.clocks // 2, run.clocks)))
    if run.open:
        parts.append("These rows were not measured in the run and stand open in the sign-off:\n\n" + "".join(
            "- %s: %s\n" % (run.config["rows"][name].get("about", name), reason)
            for name, reason in sorted(run.open.items())))
    failed = failed_items(run.report)
    if failed:
        parts.append("The run ended SIGNOFF %s on these items:\n\n%s"
                     % (run.report["verdict"], "".join("- %s %s: %s\n" % item for item in failed)))

    parts.append(heading("Curves", "-"))
    for title, image, caption in curves:
        parts.append(heading(title, "~"))
        parts.append(".. image:: %s\n" % image)
        parts.append(paragraph(caption))

    hand = outside_ci()
    if hand is None or not titled(hand):
        parts.append(heading("Checks run outside CI", "-"))
    if hand is None:
        parts.append(paragraph(
            "No record of the checks run outside CI was present when this datasheet was built. The "
            "1024-clock check of the model at the slow corner, the calibration bench and the crossing "
            "corners are therefore not reported here."))
    else:
        parts.append(hand.rstrip("\n") + "\n")
    return "\n".join(parts)


def draw_curves(run, figures, output):
    """Draw every curve and return (title, image path from the datasheet, caption) of each.
    Every input is read before the first picture is drawn, so a failed build leaves no new
    picture beside old ones."""
    sweeps = model_sweeps(run)
    offsets = trim_offsets(run)
    loops = loop_gains(run)
    starts = startups(run)
    wave = waveform(run)
    layout = os.path.join(ROOT, LAYOUT_PICTURE)
    if not os.path.isfile(layout):
        raise DatasheetError("%s is missing (make layout-png)" % LAYOUT_PICTURE)

    import curves

    os.makedirs(figures, exist_ok=True)
    here = os.path.dirname(os.path.abspath(output))

    def image(name):
        return os.path.relpath(os.path.join(figures, name), here)

    curves.transfer(sweeps, os.path.join(figures, "model_transfer.png"))
    curves.offsets(offsets, run.config["rows"]["offset_trimmed"]["max"], os.path.join(figures, "trim_offsets.png"))
    curves.loops(loops, os.path.join(figures, "loop_gain.png"))
    curves.startup(starts, os.path.join(figures, "bias_startup.png"))
    curves.conversion(wave, os.path.join(figures, "conversion.png"))
    return [
        ("Transfer curve, INL and DNL of the model", image("model_transfer.png"),
         "Mean 10-bit code of the model bench's INL sweep against the differential input, its INL per "
         "level against the end-point line, and the DNL of each code from the 4096-level sweep, at the "
         "three corners."),
        ("Offset before and after trim", image("trim_offsets.png"),
         "OTA offset of each mismatch sample of the trim bench at the OTA input, with trim code 10000 "
         "and with the code that the controller's search chose at 27 C (%s). The dashed line is the "
         "specification's limit." % run.netlist("trim")),
        ("Loop gain of the differential and CMFB loops", image("loop_gain.png"),
         "Loop gain of the OTA in the integrator, broken at its outputs by double injection (stb bench, "
         "%s). The dots mark the crossover, where the phase margin is read." % run.netlist("stb")),
        ("Bias start-up", image("bias_startup.png"),
         "Supply and the two bias currents that the OTA draws on the 100 us supply ramp (startup bench, "
         "%s). The dots on the time axis mark where both currents of a corner have come within 5%% of "
         "their DC value at the instantaneous supply and stay there." % run.netlist("startup")),
        ("Integrator in one conversion", image("conversion.png"),
         "Integrator outputs, virtual grounds and the bit over %d clocks of the conversion at %g V at tt "
         "(conv bench, %s)." % (WAVEFORM_CLOCKS, WAVEFORM_VIND, run.netlist("conv"))),
        ("Layout of the drawn blocks", os.path.relpath(layout, here),
         "From left to right, alkor_ota (the folded-cascode OTA, its CMFB and the trim), alkor_rnet (the "
         "input and DAC resistors, their switches and the integrating capacitors), alkor_comp (the "
         "StrongARM comparator and its latch), alkor_dac (the flip-flop and the DAC drivers) and alkor_bias "
         "(the beta-multiplier bias and the vcm divider), as drawn, to one scale, each with its area."),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the Alkor datasheet from a signoff run")
    parser.add_argument("run", nargs="?", default=RUN, help="run folder (default %s)" % RUN)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--figures", default=FIGURES)
    arguments = parser.parse_args(argv)
    output = os.path.join(ROOT, arguments.output)
    try:
        run = Run(arguments.run, arguments.config)
        lines = characteristics(run)
        made = draw_curves(run, os.path.join(ROOT, arguments.figures), output)
        commit, changed, dirty = commit_text(run.report)
        when = datetime.datetime.fromtimestamp(os.path.getmtime(run.report_path), datetime.timezone.utc)
        text = document(run, lines, made, commit, changed, dirty, when.strftime("%Y-%m-%d %H:%M UTC"))
    except (DatasheetError, MeasureError, OSError) as error:
        sys.exit("datasheet: %s" % error)
    with open(output, "w") as handle:
        handle.write(text)
    print("datasheet: wrote %s from %s" % (arguments.output, arguments.run))
    for name, reason in sorted(run.open.items()):
        print("datasheet: row %s is open: %s" % (name, reason))


if __name__ == "__main__":
    main()
