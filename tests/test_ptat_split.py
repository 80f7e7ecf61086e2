# PTAT split run tests

import re
from pathlib import Path

import numpy as np
import pytest

from kritanh.study import ptat_split
from kritanh.study.ptat_split import (
    ABSOLUTE_RATIO, STOP, SUPPLY_CORNERS, SUPPLIES, Netlist, SplitError, judge_supply, judge_temperature,
    near_as_built, read_point, recognise, resistance, share, split_netlist, supply_change, units,
)

CASES = Path(__file__).parent / "cases" / "ptat_split"


def load(name):
    return Netlist((CASES / name).read_text(), name)


def elements(text):
    """Element lines of the ptat subcircuit by lowercased name."""
    netlist = Netlist(text)
    return {line.split()[0].lower(): line.split() for line in netlist.body if line.split() and line[0] not in "*."}


# recognise the two designs

@pytest.mark.parametrize("name, expected", [
    ("self_biased_sch.spice", {"M3": 2, "M4": 2, "M5": 3, "M1": 2, "M2": 2, "R": 1, "Q1": 1, "Q8": 2, "MST": 1}),
    ("self_biased_ext.spice", {"M3": 1, "M4": 1, "M5": 4, "M1": 1, "M2": 1, "R": 1, "Q1": 1, "Q8": 1, "MST": 1}),
])
def test_self_biased_is_recognised(name, expected):
    print(f"ptat_split: recognise {name}")
    design, roles = recognise(load(name))
    assert design == "self-biased"
    assert {role: units(devices) for role, devices in roles.items()} == expected


def test_extracted_self_biased_leaves_the_dummies_out():
    print("ptat_split: dummies on the rails take no role")
    _, roles = recognise(load("self_biased_ext.spice"))
    taken = {device.name for devices in roles.values() for device in devices}
    assert not taken & {"X1", "X2", "X9"}
    assert {device.name for device in roles["M5"]} == {"X3", "X6", "X16", "X17"}


@pytest.mark.parametrize("name", ["amplifier_sch.spice", "amplifier_ext.spice"])
def test_amplifier_held_is_recognised(name):
    print(f"ptat_split: recognise {name}")
    design, roles = recognise(load(name))
    assert design == "amplifier-held"
    counts = {role: units(devices) for role, devices in roles.items()}
    expected = {"M3": 2, "M4": 2, "M5": 2, "M1": 1, "M2": 1, "M6": 1, "M7": 1, "M8": 1, "M9": 1, "M10": 1,
                "M11": 1, "R": 1, "Q1": 1, "Q8": 2, "MST": 1}
    if "ext" in name:
        expected.update({"M3": 1, "M4": 1, "M5": 1, "Q8": 1})
    assert counts == expected


def test_units_count_m():
    print("ptat_split: m=3 on one line counts three units")
    text = (CASES / "self_biased_sch.spice").read_text().replace(
        "XM5[3] iout pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=1",
        "XM5[3] iout pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=3")
    _, roles = recognise(Netlist(text))
    assert units(roles["M5"]) == 5


def test_a_netlist_of_neither_design_fails_and_names_what_is_missing():
    print("ptat_split: self-biased netlist without M2")
    text = "\n".join(line for line in (CASES / "self_biased_sch.spice").read_text().splitlines()
                     if not line.startswith("XM2"))
    with pytest.raises(SplitError, match=r"fit neither design: self-biased lacks M2 \(nfet_01v8_lvt, drain pg, "
                                         r"gate ng, source r\); amplifier-held lacks M3"):
        recognise(Netlist(text, "patched"))


def test_a_mirror_fits_neither_design():
    print("ptat_split: a plain mirror")
    text = """.subckt ptat vdd vss iout
X0 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2
X1 iout a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2
.ends
"""
    with pytest.raises(SplitError, match="fit neither design"):
        recognise(Netlist(text))


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no .subckt ptat"),
    (".subckt ptat vdd vss iout\nX0 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2\n", "has no .ends"),
    (".subckt ptat vss vdd iout\n.ends\n", "ports vss vdd iout"),
])
def test_a_broken_netlist_fails(text, message):
    print(f"ptat_split: broken netlist, {message}")
    with pytest.raises(SplitError, match=re.escape(message)):
        Netlist(text)


# edit the netlist for each ideal copy

