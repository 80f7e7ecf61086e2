# Guard-ring check

import sys
from pathlib import Path

import klayout.db as db

from kritanh.layout.cells import UNIT

GRID_UM = 0.005

POLY = (66, 20)
DIFF = (65, 20)

# Allowed gaps in um, edge to edge
# Two cuts join when their boxes lie at most the gap apart in a straight line. In the pair rings
# of build/layout/doublet.gds and refpair.gds at c30ea0c, Magic spaces the cuts 0.17 (licon) and
# 0.19 um (mcon) along a side. Each corner holds a cut of its own. In doublet, the bottom and top
# arrays stop 0.33 (licon) or 0.39 um (mcon) short of it and the left and right arrays 0.365 or
# 0.355 um. In refpair these joints are 0.33 and 0.305 um (licon) and 0.39 and 0.315 um (mcon).
# One missing cut in mid-side leaves 0.51 (licon) or 0.55 um (mcon). A missing corner cut leaves
# 0.492 and 0.527 um across the corner in doublet, but only 0.449 um of licon in refpair, which
# this limit lets through.
LAYERS = [
    ("tap", (65, 44), 0.0),
    ("licon", (66, 44), 0.45),
    ("li1", (67, 20), 0.0),
    ("mcon", (67, 44), 0.45),
    ("metal1", (68, 20), 0.0),
]

USAGE = """usage: python -m kritanh.checks.rings [--gate W L] LAYOUT.gds[:CELL] ...

Passes a cell when tap, licon, li1, mcon and metal1 each close a ring around every
poly-over-diffusion gate of W by L um ({width:g} by {length:g} unless --gate is given).
Contact cuts may lie up to {gap:g} um apart, edge to edge. CELL is the file's stem
unless given. Exits 0 when every ring closes, 1 when a ring fails and 2 when a
layout can't be read."""


class RingError(Exception):
    pass


def read_cell(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: cannot be read as GDS ({error})") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingError(f"{path}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def where(box, dbu):
    return f"({(box.left + box.right) / 2 * dbu:.3f}, {(box.bottom + box.top) / 2 * dbu:.3f}) um"


def first(boxes):
    return min(boxes, key=lambda box: (box.bottom + box.top, box.left + box.right))


def find_gates(layout, cell, width, length):
    gates = (region(layout, cell, POLY) & region(layout, cell, DIFF)).merged()
    sizes = {(width, length), (length, width)}
    return [p.bbox() for p in gates.each() if (p.bbox().width(), p.bbox().height()) in sizes]


def holes_of(polygon):
    return db.Region([db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())])


def cut_boxes(shapes, path, name, dbu):
    boxes = []
    for polygon in shapes.each():
        if not polygon.is_box():
            raise RingError(f"{path}: the {name} cut at {where(polygon.bbox(), dbu)} is not a rectangle")
        boxes.append(polygon.bbox())
    return boxes


