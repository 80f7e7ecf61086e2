# pnp array and PTAT plan tests

import os
from pathlib import Path

import pytest

from kritanh.layout import cells
from kritanh.layout.bipolar import PNP, PnpArray
from kritanh.layout.devices import BIPOLAR_MODELS, Bipolar, Mos, bipolar_footprint, kit_mag, read_mag
from kritanh.layout.magic import LayoutError
from kritanh.layout.rows import Finger

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"


# Parameter checks

def test_unknown_bipolar_is_refused():
    print("bipolar: a model the library does not draw")
    with pytest.raises(LayoutError, match="pnp_05v5_W9p99L9p99"):
        Bipolar("pnp_05v5_W9p99L9p99")


def test_array_refuses_a_mos_device():
    print("bipolar: array of nfets refused")
    with pytest.raises(LayoutError, match="device must be a bipolar"):
        PnpArray(device=Mos("nfet_01v8", 4, 1))


@pytest.mark.parametrize("keywords, word", [
    ({"emitter_one": ""}, "emitter_one"),
    ({"emitter_eight": None}, "emitter_eight"),
    ({"base": " "}, "base"),
    ({"collector": 3}, "collector"),
    ({"prefix": ""}, "prefix"),
    ({"emitter_one": "e", "emitter_eight": "e"}, "emitter_one and emitter_eight"),
    ({"base": "e8"}, "base net"),
    ({"collector": "e1"}, "collector net"),
])
def test_array_net_checks(keywords, word):
    print(f"bipolar: bad array parameter {keywords}")
    with pytest.raises(LayoutError, match=word):
        PnpArray(**keywords)


# Arrangement

def test_single_unit_sits_in_the_centre():
    print("bipolar: 1:8 array, one unit in the centre")
    rows = PnpArray().rows()
    grid = [[finger.gate for finger in row.fingers] for row in rows]
    assert grid == [["e8"] * 3, ["e8", "e1", "e8"], ["e8"] * 3]
    for row in rows:
        for finger in row.fingers:
            assert (finger.left, finger.right) == ("vss", "vss")
    names = [finger.name for row in rows for finger in row.fingers]
    assert len(set(names)) == 9


def test_ptat_uses_the_large_emitter():
    print("bipolar: the PTAT array uses pnp_05v5_W3p40L3p40")
    assert PNP.model == "pnp_05v5_W3p40L3p40"


@pytest.mark.parametrize("model", sorted(BIPOLAR_MODELS))
def test_pitch_abuts_the_collector_rings(model):
    print(f"bipolar: {model} collector rings meet at the array pitch")
    device = Bipolar(model)
    shapes = read_mag(kit_mag(device.cell))
    ring = shapes["psubdiff"]
    left = min(r[0] for r in ring)
    right = max(r[2] for r in ring)
    assert right - left == pytest.approx(device.pitch)
    footprint = bipolar_footprint(device, shapes)
    emitter = footprint.terminals["emitter"]
    for side in ("collector", "base"):
        pad = footprint.terminals[side]
        # pads stay below the emitter's metal, so the emitter stub that rises is clear of them
        assert pad[3] < emitter[1]


# PTAT plan

def nets_of(groups, prefix):
    return [finger for group in groups for row in group.rows for finger in row.fingers
            if finger.name.startswith(prefix)]


def test_ptat_mirror_ratio_and_nets():
    print("ptat: M3 and M4 three units each, M5 twelve onto the output, M8 two onto the bias diodes")
    core, pfets = cells.ptat_groups(out="itune")
    mirror = nets_of([pfets], "MP")
    by_drain = {}
    for finger in mirror:
        if finger.gate == "pg":
            by_drain[finger.right] = by_drain.get(finger.right, 0) + 1
            assert finger.left == "vdd"
    assert by_drain == {"r": 3, "e1": 3, "itune": 12, "nb2": 2}
    loads = sorted((finger.gate, finger.right) for finger in mirror if finger.gate == "od")
    assert loads == [("od", "od"), ("od", "pg")]
    assert pfets.ring_kind == "n" and pfets.ring_net == "vdd"