@pytest.mark.parametrize("name", ["self_biased_sch.spice", "self_biased_ext.spice"])
def test_a_held_drain_gets_its_sources_and_leaves_the_old_net(name):
    print(f"ptat_split: M2's drain held at M1's in {name}")
    netlist = load(name)
    _, roles = recognise(netlist)
    text = split_netlist(netlist, roles, ["hold_m2"])
    lines = elements(text)
    moved = {device.name.lower() for device in roles["M2"]}
    assert lines["em2"][1:6] == ["pg_m2_e", "vss", "ng", "vss", "1"]
    assert lines["vm2"][1:4] == ["pg_m2_e", "pg_m2", "0"]
    assert lines["fm2"][1:5] == ["pg", "vss", "Vm2", "1"]
    on_held = {name for name, fields in lines.items() if name[0] == "x" and "pg_m2" in fields[1:5]}
    assert on_held == moved
    assert all(lines[name][1] == "pg_m2" for name in moved)
    assert not any(fields[1] == "pg" and fields[3] == "r" for name, fields in lines.items() if name[0] == "x")


def test_the_core_is_metered_at_the_top_of_the_resistor():
    print("ptat_split: core meter")
    netlist = load("self_biased_ext.spice")
    _, roles = recognise(netlist)
    lines = elements(split_netlist(netlist, roles, []))
    assert lines["vcore"][1:4] == ["r", "r_core", "0"]
    assert lines["x13"][1:3] == ["r_core", "net_22_27_19_28"]
    assert lines["x4"][1:4] == ["pg", "ng", "r"]


def test_an_ideal_copy_replaces_m4_by_m3s_current_times_the_units():
    print("ptat_split: M4 an ideal copy of M3")
    text = (CASES / "self_biased_sch.spice").read_text().replace(
        "XM4[2] ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=1",
        "XM4[2] ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=2")
    netlist = Netlist(text)
    _, roles = recognise(netlist)
    lines = elements(split_netlist(netlist, roles, ["copy_m4"]))
    assert "xm4[1]" not in lines and "xm4[2]" not in lines
    assert lines["vm3"][1:4] == ["vdd", "vdd_m3", "0"]
    assert lines["fm4"][1:5] == ["vdd", "ng", "Vm3", "1.5"]
    assert lines["xm3[1]"][3] == "vdd_m3" and lines["xm3[2]"][3] == "vdd_m3"
    assert lines["xm5[1]"][3] == "vdd"


def test_an_ideal_copy_of_unequal_devices_fails():
    print("ptat_split: M4 wider than M3")
    text = (CASES / "self_biased_sch.spice").read_text().replace(
        "XM4[2] ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12", "XM4[2] ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=24")
    netlist = Netlist(text)
    _, roles = recognise(netlist)
    with pytest.raises(SplitError, match="differ in W and L"):
        split_netlist(netlist, roles, ["copy_m4"])


def test_the_ideal_amplifier_replaces_the_transistor_one():
    print("ptat_split: ideal amplifier on the extracted form")
    netlist = load("amplifier_ext.spice")
    _, roles = recognise(netlist)
    lines = elements(split_netlist(netlist, roles, ["ideal_amp"]))
    for gone in ("x0", "x2", "x5", "x6", "x8"):
        assert gone not in lines
    for kept in ("x7", "x9", "x10", "x15", "x16", "x17"):
        assert kept in lines
    assert lines["gamp"][1:6] == ["vss", "pg", "r", "e1", "0.0001"]
    assert lines["ramp"][1:4] == ["pg", "vss", "1e+09"]
    assert lines["camp"][1:3] == ["pg", "vss"]

    # the wiring capacitance of od and ot goes with the nets
    assert "cw0" not in lines and "cw1" not in lines and "cw2" not in lines
    assert "cw3" in lines and "cw4" in lines


def test_a_stray_device_on_the_amplifier_nets_fails():
    print("ptat_split: an extra device on od")
    text = (CASES / "amplifier_sch.spice").read_text().replace(
        ".ends", "XMX od vss vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1\n.ends")
    netlist = Netlist(text)
    _, roles = recognise(netlist)
    with pytest.raises(SplitError, match="XMX stay on the amplifier's nets"):
        split_netlist(netlist, roles, ["ideal_amp"])


