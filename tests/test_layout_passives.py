# Resistor array tests


import pytest

from kritanh.layout import cells, rows
from kritanh.layout.devices import Mos, Resistor
from kritanh.layout.magic import LayoutError, MagicScript, UNITS_PER_UM
from kritanh.layout.passives import ResistorArray
from test_layout import fake_probe


UNIT = Resistor("res_xhigh_po_0p69", 2)


def placed(script):
    # Read each instance's origin back from the Magic script
    spots = {}
    lines = script.text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith("identify "):
            x, y = lines[index - 2].split()[2:4]
            spots[line.split()[1]] = (int(x) / UNITS_PER_UM, int(y) / UNITS_PER_UM)
    return spots


# Parameter checks

@pytest.mark.parametrize("segments", [0, -1, 2.5, "4", True, None])
def test_segments_must_be_a_positive_whole_number(segments):
    print(f"passives: segments={segments!r} refused")
    with pytest.raises(LayoutError, match="^segments must be a positive whole number"):
        ResistorArray(segments, UNIT)


def test_one_segment_is_accepted():
    print("passives: one segment accepted, ends on its two terminals")
    array = ResistorArray(1, UNIT)
    assert array.chain() == [("ra", "rb")]
    assert array.inner_nets() == []


@pytest.mark.parametrize("unit", [Mos("nfet_01v8", 4, 1), None, "res_xhigh_po_0p69"])
def test_unit_must_be_a_poly_resistor(unit):
    print(f"passives: unit {unit!r} refused")
    with pytest.raises(LayoutError, match="^unit must be a res_xhigh_po or res_high_po Resistor"):
        ResistorArray(4, unit)


@pytest.mark.parametrize("unit", [Resistor("res_high_po_0p35", 2), Resistor("res_xhigh_po_0p35", 2)])
def test_either_poly_kind_is_accepted(unit):
    print(f"passives: equal {unit.model} segments accepted")
    assert ResistorArray(2, unit).units == [unit, unit]


# Composite chains

HIGH = Resistor("res_high_po_0p35", 2.3)
XHIGH = Resistor("res_xhigh_po_0p69", 0.7)
PARTS = [(2, HIGH), (1, XHIGH), (2, HIGH)]


@pytest.mark.parametrize("segments, unit, word", [
    ([], None, r"^segments must hold at least one \(count, unit\) part"),
    ([(2, HIGH), HIGH], None, r"^segments\[1\] must be a \(count, unit\) pair"),
    ([(2, HIGH, 1)], None, r"^segments\[0\] must be a \(count, unit\) pair"),
    ([(0, HIGH)], None, r"^segments\[0\] count must be a positive whole number, got 0"),
    ([(1, HIGH), (1.5, XHIGH)], None, r"^segments\[1\] count must be a positive whole number"),
    ([(1, HIGH), (True, XHIGH)], None, r"^segments\[1\] count must be a positive whole number"),
    ([(1, Mos("nfet_01v8", 4, 1))], None, r"^segments\[0\] unit must be a res_xhigh_po or res_high_po"),
    ([(1, HIGH)], HIGH, r"^unit must be left out when segments lists"),
])
def test_bad_parts_are_refused(segments, unit, word):
    print(f"passives: parts {segments!r} with unit {unit!r} refused")
    with pytest.raises(LayoutError, match=word):
        ResistorArray(segments, unit)


def test_parts_chain_in_their_order():
    print("passives: 2 res_high_po, 1 res_xhigh_po, 2 res_high_po in series, in that order")
    array = ResistorArray(PARTS, prefix="RP")
    active = rows_of(array)[1].fingers[1:-1]
    assert [f.device for f in active] == [HIGH, HIGH, XHIGH, HIGH, HIGH]
    assert walk(active, "ra") == ["ra", "rp_1", "rp_2", "rp_3", "rp_4", "rb"]


def test_dummies_take_their_column_kind():
    print("passives: each dummy column repeats its segment, each end dummy its neighbour")
    parts = [(1, XHIGH), (2, HIGH)]
    bottom, middle, top = rows_of(ResistorArray(parts))
    expected = [XHIGH, XHIGH, HIGH, HIGH, HIGH]
    assert [f.device for f in middle.fingers] == expected
    assert [f.device for f in bottom.fingers] == expected
    assert [f.device for f in top.fingers] == expected
    reversed_parts = [(2, HIGH), (1, XHIGH)]
    bottom, middle, _ = rows_of(ResistorArray(reversed_parts))
    assert [f.device for f in middle.fingers] == expected[::-1]
    assert [f.device for f in bottom.fingers] == expected[::-1]


@pytest.mark.parametrize("keywords, word", [
    ({"ends": ("ra", "ra")}, r"^ResistorArray ends\[1\] repeats the net 'ra' of ends\[0\]"),
    ({"ends": ("", "rb")}, r"^ResistorArray ends\[0\] must name a net"),
    ({"ends": ("ra", " ")}, r"^ResistorArray ends\[1\] must name a net"),
    ({"ends": ("ra", None)}, r"^ResistorArray ends\[1\] must name a net"),
    ({"ends": "ra"}, r"^ends must be two net names"),
    ({"ends": ("ra", "rb", "rc")}, r"^ends must be two net names"),
    ({"dummy_net": ""}, r"^ResistorArray dummy_net must name a net"),
    ({"dummy_net": 0}, r"^ResistorArray dummy_net must name a net"),
    ({"prefix": ""}, r"^prefix must be a net name"),
    ({"ends": ("r_1", "rb")}, r"^prefix 'R' gives the inner net 'r_1'"),
    ({"dummy_net": "r_3"}, r"^prefix 'R' gives the inner net 'r_3'"),
])
def test_net_checks(keywords, word):
    print(f"passives: nets {keywords} refused")
    with pytest.raises(LayoutError, match=word):
        ResistorArray(4, UNIT, **keywords)


