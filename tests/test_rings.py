# Guard-ring check tests

import math
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kritanh.checks.rings import link_cuts, main
from kritanh.layout.cells import build

ROOT = Path(__file__).resolve().parents[1]

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li1": (67, 20), "mcon": (67, 44), "metal1": (68, 20)}

# Ring in dbu, drawn like kritanh.layout.ring with sides as four rectangles
OUTER = (-2600, -2600, 22600, 42600)
WIDTH = 600
CUT = 170
SPACES = {"licon": 170, "mcon": 190}
UNITS_X = [2000, 5000, 8000, 11000]

# Magic's cut arrays
# Each corner holds one cut in a square of its own. Each side's array is centred in a strip that
# starts 0.47 um in from the ring's outer corners, with a border of at least 0.15 um. That border
# gives the arrays Magic drew in doublet, refpair and pair_15x4 at c30ea0c, cut for cut.
CORNER_CUT = (WIDTH - CUT) // 2
STRIP_END = 470
BORDER = 150

# Joints at a corner in build/layout at c30ea0c, along the bottom and along the left side, in nm
MAGIC_CORNERS = {
    ("doublet", "licon"): (330, 365), ("doublet", "mcon"): (390, 355),
    ("refpair", "licon"): (330, 305), ("refpair", "mcon"): (390, 315),
    ("pair_15x4", "licon"): (290, 305), ("pair_15x4", "mcon"): (330, 315),
}


def sides(outer=OUTER):
    x0, y0, x1, y1 = outer
    t = WIDTH
    # (horizontal, along from, along to, across from, across to)
    return {"bottom": (True, x0, x1, y0, y0 + t), "top": (True, x0, x1, y1 - t, y1),
            "left": (False, y0, y1, x0, x0 + t), "right": (False, y0, y1, x1 - t, x1)}


def box(horizontal, a0, a1, c0, c1):
    return db.Box(a0, c0, a1, c1) if horizontal else db.Box(c0, a0, c1, a1)


def cut_row(low, high, space, first=None, gap_at=None, gap=None):
    # centre the array in the strip between the corners as Magic does
    pitch = CUT + space
    count = (high - low - 2 * BORDER + space) // pitch
    start = low + (high - low - count * pitch + space) // 10 * 5
    last = start + (count - 1) * pitch

    # start where asked, open the gap after the cut that ends before gap_at, end on Magic's last cut
    positions = []
    position = start if first is None else first
    while position + CUT <= last:
        positions.append(position)
        after = position + pitch
        if gap_at is not None and after + CUT > gap_at and position + CUT <= gap_at:
            after = position + CUT + gap
            gap_at = None
        position = after
    return positions + [last]


def ring_shapes(gaps=(), outer=OUTER, corner=None):
    # each gap is (layer, side, where along the side, width), in dbu
    # corner maps a cut layer to (dx, dy, keep) for the lower-left corner. The bottom side's
    # cuts then start dx past the corner cut and the left side's dy above it, and the corner
    # cut itself is drawn only when keep is true.
    corner = corner or {}
    shapes = {name: [] for name in ("tap", "licon", "li1", "mcon", "metal1")}
    x0, y0, x1, y1 = outer
    for side, (horizontal, a0, a1, c0, c1) in sides(outer).items():
        inner = (a0 + WIDTH, a1 - WIDTH) if not horizontal else (a0, a1)
        for name in ("tap", "li1", "metal1"):
            shapes[name].append(box(horizontal, *inner, c0, c1))

        # place the cuts on the side's centre line, in the strip between the corner squares
        for name, space in SPACES.items():
            opened = [(at, width) for layer, place, at, width in gaps if (layer, place) == (name, side)]
            first = None
            if name in corner and side in ("bottom", "left"):
                first = a0 + CORNER_CUT + CUT + corner[name][0 if horizontal else 1]
            placed = cut_row(a0 + STRIP_END, a1 - STRIP_END, space, first, *(opened[0] if opened else (None, None)))
            shapes[name] += [box(horizontal, p, p + CUT, c0 + CORNER_CUT, c0 + CORNER_CUT + CUT) for p in placed]

    # put one cut in each corner square
    for name in SPACES:
        for x in (x0 + CORNER_CUT, x1 - CORNER_CUT - CUT):
            for y in (y0 + CORNER_CUT, y1 - CORNER_CUT - CUT):
                if (x, y) != (x0 + CORNER_CUT, y0 + CORNER_CUT) or corner.get(name, (0, 0, True))[2]:
                    shapes[name].append(db.Box(x, y, x + CUT, y + CUT))

    # cut the solid layers across a side
    for name, side, at, width in gaps:
        if name in SPACES:
            continue
        horizontal, a0, a1, c0, c1 = sides(outer)[side]
        opening = db.Region(box(horizontal, at, at + width, c0 - 10, c1 + 10))
        shapes[name] = [piece.bbox() for shape in shapes[name] for piece in (db.Region(shape) - opening).each()]
    return shapes


