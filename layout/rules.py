# Latch-up and wide-metal spacing rules on a GDS
#
# usage: rules.py lub|space GDS [CELL]
# Exit 0 when the rule holds, 1 when it is broken, 2 when the layout cannot be measured.

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_LIMIT = 20.0

# layer, name, then (space, width, run) for each rule: width and run must both be exceeded
WIDE_RULES = [
    ((8, 0), "Metal1", [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)]),
    ((10, 0), "Metal2", [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ((30, 0), "Metal3", [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ((50, 0), "Metal4", [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ((67, 0), "Metal5", [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ((134, 0), "TopMetal2", [(5.0, 5.0, 50.0)]),
]

CIRCLE_POINTS = 64
PRECISION = 0.01


class LayoutError(Exception):
    pass


def load(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def disk(radius, dbu):
    # Corners lie outside the circle by 0.1%, so the disk covers it.
    outer = radius / math.cos(math.pi / CIRCLE_POINTS) / dbu
    points = [
        db.Point(round(outer * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(outer * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def covered(target, ties, radius, dbu):
    grown = ties.minkowski_sum(disk(radius, dbu)) + ties
    return (target - grown).is_empty()


def latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - nwell

    # N+ diffusion in the substrate, and contacted P+ ties
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    pplus = activ & psd & pwell
    ties = pplus.interacting(region(layout, cell, CONT))
    if nplus.is_empty():
        raise LayoutError("no N+ area outside a well: nothing to measure")
    if ties.is_empty():
        return math.inf, nplus.count()

    # bisect for the largest distance from N+ to the nearest tie
    low = 0.0
    high = max(cell.dbbox().width(), cell.dbbox().height()) * 1.5 + 1.0
    if not covered(nplus, ties, high, dbu):
        raise LayoutError("N+ lies beyond the cell's own extent from every tie")
    while high - low > PRECISION:
        middle = 0.5 * (low + high)
        if covered(nplus, ties, middle, dbu):
            high = middle
        else:
            low = middle
    return high, nplus.count()


def wide_spacing(layout, cell):
    dbu = layout.dbu
    results = []
    for pair, name, rules in WIDE_RULES:
        metal = region(layout, cell, pair)
        for space, width, run in rules:
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)

            # Check the edges of wide parts against every edge of the layer. Both
            # sides of a gap between two wide lines report it, so pairs are counted once.
            wide_edges = wide.edges() & metal.edges()
            pairs = wide_edges.separation_check(
                metal.edges(), round(space / dbu), False, db.Metrics.Euclidian,
                None, round(run / dbu) + 1, None)
            found = {}
            for edges in pairs.each():
                key = tuple(sorted([str(edges.first), str(edges.second)]))
                found[key] = edges.distance() * dbu
            count = len(found)
            closest = min(found.values(), default=math.inf)
            results.append((name, space, width, run, count, closest))
    return results


def main(arguments):
    if len(arguments) not in (2, 3) or arguments[0] not in ("lub", "space"):
        print("usage: rules.py lub|space GDS [CELL]", file=sys.stderr)
        return 2
    mode, path = arguments[0], arguments[1]
    name = arguments[2] if len(arguments) == 3 else None
    try:
        layout, cell = load(path, name)
        if mode == "lub":
            worst, areas = latchup(layout, cell)
            verdict = "pass" if worst <= LATCHUP_LIMIT else "fail"
            print(f"nplus_areas = {areas}")
            print(f"lub_worst_um = {worst:.2f}")
            print(f"LU.b {verdict}: every N+ area outside a well within {worst:.2f} um of a substrate tie "
                  f"(at most {LATCHUP_LIMIT:g} um) in {cell.name}")
            return 0 if verdict == "pass" else 1
        broken = 0
        for metal, space, width, run, count, closest in wide_spacing(layout, cell):
            label = f"{metal} {space:g} um beside lines wider than {width:g} um over runs above {run:g} um"
            shown = "none" if math.isinf(closest) else f"{closest:.3f} um"
            print(f"{label}: {count} violations, closest {shown}")
            broken += count
        print(f"wide_space_violations = {broken}")
        print(f"wide-metal spacing {'pass' if broken == 0 else 'fail'} in {cell.name}")
        return 0 if broken == 0 else 1
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
