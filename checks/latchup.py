"""LU.b: every part of an N+ area outside an n-well lies within 20 um of a substrate tie."""

import math
import sys

import klayout.db as db

# importing the shared helpers would leave a __pycache__ in checks/
sys.dont_write_bytecode = True
from layout_io import CheckError, arguments_and_layers, open_layout, plural, point_text, region

LIMIT = 20.0
STEP = 0.010
SIDES = 256

NAMES = ["activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "cont_drw"]


def disc(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def uncovered(place, ties, reach):
    """The part of the place farther than reach (dbu) from every tie."""
    near = ties & db.Region(place.bbox().enlarged(reach + 1, reach + 1))
    if near.is_empty():
        return place.dup()

    # a rectilinear tie grown by a disc is its two one-way sizings plus a
    # disc on every corner, which is far quicker than a Minkowski sum
    if near.non_rectilinear().is_empty():
        rest = place - near.sized(reach, 0) - near.sized(0, reach)
        if rest.is_empty():
            return rest
        window = rest.bbox().enlarged(reach, reach)
        shape = disc(reach)
        corners = []
        for polygon in near.each():
            points = list(polygon.each_point_hull())
            for hole in range(polygon.holes()):
                points += list(polygon.each_point_hole(hole))
            corners += [shape.moved(point.x, point.y) for point in points if window.contains(point)]
        return rest - db.Region(corners)

    return place - near.minkowski_sum(disc(reach))


def farthest(place, ties, limit, step, reach_max):
    """Bisection on the tie's reach: (low, high, rest) with the place covered
    at high and not at low, or high None when no tie reaches it."""
    if uncovered(place, ties, limit).is_empty():
        low, high = 0, limit
    else:
        low, high = limit, 2 * limit
        while not uncovered(place, ties, high).is_empty():
            if high > reach_max:
                return low, None, place
            low, high = high, 2 * high
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(place, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return low, high, uncovered(place, ties, low)


def check_layout(path, top_name, layers):
    layout, top = open_layout(path, top_name)
    dbu = layout.dbu
    grid = {name: region(layout, top, spec) for name, spec in layers.items()}

    # N+ and tie as the deck derives them, a tie also needing a contact
    well = grid["nwell_drw"] + grid["pwell_block"]
    nplus = (grid["activ_drw"] - grid["psd_drw"] - grid["nsd_block"] - well).merged()
    ptap = (grid["activ_drw"] & grid["psd_drw"]) - well
    ties = ptap.interacting(grid["cont_drw"] & ptap).merged()

    limit = round(LIMIT / dbu)
    step = round(STEP / dbu)
    extent = top.bbox()
    reach_max = 2 * max(extent.width(), extent.height(), limit)

    places = []
    for polygon in sorted(nplus.each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom)):
        place = db.Region(polygon)
        box = polygon.bbox()
        area = f"N+ area {point_text(layout, box.left, box.bottom)}-{point_text(layout, box.right, box.top)}"
        centre = point_text(layout, box.center().x, box.center().y)
        if ties.is_empty():
            places.append((area, centre, None, "no substrate tie in the layout"))
            continue
        low, high, rest = farthest(place, ties, limit, step, reach_max)
        if high is None:
            places.append((area, centre, None, f"no substrate tie within {low * dbu:.0f} um"))
            continue
        if not rest.is_empty():
            centre = point_text(layout, rest.bbox().center().x, rest.bbox().center().y)
        places.append((area, centre, high * dbu, None))
    return top.name, places


def main(arguments):
    started = arguments_and_layers("latchup.py", "latchup", __doc__, NAMES, arguments)
    if started is None:
        return 2
    options, layers = started

    errors = 0
    count = 0
    failed = 0
    worst = None
    for path in options.layouts:
        try:
            cell, places = check_layout(path, options.top, layers)
        except CheckError as error:
            print(f"latchup: {error}", file=sys.stderr)
            errors += 1
            continue
        if not places:
            print(f"{cell} LU.b no N+ area outside an n-well")
        for area, point, value, problem in places:
            count += 1
            if value is None:
                failed += 1
                print(f"{cell} LU.b {area}: {problem}, limit {LIMIT:.3f} um: FAIL")
                worst = (math.inf, cell, point)
                continue
            passed = value <= LIMIT + 1e-9
            failed += not passed
            print(f"{cell} LU.b {area}: farthest point {point} {value:.3f} um from a tie, limit {LIMIT:.3f} um: "
                  f"{'pass' if passed else 'FAIL'}")
            if worst is None or value > worst[0]:
                worst = (value, cell, point)

    checked = len(options.layouts) - errors
    if worst is None:
        summary = "worst none"
    elif worst[0] == math.inf:
        summary = f"worst in {worst[1]} at {worst[2]}, no tie"
    else:
        summary = f"worst {worst[0]:.3f} um in {worst[1]} at {worst[2]}"
    if errors:
        print(f"latchup: {errors} of {plural(len(options.layouts), 'layout')} could not be read: ERROR")
        return 2
    print(f"latchup: {plural(checked, 'layout')}, {plural(count, 'N+ area')}, {summary}, "
          f"{failed} past {LIMIT:.0f} um: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
