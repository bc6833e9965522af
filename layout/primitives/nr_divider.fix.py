"""EXTBlock (111/0) over the rppd bars of a divider GDS, which Magic 8.3 leaves out."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# nm, as Magic's own output rule for the layer would draw it: 0.18 um around
# the poly (Rppd.d), with gaps under 0.31 um filled (EXTB.b). Without the
# layer the deck finds no rppd contacts at all, so Rppd.c would pass unseen.
ENCLOSURE = 180
MERGE = 155


def main(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    dbu = layout.dbu

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    bodies = region(POLYRES)
    if bodies.is_empty():
        sys.exit(f"{path}: no rppd body on {POLYRES[0]}/{POLYRES[1]}")
    poly = (region(GATPOLY) + bodies).merged().interacting(bodies)

    grow = round(ENCLOSURE * 0.001 / dbu)
    merge = round(MERGE * 0.001 / dbu)
    block = poly.sized(grow).sized(merge).sized(-merge)
    block = (block + region(EXTBLOCK)).merged()

    target = layout.layer(*EXTBLOCK)
    top.shapes(target).clear()
    top.shapes(target).insert(block)
    layout.write(path)
    print(f"{path}: EXTBlock over {bodies.count()} rppd bodies")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: nr_divider.fix.py CELL.gds")
    main(sys.argv[1])
