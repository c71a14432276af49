"""Add the nSD and EXTBlock layers that Magic leaves out of rhigh resistors.

Magic's GDS output of the kit's rhigh cell carries pSD and SalBlock but not
nSD (7/0) or EXTBlock (111/0), without which the kit reads no resistor.
Both are drawn as the resistor poly (body and contact heads) grown by
0.18 um, the enclosure that the kit's own rhigh PCell and Magic's cifoutput
rules give them.
"""

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
GROW = 0.18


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
    nsd_layer = layout.layer(*NSD)
    extblock_layer = layout.layer(*EXTBLOCK)

    resistors = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body_layer))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly_layer)).interacting(bodies)
        for piece in (bodies + heads).merged().each():
            implant = db.Region(piece).sized(grow)
            cell.shapes(nsd_layer).insert(implant)
            cell.shapes(extblock_layer).insert(implant)
            resistors += 1
    if resistors == 0:
        print("resistor_implants: no resistor found in %s" % path, file=sys.stderr)
        return 1
    layout.write(path)
    print("resistor_implants: nSD and EXTBlock on %d resistors" % resistors)
    return 0


if __name__ == "__main__":
    sys.exit(main())