def test_every_case_of_both_designs_edits_cleanly():
    print("ptat_split: all cases of all hand-written netlists")
    for name in ("self_biased_sch.spice", "self_biased_ext.spice", "amplifier_sch.spice", "amplifier_ext.spice"):
        netlist = load(name)
        design, roles = recognise(netlist)
        for case, _, edits in ptat_split.CASES[design]:
            text = split_netlist(netlist, roles, edits)
            assert Netlist(text).nets() >= {"r", "r_core", "pg", "e1", "e8"}


# judge the supply figures

@pytest.mark.parametrize("change, passes", [(5.01, False), (4.99, True), (-5.01, False), (-4.99, True)])
def test_supply_target_edges(change, passes):
    print(f"ptat_split: supply change {change}%")
    changes = dict.fromkeys(SUPPLY_CORNERS, 1.0)
    changes["ss_cold"] = change
    judged = judge_supply(changes)
    assert judged["passes"] is passes
    assert dict((row[0], row[2]) for row in judged["rows"])["ss_cold"] is passes


def test_supply_change_in_percent():
    print("ptat_split: 10 uA to 10.5 uA is +5%")
    assert supply_change(10e-6, 10.5e-6) == pytest.approx(5.0)


@pytest.mark.parametrize("first, second", [(3.0, -4.0), (-4.0, 3.0)])
def test_worst_corner_in_both_orders(first, second):
    print(f"ptat_split: worst corner of {first} and {second}")
    changes = dict.fromkeys(SUPPLY_CORNERS, 0.5)
    changes["tt"], changes["ss_hot"] = first, second
    worst = judge_supply(changes)["worst"]
    assert worst == ("ss_hot" if abs(second) > abs(first) else "tt")


def test_missing_corner_fails():
    print("ptat_split: no ff_cold")
    changes = dict.fromkeys(SUPPLY_CORNERS, 1.0)
    del changes["ff_cold"]
    with pytest.raises(SplitError, match="no supply change for the corner ff_cold"):
        judge_supply(changes)


@pytest.mark.parametrize("value", ["4.2", float("nan"), None, True])
def test_a_change_that_is_not_a_number_fails(value):
    print(f"ptat_split: supply change of {value!r}")
    changes = dict.fromkeys(SUPPLY_CORNERS, 1.0)
    changes["tt"] = value
    with pytest.raises(SplitError, match="not a number"):
        judge_supply(changes)


@pytest.mark.parametrize("low, high", [(0.0, 1e-6), (-1e-6, 1e-6), ("x", 1e-6), (1e-6, float("inf"))])
def test_a_bad_supply_point_fails(low, high):
    print(f"ptat_split: supply points {low!r} and {high!r}")
    with pytest.raises(SplitError):
        supply_change(low, high)


# judge the temperature figures

FLAT = dict.fromkeys(SUPPLIES, 1.0)


@pytest.mark.parametrize("ratio, passes", [(1.659, False), (1.661, True), (1.759, True), (1.761, False)])
def test_temperature_window_edges_with_a_flat_resistor(ratio, passes):
    print(f"ptat_split: output ratio {ratio}, flat resistor")
    ratios = dict.fromkeys(SUPPLIES, 1.71)
    ratios[1.80] = ratio
    judged = judge_temperature(ratios, FLAT)
    assert judged["passes"] is passes
    assert dict((row[0], row[2]) for row in judged["rows"])[1.80] is passes


@pytest.mark.parametrize("raw", [1.60, 1.80])
@pytest.mark.parametrize("target, passes", [(1.659, False), (1.661, True), (1.759, True), (1.761, False)])
def test_resistor_ratio_edges(raw, target, passes):
    # a raw ratio of 1.60 needs a rising resistor and one of 1.80 a falling one
    resistor_ratio = target / raw
    print(f"ptat_split: output ratio {raw} times resistor ratio {resistor_ratio:.5f}")
    outputs = dict.fromkeys(SUPPLIES, 1.71)
    outputs[1.80] = raw
    resistors = dict(FLAT)
    resistors[1.80] = resistor_ratio
    judged = judge_temperature(outputs, resistors)
    assert judged["passes"] is passes
    row = next(row for row in judged["rows"] if row[0] == 1.80)
    assert row[1] == pytest.approx(target)
    assert row[2] is passes
    assert row[3] == raw and row[4] == resistor_ratio


@pytest.mark.parametrize("first, second", [(1.80, 1.64), (1.64, 1.80)])
def test_worst_supply_in_both_orders(first, second):
    print(f"ptat_split: worst supply of ratios {first} and {second}")
    ratios = {1.62: first, 1.80: second, 1.98: 1.71}
    worst = judge_temperature(ratios, FLAT)["worst"]
    assert worst == (1.62 if first == 1.80 else 1.80)


