#!/usr/bin/env python3
"""LU.b and wide-metal spacing checks on a flattened SG13G2 layout."""

import argparse
import math
import sys

import klayout.db as db

# drawing layers of sg13g2.lyp, derived as in the kit's ihp-sg13g2.drc: an N+
# area is Activ not under pSD or nSD block and outside NWell and PWell block,
# and a substrate tie is Activ under pSD in that same p-well area
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0)}
TOPMETAL2 = (134, 0)

TIE_REACH = 20.0
CIRCLE_POINTS = 256
LISTED = 50


class CheckError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError("cannot read %s: %s" % (path, error))
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError("no cell %s in %s" % (top_name, path))
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError("%s has %d top cells, give one with --top"
                             % (path, len(tops)))
        top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    return layout.dbu, region


def place(box, dbu):
    center = box.center()
    return "(%.3f, %.3f)" % (center.x * dbu, center.y * dbu)


def report(rule, markers, dbu):
    boxes = sorted((marker.bbox() for marker in markers.each()),
                   key=lambda box: (box.center().x, box.center().y))
    for box in boxes[:LISTED]:
        print("%s violation at %s" % (rule, place(box, dbu)), file=sys.stderr)
    if len(boxes) > LISTED:
        print("%s: %d more violations not listed" % (rule, len(boxes) - LISTED),
              file=sys.stderr)
    return len(boxes)


def lu_b(region, dbu, figures):
    outside = region(NWELL) + region(PWELL_BLOCK)
    activ = region(ACTIV) - outside
    psd = region(PSD)
    nplus = activ - psd - region(NSD_BLOCK)
    ties = activ & psd
    if nplus.is_empty():
        raise CheckError("no N+ area outside NWell, LU.b has nothing to check")

    # vertices on the circle, so every covered point lies within reach and a
    # tie exactly 20 um away along an axis still passes
    radius = TIE_REACH / dbu
    angles = [2 * math.pi * k / CIRCLE_POINTS for k in range(CIRCLE_POINTS)]
    circle = db.Polygon([db.Point(round(radius * math.cos(angle)),
                                  round(radius * math.sin(angle))) for angle in angles])
    reach = ties.minkowski_sum(circle).merged()

    # every part of an N+ area must lie within reach, which is stricter than
    # the kit's LU.b, as that flags only areas with no tie in reach at all
    flagged = nplus.overlapping(nplus - reach)

    figures["nplus_areas"] = nplus.count()
    figures["substrate_ties"] = ties.count()
    figures["lu_b_violations"] = report("LU.b", flagged, dbu)


# a wide line is what survives shrinking and regrowing by half the width
# limit, and the run must reach one database unit past its limit, as in the
# kit's rule decks, so width and run compare strictly (a line of exactly the
# limit is not wide) while a space exactly at the minimum passes
def wide_space(metal, width, run, space, dbu, exempt=None):
    half = round(width / 2 / dbu)
    wide = metal - exempt if exempt is not None else metal
    wide = wide.sized(-half).sized(half)

    # shielding is off because a wide line is also in metal, and the
    # coincident edges hide the space between two wide lines. The metal is cut
    # out of the markers instead, so a space measured across a line in between
    # leaves only the gaps on either side of it, which are spaces in their own
    # right.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian,
                                   None, round(run / dbu) + 1, None, False)
    markers = (pairs.polygons() - metal).merged()
    return wide.count(), markers


def metal_rules(region, dbu, figures):
    metals = {name: region(layer) for name, layer in METALS.items()}
    if metals["Metal1"].is_empty():
        raise CheckError("no Metal1 shapes")

    lines, markers = wide_space(metals["Metal1"], 0.3, 1.0, 0.22, dbu)
    figures["metal1_wide_lines"] = lines
    figures["metal1_wide_space_violations"] = report("M1.e", markers, dbu)

    lines = violations = 0
    for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
        count, markers = wide_space(metals[name], 0.39, 1.0, 0.24, dbu)
        lines += count
        violations += report("%s.e" % name, markers, dbu)
    figures["metal25_wide_lines"] = lines
    figures["metal25_wide_space_violations"] = violations

    lines = violations = 0
    for name, metal in metals.items():
        count, markers = wide_space(metal, 10.0, 10.0, 0.6, dbu)
        lines += count
        violations += report("%s.f" % name, markers, dbu)
    figures["metal_10um_lines"] = lines
    figures["metal_10um_space_violations"] = violations

    # inductor windows are exempt, as in the kit's TM2.bR
    lines, markers = wide_space(region(TOPMETAL2), 5.0, 50.0, 5.0, dbu, region(IND))
    figures["topmetal2_wide_lines"] = lines
    figures["topmetal2_wide_space_violations"] = report("TM2.bR", markers, dbu)


def check(path, top):
    figures = {}
    dbu, region = load(path, top)
    if region(ACTIV).is_empty():
        raise CheckError("no Activ shapes")
    lu_b(region, dbu, figures)
    metal_rules(region, dbu, figures)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="layouts, each checked on its own and the counts added")
    parser.add_argument("--top")
    args = parser.parse_args()
    if args.top and len(args.gds) > 1:
        print("check_rules: --top names the top cell of one layout only", file=sys.stderr)
        return 2

    totals = {}
    try:
        for path in args.gds:
            if len(args.gds) > 1:
                print("%s:" % path, file=sys.stderr)
            for name, value in check(path, args.top).items():
                totals[name] = totals.get(name, 0) + value
    except CheckError as error:
        print("check_rules: %s" % error, file=sys.stderr)
        return 2
    except Exception as error:
        print("check_rules: %s: %s" % (type(error).__name__, error), file=sys.stderr)
        return 2

    for name, value in totals.items():
        print("%s = %d" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