def test_inner_net_just_past_the_chain_is_accepted():
    print("passives: an end named like the next inner net after the last is accepted")
    ResistorArray(4, UNIT, ends=("ra", "r_4"))


# Series chain

def walk(fingers, start):
    # Follow the chain from one end through every active segment
    links = [(f.gate, f.right) for f in fingers]
    path = [start]
    while links:
        here = path[-1]
        step = [link for link in links if here in link]
        assert len(step) == 1, f"net {here} joins {len(step)} segments"
        links.remove(step[0])
        path.append(step[0][1] if step[0][0] == here else step[0][0])
    return path


@pytest.mark.parametrize("segments", [1, 2, 3, 4, 7])
def test_segments_form_one_series_chain(segments):
    print(f"passives: {segments} segments in series from ra to rb")
    array = ResistorArray(segments, UNIT, prefix="RP")
    active = rows_of(array)[1].fingers[1:-1]
    assert [f.name for f in active] == [f"RP{i}" for i in range(segments)]
    assert walk(active, "ra") == ["ra"] + [f"rp_{i}" for i in range(1, segments)] + ["rb"]


def test_joints_alternate_bottom_and_top():
    print("passives: joints alternate between the bottom and the top terminals")
    active = rows_of(ResistorArray(4, UNIT))[1].fingers[1:-1]
    assert [(f.gate, f.right) for f in active] == [("ra", "r_1"), ("r_2", "r_1"), ("r_2", "r_3"), ("rb", "r_3")]
    active = rows_of(ResistorArray(3, UNIT))[1].fingers[1:-1]
    assert active[-1].right == "rb"


def rows_of(array):
    bottom, middle, top = array.rows()
    return [bottom, middle, top]


# Dummy ring

@pytest.mark.parametrize("segments", [1, 4])
def test_dummies_ring_the_chain(segments):
    print(f"passives: dummy ring around {segments} segments")
    bottom, middle, top = rows_of(ResistorArray(segments, UNIT, dummy_net="gnd"))
    assert len(bottom.fingers) == len(middle.fingers) == len(top.fingers) == segments + 2
    dummies = bottom.fingers + top.fingers + [middle.fingers[0], middle.fingers[-1]]
    for finger in dummies:
        assert (finger.gate, finger.right) == ("gnd", "gnd"), finger.name
    for finger in middle.fingers[1:-1]:
        assert "gnd" not in (finger.gate, finger.right)
    for finger in bottom.fingers + middle.fingers + top.fingers:
        assert finger.device == UNIT
    names = [f.name for f in bottom.fingers + middle.fingers + top.fingers]
    assert len(set(names)) == len(names)


def test_rows_are_fresh_for_other_fingers():
    print("passives: rows() gives new rows that a block can extend")
    array = ResistorArray(4, UNIT)
    first = array.rows()
    first[1].fingers.append(rows.resistor(UNIT, "X", top="a", bottom="b"))
    assert len(array.rows()[1].fingers) == 6
    group = array.group()
    assert group.ring and len(group.rows) == 3


def test_dummy_columns_stand_over_every_segment(monkeypatch):
    print("passives: drawn rows of res_array line up in columns, dummies below and above")
    monkeypatch.setattr(rows, "probe", fake_probe)
    plan = cells.res_array()
    script = MagicScript("res_array")
    _, ports, _ = rows.draw(plan, script)
    assert sorted(ports) == ["ra", "rb", "vss"]
    assert "paint psubdiff" in script.text()
    spots = placed(script)
    middle = ["RDL0", "R0", "R1", "R2", "R3", "RDR0"]
    for column, name in enumerate(middle):
        below, above = spots[f"RDB{column}"], spots[f"RDT{column}"]
        assert below[0] == spots[name][0] == above[0], name
        assert below[1] < spots[name][1] < above[1], name
    xs = [spots[name][0] for name in middle]
    assert all(b > a for a, b in zip(xs, xs[1:]))


def test_composite_columns_line_up(monkeypatch):
    print("passives: drawn rows of res_composite line up in columns of mixed widths")
    monkeypatch.setattr(rows, "probe", fake_probe)
    script = MagicScript("res_composite")
    _, ports, _ = rows.draw(cells.res_composite(), script)
    assert sorted(ports) == ["ra", "rb", "vss"]
    spots = placed(script)
    middle = ["RDL0", "R0", "R1", "R2", "R3", "R4", "RDR0"]
    for column, name in enumerate(middle):
        assert spots[f"RDB{column}"][0] == spots[name][0] == spots[f"RDT{column}"][0], name


# Magic

def test_res_composite_builds(tmp_path):
    print("passives: res_composite drawn by Magic")
    width, height = cells.build("res_composite", tmp_path)
    assert (tmp_path / "res_composite.gds").stat().st_size > 0
    assert 10 < width < 40 and 20 < height < 60
    netlist = (tmp_path / "res_composite.spice").read_text()
    assert "sky130_fd_pr__res_high_po_0p35" in netlist and "sky130_fd_pr__res_xhigh_po_0p69" in netlist


def test_res_array_builds(tmp_path):
    print("passives: res_array drawn by Magic")
    width, height = cells.build("res_array", tmp_path)
    assert (tmp_path / "res_array.gds").stat().st_size > 0
    assert 10 < width < 40 and 20 < height < 60
