# Net name and connection checks

import json

import pytest

from kritanh.layout import cells, magic, nets, rows
from kritanh.layout.devices import Mos, Resistor
from kritanh.layout.magic import LayoutError, MagicError
from kritanh.layout.passives import ResistorArray
from kritanh.layout.primitives import CascodeMirror, CascodeMirrorP, Doublet, RatioedPair, SimpleMirror

PAIR_PORTS = ["inp", "inn", "outp", "outn", "s", "vss"]


def pair_plan(ports=PAIR_PORTS, **changes):
    row = RatioedPair(15, 4, cells.UNIT, **changes).row()
    return rows.Plan(groups=[rows.Group([row])], ports=list(ports))


def refused(plan):
    with pytest.raises(LayoutError) as caught:
        nets.check_plan(plan)
    return str(caught.value)


# every cell of the library passes
@pytest.mark.parametrize("name", list(cells.CELLS))
def test_library_cells_pass(name):
    nets.check_plan(cells.CELLS[name]())
    print(f"nets: {name} passes")


# misspellings seen by a new user
def test_misspelled_port_names_the_port():
    plan = cells.gm_doublet()
    plan.ports[plan.ports.index("iref")] = "iref_"
    message = refused(plan)
    assert message.startswith("ports[5]: net 'iref_' is on no device") and "did you mean 'iref'" in message
    print(f"nets: misspelled port refused: {message}")


def test_misspelled_drain_names_the_parameter():
    message = refused(pair_plan(drains=("outp", "outnn")))
    assert message.startswith("RatioedPair drains[1]: net 'outnn' is no port") and "'outn'" in message
    print(f"nets: misspelled drain refused: {message}")


@pytest.mark.parametrize("parameter, changes, net", [
    ("RatioedPair gates[0]", {"gates": ("inpp", "inn")}, "inpp"),
    ("RatioedPair source", {"source": "ss"}, "ss"),
    ("RatioedPair dummy_net", {"dummy_net": "vsss"}, "vsss"),
])
def test_misspelled_pair_nets(parameter, changes, net):
    message = refused(pair_plan(**changes))
    assert message.startswith(f"{parameter}: net '{net}' is no port"), message
    print(f"nets: {parameter} = {net} refused: {message}")


def test_misspelled_ring_net_on_the_plan():
    plan = cells.pair_15x4()
    plan.ring_net = "vsss"
    message = refused(plan)
    assert message.startswith("ring_net: the guard ring's net 'vsss' is not a port") and "'vss'" in message
    print(f"nets: plan ring_net vsss refused: {message}")


def test_misspelled_ring_net_on_a_group():
    plan = cells.doublet()
    plan.groups[2].ring_net = "vddd"
    message = refused(plan)
    assert message.startswith("group 3 ring_net: the guard ring's net 'vddd' is not a port"), message
    print(f"nets: group ring_net vddd refused: {message}")


def test_mirror_rail_misspelled():
    mirror = CascodeMirrorP(cells.MIRROR_P, cells.CASCODE_P, cells.BIAS_P, [1, 2], vss="vsss")
    plan = rows.Plan(groups=mirror.groups(), ports=["iin", "out1", "out2", "vdd", "vss"])
    message = refused(plan)
    assert "ring_net: the guard ring's net 'vsss' is not a port" in message
    print(f"nets: pfet mirror vss = vsss refused: {message}")


# names and repeats inside a primitive
@pytest.mark.parametrize("changes, word", [
    ({"gates": ("inp", "inp")}, "RatioedPair gates[1] repeats the net 'inp' of gates[0]"),
    ({"drains": ("outp", "s")}, "RatioedPair source repeats the net 's' of drains[1]"),
    ({"source": "vss"}, "RatioedPair dummy_net repeats the net 'vss' of source"),
    ({"gates": ("in p", "inn")}, "RatioedPair gates[0] must name a net"),
    ({"gates": ("", "inn")}, "RatioedPair gates[0] must name a net"),
    ({"drains": ("outp", None)}, "RatioedPair drains[1] must name a net"),
    ({"drains": ("outp",)}, "RatioedPair drains must be two net names"),
    ({"source": "1s"}, "RatioedPair source must name a net"),
])
def test_pair_name_checks(changes, word):
    with pytest.raises(LayoutError) as caught:
        RatioedPair(15, 4, cells.UNIT, **changes)
    assert str(caught.value).startswith(word), caught.value
    print(f"nets: RatioedPair {changes} refused")


