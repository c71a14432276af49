import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import draw  # noqa: E402
import model  # noqa: E402
import trim  # noqa: E402
from cal_check import cal_deck  # noqa: E402
from integrator import MeasureError  # noqa: E402
from spicebench import KIT, ROOT, kit_paths  # noqa: E402

NETLIST = """.subckt alkor_ota inp inn outp outn vdd vss
X1 foldp ibias_p vss vss sg13_lv_nmos w=8.1e-05 l=6u ng=27
XM2 tail inn foldp tail sg13_lv_pmos w=8e-05 l=1u ng=8
X3 cs1a cs1b vss rhigh l=100u w=1u
.ends
.subckt alkor_bias ibias_p vdd vss
XM9 ibias_p ibias_p vss vss sg13_lv_nmos w=1u l=1u
.ends
"""
DEVICES = [("x1", "sg13_lv_nmos"), ("xm2", "sg13_lv_pmos")]
SAMPLE = 24


def echoes(values):
    return "\n".join("draw_%s_%s = %s" % (name, parameter, value) for (name, parameter), value in values.items())


class Parts(unittest.TestCase):
    def setUp(self):
        self.values = {(name, parameter): 1e-6 * (index + 1) * (position + 1)
                       for index, (name, _) in enumerate(DEVICES)
                       for position, parameter in enumerate(draw.PARAMETERS)}

    def test_ota_transistors_only(self):
        self.assertEqual(draw.ota_devices(NETLIST), DEVICES)
        with self.assertRaises(MeasureError):
            draw.ota_devices(NETLIST.replace("alkor_ota", "alkor_amp"))

    def test_probe_names_the_expanded_device(self):
        lines = draw.probe("xmod.xota", DEVICES)
        self.assertEqual(len(lines), 2 * len(DEVICES) * len(draw.PARAMETERS))
        self.assertIn("let draw = @n.xmod.xota.xm2.nsg13_lv_pmos[delvto]", lines)
        self.assertIn('echo "draw_x1_factuo = $&draw"', lines)

    def test_parse_and_compare(self):
        text = "title\n" + echoes(self.values) + "\nother = 1\n"
        parsed = draw.parse(text, DEVICES)
        self.assertEqual(parsed, self.values)
        self.assertEqual(draw.differences(parsed, dict(parsed)), [])

        moved = dict(self.values)
        moved[("xm2", "delvto")] *= 1.001
        for first, second in ((parsed, moved), (moved, parsed)):
            self.assertEqual(draw.differences(first, second), [("xm2", "delvto")])

        # six printed digits of one value agree with fifteen
        rounded = {key: float("%.6g" % (value * 1.2345678)) for key, value in self.values.items()}
        full = {key: value * 1.2345678 for key, value in self.values.items()}
        self.assertEqual(draw.differences(rounded, full), [])

    def test_missing_twice_or_garbled_fails(self):
        missing = dict(self.values)
        del missing[("x1", "l")]
        garbled = echoes(self.values).replace("draw_xm2_w = ", "draw_xm2_w = w")
        for text in (echoes(missing), echoes(self.values) + "\ndraw_x1_w = 1e-6", garbled,
                     echoes(self.values).replace("draw_x1_l = 2e-06", "draw_x1_l = nan"), ""):
            with self.assertRaises(MeasureError):
                draw.parse(text, DEVICES)
        with self.assertRaises(MeasureError):
            draw.differences(self.values, missing)


def cells():
    """The loop's cells as signoff/alkor.toml names them, extracted where it says so."""
    with open(os.path.join(ROOT, "signoff", "alkor.toml"), "rb") as handle:
        config = tomllib.load(handle)
    extracted = {cell["name"]: cell["extracted"] for cell in config.get("cell", []) if "extracted" in cell}
    paths = [os.path.join(ROOT, extracted.get(cell, "build/netlist/%s.spice" % cell))
             for cell in config["library"]["cells"]]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise RuntimeError("%s is not built (make all)" % missing[0])
    return paths


def header(folder):
    models = os.path.join(kit_paths()[0], "models")
    lines = [".lib %s %s" % (os.path.join(models, library), section) for library, section in (
        ("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerMOShv.lib", "mos_tt_mismatch"),
        ("cornerRES.lib", "res_typ_mismatch"), ("cornerCAP.lib", "cap_typ_mismatch"),
        ("cornerHBT.lib", "hbt_typ_mismatch"), ("cornerDIO.lib", "dio_tt"))]
    lines += [".include %s" % kit_paths()[1], ".option seed=%d method=gear reltol=1e-4" % SAMPLE,
              ".temp 27", ".param vdd=1.2 vref=0.9"]
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def probed(body, prefix, devices):
    """The deck with its analyses replaced by the draw probe, so that it only expands."""
    control = "\n".join([".control", "set num_threads=1"] + draw.probe(prefix, devices) + [".endc"])
    body, count = re.subn(r"(?ms)^\.control\n.*?^\.endc\n", lambda match: control + "\n", body)
    if count != 1:
        raise RuntimeError("the deck has %d control blocks" % count)
    return body


def expanded(folder, name, text, devices):
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, PDK=KIT))
    return draw.parse(result.stdout, devices)


class OneDraw(unittest.TestCase):
    """The trim deck, the calibration check's transient deck and the conversion bench draw
    the same OTA for one sample, and a deck that expands the bias first does not."""

    @classmethod
    def setUpClass(cls):
        kit_paths()
        cls.folder = tempfile.mkdtemp()
        shutil.copy(os.path.join(kit_paths()[0], ".spiceinit"), cls.folder)
        cls.header = header(cls.folder)
        cls.netlist = os.path.join(cls.folder, "cells.spice")
        with open(cls.netlist, "w") as out:
            for path in cells():
                with open(path) as handle:
                    out.write(handle.read() + "\n")
        with open(cls.netlist) as handle:
            cls.devices = draw.ota_devices(handle.read())
        trim_deck = trim.deck(cls.header, cls.netlist, 1.2, 0.9, [27.0])
        cls.trim_draw = expanded(cls.folder, "trim", probed(trim_deck, "xota", cls.devices), cls.devices)
        cls.trim_deck = trim_deck

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def deck(self, body):
        return "draw\n.include %s\n.include %s\n%s" % (self.header, self.netlist, body)

    def test_calibration_check_deck(self):
        body = probed(cal_deck(15), "xmod.xota", self.devices)
        self.assertEqual(draw.differences(self.trim_draw, expanded(self.folder, "cal", self.deck(body),
                                                                   self.devices)), [])

    def test_conversion_bench(self):
        body = probed(model.conv_deck(0.0, 128), "xtop.xmod.xota", self.devices)
        self.assertEqual(draw.differences(self.trim_draw, expanded(self.folder, "conv", self.deck(body),
                                                                   self.devices)), [])

    def test_bias_first_draws_another_ota(self):
        lines = self.trim_deck.splitlines()
        ota = next(index for index, line in enumerate(lines) if line.startswith("Xota "))
        bias = next(index for index, line in enumerate(lines) if line.startswith("Xbias "))
        self.assertLess(ota, bias)
        lines[ota], lines[bias] = lines[bias], lines[ota]
        swapped = probed("\n".join(lines) + "\n", "xota", self.devices)
        self.assertNotEqual(draw.differences(self.trim_draw, expanded(self.folder, "swapped", swapped,
                                                                      self.devices)), [])


if __name__ == "__main__":
    unittest.main()
