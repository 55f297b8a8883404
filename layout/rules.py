import math
import sys
import klayout.db as db

# LAYERS
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# RULES
# LU.b: every part of an N+ area outside a well within this distance of a substrate tie
TIE_DISTANCE_UM = 20.0
GRID_UM = 0.05
# wide-metal space: layers, least width that makes a line wide (exclusive), least parallel run
# (exclusive), least space beside it
WIDE_RULES = [
    (["Metal1"], 0.3, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]
SEARCH_UM = 5.0


class Unmeasurable(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unmeasurable(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unmeasurable(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# LU.B
def point_distance(x, y, polygons):
    best = math.inf
    for polygon in polygons:
        if polygon.inside(db.Point(x, y)):
            return 0.0
        for edge in polygon.each_edge():
            x0, y0, x1, y1 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
            dx, dy = x1 - x0, y1 - y0
            length = dx * dx + dy * dy
            t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x0) * dx + (y - y0) * dy) / length))
            best = min(best, math.hypot(x - x0 - t * dx, y - y0 - t * dy))
    return best


def samples(polygon, step):
    # every vertex, then a grid over the polygon's inside
    for point in polygon.each_point_hull():
        yield point.x, point.y
    box = polygon.bbox()
    y = box.bottom + step // 2
    while y < box.top:
        x = box.left + step // 2
        while x < box.right:
            if polygon.inside(db.Point(x, y)):
                yield x, y
            x += step
        y += step


def tie_distance(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    well = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    n_plus = (activ - psd) - well
    ties = ((activ & psd) - well).interacting(cont)
    if n_plus.is_empty():
        raise Unmeasurable("no N+ area outside a well")
    tie_polygons = list(ties.each())
    step = int(round(GRID_UM / layout.dbu))
    worst, where = -1.0, None
    for polygon in n_plus.each():
        for x, y in samples(polygon, step):
            distance = point_distance(x, y, tie_polygons)
            if distance > worst:
                worst, where = distance, (x, y)
    return worst * layout.dbu, where


# WIDE METAL
def wide_space(layout, top, name, width, run, limit):
    metal = region(layout, top, METALS[name])
    half = int(round(width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    search = int(round((limit + SEARCH_UM) / layout.dbu))
    least = int(round(run / layout.dbu)) + 1
    # Unshielded: a wide neighbour's own outline would otherwise shield it from the check. The
    # least space is the same either way, as any shielding edge lies nearer.
    pairs = metal.separation_check(wide, search, False, db.Metrics.Euclidian, None, least, None, False)
    worst, where = math.inf, None
    for pair in pairs.each():
        distance = pair.distance() * layout.dbu
        if distance < worst:
            centre = pair.bbox().center()
            worst, where = distance, (centre.x, centre.y)
    return worst, where


def measure(path):
    layout, top = load(path)
    results = []
    worst, where = tie_distance(layout, top)
    results.append(("LU.b N+ to substrate tie", worst, TIE_DISTANCE_UM, where, worst <= TIE_DISTANCE_UM, "max"))
    measured = 0
    for names, width, run, limit in WIDE_RULES:
        for name in names:
            found = wide_space(layout, top, name, width, run, limit)
            rule = f"{name} space beside a line wider than {width:g} um, run above {run:g} um"
            if found is None:
                results.append((rule, None, limit, None, True, "none wide"))
                continue
            measured += 1
            worst, where = found
            results.append((rule, worst, limit, where, worst >= limit, "min"))
    if measured == 0:
        raise Unmeasurable("no wide line on any metal layer")
    return layout, results


def main(arguments):
    if len(arguments) != 1:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        layout, results = measure(arguments[0])
    except Unmeasurable as error:
        print(f"rules: cannot measure: {error}", file=sys.stderr)
        return 1
    failed = 0
    for rule, worst, limit, where, ok, kind in results:
        verdict = "pass" if ok else "FAIL"
        if kind == "none wide":
            print(f"{verdict}  {rule}: no wide line")
            continue
        place = f" at ({where[0] * layout.dbu:.3f}, {where[1] * layout.dbu:.3f})" if where else ""
        if kind == "max":
            print(f"{verdict}  {rule}: worst {worst:.3f} um{place}, limit {limit:g} um")
        elif math.isinf(worst):
            print(f"{verdict}  {rule}: no neighbour within {limit + SEARCH_UM:g} um, limit {limit:g} um")
        else:
            print(f"{verdict}  {rule}: least {worst:.3f} um{place}, limit {limit:g} um")
        failed += not ok
    print(f"rules: {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
