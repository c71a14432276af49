#!/usr/bin/env python3
"""Write the layout cases of layout/check_rules.py as GDS files into a folder."""

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

DBU = 0.001

# planted features sit far from the base device and from each other
LU_X = 100.0
METAL_Y = 50.0


class Case:
    def __init__(self, top="alkor_ota"):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x, y, size=1.0):
        self.box(ACTIV, x, y, x + size, y + size)
        self.box(PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)

    def nplus(self, x, y, width=1.0, height=1.0):
        self.box(ACTIV, x, y, x + width, y + height)

    def base(self):
        # one nmos-sized N+ area with its tie and a Metal1 strap
        self.nplus(0.0, 0.0, 2.0, 1.0)
        self.tie(5.0, 0.0)
        self.box(METAL1, 0.0, 0.4, 6.0, 0.6)
        return self

    def pair(self, layer, low, high, space, run, x=0.0, y=METAL_Y):
        """Two parallel lines of widths low and high, offset along their
        length so that they overlap by exactly run."""
        self.box(layer, x, y, x + run + 2.0, y + low)
        self.box(layer, x + 2.0, y + low + space, x + run + 4.0, y + low + space + high)

    def write(self, path):
        self.layout.write(path)


def lu_case(gap_left=None, gap_right=None, size=1.0):
    """An N+ area at LU_X with ties gap_left and gap_right um from its sides."""
    case = Case().base()
    case.nplus(LU_X, 0.0, size, 1.0)
    if gap_left is not None:
        case.tie(LU_X - gap_left - 1.0, 0.0)
    if gap_right is not None:
        case.tie(LU_X + size + gap_right, 0.0)
    return case


def lu_diagonal(offset):
    """A tie off the lower left corner of the N+ area, its nearest corner
    offset um along each axis from the far corner of the N+ area."""
    case = Case().base()
    case.nplus(LU_X, 0.0)
    case.tie(LU_X - offset, -offset)
    return case


def lu_in_nwell():
    case = Case().base()
    case.nplus(LU_X, 0.0)
    case.box(NWELL, LU_X - 1.0, -1.0, LU_X + 2.0, 2.0)
    return case


def lu_tie_in_nwell():
    case = Case().base()
    case.nplus(LU_X, 0.0)
    case.tie(LU_X + 5.0, 0.0)
    case.box(NWELL, LU_X + 4.0, -1.0, LU_X + 7.0, 2.0)
    return case


def lu_long():
    # the near end is 5 um from the tie and the far end 30 um
    case = Case().base()
    case.tie(LU_X, 0.0)
    case.nplus(LU_X + 6.0, 0.0, 25.0, 1.0)
    return case


def metal_case(layer, low, high, space, run):
    case = Case().base()
    case.pair(layer, low, high, space, run)
    return case


def clean():
    case = Case().base()

    # pmos diffusion and ntap inside an nwell
    case.box(NWELL, 20.0, -2.0, 30.0, 4.0)
    case.tie(22.0, 0.0)
    case.nplus(26.0, 0.0)

    # wide lines at their legal spaces
    case.pair(METAL1, 0.4, 0.4, 0.22, 2.0)
    case.pair(METAL3, 0.4, 0.4, 0.24, 2.0)
    case.pair(METAL2, 12.0, 12.0, 0.6, 12.0)
    case.pair(TOPMETAL2, 6.0, 6.0, 5.0, 60.0)
    return case


def inductor():
    case = metal_case(TOPMETAL2, 6.0, 6.0, 4.0, 60.0)
    case.box(IND, -1.0, METAL_Y - 1.0, 70.0, METAL_Y + 20.0)
    return case


def hierarchy():
    # the two lines of the metal1 case as two placements of one child cell
    case = Case().base()
    line = case.layout.create_cell("m1_line")
    case.box(METAL1, 0.0, 0.0, 4.0, 0.4, cell=line)
    for y in (METAL_Y, METAL_Y + 0.6):
        case.top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(0.0, y)))
    return case


def comb():
    # narrow fingers off a wide rail, at the plain minimum space
    case = Case().base()
    case.box(METAL1, 0.0, METAL_Y, 10.0, METAL_Y + 2.0)
    for x in (1.0, 1.34, 1.68, 2.02):
        case.box(METAL1, x, METAL_Y + 2.0, x + 0.16, METAL_Y + 5.0)
    return case


def notch():
    case = Case().base()
    case.box(METAL1, 0.0, METAL_Y, 0.4, METAL_Y + 4.0)
    case.box(METAL1, 0.6, METAL_Y, 1.0, METAL_Y + 4.0)
    case.box(METAL1, 0.0, METAL_Y - 0.4, 1.0, METAL_Y)
    return case


def many():
    case = Case().base()
    for row in range(60):
        case.pair(METAL1, 0.4, 0.4, 0.20, 2.0, y=METAL_Y + 2.0 * row)
    return case


def two_tops():
    case = clean()
    spare = Case("spare").base()
    spare.pair(METAL1, 0.4, 0.4, 0.20, 2.0)
    child = case.layout.create_cell("spare")
    child.copy_tree(spare.top)
    return case


def no_activ():
    case = Case()
    case.box(METAL1, 0.0, 0.4, 6.0, 0.6)
    case.pair(METAL1, 0.4, 0.4, 0.20, 2.0)
    return case


