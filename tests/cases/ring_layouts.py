"""Writes the ring check's test layouts, each a GDS and its rings file.

    python3 tests/cases/ring_layouts.py FOLDER
"""

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NWELL = (31, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)

# a 10 um box inside a 0.5 um ring, in nm
BOX = (2000, 2000, 12000, 12000)
WIDTH = 500


def sides(x0, y0, x1, y1, width):
    return [db.Box(x0 - width, y0, x0, y1), db.Box(x1, y0, x1 + width, y1),
            db.Box(x0 - width, y0 - width, x1 + width, y0), db.Box(x0 - width, y1, x1 + width, y1 + width)]


def ring_cell(name, kind="ptap", gap=0, contacts=True, metal=True, label="VSS", label_apart=False,
              well=None, detour=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def shape(spec, box):
        top.shapes(layout.layer(*spec)).insert(box)

    x0, y0, x1, y1 = BOX
    if well is None:
        well = kind == "ntap"
    for side in sides(x0, y0, x1, y1, WIDTH):
        if gap and side.left == x1:
            middle = (y0 + y1) // 2
            shape(ACTIV, db.Box(side.left, side.bottom, side.right, middle - gap // 2))
            shape(ACTIV, db.Box(side.left, middle + gap - gap // 2, side.right, side.top))
        else:
            shape(ACTIV, side)
        if kind == "ptap":
            shape(PSD, side.enlarged(30, 30))
        if metal:
            shape(METAL1, side)
    if well:
        shape(NWELL, db.Box(x0 - WIDTH - 310, y0 - WIDTH - 310, x1 + WIDTH + 310, y1 + WIDTH + 310))
    if contacts:
        for y in range(y0 + 500, y1 - 500, 1000):
            shape(CONT, db.Box(x0 - 330, y, x0 - 170, y + 160))
    if label:
        if label_apart:
            shape(METAL1, db.Box(x1 + 3000, y0, x1 + 4000, y1))
            where = db.Point(x1 + 3500, (y0 + y1) // 2)
        elif detour:
            # the label sits on a separate Metal1 piece that only Metal2 joins
            shape(VIA1, db.Box(x0 - 345, y1 - 1000, x0 - 155, y1 - 810))
            shape(METAL2, db.Box(x0 - 400, y1 - 1100, x0 + 4000, y1 - 700))
            shape(VIA1, db.Box(x0 + 3500, y1 - 1000, x0 + 3690, y1 - 810))
            shape(METAL1, db.Box(x0 + 3400, y1 - 1100, x0 + 4200, y1 - 700))
            where = db.Point(x0 + 3800, y1 - 900)
        else:
            where = db.Point(x0 - WIDTH // 2, (y0 + y1) // 2)
        top.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(label, db.Trans(where)))
    return layout


CASES = {
    "ring_closed_tied": dict(),
    "ring_gap_wide": dict(gap=1000),
    "ring_gap_narrow": dict(gap=100),
    "ring_no_contacts": dict(contacts=False),
    "ring_label_apart": dict(label_apart=True),
    "ring_wrong_label": dict(label="VDD"),
    "ring_no_label": dict(label=None),
    "ring_detour": dict(detour=True),
    "ring_ntap_closed": dict(kind="ntap", label="VDD"),
    "ring_ntap_no_well": dict(kind="ntap", label="VDD", well=False),
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    x0, y0, x1, y1 = BOX
    for name, options in CASES.items():
        ring_cell(name, **options).write(os.path.join(folder, name + ".gds"))
        kind = options.get("kind", "ptap")
        supply = "VDD" if kind == "ntap" else "VSS"
        with open(os.path.join(folder, name + ".rings"), "w") as handle:
            handle.write(f"{kind} {supply} {x0} {y0} {x1} {y1} {WIDTH}\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ring_layouts.py FOLDER")
    main(sys.argv[1])