def draw_cell(path, name="pair", ring=True, gaps=(), units=UNITS_X, outside=(), other_at=16000,
              rotate=False, without=(), second_ring=False, corner=None, extra=()):
    layout = db.Layout()
    layout.dbu = 0.001
    place = db.Trans(db.Trans.R90) if rotate else db.Trans()
    cell = layout.create_cell(name)

    def put(layer, shape):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(place * shape)

    # draw the unit fingers, the ones left outside and a device of another size
    if units:
        put("diff", db.Box(0, 0, 14000, 40000))
    for x in units:
        put("poly", db.Box(x, -300, x + 500, 40300))
    for x, y in outside:
        put("diff", db.Box(x - 1000, y, x + 1500, y + 40000))
        put("poly", db.Box(x, y - 300, x + 500, y + 40300))
    if other_at is not None:
        put("diff", db.Box(other_at, 0, other_at + 3000, 20000))
        put("poly", db.Box(other_at + 1250, -300, other_at + 1750, 20300))

    if ring:
        for layer, shapes in ring_shapes(gaps, corner=corner).items():
            for shape in shapes if layer not in without else []:
                put(layer, shape)

    # close a second ring around the units left outside
    if second_ring:
        xs = [x for x, _ in outside]
        outer = (min(xs) - 3600, OUTER[1], max(xs) + 4100, OUTER[3])
        for layer, shapes in ring_shapes(outer=outer).items():
            for shape in shapes:
                put(layer, shape)

    # add shapes of a test's own
    for layer, shape in extra:
        put(layer, shape)
    layout.write(str(path))
    return path


def run(arguments, capsys):
    code = main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return code, output.out, output.err


def fault_line(out, cell="pair"):
    lines = [line for line in out.splitlines() if line.startswith(f"{cell}: FAIL: ")]
    assert len(lines) == 1, out
    return lines[0]


def near(line, x, y):
    # read the (x, y) um figure of a fault line
    inside = line.split(" at (")[1].split(")")[0]
    got = [float(value) for value in inside.split(",")]
    return abs(got[0] - x) <= 1.0 and abs(got[1] - y) <= 1.0


# good rings
def test_good_ring_passes(tmp_path, capsys):
    path = draw_cell(tmp_path / "pair.gds")
    code, out, err = run([path], capsys)
    assert code == 0 and err == ""
    assert out.splitlines() == [
        f"pair: reading {path}",
        "pair: pass, tap, licon, li1, mcon and metal1 rings close around 4 devices",
        "check-rings: 1 cells, 0 failed",
    ]
    print("rings: good ring passes with 4 devices")


def test_rotated_ring_passes(tmp_path, capsys):
    path = draw_cell(tmp_path / "pair.gds", rotate=True)
    code, out, _ = run([path], capsys)
    assert code == 0 and "close around 4 devices" in out
    print("rings: cell turned by 90 degrees passes with 4 devices")


# gaps in the solid layers
@pytest.mark.parametrize("layer", ["tap", "li1", "metal1"])
@pytest.mark.parametrize("side, at, x, y", [("bottom", 9000, 9.0, -2.6), ("left", 20000, -2.6, 20.0)])
def test_solid_gap_one_grid_step(tmp_path, capsys, layer, side, at, x, y):
    path = draw_cell(tmp_path / "pair.gds", gaps=[(layer, side, at, 5)])
    code, out, _ = run([path], capsys)
    line = fault_line(out)
    assert code == 1
    assert f"the {layer} ring has a gap at" in line and near(line, x, y), line
    print(f"rings: 0.005 um gap in {layer} on the {side} side reported as: {line}")