def grid_keys(box, size):
    return [(x, y) for x in range(box.left // size, box.right // size + 1)
            for y in range(box.bottom // size, box.top // size + 1)]


def square_distance(a, b):
    dx = max(0, a.left - b.right, b.left - a.right)
    dy = max(0, a.bottom - b.top, b.bottom - a.top)
    return dx * dx + dy * dy


def convex_hull(points):
    points = sorted(set(points))

    def chain(sequence):
        kept = []
        for point in sequence:
            while len(kept) >= 2 and ((kept[-1][0] - kept[-2][0]) * (point[1] - kept[-2][1])
                                      - (kept[-1][1] - kept[-2][1]) * (point[0] - kept[-2][0])) <= 0:
                kept.pop()
            kept.append(point)
        return kept[:-1]

    return chain(points) + chain(reversed(points))


def corners(box):
    return [(box.left, box.bottom), (box.right, box.bottom), (box.right, box.top), (box.left, box.top)]


def link_cuts(boxes, gap):
    # bucket the cuts on a grid one gap wide, so only neighbouring buckets are searched
    buckets = {}
    for index, box in enumerate(boxes):
        for key in grid_keys(box, gap):
            buckets.setdefault(key, []).append(index)

    # join each pair of cuts no more than the gap apart
    bridges, covers = [], []
    for index, box in enumerate(boxes):
        near = {other for key in grid_keys(box.enlarged(gap, gap), gap) for other in buckets.get(key, ())}
        for other in sorted(near):
            if other > index and square_distance(box, boxes[other]) <= gap * gap:
                points = convex_hull(corners(box) + corners(boxes[other]))
                bridges.append(db.Polygon([db.Point(x, y) for x, y in points]))
                covers.append(box + boxes[other])
    return db.Region(bridges), db.Region(covers)


def check_layer(shapes, gates, name, dbu, cover=None):
    devices = db.Region(gates)

    # take the polygon whose holes hold the most devices
    best, held = None, 0
    for polygon in shapes.each():
        if polygon.holes():
            holes = holes_of(polygon)
            count = devices.inside(holes).count()
            if count > held:
                best, held = holes, count
    if held == len(gates):
        return None
    if best is not None:
        outside = [p.bbox() for p in devices.not_inside(best).each()]
        return f"the {name} ring leaves out the device at {where(first(outside), dbu)}"

    # look for gaps just inside the outer edge of what is left of the ring
    # Shapes that touch a gate are taken for device wiring and left out of the ring's outline.
    # A diagonal bridge leaves the square corner it cuts off open, so the search for gaps runs on
    # the cover, which fills each bridge out to the box around its two cuts.
    missing = f"no {name} ring around the pair's {len(gates)} devices (first at {where(first(gates), dbu)})"
    hull = devices.bbox()
    parts = db.Region([p for p in shapes.each() if p.bbox().overlaps(hull)]).not_interacting(devices)
    box = parts.bbox()
    if parts.is_empty() or not hull.inside(box):
        return missing
    band = db.Region(box.enlarged(-1, -1)) - db.Region(box.enlarged(-2, -2))
    gaps = band - (shapes if cover is None else cover)
    if gaps.is_empty() or 2 * gaps.area() > band.area():
        return missing
    return f"the {name} ring has a gap at {where(first([p.bbox() for p in gaps.each()]), dbu)}"


def check_cell(path, cell_name, width_um, length_um):
    layout, cell = read_cell(path, cell_name)
    dbu = layout.dbu
    width, length = round(width_um / dbu), round(length_um / dbu)
    gates = find_gates(layout, cell, width, length)
    if not gates:
        return 0, f"no gate of {width_um:g} x {length_um:g} um"

    # bridge the cuts that lie close enough, then look for a closed ring on each layer
    for name, layer, gap in LAYERS:
        shapes = region(layout, cell, layer)
        cover = None
        if gap:
            bridges, covers = link_cuts(cut_boxes(shapes, path, name, dbu), round(gap / dbu))
            cover = (shapes + covers).merged()
            shapes = shapes + bridges
        fault = check_layer(shapes.merged(), gates, name, dbu, cover)
        if fault:
            return len(gates), fault
    return len(gates), None


def on_grid(value):
    return value > 0 and abs(round(value / GRID_UM) * GRID_UM - value) < 1e-9


def parse(argv):
    width, length = UNIT.w, UNIT.l
    argv = list(argv)
    if argv[:1] == ["--gate"]:
        try:
            width, length = float(argv[1]), float(argv[2])
        except (IndexError, ValueError) as error:
            raise RingError("--gate needs a width and a length in um") from error
        if not (on_grid(width) and on_grid(length)):
            raise RingError(f"--gate {argv[1]} {argv[2]} must be positive and on the {GRID_UM} um grid")
        argv = argv[3:]
    if not argv:
        raise RingError("no layout given")
    targets = []
    for argument in argv:
        if argument.startswith("-"):
            raise RingError(f"unknown option {argument}")
        path, colon, cell = argument.rpartition(":")
        if not colon:
            path, cell = argument, Path(argument).stem
        if not path or not cell:
            raise RingError(f"{argument}: expected LAYOUT.gds[:CELL]")
        targets.append((path, cell))
    return width, length, targets


def usage():
    gap = max(gap for _, _, gap in LAYERS)
    return USAGE.format(width=UNIT.w, length=UNIT.l, gap=gap)


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if any(argument in ("-h", "--help") for argument in argv):
        print(usage())
        return 0
    try:
        width, length, targets = parse(argv)
    except RingError as error:
        print(f"rings: error: {error}", file=sys.stderr)
        return 2

    # check each cell, carrying on past a cell that cannot be read
    failed = errors = 0
    for path, cell in targets:
        print(f"{cell}: reading {path}", flush=True)
        try:
            count, fault = check_cell(path, cell, width, length)
        except RingError as error:
            print(f"rings: error: {error}", file=sys.stderr, flush=True)
            failed += 1
            errors += 1
            continue
        if fault:
            print(f"{cell}: FAIL: {fault}")
            failed += 1
        else:
            print(f"{cell}: pass, tap, licon, li1, mcon and metal1 rings close around {count} devices")
    print(f"check-rings: {len(targets)} cells, {failed} failed")
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