@pytest.mark.parametrize("first, second", [(1.06, 1.00), (1.00, 1.06)])
def test_worst_supply_follows_the_judged_ratio_in_both_orders(first, second):
    print(f"ptat_split: equal output ratios of 1.6, resistor ratios {first} and {second}")
    judged = judge_temperature(dict.fromkeys(SUPPLIES, 1.6), {1.62: first, 1.80: second, 1.98: 1.06})
    assert judged["worst"] == (1.80 if second == 1.00 else 1.62)


@pytest.mark.parametrize("first, second", [(1.70, 1.74), (1.74, 1.70)])
def test_worst_supply_inside_the_window_is_the_nearest_edge(first, second):
    print(f"ptat_split: worst supply of ratios {first} and {second}, both inside")
    worst = judge_temperature({1.62: first, 1.80: second, 1.98: 1.71}, FLAT)["worst"]
    assert worst == (1.80 if second == 1.74 else 1.62)


def test_missing_supply_fails():
    print("ptat_split: no output ratio at 1.98 V")
    with pytest.raises(SplitError, match="no output ratio at 1.98 V"):
        judge_temperature({1.62: 1.7, 1.80: 1.7}, FLAT)


def test_missing_resistor_ratio_fails():
    print("ptat_split: no resistor ratio at 1.62 V")
    with pytest.raises(SplitError, match="no resistor ratio at 1.62 V"):
        judge_temperature(dict.fromkeys(SUPPLIES, 1.7), {1.80: 1.0, 1.98: 1.0})


@pytest.mark.parametrize("outputs, resistors", [
    ({1.62: 1.7, 1.80: "high", 1.98: 1.7}, FLAT),
    (dict.fromkeys(SUPPLIES, 1.7), {1.62: 1.0, 1.80: float("nan"), 1.98: 1.0}),
    (dict.fromkeys(SUPPLIES, 1.7), {1.62: 1.0, 1.80: None, 1.98: 1.0}),
])
def test_a_ratio_that_is_not_a_number_fails(outputs, resistors):
    print(f"ptat_split: ratios {outputs[1.80]!r} and {resistors[1.80]!r} at 1.80 V")
    with pytest.raises(SplitError, match="at 1.80 V is .*not a number"):
        judge_temperature(outputs, resistors)


@pytest.mark.parametrize("value", [0.0, -1.06])
def test_a_resistor_ratio_that_is_not_positive_fails(value):
    print(f"ptat_split: resistor ratio {value}")
    with pytest.raises(SplitError, match="resistor ratio at 1.80 V is .* it must be positive"):
        judge_temperature(dict.fromkeys(SUPPLIES, 1.7), {1.62: 1.0, 1.80: value, 1.98: 1.0})


def test_shares():
    print("ptat_split: shares of the supply change and the temperature excess")
    assert share(10.0, 4.0) == pytest.approx(0.6)
    assert share(10.0, -1.0) == pytest.approx(1.1)
    assert share(2.0, 3.0) == pytest.approx(-0.5)
    assert share(2.15 - ABSOLUTE_RATIO, 1.71 - ABSOLUTE_RATIO) == pytest.approx(1 - 0.0023 / 0.4423, rel=1e-3)
    assert share(0.0, 1.0) is None
    with pytest.raises(SplitError, match="not a number"):
        share("x", 1.0)


# read a point's record

NETS = ["e8", "pg", "r", "r_core"]
HEADER = ["time", "out", "core", "v(x1.e8)", "v(x1.pg)", "v(x1.r)", "v(x1.r_core)", "v(iout)", "v(ref)"]


def record(tmp_path, out_tail, core=2e-6, stop=STOP, pg=1.2, e8=0.66, name="ramp_1p62.txt"):
    times = np.linspace(0, stop, 601)
    out = np.full(times.size, 10e-6)
    out[times >= stop - 10e-6] = out_tail
    rows = [" ".join(f"{value:.8e}" for value in (time, current, core, e8, pg, 0.7, 0.7, 0.8, 0.8))
            for time, current in zip(times, out)]
    path = tmp_path / name
    path.write_text(" " + " ".join(HEADER) + "\n" + "\n".join(rows) + "\n")
    return path