# gaps in the cut layers, either side of the 0.45 um limit
@pytest.mark.parametrize("layer", ["licon", "mcon"])
@pytest.mark.parametrize("gap, fails", [(450, False), (455, True)])
def test_cut_gap_limit(tmp_path, capsys, layer, gap, fails):
    path = draw_cell(tmp_path / "pair.gds", gaps=[(layer, "bottom", 9000, gap)])
    code, out, _ = run([path], capsys)
    if fails:
        line = fault_line(out)
        assert code == 1
        assert f"the {layer} ring has a gap at" in line and near(line, 9.0, -2.6), line
    else:
        assert code == 0, out
        line = out.splitlines()[1]
    print(f"rings: {gap / 1000:.3f} um {layer} gap {'rejected' if fails else 'accepted'}: {line}")


# corners as Magic draws them
@pytest.mark.parametrize("cell, layer", sorted(MAGIC_CORNERS))
def test_magic_corner_passes(tmp_path, capsys, cell, layer):
    dx, dy = MAGIC_CORNERS[cell, layer]
    path = draw_cell(tmp_path / "pair.gds", corner={layer: (dx, dy, True)})
    code, out, _ = run([path], capsys)
    assert code == 0, out
    print(f"rings: {cell}'s {layer} corner, {dx / 1000:.3f} and {dy / 1000:.3f} um from the corner cut, passes")


# the same corners without their corner cut
# Across refpair's and pair_15x4's licon corners the cuts left lie 0.449 and 0.421 um apart, inside
# the limit, so those two rings pass without the corner cut.
CORNER_MISS = pytest.mark.xfail(raises=AssertionError, strict=True,
                                reason="misses:rings_licon_corner_cut, the cuts left lie within 0.45 um")


@pytest.mark.parametrize("cell, layer", [
    ("doublet", "licon"),
    ("doublet", "mcon"),
    pytest.param("refpair", "licon", marks=CORNER_MISS),
    ("refpair", "mcon"),
    pytest.param("pair_15x4", "licon", marks=CORNER_MISS),
    ("pair_15x4", "mcon"),
])
def test_missing_corner_cut(tmp_path, capsys, cell, layer):
    dx, dy = MAGIC_CORNERS[cell, layer]
    path = draw_cell(tmp_path / "pair.gds", corner={layer: (dx, dy, False)})
    code, out, _ = run([path], capsys)
    across = math.hypot(dx, dy) / 1000
    print(f"rings: {cell}'s {layer} corner without its cut, {across:.3f} um across, exit {code}")
    line = fault_line(out)
    assert code == 1 and f"the {layer} ring has a gap at" in line and near(line, -2.3, -2.3), line


# diagonal joints either side of the limit, with no corner cut
@pytest.mark.parametrize("layer", ["licon", "mcon"])
@pytest.mark.parametrize("dx, dy, fails", [
    (318, 318, False), (322, 322, True),
    (270, 360, False), (360, 270, False),
    (273, 364, True), (364, 273, True),
])
def test_diagonal_joint_limit(tmp_path, capsys, layer, dx, dy, fails):
    path = draw_cell(tmp_path / "pair.gds", corner={layer: (dx, dy, False)})
    code, out, _ = run([path], capsys)
    across = math.hypot(dx, dy) / 1000
    if fails:
        line = fault_line(out)
        assert code == 1
        assert f"the {layer} ring has a gap at" in line and near(line, -2.3, -2.3), line
    else:
        assert code == 0, out
        line = out.splitlines()[1]
    print(f"rings: {layer} joint {dx} by {dy} nm ({across:.4f} um) {'rejected' if fails else 'accepted'}: {line}")


# cuts linked through the grid, against every pair
def test_links_match_every_pair():
    draw = random.Random(11)
    boxes = []
    for _ in range(400):
        x, y = draw.randrange(-4000, 4000, 5), draw.randrange(-4000, 4000, 5)
        boxes.append(db.Box(x, y, x + draw.choice([170, 170, 190, 2000]), y + 170))
    boxes += [db.Box(9000, 0, 9170, 170), db.Box(9620, 0, 9790, 170),
              db.Box(12000, 0, 12170, 170), db.Box(12621, 0, 12791, 170),
              db.Box(15000, 0, 15170, 170), db.Box(15440, 530, 15610, 700),
              db.Box(18000, 0, 18170, 170), db.Box(18443, 534, 18613, 704)]
    _, covers = link_cuts(boxes, 450)
    expected = []
    for first, a in enumerate(boxes):
        for b in boxes[first + 1:]:
            dx = max(0, a.left - b.right, b.left - a.right)
            dy = max(0, a.bottom - b.top, b.bottom - a.top)
            if math.hypot(dx, dy) <= 450:
                expected.append(a + b)
    got = sorted(str(polygon.bbox()) for polygon in covers.each())
    assert got == sorted(str(pair) for pair in expected)
    assert "(9000,0;9790,170)" in got and "(12000,0;12791,170)" not in got
    assert "(15000,0;15610,700)" in got and "(18000,0;18613,704)" not in got
    print(f"rings: {len(got)} links among {len(boxes)} cuts, the same as testing every pair")


