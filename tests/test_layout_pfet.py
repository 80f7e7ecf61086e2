# pfet layout tests

import re

import pytest

from kritanh.layout import cells, rows
from kritanh.layout.devices import Mos, Resistor, footprint_from_shapes
from kritanh.layout.magic import LayoutError, MagicError, MagicScript
from kritanh.layout.primitives import CascodeMirror, CascodeMirrorP
from kritanh.layout.ring import WELL_OVERLAP
from test_layout import fake_probe

UNIT = cells.MIRROR_P
CASCODE = cells.CASCODE_P
BIAS = cells.BIAS_P


def painted(script):
    """Every painted box of a script as (layer, (x0, y0, x1, y1)) in um."""
    shapes = []
    box = None
    for line in script.lines:
        match = re.fullmatch(r"box values (-?\d+) (-?\d+) (-?\d+) (-?\d+)", line)
        if match:
            box = tuple(int(value) / 200 for value in match.groups())
        elif line.startswith("paint "):
            shapes.append((line.split()[1], box))
    return shapes


def boxes(shapes, layer):
    return [box for name, box in shapes if name == layer]


def covers(outer, inner):
    return (outer[0] <= inner[0] + 1e-9 and outer[1] <= inner[1] + 1e-9
            and outer[2] >= inner[2] - 1e-9 and outer[3] >= inner[3] - 1e-9)