def test_a_settled_point_is_read(tmp_path):
    print("ptat_split: settled record")
    result = read_point(record(tmp_path, 10e-6), NETS, 1.62, "good")
    assert result["output"] == pytest.approx(10e-6)
    assert result["core"] == pytest.approx(2e-6)
    assert result["state"]["v(x1.pg)"] == pytest.approx(1.2)
    assert result["resistor"] == pytest.approx((0.7 - 0.66) / 2e-6)


@pytest.mark.parametrize("e8", [0.7, 0.74])
def test_a_resistor_that_is_not_positive_fails(tmp_path, e8):
    print(f"ptat_split: e8 at {e8} V under r_core at 0.7 V")
    with pytest.raises(SplitError, match=r"nonpositive: the resistor is -?[0-9.e+-]+ ohm, it must be positive"):
        read_point(record(tmp_path, 10e-6, e8=e8), NETS, 1.62, "nonpositive")


def test_a_record_without_the_resistor_nets_fails(tmp_path):
    print("ptat_split: record without r_core")
    path = record(tmp_path, 10e-6)
    lines = path.read_text().splitlines()
    keep = [index for index, name in enumerate(HEADER) if name != "v(x1.r_core)"]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    with pytest.raises(SplitError, match=r"unprobed: no v\(x1.r_core\) in the record"):
        read_point(path, ["e8", "pg", "r"], 1.62, "unprobed")


@pytest.mark.parametrize("state, core, message", [
    ({"v(x1.e8)": 0.66}, 2e-6, r"no v\(x1.r_core\)"),
    ({"v(x1.r_core)": 0.7}, 2e-6, r"no v\(x1.e8\)"),
    ({"v(x1.r_core)": float("inf"), "v(x1.e8)": 0.66}, 2e-6, "not a number"),
    ({"v(x1.r_core)": 0.7, "v(x1.e8)": 0.66}, 0.0, "core current is 0"),
])
def test_a_resistor_that_cannot_be_taken_fails(state, core, message):
    print(f"ptat_split: resistor from {state} and {core} A")
    with pytest.raises(SplitError, match=message):
        resistance(core, state, "point")


@pytest.mark.parametrize("tail, passes", [(10.009e-6, True), (10.011e-6, False)])
def test_settling_edges(tmp_path, tail, passes):
    print(f"ptat_split: output ends {tail * 1e6:.3f} uA after 10 uA")
    path = record(tmp_path, tail)
    lines = path.read_text().splitlines()
    # put the final sample back at 10 uA so the window holds the departure
    fields = lines[-1].split()
    fields[1] = f"{10e-6:.8e}"
    lines[-1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    if passes:
        read_point(path, NETS, 1.62, "edge")
    else:
        with pytest.raises(SplitError, match="moved"):
            read_point(path, NETS, 1.62, "edge")


def test_a_short_transient_fails(tmp_path):
    print("ptat_split: transient stopped at 30 us")
    with pytest.raises(SplitError, match="stopped at 30 us"):
        read_point(record(tmp_path, 10e-6, stop=30e-6), NETS, 1.62, "short")


def test_a_net_outside_the_rails_fails(tmp_path):
    print("ptat_split: pg at -300 V")
    with pytest.raises(SplitError, match="outside the rails"):
        read_point(record(tmp_path, 10e-6, pg=-300.0), NETS, 1.62, "rails")


def test_a_missing_record_fails(tmp_path):
    print("ptat_split: no record file")
    with pytest.raises(SplitError, match="file not found"):
        read_point(tmp_path / "ramp_1p62.txt", NETS, 1.62, "missing")


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("v(x1.r)", "v(x1.e1)"), "header names"),
    (lambda text: text.replace("1.20000000e+00", "1.2x", 1), "not numeric"),
    (lambda text: text.replace("1.20000000e+00", "nan", 1), "non-finite"),
    (lambda text: text.splitlines()[0] + "\n", "no data rows"),
    (lambda text: "", "file is empty"),
])
def test_a_garbled_record_fails(tmp_path, damage, message):
    print(f"ptat_split: garbled record, {message}")
    path = record(tmp_path, 10e-6)
    path.write_text(damage(path.read_text()))
    with pytest.raises(SplitError, match=message):
        read_point(path, NETS, 1.62, "garbled")


def test_a_dead_output_fails(tmp_path):
    print("ptat_split: output at zero")
    with pytest.raises(SplitError, match="must be positive"):
        read_point(record(tmp_path, 0.0), NETS, 1.62, "dead")