# the first of two gaps, lowest and then leftmost
@pytest.mark.parametrize("first, second, x, y", [
    (("bottom", 4000), ("bottom", 16000), 4.0, -2.6),
    (("bottom", 16000), ("bottom", 4000), 4.0, -2.6),
    (("left", 3000), ("bottom", 16000), 16.0, -2.6),
    (("bottom", 16000), ("left", 3000), 16.0, -2.6),
    (("left", 20000), ("right", 20000), -2.6, 20.0),
    (("right", 20000), ("left", 20000), -2.6, 20.0),
])
def test_two_gaps_first_reported(tmp_path, capsys, first, second, x, y):
    path = draw_cell(tmp_path / "pair.gds", gaps=[("metal1", *first, 5), ("metal1", *second, 5)])
    code, out, _ = run([path], capsys)
    line = fault_line(out)
    assert code == 1 and "metal1 ring has a gap" in line and near(line, x, y), line
    print(f"rings: gaps at {first} and {second} reported as: {line}")


# devices left out of the ring
@pytest.mark.parametrize("outside, x, y", [
    ([(30000, 0)], 30.25, 20.0),
    ([(30000, 5000), (35000, -5000)], 35.25, 15.0),
    ([(35000, -5000), (30000, 5000)], 35.25, 15.0),
    ([(30000, 0), (35000, 0)], 30.25, 20.0),
    ([(35000, 0), (30000, 0)], 30.25, 20.0),
])
def test_device_left_out(tmp_path, capsys, outside, x, y):
    path = draw_cell(tmp_path / "pair.gds", outside=outside)
    code, out, _ = run([path], capsys)
    line = fault_line(out)
    assert code == 1 and "the tap ring leaves out the device at" in line and near(line, x, y), line
    print(f"rings: units outside at {outside} reported as: {line}")


# the ring holding the most devices is the pair's, wherever it lies
@pytest.mark.parametrize("xs, x", [
    ([30000], 30.25),
    ([-9000], -8.75),
    ([30000 + 3000 * n for n in range(5)], 2.25),
    ([-21000 + 3000 * n for n in range(5)], 2.25),
])
def test_ring_with_most_devices(tmp_path, capsys, xs, x):
    path = draw_cell(tmp_path / "pair.gds", outside=[(position, 0) for position in xs], second_ring=True)
    code, out, _ = run([path], capsys)
    line = fault_line(out)
    assert code == 1 and "the tap ring leaves out the device at" in line and near(line, x, 20.0), line
    print(f"rings: {len(xs)} unit(s) in a second ring reported as: {line}")


def test_no_ring(tmp_path, capsys):
    path = draw_cell(tmp_path / "pair.gds", ring=False)
    code, out, _ = run([path], capsys)
    line = fault_line(out)
    assert code == 1
    assert line == "pair: FAIL: no tap ring around the pair's 4 devices (first at (2.250, 20.000) um)"
    print(f"rings: cell without a ring reported as: {line}")


@pytest.mark.parametrize("layer", ["licon", "li1", "mcon", "metal1"])
def test_one_layer_missing(tmp_path, capsys, layer):
    path = draw_cell(tmp_path / "pair.gds", without=[layer])
    code, out, _ = run([path], capsys)
    line = fault_line(out)
    assert code == 1
    assert line == f"pair: FAIL: no {layer} ring around the pair's 4 devices (first at (2.250, 20.000) um)"
    print(f"rings: ring without {layer} reported as: {line}")


# the unit size
def test_other_size_outside_ignored(tmp_path, capsys):
    path = draw_cell(tmp_path / "pair.gds", other_at=30000)
    code, out, _ = run([path], capsys)
    assert code == 0 and "close around 4 devices" in out
    print("rings: a 20 x 0.5 um gate outside the ring is ignored")


