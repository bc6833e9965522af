"""Space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)."""

import sys

import klayout.db as db

# importing the shared helpers would leave a __pycache__ in checks/
sys.dont_write_bytecode = True
from layout_io import CheckError, arguments_and_layers, open_layout, plural, point_text, region

# rule, layer, wider than, run over, space (um)
RULES = [
    ("M1.e", "metal1_drw", 0.30, 1.0, 0.22),
    ("M1.f", "metal1_drw", 10.0, 10.0, 0.60),
    *[(f"M{n}.e", f"metal{n}_drw", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"metal{n}_drw", 10.0, 10.0, 0.60) for n in range(2, 6)],
    ("TM2.bR", "topmetal2_drw", 5.0, 50.0, 5.0),
]
NAMES = sorted({rule[1] for rule in RULES} | {"ind_drw"})

# neighbours are searched out to twice the rule's space
REACH = 2.0
PROBE = 1000.0


def overlap(segment, other):
    """Length of the segment's projection that the other edge also covers."""
    length = segment.length()
    if length == 0:
        return 0
    ux = (segment.p2.x - segment.p1.x) / length
    uy = (segment.p2.y - segment.p1.y) / length
    ends = [(point.x - segment.p1.x) * ux + (point.y - segment.p1.y) * uy for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def width_at(lookup, segment, other, dbu):
    """Width of the metal across the segment, probed from the middle of the
    part that faces the other edge."""
    length = segment.length()
    ux = (segment.p2.x - segment.p1.x) / length
    uy = (segment.p2.y - segment.p1.y) / length
    ends = sorted((point.x - segment.p1.x) * ux + (point.y - segment.p1.y) * uy for point in (other.p1, other.p2))
    middle = (max(0.0, ends[0]) + min(length, ends[1])) / 2
    x = segment.p1.x + ux * middle
    y = segment.p1.y + uy * middle

    # the probe goes to whichever side of the edge holds the metal
    cell, layer = lookup
    depth = PROBE / dbu
    for nx, ny in ((uy, -ux), (-uy, ux)):
        inside = db.Point(round(x + 3 * nx), round(y + 3 * ny))
        seed = db.Region(db.Box(inside, inside).enlarged(1, 1))
        probe = db.Polygon([db.Point(round(x - ux), round(y - uy)), db.Point(round(x + ux), round(y + uy)),
                            db.Point(round(x + ux + nx * depth), round(y + uy + ny * depth)),
                            db.Point(round(x - ux + nx * depth), round(y - uy + ny * depth))])
        near = db.Region(cell.begin_shapes_rec_touching(layer, probe.bbox()))
        piece = (near & db.Region(probe)).interacting(seed)
        if piece.is_empty():
            continue
        return round(max((point.x - x) * nx + (point.y - y) * ny
                         for polygon in piece.each() for point in polygon.each_point_hull()))
    return None


def check_rule(layout, grid, rule):
    name, layer, wider, run_over, space = rule
    dbu = layout.dbu
    metal = grid[layer]
    if metal.is_empty():
        return []
    body = metal - grid["ind_drw"] if layer == "topmetal2_drw" else metal
    half = round(wider / dbu / 2)
    wide = body.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # merged metal and wide lines in a scratch cell, for quick look-ups by area
    scratch = db.Layout()
    scratch.dbu = dbu
    cell = scratch.create_cell("metal")
    lookup = (cell, scratch.layer())
    cell.shapes(lookup[1]).insert(metal)
    wide_layer = scratch.layer()
    cell.shapes(wide_layer).insert(wide)

    # every facing pair of edges within reach, wide or not, then the parts
    # of each pair that lie on a wide line's side
    reach = round(REACH * space / dbu)
    near = metal.interacting(wide.sized(reach))
    pairs = near.space_check(reach, False, db.Metrics.Projection, None, None, None, True)
    run_limit = round(run_over / dbu)
    places = []
    for pair in pairs.each():
        best = None
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            lines = db.Region(cell.begin_shapes_rec_touching(wide_layer, side.bbox().enlarged(1, 1)))
            for segment in (db.Edges([side]) & lines.edges()).each():
                run = overlap(segment, other)
                if run <= run_limit:
                    continue
                width = width_at(lookup, segment, other, dbu)
                if best is None or (width or 0) > (best[1] or 0):
                    best = (run, width)
        if best is None:
            continue
        centre = pair.bbox().center()
        places.append(((centre.x, centre.y), pair.distance() * dbu, best[1] * dbu if best[1] else None,
                       best[0] * dbu, point_text(layout, centre.x, centre.y)))
    return [place[1:] for place in sorted(places)]


def main(arguments):
    started = arguments_and_layers("wide_metal.py", "wide metal", __doc__, NAMES, arguments)
    if started is None:
        return 2
    options, layers = started

    errors = 0
    count = 0
    failed = 0
    worst = None
    for path in options.layouts:
        try:
            layout, top = open_layout(path, options.top)
        except CheckError as error:
            print(f"wide metal: {error}", file=sys.stderr)
            errors += 1
            continue
        grid = {name: region(layout, top, spec) for name, spec in layers.items()}
        found = 0
        for rule in RULES:
            name, limit = rule[0], rule[4]
            for space, width, run, point in check_rule(layout, grid, rule):
                found += 1
                margin = space - limit
                passed = margin > -1e-9
                failed += not passed
                width_text = f"{width:.3f} um" if width is not None else "unknown"
                print(f"{top.name} {name} space {space:.3f} um at {point}, width {width_text}, run {run:.3f} um, "
                      f"limit {limit:.3f} um: {'pass' if passed else 'FAIL'}")
                if worst is None or margin < worst[0]:
                    worst = (margin, name, space, limit, top.name, point)
        if not found:
            print(f"{top.name} no place for the wide-metal rules")
        count += found

    checked = len(options.layouts) - errors
    if worst is None:
        summary = "worst none"
    else:
        margin, name, space, limit, cell, point = worst
        summary = f"worst {name} {space:.3f} um (limit {limit:.3f} um) in {cell} at {point}"
    if errors:
        print(f"wide metal: {errors} of {plural(len(options.layouts), 'layout')} could not be read: ERROR")
        return 2
    print(f"wide metal: {plural(checked, 'layout')}, {plural(count, 'place')}, {summary}, "
          f"{failed} under their limit: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
