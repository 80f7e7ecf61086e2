# Guard-ring check

import sys
from pathlib import Path

import klayout.db as db

from kritanh.layout.cells import UNIT

GRID_UM = 0.005

POLY = (66, 20)
DIFF = (65, 20)

# Allowed gaps in um, edge to edge
# The cut layers may open by 0.45 um. Magic's rings in build/layout at 6f37a6d space their
# cuts 0.17 (licon) and 0.19 um (mcon) along a side and at most 0.33 and 0.37 um where two
# sides join, while one missing cut in mid-side leaves 0.51 (licon) or 0.55 um (mcon).
LAYERS = [
    ("tap", (65, 44), 0.0),
    ("licon", (66, 44), 0.45),
    ("li1", (67, 20), 0.0),
    ("mcon", (67, 44), 0.45),
    ("metal1", (68, 20), 0.0),
]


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


def check_layer(shapes, gates, name, dbu):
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
    # Shapes that touch a gate are taken for device wiring and left out of the ring's
    # outline, because grown contacts on the fingers merge into wide shapes across the row.
    missing = f"no {name} ring around the pair's {len(gates)} devices (first at {where(first(gates), dbu)})"
    hull = devices.bbox()
    parts = db.Region([p for p in shapes.each() if p.bbox().overlaps(hull)]).not_interacting(devices)
    box = parts.bbox()
    if parts.is_empty() or not hull.inside(box):
        return missing
    band = db.Region(box.enlarged(-1, -1)) - db.Region(box.enlarged(-2, -2))
    gaps = band - shapes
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

    # grow each cut by half the allowed gap
    # Sizing mode 2 keeps right-angle corners, so a grown cut stays a square.
    for name, layer, gap in LAYERS:
        shapes = region(layout, cell, layer)
        grow = round(gap / dbu) // 2
        if grow:
            shapes = shapes.sized(grow, 2)
        fault = check_layer(shapes.merged(), gates, name, dbu)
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


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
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