def test_no_unit_gate(tmp_path, capsys):
    path = draw_cell(tmp_path / "pair.gds", units=[])
    code, out, _ = run([path], capsys)
    assert code == 1 and fault_line(out) == "pair: FAIL: no gate of 40 x 0.5 um"
    print("rings: cell without a 40 x 0.5 um gate rejected")


@pytest.mark.parametrize("width, length, count", [("20", "0.5", 1), ("0.5", "20", 1), ("20", "0.505", 0)])
def test_gate_option(tmp_path, capsys, width, length, count):
    path = draw_cell(tmp_path / "pair.gds", units=[])
    code, out, _ = run(["--gate", width, length, path], capsys)
    if count:
        assert code == 0 and f"close around {count} devices" in out
    else:
        assert code == 1 and fault_line(out) == f"pair: FAIL: no gate of {width} x {length} um"
    print(f"rings: --gate {width} {length} finds {count} gate(s)")


# inputs that cannot be checked
def test_missing_gds(tmp_path, capsys):
    code, out, err = run([tmp_path / "absent.gds"], capsys)
    assert code == 2 and "rings: error: " in err and "file not found" in err
    assert "check-rings: 1 cells, 1 failed" in out
    print("rings: missing GDS rejected")


@pytest.mark.parametrize("content", [b"", b"GDS? not really\x00\x01\x02" * 8])
def test_unreadable_gds(tmp_path, capsys, content):
    path = tmp_path / "pair.gds"
    path.write_bytes(content)
    code, out, err = run([path], capsys)
    assert code == 2 and err.startswith("rings: error: ") and "cannot be read" in err
    assert "pass" not in out
    print(f"rings: {len(content)}-byte garbage file rejected")


def test_truncated_gds(tmp_path, capsys):
    path = draw_cell(tmp_path / "pair.gds")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    code, out, err = run([path], capsys)
    assert code == 2 and err.startswith("rings: error: ")
    assert "pass" not in out
    print("rings: GDS cut in half rejected")


def test_cell_not_in_gds(tmp_path, capsys):
    path = draw_cell(tmp_path / "pair.gds")
    code, out, err = run([f"{path}:nokit"], capsys)
    assert code == 2 and "no cell nokit" in err
    print("rings: absent cell rejected")


@pytest.mark.parametrize("arguments, message", [
    ([], "no layout given"),
    (["--gate", "40"], "--gate needs"),
    (["--gate", "40", "x", "a.gds"], "--gate needs"),
    (["--gate", "40", "0.502", "a.gds"], "grid"),
    (["--gate", "-40", "0.5", "a.gds"], "grid"),
    (["--verbose", "a.gds"], "unknown option"),
    (["--helpme", "a.gds"], "unknown option"),
    (["-x", "a.gds"], "unknown option"),
    (["a.gds:"], "expected LAYOUT.gds"),
])
def test_bad_arguments(capsys, arguments, message):
    code, out, err = run(arguments, capsys)
    assert code == 2 and out == "" and err.startswith("rings: error: ") and message in err
    print(f"rings: arguments {arguments} rejected")


# a ring drawn by Magic
def pair_ring(layout, cell):
    tap = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["tap"]))).merged()
    rings = [polygon for polygon in tap.each() if polygon.holes()]
    if len(rings) != 1:
        raise RuntimeError(f"{len(rings)} tap shapes with holes in pair_15x4")
    return rings[0]


@pytest.fixture(scope="module")
def magic_pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("magic")
    print("rings: drawing pair_15x4 with Magic")
    build("pair_15x4", folder)
    return folder / "pair_15x4.gds"


def test_magic_pair_passes(capsys, magic_pair):
    code, out, _ = run([magic_pair], capsys)
    assert code == 0 and "pair_15x4: pass" in out and "close around 21 devices" in out, out
    print("rings: pair_15x4 from Magic passes with 21 devices")


def test_magic_pair_like_synthetic(magic_pair):
    layout = db.Layout()
    layout.read(str(magic_pair))
    cell = layout.cell("pair_15x4")
    ring = pair_ring(layout, cell)
    outer = ring.bbox()
    drawn = ring_shapes(outer=(outer.left, outer.bottom, outer.right, outer.top))
    for layer in SPACES:
        cuts = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).inside(db.Region(ring))
        assert sorted(map(str, (p.bbox() for p in cuts.each()))) == sorted(map(str, drawn[layer])), layer
        print(f"rings: pair_15x4's {len(drawn[layer])} {layer} ring cuts sit where the synthetic ring puts them")


