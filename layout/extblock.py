"""Add EXTBlock (111/0) over every rppd body of a GDS that Magic wrote."""

import argparse
import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)

# rule Rppd.d asks for 0.18 um of EXTBlock around the resistor's poly, heads included
ENCLOSURE_UM = 0.18
# neighbouring stripes sit closer than EXTB.b (0.31 um), so the blocks are merged across the gap
MERGE_UM = 0.2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--cell", default="gyrator")
    parser.add_argument("--bodies", type=int, required=True, help="rppd bodies expected")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.source)
    if not layout.has_cell(args.cell):
        sys.exit(f"extblock: {args.source} has no cell {args.cell}")
    top = layout.cell(args.cell)
    if top.child_cells():
        sys.exit(f"extblock: {args.cell} is not flat")

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.shapes(index))

    bodies = region(POLYRES).merged()
    if bodies.count() != args.bodies:
        sys.exit(f"extblock: found {bodies.count()} rppd bodies in {args.cell}, expected {args.bodies}")

    poly = region(GATPOLY).merged().interacting(bodies) + bodies
    enclosure = round(ENCLOSURE_UM / layout.dbu)
    merge = round(MERGE_UM / layout.dbu)
    block = poly.merged().sized(enclosure).sized(merge).sized(-merge)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)

    layout.write(args.target)
    print(f"extblock: {bodies.count()} rppd bodies covered in {args.target}")


if __name__ == "__main__":
    main()
