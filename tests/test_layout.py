# Layout library tests

from pathlib import Path

import pytest

from kritanh.layout import cells, centroid, rows
from kritanh.layout.devices import Footprint, Mos, Resistor
from kritanh.layout.magic import LayoutError, MagicError, MagicScript, build_cell, to_units
from kritanh.layout.primitives import CascodeMirror, Doublet, RatioedPair, SimpleMirror
from kritanh.layout.ring import GuardRing


def fake_probe(devices, cache_path=None):
    # Stand in for Magic with footprints shaped like the kit generator's
    prints = {}
    for device in devices:
        if isinstance(device, Mos):
            half = device.l / 2 + 0.29
            prints[device.key] = Footprint(
                bbox=(-half, -device.w / 2, half, device.w / 2 + 0.3),
                body=(-half, -device.w / 2, half, device.w / 2),
                terminals={"gate": (-0.4, device.w / 2 + 0.05, 0.4, device.w / 2 + 0.3),
                           "left": (-half + 0.03, -device.w / 2, -half + 0.26, device.w / 2),
                           "right": (half - 0.26, -device.w / 2, half - 0.03, device.w / 2)})
        else:
            prints[device.key] = Footprint(
                bbox=(-0.2, -device.l / 2 - 2, 0.2, device.l / 2 + 2),
                body=(-0.175, -device.l / 2 - 2, 0.175, device.l / 2 + 2),
                terminals={"top": (-0.1, device.l / 2, 0.1, device.l / 2 + 2),
                           "bottom": (-0.1, -device.l / 2 - 2, 0.1, -device.l / 2)})
    return prints


# Tcl writer

def test_paint_writes_internal_units():
    print("layout: paint box in internal units")
    script = MagicScript("top")
    script.paint("metal1", (0.0, 0.5, 1.25, 2.0))
    assert "box values 0 100 250 400" in script.text()
    assert script.text().splitlines()[-1] == "paint metal1"


def test_paint_refuses_an_empty_box():
    print("layout: empty box refused")
    with pytest.raises(LayoutError, match="empty metal1 box"):
        MagicScript("top").paint("metal1", (1.0, 0.0, 1.0, 2.0))


def test_off_grid_value_is_refused():
    print("layout: off-grid coordinate refused")
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        to_units(0.0025)


def test_port_and_device_lines():
    print("layout: port label and generator call")
    script = MagicScript("top")
    script.define_device("n", "sky130_fd_pr__nfet_01v8", {"w": 40, "l": 1})
    script.place_device("n", "M1", 2.0, 3.0)
    script.port("vss", "metal3", (0, 0, 1, 1), 2)
    text = script.text()
    assert "magic::gencell sky130::sky130_fd_pr__nfet_01v8" in text
    assert "getcell $def_0 child 0 0" in text
    assert "identify M1" in text
    assert "port make 2" in text


# Parameter checks

@pytest.mark.parametrize("w, l, word", [(0.4, 1, "W = 0.4"), (40, 0.1, "L = 0.1"), (40.0025, 1, "grid"),
                                        ("40", 1, "W must be a number")])
def test_mos_size_checks(w, l, word):
    print(f"layout: MOS W={w!r} L={l!r} refused")
    with pytest.raises(LayoutError, match=word):
        Mos("nfet_01v8", w, l)


def test_mos_just_at_minimum_is_accepted():
    print("layout: MOS at the kit minimum accepted")
    Mos("nfet_01v8", 0.42, 0.15)


def test_unknown_model_is_refused():
    print("layout: model of no kit refused")
    with pytest.raises(LayoutError, match="nokit"):
        Mos("nokit_nfet", 1, 1)


@pytest.mark.parametrize("model", ["res_xhigh_po_0p35", "res_xhigh_po_0p69", "res_high_po_0p35"])
def test_resistor_length_check(model):
    print(f"layout: {model} at 0.5 um refused, because the generator draws its body 0.34 um long")
    with pytest.raises(LayoutError, match=r"resistor L = 0.5 um is under the generator's clean minimum of 0.52 um"):
        Resistor(model, 0.5)
    assert Resistor(model, 0.52).l == 0.52


@pytest.mark.parametrize("m, n, name", [(15, 0, "n"), (0, 4, "m"), (15.5, 4, "m"), ("15", 4, "m"),
                                        (True, 4, "m"), (15, -4, "n")])
