"""Ring check: every declared guard ring is one closed loop of tap diffusion
around its box, and reaches its labelled supply through contacts and metal.

    python3 checks/rings.py CELL.gds CELL.rings [CELL.gds CELL.rings ...]

A rings file has one ring a line, "kind supply x0 y0 x1 y1 width", with the
box inside the ring and the width in nm, as the generators write it. Exit 0
only when every ring of every pair is closed and tied.
"""

import os
import sys

import klayout.db as db

# importing the shared helpers would leave a __pycache__ in checks/
sys.dont_write_bytecode = True
from layout_io import CheckError, open_layout, region

# IHP SG13G2 GDS layers
ACTIV = (1, 0)
NWELL = (31, 0)
PSD = (14, 0)
CONT = (6, 0)
STACK = [((8, 0), (19, 0)), ((10, 0), (29, 0)), ((30, 0), (49, 0)),
         ((50, 0), (66, 0)), ((67, 0), (125, 0)), ((126, 0), (133, 0)), ((134, 0), None)]
LABELS = {(8, 0): [(8, 25), (8, 2)], (10, 0): [(10, 25), (10, 2)], (30, 0): [(30, 25), (30, 2)],
          (50, 0): [(50, 25), (50, 2)], (67, 0): [(67, 25), (67, 2)],
          (126, 0): [(126, 25), (126, 2)], (134, 0): [(134, 25), (134, 2)]}
KINDS = {"ptap": "VSS", "ntap": "VDD"}

# the box may touch the ring's inner edge; a margin of one grid step
MARGIN = 5


class RingError(Exception):
    pass


def read_rings(path):
    if not os.path.isfile(path):
        raise RingError(f"{path}: no such rings file")
    rings = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 7:
                raise RingError(f"{path}:{number}: expected 'kind supply x0 y0 x1 y1 width', got '{line.strip()}'")
            kind, supply = fields[0], fields[1]
            if kind not in KINDS:
                raise RingError(f"{path}:{number}: unknown ring kind '{kind}'")
            try:
                x0, y0, x1, y1, width = (int(value) for value in fields[2:])
            except ValueError:
                raise RingError(f"{path}:{number}: coordinates are not whole nm in '{line.strip()}'")
            if x1 <= x0 or y1 <= y0 or width <= 0:
                raise RingError(f"{path}:{number}: empty box or width in '{line.strip()}'")
            rings.append((kind, supply, db.Box(x0, y0, x1, y1), width))
    if not rings:
        raise RingError(f"{path}: no ring in the file")
    return rings


def read_layout(path):
    try:
        layout, top = open_layout(path, None)
    except CheckError as error:
        raise RingError(str(error))
    if abs(layout.dbu - 0.001) > 1e-9:
        raise RingError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    return layout, top


def texts(layout, top, spec):
    index = layout.find_layer(*spec)
    found = []
    if index is None:
        return found
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            point = shapes.trans() * db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
            found.append((shape.text.string, point))
        shapes.next()
    return found


def tap_diffusion(layout, top, kind):
    active = region(layout, top, ACTIV)
    plus = region(layout, top, PSD)
    well = region(layout, top, NWELL)
    if kind == "ptap":
        return (active & plus) - well
    return (active - plus) & well


def closed_around(diffusion, box):
    """The ring polygon that encloses the box, or None."""
    inside = db.Region(box.enlarged(-MARGIN, -MARGIN))
    for polygon in diffusion.each():
        if polygon.holes() == 0:
            continue
        filled = db.Region(db.Polygon(list(polygon.each_point_hull())))
        holes = filled - db.Region(polygon)
        if (inside - holes).is_empty():
            return polygon
    return None


def reaches_supply(layout, top, start, supply):
    """Grow the ring's net through its contacts and up and down the via
    stack until it stops growing; True when it holds a label of the supply."""
    contacts = region(layout, top, CONT).interacting(start)
    if contacts.is_empty():
        return False
    metals = [region(layout, top, metal) for metal, _ in STACK]
    vias = [region(layout, top, via) if via else db.Region() for _, via in STACK]
    reached = [db.Region() for _ in STACK]
    reached[0] = metals[0].interacting(contacts)
    while True:
        sizes = [part.count() for part in reached]
        for level in range(len(STACK) - 1):
            joined = vias[level].interacting(reached[level]) + vias[level].interacting(reached[level + 1])
            reached[level + 1] = metals[level + 1].interacting(joined)
            reached[level] = reached[level] + metals[level].interacting(joined)
            reached[level].merge()
        if [part.count() for part in reached] == sizes:
            break
    for level, (metal, _) in enumerate(STACK):
        for label in LABELS[metal]:
            for name, point in texts(layout, top, label):
                if name == supply and reached[level].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
                    return True
    return False


def check_pair(gds, rings_path):
    layout, top = read_layout(gds)
    cell = top.name
    problems = []
    reports = []
    for kind, supply, box, width in read_rings(rings_path):
        where = f"{cell}: {kind} ring on {supply} around ({box.left} {box.bottom} {box.right} {box.top}) nm"
        band = db.Region(box.enlarged(width + MARGIN, width + MARGIN)) - db.Region(box.enlarged(-MARGIN, -MARGIN))
        diffusion = tap_diffusion(layout, top, kind).interacting(band)
        if diffusion.is_empty():
            problems.append(f"{where} has no {kind} diffusion")
            continue
        ring = closed_around(diffusion, box)
        if ring is None:
            problems.append(f"{where} is not closed: its diffusion forms no loop around the box")
            continue
        if not reaches_supply(layout, top, db.Region(ring), supply):
            problems.append(f"{where} is closed but not tied to {supply} through contacts and metal")
            continue
        reports.append(f"{where} is closed and tied")
    return reports, problems


def main(arguments):
    if not arguments or len(arguments) % 2:
        print("usage: rings.py CELL.gds CELL.rings [CELL.gds CELL.rings ...]", file=sys.stderr)
        return 2
    failed = 0
    checked = 0
    for gds, rings_path in zip(arguments[0::2], arguments[1::2]):
        try:
            reports, problems = check_pair(gds, rings_path)
        except RingError as error:
            print(f"FAIL {error}")
            failed += 1
            continue
        for line in reports:
            print(f"ok   {line}")
        for line in problems:
            print(f"FAIL {line}")
        checked += len(reports) + len(problems)
        failed += len(problems)
    print(f"rings: {checked} checked, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