@pytest.mark.parametrize("layer", [pytest.param("licon", marks=CORNER_MISS), "mcon"])
def test_magic_pair_missing_corner_cut(tmp_path, capsys, magic_pair, layer):
    layout = db.Layout()
    layout.read(str(magic_pair))
    cell = layout.cell("pair_15x4")
    corner = pair_ring(layout, cell).bbox().p1

    # delete the cut nearest the ring's lower-left corner
    # Raise rather than assert when no cut is that close, so that a changed ring is not taken for the listed miss.
    shapes = cell.shapes(layout.layer(*LAYERS[layer]))
    nearest = min(shapes.each(), key=lambda shape: shape.bbox().center().distance(corner))
    if nearest.bbox().center().distance(corner) > 500:
        raise RuntimeError(f"no {layer} cut within 0.5 um of the ring's corner, nearest {nearest.bbox()}")
    shapes.erase(nearest)
    path = tmp_path / "pair_15x4.gds"
    layout.write(str(path))

    code, out, _ = run([path], capsys)
    x, y = corner.x * layout.dbu, corner.y * layout.dbu
    print(f"rings: pair_15x4 without the {layer} cut nearest its ring corner at ({x:.3f}, {y:.3f}) um, exit {code}")
    line = fault_line(out, "pair_15x4")
    assert code == 1 and f"the {layer} ring has a gap at" in line and near(line, x + 0.3, y + 0.3), line


def test_cut_not_rectangle(tmp_path, capsys):
    shape = db.Polygon([db.Point(x, y) for x, y in [(30000, 0), (30340, 0), (30340, 170), (30170, 170),
                                                    (30170, 340), (30000, 340)]])
    path = draw_cell(tmp_path / "pair.gds", extra=[("licon", shape)])
    code, out, err = run([path], capsys)
    assert code == 2 and "the licon cut at (30.170, 0.170) um is not a rectangle" in err, err
    assert "pass" not in out
    print("rings: an L-shaped licon cut cannot be checked, exit 2")


# several cells
@pytest.mark.parametrize("good_first", [True, False])
def test_good_and_bad_cells(tmp_path, capsys, good_first):
    good = draw_cell(tmp_path / "good.gds", name="good")
    bad = draw_cell(tmp_path / "bad.gds", name="bad", gaps=[("li1", "bottom", 9000, 5)])
    code, out, _ = run([good, bad] if good_first else [bad, good], capsys)
    assert code == 1
    assert "good: pass" in out and "bad: FAIL: the li1 ring has a gap" in out
    assert out.splitlines()[-1] == "check-rings: 2 cells, 1 failed"
    print(f"rings: good and bad cells, good {'first' if good_first else 'second'}, exit 1")


@pytest.mark.parametrize("missing_first", [True, False])
def test_cell_after_error_reported(tmp_path, capsys, missing_first):
    good = draw_cell(tmp_path / "good.gds", name="good")
    arguments = [f"{good}:nokit", good] if missing_first else [good, f"{good}:nokit"]
    code, out, err = run(arguments, capsys)
    assert code == 2 and "no cell nokit" in err and "good: pass" in out
    assert out.splitlines()[-1] == "check-rings: 2 cells, 1 failed"
    print(f"rings: good cell reported {'after' if missing_first else 'before'} an absent one, exit 2")


@pytest.mark.parametrize("option", ["--help", "-h"])
def test_help(capsys, option):
    code, out, err = run([option], capsys)
    assert code == 0 and err == ""
    assert out.startswith("usage: python -m kritanh.checks.rings [--gate W L] LAYOUT.gds[:CELL] ...\n")
    assert "(40 by 0.5 unless --gate is given)" in out and "up to 0.45 um apart" in out
    print(f"rings: {option} prints the usage and exits 0")


def test_module_entry_point(tmp_path):
    good = draw_cell(tmp_path / "pair.gds")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "kritanh.checks.rings"]
    result = subprocess.run(command + [str(good)], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode == 0 and result.stdout.endswith("check-rings: 1 cells, 0 failed\n")
    result = subprocess.run(command + [str(tmp_path / "absent.gds")], capture_output=True, text=True,
                            env=environment, cwd=tmp_path)
    assert result.returncode == 2 and result.stderr.startswith("rings: error: ")
    result = subprocess.run(command + ["--help"], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode == 0 and result.stdout.startswith("usage: ")
    print("rings: python -m kritanh.checks.rings exits 0 on a good cell and on --help, 2 on a missing file")