@pytest.mark.parametrize("make, word", [
    (lambda: Doublet(15, 4, cells.UNIT, sources=("sa", "sa")), "Doublet sources[1] repeats"),
    (lambda: SimpleMirror(cells.TAIL, [1, 1], outputs=["a", "a"]), "SimpleMirror outputs[1] repeats"),
    (lambda: SimpleMirror(cells.TAIL, [1], outputs=["iin"]), "SimpleMirror outputs[0] repeats"),
    (lambda: CascodeMirror(cells.MIRROR, cells.CASCODE, cells.BIAS, [1], outputs=["t_gate"]),
     "CascodeMirror prefix gives the inner net 't_gate'"),
    (lambda: ResistorArray(2, Resistor("res_xhigh_po_0p69", 2), dummy_net="ra"), "ResistorArray dummy_net repeats"),
])
def test_other_primitive_name_checks(make, word):
    with pytest.raises(LayoutError, match=word.replace("[", r"\[").replace("]", r"\]")):
        make()
    print(f"nets: {word} refused")


# inner nets either side of the floating rule
def two_fingers(first, second):
    device = Mos("nfet_01v8", 4, 1)
    row = rows.Row([rows.Finger(device, "M1", gate="g", left="vss", right=first),
                    rows.Finger(device, "M2", gate="g", left=second, right="d")])
    return rows.Plan(groups=[rows.Group([row])], ports=["g", "d", "vss"])


def test_inner_net_of_two_kinds_passes():
    nets.check_plan(two_fingers("x", "x"))
    print("nets: a drain joined to a source passes")


@pytest.mark.parametrize("first, second", [("x", "y"), ("y", "x")])
def test_inner_net_of_one_kind_fails(first, second):
    message = refused(two_fingers(first, second))
    assert "net 'x'" in message or "net 'y'" in message
    assert "so it floats" in message
    print(f"nets: drain {first} and source {second} apart refused: {message}")


def test_resistor_chain_joins_like_ends():
    array = ResistorArray(4, Resistor("res_xhigh_po_0p69", 2))
    nets.check_plan(rows.Plan(groups=[array.group()], ports=["ra", "rb", "vss"]))
    print("nets: resistor segments joined end to end pass")


@pytest.mark.parametrize("ports, word", [
    (PAIR_PORTS + ["vss"], "ports lists 'vss' twice"),
    ([], "ports must list"),
    (PAIR_PORTS[:-1] + ["v ss"], "ports[5] must name a net"),
])
def test_port_list_checks(ports, word):
    assert word in refused(pair_plan(ports=ports))
    print(f"nets: ports {ports} refused")


# nothing written by a refused or failed build
def test_refused_build_writes_nothing(tmp_path, monkeypatch):
    out = tmp_path / "out"
    monkeypatch.setitem(cells.CELLS, "bad", lambda: pair_plan(drains=("outp", "outnn")))
    with pytest.raises(LayoutError, match="drains"):
        cells.build("bad", out)
    assert not out.exists()
    print("nets: a refused net leaves no output folder")


def test_failed_magic_run_writes_no_cache(tmp_path, monkeypatch):
    out = tmp_path / "out"
    out.mkdir()
    (out / "devices.json").write_text(json.dumps({}))

    def broken(*args, **kwargs):
        raise MagicError("planted failure of the top cell's run")

    # draw the device footprints for real, then fail the top cell's run
    monkeypatch.setattr(magic, "run_magic", broken)
    with pytest.raises(MagicError, match="planted failure"):
        cells.build("guard_p", out)
    assert sorted(path.name for path in out.iterdir()) == ["devices.json"]
    assert json.loads((out / "devices.json").read_text()) == {}
    print("nets: a failed Magic run leaves the old device cache untouched and writes nothing else")
