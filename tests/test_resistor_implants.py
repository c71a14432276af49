import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "resistor_implants.py")

POLYRES = (128, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


class ResistorImplants(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="implants_")

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def write(self, resistors, gate=True, cells=None):
        """Write a layout of resistor cells, by default one rhigh cell with the bodies at x.

        cells maps a cell name to the x of its bodies; the names are those that Magic's
        generators give (rhigh_N74CAX, rppd_CYDX5G).
        """
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("top")
        body = layout.layer(*POLYRES)
        poly = layout.layer(*GATPOLY)
        for name, places in (cells or {"rhigh_cell": resistors}).items():
            cell = layout.create_cell(name)
            for x in places:
                # a body of 1 um by 10 um with a contact head at each end
                cell.shapes(body).insert(box(x - 0.5, -5.0, x + 0.5, 5.0))
                cell.shapes(poly).insert(box(x - 0.5, 5.0, x + 0.5, 5.43))
                cell.shapes(poly).insert(box(x - 0.5, -5.43, x + 0.5, -5.0))
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(0, 0))))
        if gate:
            # a transistor gate nearby must not get the implants
            gates = layout.create_cell("sg13_lv_nmos_gate")
            gates.shapes(poly).insert(box(20.0, -1.0, 20.13, 1.0))
            top.insert(db.CellInstArray(gates.cell_index(), db.Trans(db.Vector(0, 0))))
        path = os.path.join(self.folder, "case.gds")
        layout.write(path)
        return path

    def boxes(self, region):
        return sorted((piece.bbox() for piece in region.each()), key=lambda b: b.left)

    def run_script(self, path):
        return subprocess.run([sys.executable, SCRIPT, path], capture_output=True,
                              text=True, timeout=60)

    def implants(self, path):
        layout = db.Layout()
        layout.read(path)
        top = layout.cell("top")
        regions = {}
        for name, layer in (("nsd", NSD), ("extblock", EXTBLOCK)):
            index = layout.find_layer(*layer)
            regions[name] = db.Region() if index is None else \
                db.Region(top.begin_shapes_rec(index)).merged()
        return regions

    def test_two_resistors(self):
        path = self.write([0.0, 5.0])
        result = self.run_script(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("on 2 rhigh, EXTBlock on 0 rppd", result.stdout)
        for name, region in self.implants(path).items():
            with self.subTest(layer=name):
                boxes = sorted((piece.bbox() for piece in region.each()),
                               key=lambda b: b.left)
                self.assertEqual(boxes, [box(-0.68, -5.61, 0.68, 5.61),
                                         box(4.32, -5.61, 5.68, 5.61)])

    def test_rhigh_cell_of_magic(self):
        path = self.write([], cells={"rhigh_N74CAX": [0.0]})
        result = self.run_script(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("on 1 rhigh, EXTBlock on 0 rppd", result.stdout)
        implants = self.implants(path)
        self.assertEqual(self.boxes(implants["nsd"]), [box(-0.68, -5.61, 0.68, 5.61)])
        self.assertEqual(self.boxes(implants["extblock"]), [box(-0.68, -5.61, 0.68, 5.61)])

    def test_rppd_gets_extblock_only(self):
        path = self.write([], cells={"rppd_CYDX5G": [0.0]})
        result = self.run_script(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("on 0 rhigh, EXTBlock on 1 rppd", result.stdout)
        implants = self.implants(path)
        self.assertTrue(implants["nsd"].is_empty())
        self.assertEqual(self.boxes(implants["extblock"]), [box(-0.68, -5.61, 0.68, 5.61)])

    def test_both_kinds_in_one_layout(self):
        path = self.write([], cells={"rppd_CYDX5G": [0.0], "rhigh_N74CAX": [5.0, 10.0]})
        result = self.run_script(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("on 2 rhigh, EXTBlock on 1 rppd", result.stdout)
        implants = self.implants(path)
        self.assertEqual(self.boxes(implants["nsd"]), [box(4.32, -5.61, 5.68, 5.61),
                                                      box(9.32, -5.61, 10.68, 5.61)])
        self.assertEqual(self.boxes(implants["extblock"]), [box(-0.68, -5.61, 0.68, 5.61),
                                                           box(4.32, -5.61, 5.68, 5.61),
                                                           box(9.32, -5.61, 10.68, 5.61)])

    def test_unknown_resistor_kind_fails(self):
        # rsil is drawn alike but needs neither layer; the layout is left as it was
        path = self.write([], cells={"rhigh_N74CAX": [0.0], "rsil_K2LQ7D": [5.0]})
        with open(path, "rb") as handle:
            before = handle.read()
        result = self.run_script(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("rsil_K2LQ7D", result.stderr)
        with open(path, "rb") as handle:
            self.assertEqual(handle.read(), before)

    def test_no_resistor_fails(self):
        path = self.write([], gate=True)
        result = self.run_script(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no PolyRes", result.stderr)

    def test_missing_file_fails(self):
        result = self.run_script(os.path.join(self.folder, "absent.gds"))
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