def test_ratio_must_be_two_positive_whole_numbers(m, n, name):
    print(f"layout: ratio {m!r}:{n!r} refused")
    with pytest.raises(LayoutError, match=f"^{name} must be a positive whole number"):
        RatioedPair(m, n, cells.UNIT)


def test_doublet_ratio_checks():
    print("layout: doublet ratio 15:0 refused")
    with pytest.raises(LayoutError, match="narrow must be a positive whole number"):
        Doublet(15, 0, cells.UNIT)


def test_mirror_ratio_checks():
    print("layout: mirror ratios [1, 0] refused")
    with pytest.raises(LayoutError, match=r"ratios\[1\]"):
        CascodeMirror(cells.MIRROR, cells.CASCODE, cells.BIAS, [1, 0])
    with pytest.raises(LayoutError, match="ratios must be a list"):
        CascodeMirror(cells.MIRROR, cells.CASCODE, cells.BIAS, [])
    with pytest.raises(LayoutError, match="outputs must name one net"):
        CascodeMirror(cells.MIRROR, cells.CASCODE, cells.BIAS, [1, 2], outputs=["a"])


def test_mirror_refuses_a_pfet():
    print("layout: nfet mirror with a pfet unit refused")
    with pytest.raises(LayoutError, match="unit must be an nfet"):
        CascodeMirror(Mos("pfet_01v8", 4, 8), cells.CASCODE, cells.BIAS, [1])


def test_simple_mirror_checks():
    print("layout: simple mirror ratios [2, 0], [], a pfet unit and one output for two ratios refused")
    with pytest.raises(LayoutError, match=r"ratios\[1\]"):
        SimpleMirror(cells.TAIL, [2, 0])
    with pytest.raises(LayoutError, match="ratios must be a list"):
        SimpleMirror(cells.TAIL, [])
    with pytest.raises(LayoutError, match="unit must be an nfet"):
        SimpleMirror(Mos("pfet_01v8", 6, 8), [1])
    with pytest.raises(LayoutError, match="outputs must name one net"):
        SimpleMirror(cells.TAIL, [1, 1], outputs=["sa"])


def test_simple_mirror_diode_in_the_middle():
    print("layout: simple mirror 1:1:1 puts the diode between the two outputs")
    rows = SimpleMirror(cells.TAIL, [1, 1], input_net="iref", outputs=["sa", "sb"]).group().rows
    drains = [finger.right for finger in rows[0].fingers]
    assert drains == ["vss", "sa", "iref", "sb", "vss"] or drains == ["vss", "sb", "iref", "sa", "vss"]
    assert all(finger.gate in ("iref", "vss") for finger in rows[0].fingers)


def test_dummies_check():
    print("layout: zero end dummies refused")
    with pytest.raises(LayoutError, match="dummies"):
        RatioedPair(15, 4, cells.UNIT, dummies=0)


@pytest.mark.parametrize("inner", [(0, 0, 0.99, 5), (0, 0, 5, 0.99)])
def test_ring_too_small_to_close(inner):
    print(f"layout: guard ring around {inner} refused")
    with pytest.raises(LayoutError, match="too small to close"):
        GuardRing("p", inner)


def test_ring_just_large_enough():
    print("layout: guard ring around a 1 um box accepted")
    script = MagicScript("ring")
    GuardRing("p", (0, 0, 1.0, 1.0)).draw(script)
    assert "paint psubdiff" in script.text()
    assert script.text().count("paint viali") == 4


def test_ring_kind_check():
    print("layout: guard ring kind x refused")
    with pytest.raises(LayoutError, match="kind must be 'p' or 'n'"):
        GuardRing("x", (0, 0, 5, 5))


# Common centroids

def centroids(order):
    spots = {}
    for index, name in enumerate(order):
        if name not in (centroid.DUMMY, centroid.TAP):
            spots.setdefault(name, []).append(index - (len(order) - 1) / 2)
    return {name: sum(p) / len(p) for name, p in spots.items()}, spots