@pytest.mark.parametrize("output, passes", [(20.1e-6, False), (19.9e-6, True), (5.1e-6, True), (4.9e-6, False)])
def test_an_ideal_copy_far_from_the_as_built_one_fails(output, passes):
    print(f"ptat_split: ideal copy at {output * 1e6:.1f} uA against 10 uA")
    if passes:
        near_as_built({"output": output}, {"output": 10e-6}, "copy")
    else:
        with pytest.raises(SplitError, match="false one"):
            near_as_built({"output": output}, {"output": 10e-6}, "copy")


def test_error_lines_are_found():
    print("ptat_split: error lines of an ngspice log")
    log = "Note: fine\nError: incomplete or empty netlist\n  error on line 3\nno error here\n"
    assert ptat_split.error_lines(log) == ["Error: incomplete or empty netlist", "error on line 3"]


def test_netlist_names_must_be_well_formed():
    print("ptat_split: --netlist arguments")
    assert ptat_split.parse_netlists(["schematic=a.spice", "extracted=b.spice"]) == {
        "schematic": Path("a.spice"), "extracted": Path("b.spice")}
    with pytest.raises(SplitError, match="expected NAME=PATH"):
        ptat_split.parse_netlists(["a.spice"])
    with pytest.raises(SplitError, match="given twice"):
        ptat_split.parse_netlists(["a=x", "a=y"])


# sum up and write the report

def synthetic_resistor(temp):
    return 21e3 * (1 + 0.4e-3 * (temp - 27))


def synthetic_results(case_names, missing=None):
    """Points of an ideal core, delta-VBE over a resistor that rises 0.4e-3 per kelvin."""
    results = {}
    for case in case_names:
        for run, temp in (("tt", 27), ("ss_hot", 125), ("ss_cold", -40), ("ff_cold", -40), ("ss_hot_low", 125),
                          ("tt_m40", -40), ("tt_125", 125)):
            for supply in SUPPLIES:
                if (case, run, supply) == missing:
                    continue
                resistor = synthetic_resistor(temp)
                core = 0.05 * (temp + 273.15) / 300.15 / resistor
                results[(case, run, supply)] = {"output": 8 * core * (1 + 0.01 * (supply - 1.62)), "core": core,
                                                "resistor": resistor, "start": "ramp"}
    return results


def test_figures_and_report():
    print("ptat_split: figures and report from synthetic points")
    cases = [case for case, _, _ in ptat_split.CASES["self-biased"]]
    found = ptat_split.figures(synthetic_results(cases), cases)
    assert found["as_built"]["changes"]["tt"] == pytest.approx(0.36 / 1.0, rel=1e-6)
    rise = synthetic_resistor(125) / synthetic_resistor(-40)
    temperature = found["all"]["temperature"][1.80]
    assert temperature["resistor_ratio"] == pytest.approx(rise)
    assert temperature["output_ratio"] == pytest.approx(ABSOLUTE_RATIO / rise)
    assert temperature["output_ratio"] < ptat_split.RATIO_LOW
    assert temperature["judged_ratio"] == pytest.approx(ABSOLUTE_RATIO)
    assert found["all"]["judged"]["passes"]
    _, roles = recognise(load("self_biased_sch.spice"))
    study = {"name": "schematic", "path": "ptat.spice", "design": "self-biased", "roles": roles,
             "figures": found, "starts": [("all", "tt", 1.62, "the output moved 3% in the last 10 us")]}
    text = ptat_split.report([study], "python -m kritanh.study.ptat_split --commit abc1234", "abc1234")
    lines = text.splitlines()
    assert lines[0] == ("<!-- Generated by python -m kritanh.study.ptat_split (make ptat-split); "
                        "edit the generator, not this file -->")
    assert "Run: `python -m kritanh.study.ptat_split --commit abc1234` (`make ptat-split`) at commit abc1234." in lines
    assert "| schematic | all | tt | 1.62 | the output moved 3% in the last 10 us |" in lines
    assert "## Shares of the self-biased source" in lines
    assert "ideal amplifier" not in text
    assert "flat resistor" in text
    row = next(line for line in lines if line.startswith("| all | 1.80 | "))
    assert f"| {ABSOLUTE_RATIO / rise:.4f} | {rise:.4f} | {ABSOLUTE_RATIO:.4f} pass |" in row
    assert "| 20.437/21.000/21.823 |" in row


