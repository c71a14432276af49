"""Add the implant layers that Magic leaves out of the kit's poly resistors.

Magic's GDS output of the kit's rhigh and rppd cells carries pSD and SalBlock
but neither EXTBlock (111/0) nor, on rhigh, nSD (7/0), without which the kit
reads no resistor or reads the wrong one. Both kinds get EXTBlock, and rhigh
alone gets nSD, because pSD with nSD is what marks rhigh and pSD alone rppd.
The two kinds are drawn alike and are told apart by the names that Magic's
generators give their cells (rhigh_XXXXXX, rppd_XXXXXX). Each layer is drawn
as the resistor poly (body and contact heads) grown by 0.18 um, the enclosure
that the kit's own PCells and Magic's cifoutput rules give them.
"""

import re
import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
GROW = 0.18

KINDS = {"rhigh": (NSD, EXTBLOCK), "rppd": (EXTBLOCK,)}
CELL_NAME = re.compile(r"^(rhigh|rppd)(_\w+)?$")


def main():
    if len(sys.argv) != 2:
        print("usage: resistor_implants.py GDS", file=sys.stderr)
        return 2
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    grow = round(GROW / layout.dbu)
    body_layer = layout.find_layer(*POLYRES)
    if body_layer is None:
        print("resistor_implants: %s has no PolyRes shapes" % path, file=sys.stderr)
        return 1
    poly_layer = layout.layer(*GATPOLY)

    counts = {kind: 0 for kind in KINDS}
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body_layer))
        if bodies.is_empty():
            continue
        match = CELL_NAME.match(cell.name)
        if not match:
            print("resistor_implants: cell %s of %s has PolyRes but is no rhigh or rppd cell"
                  % (cell.name, path), file=sys.stderr)
            return 1
        kind = match.group(1)
        heads = db.Region(cell.shapes(poly_layer)).interacting(bodies)
        for piece in (bodies + heads).merged().each():
            implant = db.Region(piece).sized(grow)
            for layer in KINDS[kind]:
                cell.shapes(layout.layer(*layer)).insert(implant)
            counts[kind] += 1
    if not any(counts.values()):
        print("resistor_implants: no resistor found in %s" % path, file=sys.stderr)
        return 1
    layout.write(path)
    print("resistor_implants: nSD and EXTBlock on %d rhigh, EXTBlock on %d rppd"
          % (counts["rhigh"], counts["rppd"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
