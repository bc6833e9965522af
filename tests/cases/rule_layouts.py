"""Test layouts of the LU.b and wide-metal checks, and the markers of a kit deck report."""

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# one deck case per tile, far enough apart that no case reaches another
TILE = 100000


def tie(x, y):
    """A contacted 1 x 1 um p+ substrate tie with its lower left at x, y."""
    return [(ACTIV, db.Box(x, y, x + 1000, y + 1000)),
            (PSD, db.Box(x - 100, y - 100, x + 1100, y + 1100)),
            (CONT, db.Box(x + 420, y + 420, x + 580, y + 580))]


def nplus(x, y, size=150):
    return [(ACTIV, db.Box(x, y, x + size, y + size))]


def beside(x_right):
    """A 0.15 um N+ square level with the tie at the origin, whose far side
    is x_right - 1000 nm from the tie."""
    return tie(0, 0) + nplus(x_right - 150, 425)


def lines(layers, width, run, space, other):
    """A wide line and a neighbour of the given width on every layer named."""
    shapes = []
    for layer in layers:
        shapes.append((layer, db.Box(0, 0, width, run)))
        shapes.append((layer, db.Box(width + space, 0, width + space + other, run)))
    return shapes


MN = [METAL2, METAL3, METAL4, METAL5]

CASES = {
    # LU.b, the far side of the N+ square 10 nm each side of 20 um
    "lu_inside": beside(1000 + 19990),
    "lu_past": beside(1000 + 20010),
    "lu_wholly_past": beside(1000 + 20005 + 150),
    "lu_diagonal_inside": tie(0, 0) + nplus(1000 + 14107 - 150, 1000 + 14107 - 150),
    "lu_diagonal_past": tie(0, 0) + nplus(1000 + 14178 - 150, 1000 + 14178 - 150),
    "lu_no_contact": tie(0, 0) + [(ACTIV, db.Box(25000, 0, 26000, 1000)), (PSD, db.Box(24900, -100, 26100, 1100))]
    + nplus(28000, 425),
    "lu_no_tie": nplus(0, 0, 500),
    "lu_in_well": nplus(0, 0, 500) + [(NWELL, db.Box(-500, -500, 1000, 1000))],
    "lu_worst_first": nplus(-17000 - 150, 425) + tie(0, 0) + nplus(1000 + 12000 - 150, 425),
    "lu_worst_last": nplus(-12000 - 150, 425) + tie(0, 0) + nplus(1000 + 17000 - 150, 425),

    # wide metal, 5 nm each side of every limit
    "m1e_inside": lines([METAL1], 305, 1005, 220, 160),
    "m1e_past": lines([METAL1], 305, 1005, 215, 160),
    "m1f_inside": lines([METAL1], 10005, 10005, 600, 160),
    "m1f_past": lines([METAL1], 10005, 10005, 595, 160),
    "mne_inside": lines(MN, 395, 1005, 240, 200),
    "mne_past": lines(MN, 395, 1005, 235, 200),
    "mnf_inside": lines(MN, 10005, 10005, 600, 200),
    "mnf_past": lines(MN, 10005, 10005, 595, 200),
    "tm2_inside": lines([TOPMETAL2], 5005, 50005, 5000, 2000),
    "tm2_past": lines([TOPMETAL2], 5005, 50005, 4995, 2000),
    "mne_wide_pair_past": lines([METAL2], 395, 1005, 235, 395),

    # neither wider than 0.3 um nor a run over 1 um makes a wide line
    "m1_thresholds": lines([METAL1], 300, 1005, 200, 160)
    + [(layer, box.moved(0, 5000)) for layer, box in lines([METAL1], 305, 1000, 200, 160)],
    "wm_worst_first": lines([METAL1], 305, 1005, 230, 160)
    + [(layer, box.moved(5000, 0)) for layer, box in lines([METAL1], 305, 1005, 260, 160)],
    "wm_worst_last": [(layer, box.moved(5000, 0)) for layer, box in lines([METAL1], 305, 1005, 230, 160)]
    + lines([METAL1], 305, 1005, 260, 160),
}

# the worst-last cases write their shapes in the opposite order as well
REVERSED = {"lu_worst_last", "wm_worst_last"}

DECK_CASES = ["m1e_inside", "m1e_past", "m1f_inside", "m1f_past", "mne_inside", "mne_past",
              "mnf_inside", "mnf_past", "tm2_inside", "tm2_past", "mne_wide_pair_past",
              "lu_inside", "lu_past", "lu_wholly_past"]


def draw(layout, cell, shapes):
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(box)


def write_case(folder, name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    shapes = CASES[name]
    draw(layout, cell, reversed(shapes) if name in REVERSED else shapes)
    layout.write(os.path.join(folder, f"{name}.gds"))


def write_odd_layouts(folder):
    """A layout without a cell, and one with two top cells."""
    db.Layout().write(os.path.join(folder, "no_top.gds"))
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        draw(layout, layout.create_cell(name), lines([METAL1], 305, 1005, 220, 160))
    layout.write(os.path.join(folder, "two_tops.gds"))


def write_deck_cases(folder):
    """Every deck case as a cell placed in its own tile of one layout, and
    a list of the tiles in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("deck_cases")
    tiles = []
    for index, name in enumerate(DECK_CASES):
        cell = layout.create_cell(name)
        draw(layout, cell, CASES[name])
        x = (index % 5) * TILE
        y = (index // 5) * TILE
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x + 25000, y + 25000))))
        tiles.append(f"{name} {x / 1000:.3f} {y / 1000:.3f} {(x + TILE) / 1000:.3f} {(y + TILE) / 1000:.3f}")
    layout.write(os.path.join(folder, "deck_cases.gds"))
    with open(os.path.join(folder, "deck_cases.tiles"), "w") as handle:
        handle.write("\n".join(tiles) + "\n")


def markers(report):
    """One line 'rule cell x0 y0 x1 y1' per marker of a KLayout report, in
    um in the cell that holds the marker."""
    import klayout.rdb as rdb

    database = rdb.ReportDatabase("")
    database.load(report)
    names = {category.rdb_id(): category.name() for category in database.each_category()}
    cells = {cell.rdb_id(): cell.name() for cell in database.each_cell()}
    for item in database.each_item():
        for value in item.each_value():
            if value.is_edge_pair():
                box = value.edge_pair().bbox()
            elif value.is_polygon():
                box = value.polygon().bbox()
            elif value.is_box():
                box = value.box()
            elif value.is_edge():
                box = value.edge().bbox()
            else:
                continue
            print(f"{names[item.category_id()]} {cells[item.cell_id()]} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "write":
        folder = arguments[1]
        os.makedirs(folder, exist_ok=True)
        for name in CASES:
            write_case(folder, name)
        write_odd_layouts(folder)
        write_deck_cases(folder)
        return 0
    if len(arguments) == 2 and arguments[0] == "markers":
        markers(arguments[1])
        return 0
    print("usage: rule_layouts.py write FOLDER | markers REPORT.lyrdb", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