def spacing(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def bound(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def draw_fake(plan, monkeypatch, name="cell"):
    monkeypatch.setattr(rows, "probe", fake_probe)
    script = MagicScript(name)
    outline, ports, _ = rows.draw(plan, script)
    return script, painted(script), ports


def pfet_group(net=None, rows_count=1):
    device = Mos("pfet_01v8", 4, 1)
    row = rows.Row([rows.Finger(device, f"M{index}", gate="g", left="vdd", right="d") for index in range(2)])
    return rows.Group([row] * rows_count, ring_kind="n", ring_net=net)


def nfet_group():
    device = Mos("nfet_01v8", 4, 1)
    return rows.Group([rows.Row([rows.Finger(device, "MN", gate="g", left="vss", right="d")])])


def ring_tied(shapes, ring_outer, spine_x):
    # A via1 in the ring's bottom right corner, a metal2 track to the spine and a via2 on the spine
    x = ring_outer[2] - rows.RING_TAP / 2
    y = ring_outer[1] + rows.RING_TAP / 2
    via1 = any(abs((b[0] + b[2]) / 2 - x) < 1e-6 and abs((b[1] + b[3]) / 2 - y) < 1e-6
               for b in boxes(shapes, "via1"))
    track = any(b[0] <= x and b[2] >= spine_x and b[1] <= y <= b[3] for b in boxes(shapes, "metal2"))
    via2 = any(abs((b[0] + b[2]) / 2 - spine_x) < 1e-6 and abs((b[1] + b[3]) / 2 - y) < 1e-6
               for b in boxes(shapes, "via2"))
    return via1 and track and via2


# Parameter checks

@pytest.mark.parametrize("unit, cascode, name", [
    (Mos("nfet_01v8", 20, 2), CASCODE, "unit"),
    (UNIT, Mos("nfet_01v8", 10, 0.5), "cascode"),
    (UNIT, Mos("nfet_01v8_lvt", 10, 0.5), "cascode"),
    (Resistor("res_xhigh_po_0p35", 2.5), CASCODE, "unit"),
])
def test_mirror_p_refuses_a_non_pfet(unit, cascode, name):
    print(f"layout: pfet mirror with a {name} of {getattr(unit if name == 'unit' else cascode, 'model')} refused")
    with pytest.raises(LayoutError, match=f"^{name} must be a pfet"):
        CascodeMirrorP(unit, cascode, BIAS, [1, 2])


def test_mirror_p_bias_must_be_a_resistor():
    print("layout: pfet mirror biased by a pfet refused")
    with pytest.raises(LayoutError, match="^bias must be a resistor"):
        CascodeMirrorP(UNIT, CASCODE, CASCODE, [1, 2])


@pytest.mark.parametrize("ratios, word", [
    ([1, 0], r"ratios\[1\]"), ([0, 1], r"ratios\[0\]"), ([1, -2], r"ratios\[1\]"), ([1.5, 2], r"ratios\[0\]"),
    ([1, "2"], r"ratios\[1\]"), ([True, 2], r"ratios\[0\]"), ([], "ratios must be a list"),
    (2, "ratios must be a list"),
])
def test_mirror_p_ratio_checks(ratios, word):
    print(f"layout: pfet mirror ratios {ratios!r} refused")
    with pytest.raises(LayoutError, match=word):
        CascodeMirrorP(UNIT, CASCODE, BIAS, ratios)


@pytest.mark.parametrize("changes, word", [
    ({"outputs": ["out1"]}, "outputs must name one net"),
    ({"vdd": "vss"}, "vss repeats the net 'vss' of vdd"),
    ({"outputs": ["out1", "iin"]}, r"outputs\[1\] repeats the net 'iin' of input_net"),
    ({"outputs": ["out1", "out1"]}, r"outputs\[1\] repeats"),
    ({"vdd": ""}, "vdd must name a net"),
    ({"input_net": None}, "input_net must name a net"),
    ({"dummies": 0}, "dummies"),
    ({"dummies": 1.0}, "dummies"),
])
def test_mirror_p_net_and_dummy_checks(changes, word):
    print(f"layout: pfet mirror with {changes} refused")
    with pytest.raises(LayoutError, match=word):
        CascodeMirrorP(UNIT, CASCODE, BIAS, [1, 2], **changes)


def test_lvt_length_limit():
    print("layout: pfet_01v8_lvt at L = 0.35 um accepted, 0.345 um refused")
    Mos("pfet_01v8_lvt", 10, 0.35)
    with pytest.raises(LayoutError, match="L = 0.345"):
        Mos("pfet_01v8_lvt", 10, 0.345)


@pytest.mark.parametrize("changes, word", [
    ({"ring_kind": "x"}, "ring_kind must be 'p' or 'n'"),
    ({"ring_kind": "N"}, "ring_kind must be 'p' or 'n'"),
    ({"ring_kind": "n", "ring": False}, "needs ring = True"),
    ({"ring_net": ""}, "ring_net must name a net"),
    ({"ring_net": 3}, "ring_net must name a net"),
])
def test_group_ring_checks(changes, word):
    print(f"layout: group with {changes} refused")
    with pytest.raises(LayoutError, match=word):
        rows.Group([], **changes)


def test_well_group_refuses_taps_and_nfets(monkeypatch):
    print("layout: a tap column and an nfet in an n-ring group refused")
    group = pfet_group("vdd")
    group.rows[0].fingers.append(rows.tap("TAP0", "vdd"))
    with pytest.raises(LayoutError, match="tap column TAP0"):
        draw_fake(rows.Plan(groups=[group], ports=["vdd", "g", "d"]), monkeypatch)
    group = pfet_group("vdd")
    group.rows[0].fingers.append(rows.Finger(Mos("nfet_01v8", 4, 1), "MN", gate="g", left="vdd", right="d"))
    with pytest.raises(LayoutError, match="nfet MN"):
        draw_fake(rows.Plan(groups=[group], ports=["vdd", "g", "d"]), monkeypatch)


# Footprints

def test_pfet_footprint_reads_pdiff_not_the_well():
    print("layout: a pfet footprint takes its body from pdiff and its bbox from the well")
    shapes = {
        "nwell": [(-0.97, -2.49, 0.97, 2.32)],
        "pdiff": [(-0.79, -2.18, -0.5, 1.82), (0.5, -2.18, 0.79, 1.82)],
        "pdiffc": [(-0.73, -2.12, -0.56, 1.76)],
        "metal1": [(-0.46, 2.02, 0.46, 2.24), (-0.76, -2.18, -0.53, 1.82), (0.53, -2.18, 0.76, 1.82)],
    }
    fp = footprint_from_shapes(Mos("pfet_01v8", 4, 1), shapes)
    assert fp.body == (-0.79, -2.18, 0.79, 1.82)
    assert fp.bbox == (-0.97, -2.49, 0.97, 2.32)
    assert fp.terminals["gate"] == (-0.46, 2.02, 0.46, 2.24)
    assert fp.terminals["left"] == (-0.76, -2.18, -0.53, 1.82)
    assert fp.terminals["right"] == (0.53, -2.18, 0.76, 1.82)


def test_pfet_footprint_without_diffusion_fails():
    print("layout: a pfet footprint with only a well fails")
    with pytest.raises(MagicError, match="no shape"):
        footprint_from_shapes(Mos("pfet_01v8", 4, 1), {"nwell": [(-1, -1, 1, 1)], "metal1": [(0, 0, 1, 1)]})


# n-ring groups

def test_mirror_p_well_and_ties(monkeypatch):
    print("layout: mirror_p paints one well over its n ring and ties both rings to their spines")
    _, shapes, ports = draw_fake(cells.mirror_p(), monkeypatch, "mirror_p")
    nsub = bound(boxes(shapes, "nsubdiff"))
    psub = bound(boxes(shapes, "psubdiff"))
    grown = (nsub[0] - WELL_OVERLAP, nsub[1] - WELL_OVERLAP, nsub[2] + WELL_OVERLAP, nsub[3] + WELL_OVERLAP)
    wells = boxes(shapes, "nwell")
    assert any(covers(box, grown) for box in wells), "no nwell box covers the n ring"
    assert all(covers(grown, box) for box in wells), "nwell reaches out of the n ring"
    assert spacing(bound(wells), psub) >= 0.13
    assert ring_tied(shapes, nsub, (ports["vdd"][0] + ports["vdd"][2]) / 2)
    assert ring_tied(shapes, psub, (ports["vss"][0] + ports["vss"][2]) / 2)
    assert not ring_tied(shapes, nsub, (ports["vss"][0] + ports["vss"][2]) / 2)


def test_ring_net_defaults_to_the_plan(monkeypatch):
    print("layout: an n ring with no net of its own is tied to the plan's ring net")
    plan = rows.Plan(groups=[pfet_group(None)], ports=["vdd", "g", "d"], ring_net="vdd")
    _, shapes, ports = draw_fake(plan, monkeypatch)
    nsub = bound(boxes(shapes, "nsubdiff"))
    assert ring_tied(shapes, nsub, (ports["vdd"][0] + ports["vdd"][2]) / 2)
    assert not boxes(shapes, "psubdiff")


def test_ring_net_loose_is_refused(monkeypatch):
    print("layout: an n ring on a loose port refused")
    plan = rows.Plan(groups=[pfet_group("vdd")], ports=["vdd", "g", "d"], loose=["vdd"])
    with pytest.raises(LayoutError, match="loose port vdd"):
        draw_fake(plan, monkeypatch)


@pytest.mark.parametrize("kinds", [("n", "n"), ("n", "p"), ("p", "n")])
def test_stacked_wells_keep_their_spacing(monkeypatch, kinds):
    print(f"layout: groups {kinds[0]} under {kinds[1]} keep nwell and p+ tap spacing")
    groups = [pfet_group("vdd") if kind == "n" else nfet_group() for kind in kinds]
    plan = rows.Plan(groups=groups, ports=["vdd", "g", "d"] + (["vss"] if "p" in kinds else []))
    _, shapes, _ = draw_fake(plan, monkeypatch)
    wells = boxes(shapes, "nwell")
    if kinds == ("n", "n"):
        lower = bound([b for b in wells if b[3] < bound(wells)[3] / 2])
        upper = bound([b for b in wells if b[1] > bound(wells)[3] / 2])
        assert spacing(lower, upper) >= rows.NWELL_SPACE
    else:
        assert spacing(bound(wells), bound(boxes(shapes, "psubdiff"))) >= 0.13


@pytest.mark.parametrize("lower, upper", [("p", "p"), ("n", "p"), ("p", "n"), ("n", "n")])
def test_group_gap(lower, upper):
    print(f"layout: gap between a {lower} and a {upper} group")
    groups = [rows.Group([], ring_kind=lower), rows.Group([], ring_kind=upper)]
    gap = rows.group_gap(*groups)
    assert gap >= rows.GROUP_GAP
    wells = [lower, upper].count("n")
    if wells:
        assert gap >= wells * WELL_OVERLAP + rows.NWELL_SPACE
    assert rows.group_gap(groups[0], None) == rows.group_gap(None, groups[0])


def test_group_gap_grows_past_the_well_rule(monkeypatch):
    print("layout: a smaller group gap grows for two facing wells and stays for p rings")
    monkeypatch.setattr(rows, "GROUP_GAP", 1.0)
    n, p = rows.Group([], ring_kind="n"), rows.Group([], ring_kind="p")
    assert rows.group_gap(n, n) == pytest.approx(2 * WELL_OVERLAP + rows.NWELL_SPACE)
    assert rows.group_gap(n, p) == pytest.approx(WELL_OVERLAP + rows.NWELL_SPACE)
    assert rows.group_gap(p, p) == 1.0


def test_lvt_mirror_draws(monkeypatch):
    print("layout: a pfet_01v8_lvt mirror draws in its n ring")
    mirror = CascodeMirrorP(Mos("pfet_01v8_lvt", 20, 2), Mos("pfet_01v8_lvt", 10, 0.5), BIAS, [1, 3],
                            outputs=["a", "b"], vdd="avdd", vss="avss")
    plan = rows.Plan(groups=mirror.groups(), ports=["iin", "a", "b", "avdd", "avss"], ring_net="avss")
    _, shapes, ports = draw_fake(plan, monkeypatch)
    nsub = bound(boxes(shapes, "nsubdiff"))
    assert ring_tied(shapes, nsub, (ports["avdd"][0] + ports["avdd"][2]) / 2)


def test_mirror_p_fingers():
    print("layout: mirror_p dummies sit on vdd and the diode branch is whole")
    well, substrate = CascodeMirrorP(UNIT, CASCODE, BIAS, [1, 2]).groups()
    bottom, top = well.rows
    assert [f.name.startswith("TD") for f in bottom.fingers] == [True, False, False, False, False, True]
    dummies = [f for f in bottom.fingers + top.fingers if f.name.startswith("TD")]
    assert all(f.gate == f.left == f.right == "vdd" for f in dummies)
    assert sorted(f.right for f in top.fingers if not f.name.startswith("TD")) == ["out1", "out2", "out2", "t_gate"]
    assert all(f.left == "vdd" for f in bottom.fingers)
    assert (well.ring_kind, well.ring_net, substrate.ring_kind, substrate.ring_net) == ("n", "vdd", "p", "vss")
    resistor = substrate.rows[0].fingers[0]
    assert (resistor.gate, resistor.right) == ("iin", "t_gate")


def test_mirror_n_keeps_its_p_ring():
    print("layout: the nfet mirror keeps one p ring on its own vss")
    group = CascodeMirror(cells.MIRROR, cells.CASCODE, cells.BIAS, [1, 2]).group()
    assert (group.ring, group.ring_kind, group.ring_net) == (True, "p", "vss")


def test_mirror_p_builds(tmp_path):
    print("layout: mirror_p drawn by Magic")
    width, height = cells.build("mirror_p", tmp_path)
    assert (tmp_path / "mirror_p.gds").stat().st_size > 0
    layers = set(re.findall(r"^<< (\w+) >>", (tmp_path / "mirror_p.mag").read_text(), re.M))
    assert {"nwell", "nsubdiff", "psubdiff", "metal3"} <= layers
    assert 10 < width < 80 and 10 < height < 120