def test_ptat_mirror_units_are_centred():
    print("ptat: M3, M4, M5 and the load pair each within a sixth of a slot of the row centre")
    order = cells.PTAT_P_ORDER
    centre = (len(order) - 1) / 2
    for slots in ("3", "4", "5", "67", "8"):
        places = [index for index, name in enumerate(order) if name in slots]
        assert abs(sum(places) / len(places) - centre) <= 1 / 6 + 1e-9, slots


def test_ptat_amplifier_pair_is_common_centroid():
    print("ptat: M1 and M2 share one centroid in each of their two rows, about a tap in the middle")
    core, _ = cells.ptat_groups()
    units = {"1": 0, "2": 0}
    for number in (1, 2):
        row = [finger for row in core.rows for finger in row.fingers
               if finger.name.startswith((f"MN1_{number}", f"MN2_{number}", f"MNTAP{number}M"))]
        places = {"1": [], "2": []}
        for index, finger in enumerate(row):
            if finger.name.startswith("MNTAP"):
                assert index == len(row) // 2
                continue
            places[finger.name[2]].append(index)
            expected = ("r", "ot", "od") if finger.name[2] == "1" else ("e1", "ot", "pg")
            assert (finger.gate, finger.left, finger.right) == expected
        assert len(places["1"]) == len(places["2"]) == 4
        assert sum(places["1"]) == sum(places["2"])
        for slot in units:
            units[slot] += len(places[slot])
    assert units == {"1": 8, "2": 8}


def test_ptat_amplifier_bias_is_wired():
    print("ptat: M9 mirrors the diode M10, M11 stacks on it for the start-up sense")
    core, _ = cells.ptat_groups()
    fingers = {finger.name: finger for row in core.rows for finger in row.fingers}
    assert (fingers["MN9"].gate, fingers["MN9"].left, fingers["MN9"].right) == ("nb", "vss", "ot")
    assert (fingers["MN10"].gate, fingers["MN10"].left, fingers["MN10"].right) == ("nb", "vss", "nb")
    assert (fingers["MN11"].gate, fingers["MN11"].left, fingers["MN11"].right) == ("nb2", "nb", "nb2")


def test_top_holds_its_tails_and_its_own_ptat():
    print("ptat: the doublet top draws its tails beside the pnp array and its pair in its own ring")
    plan = cells.doublet()
    core, pair, pfets = plan.groups
    tails = [finger for row in core.rows for finger in row.fingers
             if isinstance(finger.device, Mos) and finger.device == cells.TAIL]
    assert sorted(finger.right for finger in tails if finger.gate == "itune") == ["itune", "sa", "sb"]
    assert all(finger.left == "vss" for finger in tails)
    assert pair.ring and pair.ring_kind == "p"
    assert not plan.loose
    names = [finger.name for group in plan.groups for row in group.rows for finger in row.fingers]
    assert len(names) == len(set(names)), "finger names must be unique in a top"


def test_start_up_devices_are_wired():
    print("ptat: MPU pulls st up, two MSD units copy the bias diode's current to pull it down, MST kicks pg")
    core, pfets = cells.ptat_groups()
    fingers = {finger.name: finger for group in (core, pfets) for row in group.rows for finger in row.fingers}
    assert (fingers["MPU"].gate, fingers["MPU"].left, fingers["MPU"].right) == ("nb", "vdd", "st")
    for name in ("MSD1", "MSD2"):
        assert (fingers[name].gate, fingers[name].left, fingers[name].right) == ("nb", "vss", "st")
        assert fingers[name].device == cells.START_SENSE
    assert (fingers["MN10"].gate, fingers["MN10"].left, fingers["MN10"].right) == ("nb", "vss", "nb")
    assert not any(name.startswith("MSD") for name in fingers if name not in ("MSD1", "MSD2"))
    assert (fingers["MST"].gate, fingers["MST"].left, fingers["MST"].right) == ("st", "vss", "pg")
    assert isinstance(fingers["MPU"], Finger)