def no_metal1():
    case = Case()
    case.nplus(0.0, 0.0, 2.0, 1.0)
    case.tie(5.0, 0.0)
    return case


CASES = {
    "clean": clean,

    # latch-up
    "lu_far": lambda: lu_case(gap_right=25.0),
    "lu_19um": lambda: lu_case(gap_right=18.0),
    "lu_20um": lambda: lu_case(gap_right=19.0),
    "lu_21um": lambda: lu_case(gap_right=20.0),
    "lu_nearest_right": lambda: lu_case(gap_left=25.0, gap_right=18.0),
    "lu_nearest_left": lambda: lu_case(gap_left=18.0, gap_right=25.0),
    "lu_both_far": lambda: lu_case(gap_left=21.0, gap_right=22.0),
    "lu_between": lambda: lu_case(gap_left=10.0, gap_right=10.0, size=15.0),
    "lu_diagonal_near": lambda: lu_diagonal(14.0),
    "lu_diagonal_far": lambda: lu_diagonal(15.0),
    "lu_long": lu_long,
    "lu_in_nwell": lu_in_nwell,
    "lu_tie_in_nwell": lu_tie_in_nwell,

    # metal1 beside a line wider than 0.3 um
    "m1_space": lambda: metal_case(METAL1, 0.4, 0.4, 0.20, 2.0),
    "m1_wide_below": lambda: metal_case(METAL1, 0.4, 0.2, 0.20, 2.0),
    "m1_wide_above": lambda: metal_case(METAL1, 0.2, 0.4, 0.20, 2.0),
    "m1_space_0p21": lambda: metal_case(METAL1, 0.4, 0.4, 0.21, 2.0),
    "m1_space_0p22": lambda: metal_case(METAL1, 0.4, 0.4, 0.22, 2.0),
    "m1_run_1um": lambda: metal_case(METAL1, 0.4, 0.4, 0.20, 1.0),
    "m1_run_1p01um": lambda: metal_case(METAL1, 0.4, 0.4, 0.20, 1.01),
    "m1_width_0p3": lambda: metal_case(METAL1, 0.3, 0.3, 0.20, 2.0),
    "m1_width_0p31": lambda: metal_case(METAL1, 0.31, 0.3, 0.20, 2.0),
    "m1_hierarchy": hierarchy,
    "m1_notch": notch,
    "m1_comb": comb,
    "m1_many": many,

    # metal2 to metal5 beside a line wider than 0.39 um
    "m2_space": lambda: metal_case(METAL2, 0.4, 0.4, 0.22, 2.0),
    "m3_space": lambda: metal_case(METAL3, 0.4, 0.4, 0.22, 2.0),
    "m4_space": lambda: metal_case(METAL4, 0.4, 0.4, 0.22, 2.0),
    "m5_space": lambda: metal_case(METAL5, 0.4, 0.4, 0.22, 2.0),
    "m3_wide_below": lambda: metal_case(METAL3, 0.4, 0.2, 0.22, 2.0),
    "m3_wide_above": lambda: metal_case(METAL3, 0.2, 0.4, 0.22, 2.0),
    "m3_space_0p24": lambda: metal_case(METAL3, 0.4, 0.4, 0.24, 2.0),
    "m3_run_1um": lambda: metal_case(METAL3, 0.4, 0.4, 0.22, 1.0),
    "m3_width_0p39": lambda: metal_case(METAL3, 0.39, 0.39, 0.22, 2.0),

    # lines over 10 um wide with a run over 10 um
    "m2_10um": lambda: metal_case(METAL2, 12.0, 12.0, 0.5, 12.0),
    "m1_10um": lambda: metal_case(METAL1, 12.0, 12.0, 0.5, 12.0),
    "m5_10um_wide_below": lambda: metal_case(METAL5, 12.0, 1.0, 0.5, 12.0),
    "m5_10um_wide_above": lambda: metal_case(METAL5, 1.0, 12.0, 0.5, 12.0),
    "m2_10um_space_0p6": lambda: metal_case(METAL2, 12.0, 12.0, 0.6, 12.0),
    "m2_10um_width_10": lambda: metal_case(METAL2, 10.0, 10.0, 0.5, 12.0),
    "m2_10um_run_10": lambda: metal_case(METAL2, 12.0, 12.0, 0.5, 10.0),

    # topmetal2 beside a line wider than 5 um over a run above 50 um
    "tm2_space": lambda: metal_case(TOPMETAL2, 6.0, 6.0, 4.0, 60.0),
    "tm2_wide_below": lambda: metal_case(TOPMETAL2, 6.0, 2.0, 4.0, 60.0),
    "tm2_wide_above": lambda: metal_case(TOPMETAL2, 2.0, 6.0, 4.0, 60.0),
    "tm2_space_5um": lambda: metal_case(TOPMETAL2, 6.0, 6.0, 5.0, 60.0),
    "tm2_width_5um": lambda: metal_case(TOPMETAL2, 5.0, 5.0, 4.0, 60.0),
    "tm2_run_50um": lambda: metal_case(TOPMETAL2, 6.0, 6.0, 4.0, 50.0),
    "tm2_inductor": inductor,

    # inputs that must fail
    "two_tops": two_tops,
    "no_activ": no_activ,
    "no_metal1": no_metal1,
}


def main():
    if len(sys.argv) != 2:
        print("usage: make_rule_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, build in CASES.items():
        build().write(os.path.join(folder, name + ".gds"))
    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("not a stream file\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