def test_a_missing_point_fails():
    print("ptat_split: no point for held_m2 at ff_cold and 1.98 V")
    cases = [case for case, _, _ in ptat_split.CASES["self-biased"]]
    with pytest.raises(SplitError, match="no point for held_m2 ff_cold at 1.98 V"):
        ptat_split.figures(synthetic_results(cases, missing=("held_m2", "ff_cold", 1.98)), cases)


@pytest.mark.parametrize("value, message", [
    (None, "no resistor value"),
    (0.0, "the resistor is 0 ohm, it must be positive"),
    (-21e3, "the resistor is -2.1e\\+04 ohm, it must be positive"),
    (float("nan"), "not a number"),
])
def test_a_bad_resistor_value_fails_and_names_its_point(value, message):
    print(f"ptat_split: resistor of held_m2 tt_125 at 1.80 V is {value!r}")
    cases = [case for case, _, _ in ptat_split.CASES["self-biased"]]
    results = synthetic_results(cases)
    if value is None:
        del results[("held_m2", "tt_125", 1.80)]["resistor"]
    else:
        results[("held_m2", "tt_125", 1.80)]["resistor"] = value
    with pytest.raises(SplitError, match=f"held_m2 tt_125 at 1.80 V: .*{message}"):
        ptat_split.figures(results, cases)


# hand check of the resistor against the kit cards

HIGH_PO_HEAD = 717.56
HIGH_PO_BODY = 2587.83
HIGH_PO_TC1 = 0.514e-3
HIGH_PO_TC2 = 1.22e-6
HIGH_PO_TNOM = 30
HIGH_PO_SEGMENTS = 6
XHIGH_PO = 1637.6
DEVIATION_TOLERANCE = 0.05


def hand_chain(temp, tc1=HIGH_PO_TC1, tc2=HIGH_PO_TC2):
    """The chain from the cards: the res_xhigh_po segment flat and only the res_high_po bodies moving."""
    step = temp - HIGH_PO_TNOM
    body = HIGH_PO_BODY * (1 + tc1 * step + tc2 * step ** 2)
    return XHIGH_PO + HIGH_PO_SEGMENTS * (HIGH_PO_HEAD + body)


def hand_deviation(tc1=HIGH_PO_TC1, tc2=HIGH_PO_TC2):
    return hand_chain(125, tc1, tc2) / hand_chain(-40, tc1, tc2) - 1


def test_the_resistor_of_a_real_run_matches_the_cards():
    print("ptat_split: schematic as_built tt at 1.80 V against the res_high_po and res_xhigh_po cards")
    rows = (CASES / "resistor_hand.csv").read_text().splitlines()
    header = rows[0].split(",")
    resistor = {}
    for row in rows[1:]:
        values = dict(zip(header, row.split(",")))
        state = {column: float(values[column]) for column in ("v(x1.r_core)", "v(x1.e8)")}
        resistor[int(values["temp"])] = resistance(float(values["core"]), state, values["run"])
    assert sorted(resistor) == [-40, 27, 125]

    # compare the value at 27 C
    print(f"ptat_split: R(27 C) {resistor[27]:.1f} ohm from the run, {hand_chain(27):.1f} ohm from the cards")
    assert resistor[27] == pytest.approx(hand_chain(27), rel=1e-3)

    # compare the change from -40 to 125 C
    deviation = resistor[125] / resistor[-40] - 1
    expected = hand_deviation()
    print(f"ptat_split: R(125)/R(-40) - 1 is {deviation:.5f} from the run, {expected:.5f} from the cards")
    assert deviation == pytest.approx(expected, rel=DEVIATION_TOLERANCE)

    # the band must reject a coefficient twice or half too large, or of the wrong sign
    for tc1, tc2 in ((2 * HIGH_PO_TC1, 2 * HIGH_PO_TC2), (HIGH_PO_TC1 / 2, HIGH_PO_TC2 / 2),
                     (-HIGH_PO_TC1, HIGH_PO_TC2), (-HIGH_PO_TC1, -HIGH_PO_TC2)):
        wrong = hand_deviation(tc1, tc2)
        print(f"ptat_split: tc1 {tc1:.3g} and tc2 {tc2:.3g} would give {wrong:.5f}")
        assert deviation != pytest.approx(wrong, rel=DEVIATION_TOLERANCE)