@pytest.mark.parametrize("order, counts", [
    (centroid.doublet(15, 4), {"a_wide": 15, "a_narrow": 4, "b_narrow": 4, "b_wide": 15}),
    (centroid.doublet(15, 8), {"a_wide": 15, "a_narrow": 8, "b_narrow": 8, "b_wide": 15}),
    (centroid.ratioed_pair(15, 4), {"a": 15, "b": 4}),
    (centroid.ratioed_pair(4, 15), {"a": 4, "b": 15}),
    (centroid.ratioed_pair(19, 19), {"a": 19, "b": 19}),
    (centroid.ratioed_pair(15, 8), {"a": 15, "b": 8}),
])
def test_every_device_is_centred(order, counts):
    print(f"layout: centroids of {counts}")
    means, spots = centroids(order)
    assert {name: len(p) for name, p in spots.items()} == counts
    for name, mean in means.items():
        assert abs(mean) < 1e-9, f"{name} is off centre by {mean} slots"


def test_doublet_pairs_are_mirror_images():
    print("layout: pair B mirrors pair A")
    order = centroid.doublet(15, 4)
    swap = {"a_wide": "b_wide", "a_narrow": "b_narrow", "b_wide": "a_wide", "b_narrow": "a_narrow"}
    assert [swap.get(name, name) for name in reversed(order)] == order


def test_odd_slot_sums_take_one_dummy_pair():
    print("layout: 15:8 takes two inner dummies, 15:4 none")
    assert centroid.doublet(15, 4).count(centroid.DUMMY) == 0
    order = centroid.doublet(15, 8)
    spares = [index for index, name in enumerate(order) if name == centroid.DUMMY]
    assert len(spares) == 2
    assert spares[0] + spares[1] == len(order) - 1


def test_taps_keep_diffusion_near_the_substrate():
    print("layout: no unit lies more than ten slots from a tap or row end")
    for order in (centroid.doublet(15, 4), centroid.ratioed_pair(19, 19), centroid.ratioed_pair(15, 4)):
        taps = [-1] + [i for i, name in enumerate(order) if name == centroid.TAP] + [len(order)]
        assert max(b - a for a, b in zip(taps, taps[1:])) <= centroid.TAP_EVERY + 1


def test_rows_place_centroids_in_microns(monkeypatch):
    print("layout: physical centroids of the doublet row")
    monkeypatch.setattr(rows, "probe", fake_probe)
    plan = cells.gm_doublet()
    _, _, placements = rows.draw(plan, MagicScript("gm_doublet"))
    core = [(name, x) for name, x in placements if name.startswith("M_")]
    xs = [x for _, x in placements if x is not None and not _.startswith("T")]
    middle = (min(xs) + max(xs)) / 2
    for device in ("a_wide", "a_narrow", "b_narrow", "b_wide"):
        spots = [x for name, x in core if name.startswith(f"M_{device}_")]
        assert abs(sum(spots) / len(spots) - middle) < 0.01, device


def test_ports_must_exist(monkeypatch):
    print("layout: a port with no net refused")
    monkeypatch.setattr(rows, "probe", fake_probe)
    plan = cells.pair_15x4()
    plan.ports.append("nowhere")
    with pytest.raises(LayoutError, match="nowhere"):
        rows.draw(plan, MagicScript("pair_15x4"))


# Nothing half-written

def test_bad_parameter_writes_nothing(tmp_path, monkeypatch):
    print("layout: a bad cell leaves the output folder empty")

    def bad():
        return cells.Plan(groups=[rows.Group([RatioedPair(15, 0, cells.UNIT).row()])], ports=[])

    monkeypatch.setitem(cells.CELLS, "bad", bad)
    with pytest.raises(LayoutError):
        cells.build("bad", tmp_path / "out")
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


def test_failed_magic_run_moves_nothing(tmp_path):
    print("layout: a Magic error leaves no product behind")
    for bad_line, message in (("paint no_such_layer_here", "Unrecognized layer"),
                              ("no_such_command", "invalid command")):
        script = MagicScript("broken")
        script.lines.append(bad_line)
        script.finish()
        with pytest.raises(MagicError, match=message):
            build_cell(script, tmp_path, ["broken.mag", "broken.gds"])
        assert not list(tmp_path.glob("broken.*"))


def test_guard_p_builds(tmp_path):
    print("layout: guard_p drawn by Magic")
    width, height = cells.build("guard_p", tmp_path)
    assert (tmp_path / "guard_p.gds").stat().st_size > 0
    assert 5 < width < 30 and 5 < height < 30
