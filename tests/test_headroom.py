# Headroom run helpers

import os
import re
from pathlib import Path

import pytest

from kritanh.study import headroom

NETLIST = """.subckt ptat vdd vss iout
XR1 rn1 r vss sky130_fd_pr__res_xhigh_po_0p69 L=1.9 mult=1 m=1
XR2 e8 rn1 vss sky130_fd_pr__res_xhigh_po_0p69 L=1.9 mult=1 m=1
XM1 ng ng e1 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
.ends
"""

CASES = Path(__file__).parent / "cases" / "headroom"
SS_COLD = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40}

SELF_BIASED = """.subckt ptat vdd vss iout
XM3[1] pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=1
XM4[1] ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=1
XM5[1] iout pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=1
XM2[1] pg ng r vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
XM1[1] ng ng e1 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
XR1 e8 r vss sky130_fd_pr__res_xhigh_po_0p69 L=3.8 mult=1 m=1
XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
.ends
"""

AMPLIFIER_HELD = """.subckt ptat vdd vss iout
XM3[1] r pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1
XM4[1] e1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1
XM5[1] iout pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1
XM6 od od vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1
XM1[1] od r ot vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
XM2[1] pg e1 ot vss
+ sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
XM9 ot nb vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
XR1 e8 r vss sky130_fd_pr__res_xhigh_po_0p69 L=1.7 mult=1 m=1
XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
.ends
"""

GOOD = {"kit_ohm": 6000.0, "nominal_kit": 11e-6, "nominal_tc": 14e-6, "itune": 13e-6, "tail": 28e-6,
        "steps": 9, "reference": 1.2, "vds": 0.64, "vdsat": 0.6, "ptat_vsd": 0.4,
        "gm_nominal": 14e-6 * 20, "gm_double": 28e-6 * 19.6}


def test_resistors_become_plain_with_the_card_coefficients():
    print("headroom: kit resistors swapped for plain ones")
    plain, length = headroom.plain_resistors(NETLIST)
    assert length == "1.9"
    assert "sky130_fd_pr__res_xhigh_po_0p69" not in plain
    assert "RR1 rn1 r rtc r={kit_ohm} tc1={-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-06" in plain
    assert "XM1 ng ng e1 vss" in plain


def test_a_netlist_without_the_resistor_fails():
    print("headroom: no resistor to replace")
    with pytest.raises(headroom.HeadroomError, match="no res_xhigh_po_0p69"):
        headroom.plain_resistors(".subckt ptat a b\n.ends\n")


def test_unequal_segments_fail():
    print("headroom: segments of two lengths")
    with pytest.raises(headroom.HeadroomError, match="lengths differ"):
        headroom.plain_resistors(NETLIST.replace("e8 rn1 vss sky130_fd_pr__res_xhigh_po_0p69 L=1.9",
                                                 "e8 rn1 vss sky130_fd_pr__res_xhigh_po_0p69 L=2"))


def test_good_run_is_summed_up():
    print("headroom: a run that reached twice nominal")
    summary = headroom.judge(dict(GOOD))
    assert summary["factor"] == pytest.approx(14 / 11)
    assert summary["reached"] == pytest.approx(2.0)
    assert summary["departure_pct"] == pytest.approx(-2.0)
    assert summary["saturated"]


@pytest.mark.parametrize("tail, passes", [(27.71e-6, False), (27.73e-6, True), (28.27e-6, True), (28.29e-6, False)])
def test_twice_nominal_must_be_reached_within_one_percent(tail, passes):
    print(f"headroom: tail of {tail * 1e6:.2f} uA against 28 uA")
    values = dict(GOOD, tail=tail)
    if passes:
        headroom.judge(values)
    else:
        with pytest.raises(headroom.HeadroomError, match="reached only"):
            headroom.judge(values)


def test_missing_figure_fails():
    print("headroom: a run that printed no vdsat")
    values = dict(GOOD)
    del values["vdsat"]
    with pytest.raises(headroom.HeadroomError, match="printed no vdsat"):
        headroom.judge(values)


def test_zero_nominal_fails():
    print("headroom: a source that stayed off")
    with pytest.raises(headroom.HeadroomError, match="not positive"):
        headroom.judge(dict(GOOD, nominal_tc=0.0))


def test_parse_takes_only_name_value_lines():
    print("headroom: ngspice log lines")
    values = headroom.parse("kit_ohm = 6.8e3\nnoise line\nvds = 0.64\nbad = x\n")
    assert values == {"kit_ohm": 6800.0, "vds": 0.64}


def sweep(tmp_path, rows, header="v-sweep iout"):
    path = tmp_path / "supply.txt"
    path.write_text(header + "\n" + "\n".join(f"{v:.3f} {i:.6e}" for v, i in rows) + "\n")
    return path


def loop(supply):
    # a source that gives out under 1.2 V and rises 20 %/V of its 1.62 V value above it
    if supply < 1.2:
        return 1e-6 * max(supply - 0.8, 0) / 0.4
    return 10e-6 * (1 + 0.2 * (supply - 1.62))


def test_supply_figures_of_a_known_curve(tmp_path):
    print("headroom: supply sweep of a known curve")
    points = headroom.read_supply(sweep(tmp_path, [(0.8 + 0.02 * k, loop(0.8 + 0.02 * k)) for k in range(60)]))
    figures = headroom.supply_figures(points, 1.62)
    assert figures["current"] == pytest.approx(10e-6)
    assert figures["slope_pct_per_v"] == pytest.approx(20, rel=1e-3)
    assert figures["collapse"] == pytest.approx(1.18, abs=1e-6)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_collapse_is_the_highest_point_under_half(tmp_path, order):
    print(f"headroom: two dips under half, the higher one counts ({order})")
    rows = [(1.0, 1e-6), (1.1, 9e-6), (1.2, 2e-6), (1.3, 9e-6), (1.62, 10e-6), (1.8, 10e-6), (1.98, 10e-6)]
    if order == "falling":
        rows = [(1.0, 2e-6), (1.1, 9e-6), (1.2, 1e-6), (1.3, 9e-6), (1.62, 10e-6), (1.8, 10e-6), (1.98, 10e-6)]
    figures = headroom.supply_figures(headroom.read_supply(sweep(tmp_path, rows)), 1.62)
    assert figures["collapse"] == pytest.approx(1.2)


@pytest.mark.parametrize("current, collapses", [(4.99e-6, True), (5.01e-6, False)])
def test_half_is_the_limit(tmp_path, current, collapses):
    print(f"headroom: {current * 1e6:.2f} uA against half of 10 uA")
    rows = [(1.0, current), (1.62, 10e-6), (1.98, 10e-6)]
    points = headroom.read_supply(sweep(tmp_path, rows))
    if collapses:
        assert headroom.supply_figures(points, 1.62)["collapse"] == pytest.approx(1.0)
    else:
        with pytest.raises(headroom.HeadroomError, match="does not start low enough"):
            headroom.supply_figures(points, 1.62)


def test_sweep_short_of_the_top_fails(tmp_path):
    print("headroom: a sweep that stops at 1.8 V")
    rows = [(1.0, 0.0), (1.62, 10e-6), (1.8, 10e-6)]
    with pytest.raises(headroom.HeadroomError, match="does not reach 1.98"):
        headroom.supply_figures(headroom.read_supply(sweep(tmp_path, rows)), 1.62)


def test_dead_source_fails(tmp_path):
    print("headroom: a source that never starts")
    rows = [(1.0, 0.0), (1.62, 0.0), (1.98, 0.0)]
    with pytest.raises(headroom.HeadroomError, match="no output current"):
        headroom.supply_figures(headroom.read_supply(sweep(tmp_path, rows)), 1.62)


@pytest.mark.parametrize("text, word", [
    ("v-sweep i\n1 2\n1.5 2\n1.98 2\n", "header"),
    ("v-sweep iout\n1 2\n1.5 x\n1.98 2\n", "line 3"),
    ("v-sweep iout\n1 2\n", "too few"),
])
def test_garbled_sweeps_fail(tmp_path, text, word):
    print(f"headroom: garbled sweep ({word})")
    path = tmp_path / "supply.txt"
    path.write_text(text)
    with pytest.raises(headroom.HeadroomError, match=word):
        headroom.read_supply(path)


def test_missing_sweep_fails(tmp_path):
    print("headroom: no sweep file")
    with pytest.raises(headroom.HeadroomError, match="cannot read"):
        headroom.read_supply(tmp_path / "supply.txt")


def test_self_biased_loop_is_recognised_by_ng():
    print("headroom: ng marks the self-biased loop")
    assert headroom.design_of(SELF_BIASED) is headroom.SELF_BIASED


def test_amplifier_held_loop_is_recognised_by_od_and_ot():
    print("headroom: od and ot mark the amplifier-held loop, ot on a continuation line")
    assert headroom.design_of(AMPLIFIER_HELD) is headroom.AMPLIFIER_HELD


def test_nets_of_another_subcircuit_do_not_count():
    print("headroom: ng outside the ptat subcircuit")
    other = ".subckt bias a b\nXM1 ng ng a b sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\n"
    assert headroom.design_of(other + AMPLIFIER_HELD) is headroom.AMPLIFIER_HELD


def renamed(netlist, *nets):
    for net in nets:
        netlist = re.sub(rf"\b{net}\b", "x", netlist)
    return netlist


@pytest.mark.parametrize("netlist, words", [
    (renamed(AMPLIFIER_HELD, "od"), "no net ng .* and no od "),
    (renamed(AMPLIFIER_HELD, "ot"), "no net ng .* and no ot "),
    (renamed(AMPLIFIER_HELD, "od", "ot"), "no od and ot"),
])
def test_a_loop_of_neither_kind_fails_naming_what_is_missing(netlist, words):
    print(f"headroom: neither loop ({words})")
    with pytest.raises(headroom.HeadroomError, match=words):
        headroom.design_of(netlist)


def test_both_markers_fail():
    print("headroom: ng beside od and ot")
    with pytest.raises(headroom.HeadroomError, match="not recognised"):
        headroom.design_of(AMPLIFIER_HELD.replace("XM9 ot nb", "XM9 ot ng"))


@pytest.mark.parametrize("netlist, words", [
    (SELF_BIASED.replace(".subckt ptat", ".subckt other"), "no subcircuit ptat"),
    (SELF_BIASED.replace(".ends", ""), "no .ends"),
])
def test_a_netlist_without_the_ptat_subcircuit_fails(netlist, words):
    print(f"headroom: {words}")
    with pytest.raises(headroom.HeadroomError, match=words):
        headroom.design_of(netlist)


def test_bus_instances_lose_their_brackets():
    print("headroom: XM5[1] becomes XM5_1")
    named = headroom.plain_names(AMPLIFIER_HELD)
    assert "XM5_1 iout pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12" in named
    assert "[" not in named
    assert "XM6 od od vdd vdd" in named


def test_a_renamed_instance_that_exists_fails():
    print("headroom: XM5[1] beside an XM5_1")
    with pytest.raises(headroom.HeadroomError, match="already holds"):
        headroom.plain_names(AMPLIFIER_HELD.replace("XM6 od od", "XM5_1 od od"))


def test_the_same_name_in_another_subcircuit_is_no_clash():
    print("headroom: XM5_1 in another subcircuit")
    named = headroom.plain_names(".subckt other a b\nXM5_1 a b a a sky130_fd_pr__pfet_01v8 L=1 W=1\n.ends\n" + AMPLIFIER_HELD)
    assert "XM5_1 iout pg" in named


@pytest.mark.parametrize("design, drains", [
    (headroom.SELF_BIASED, ["let vsd_m4 = 1.62 - v(x1.x2.ng)", "let vds_m2 = v(x1.x2.pg) - v(x1.x2.r)"]),
    (headroom.AMPLIFIER_HELD, ["let vsd_m3 = 1.62 - v(x1.x2.r)", "let vsd_m4 = 1.62 - v(x1.x2.e1)"]),
])
def test_tc_deck_probes_both_points(design, drains):
    print(f"headroom: tc deck of the {design.name} loop")
    deck = headroom.tc_deck(SS_COLD, "* netlist", 6000.0, design)
    for line in drains + ["let vsg_m3 = 1.62 - v(x1.x2.pg)", "let reference = v(itune)",
                          "let m5_vdsat = @m.x1.x2.xm5_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]",
                          "let tail_vds = @m.x1.x1.xmma.msky130_fd_pr__nfet_01v8[vds]"]:
        assert line in deck
    for key in headroom.headroom_keys(design, "nominal") + headroom.headroom_keys(design, "double"):
        assert f"echo {key} = $&" in deck
    assert deck.index("echo nominal_reference") < deck.index("dc Vid") < deck.index("echo double_reference")


def test_supply_deck_of_the_amplifier_loop_reads_m5():
    print("headroom: supply deck of the amplifier-held loop")
    deck = headroom.supply_deck(SS_COLD, "* netlist", headroom.AMPLIFIER_HELD)
    for line in ["let vds_m9 = v(x1.ot)", "let vds_m2 = v(x1.pg) - v(x1.ot)", "let vsd_m5 = 1.62 - v(out)",
                 "let vdsat_m5 = @m.x1.xm5_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]", "echo vsd_m3 = $&vsd_m3"]:
        assert line in deck


def test_supply_deck_of_the_self_biased_loop_is_as_before():
    print("headroom: supply deck of the self-biased loop")
    deck = headroom.supply_deck(SS_COLD, "* netlist", headroom.SELF_BIASED)
    assert "let vgs_m1 = v(x1.ng) - v(x1.e1)" in deck
    assert "ot)" not in deck and "vdsat" not in deck


def canned(name):
    return (CASES / name).read_text()


def tc_names(design):
    return headroom.NEEDED + headroom.headroom_keys(design, "nominal") + headroom.headroom_keys(design, "double")


def test_headroom_table_of_the_amplifier_loop_from_a_log():
    print("headroom: table rows from a canned ss_cold log of the amplifier-held loop")
    design = headroom.AMPLIFIER_HELD
    values = headroom.parse(canned("tc_ss_cold_amplifier.log"), tc_names(design))
    nominal, double = headroom.headroom_rows(values, design, SS_COLD)
    assert nominal["point"] == "nominal" and double["point"] == "double"
    assert nominal["tail"] == pytest.approx(5.77079e-6)
    assert double["tail"] == pytest.approx(1.15434e-5)
    assert nominal["room"] == pytest.approx(1.62 - 0.810656)
    assert double["room"] == pytest.approx(1.62 - 0.900838)
    assert double["vsd_m3"] == pytest.approx(0.804961)
    assert double["vsd_m4"] == pytest.approx(0.804934)
    assert nominal["m5_vdsat"] == pytest.approx(0.0694339)
    assert double["tail_vdsat"] == pytest.approx(0.245352)
    assert nominal["four_ut"] == pytest.approx(4 * 8.617333e-5 * 233.15)
    lines = headroom.headroom_report([("ss_cold", [nominal, double])], design)
    assert "| ss_cold | 2x | 11.54 | 0.901 | 0.719 | 0.069 | 0.080 | 0.712 | 0.805 | 0.805 | 0.543 | 0.245 |" in lines


def test_headroom_table_of_the_self_biased_loop_from_a_log():
    print("headroom: table rows from a canned ss_cold log of the self-biased loop")
    design = headroom.SELF_BIASED
    values = headroom.parse(canned("tc_ss_cold_self_biased.log"), tc_names(design))
    nominal, double = headroom.headroom_rows(values, design, SS_COLD)
    assert nominal["vsd_m4"] == pytest.approx(0.237996)
    assert double["vds_m2"] == pytest.approx(0.196871)
    lines = headroom.headroom_report([("ss_cold", [nominal, double])], design)
    assert any("VSD of M4 (V) | VDS of M2 (V)" in line for line in lines)


@pytest.mark.parametrize("key", ["nominal_m5_vdsat", "double_vsd_m4", "nominal_tc"])
def test_a_missing_table_figure_fails(key):
    print(f"headroom: canned log without {key}")
    design = headroom.AMPLIFIER_HELD
    log = "\n".join(line for line in canned("tc_ss_cold_amplifier.log").splitlines()
                    if not line.startswith(f"{key} = "))
    values = headroom.parse(log, tc_names(design))
    with pytest.raises(headroom.HeadroomError, match=f"printed no {key}"):
        headroom.headroom_rows(values, design, SS_COLD)


def test_the_other_loop_figures_are_missing_from_a_log():
    print("headroom: a self-biased log read as the amplifier-held loop")
    design = headroom.AMPLIFIER_HELD
    values = headroom.parse(canned("tc_ss_cold_self_biased.log"), tc_names(design))
    with pytest.raises(headroom.HeadroomError, match="printed no nominal_vsd_m3"):
        headroom.headroom_rows(values, design, SS_COLD)


@pytest.mark.parametrize("garbled", [".msky130_fd_pr__pfet_01v8_lvt[vdsat]", "0.8x", ""])
def test_a_garbled_table_figure_fails(garbled):
    print(f"headroom: double_m5_vdsat = '{garbled}'")
    design = headroom.AMPLIFIER_HELD
    log = canned("tc_ss_cold_amplifier.log").replace("double_m5_vdsat = 0.0694339", f"double_m5_vdsat = {garbled}")
    with pytest.raises(headroom.HeadroomError, match="double_m5_vdsat is not a number"):
        headroom.parse(log, tc_names(design))


def fake_ngspice(tmp_path, monkeypatch, output, code=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_a_run_that_prints_its_figures_passes(tmp_path, monkeypatch):
    print("headroom: a clean run")
    fake_ngspice(tmp_path, monkeypatch, "Note: Dynamic gmin stepping completed\nveb = 0.5")
    assert headroom.run(tmp_path / "run", "* deck\n", ["veb"]) == {"veb": 0.5}
    assert (tmp_path / "run" / "run.log").exists()


@pytest.mark.parametrize("line", [
    "Error: no such device or model name m.x1.x2.xm5",
    " Reference value :  0.00000e+00Error: &@m.x1.x2.xm5[1]: no such variable.",
    "doAnalyses: TRAN:  Timestep too small",
    "simulation(s) aborted",
])
def test_an_error_line_fails_the_run(tmp_path, monkeypatch, line):
    print(f"headroom: error line '{line.strip()}'")
    fake_ngspice(tmp_path, monkeypatch, f"{line}\nveb = 0.5")
    with pytest.raises(headroom.HeadroomError):
        headroom.run(tmp_path / "run", "* deck\n", ["veb"])


def test_a_failed_exit_fails_the_run(tmp_path, monkeypatch):
    print("headroom: ngspice exits 1")
    fake_ngspice(tmp_path, monkeypatch, "veb = 0.5", code=1)
    with pytest.raises(headroom.HeadroomError, match="exited 1"):
        headroom.run(tmp_path / "run", "* deck\n", ["veb"])


def test_a_garbled_figure_fails_the_run(tmp_path, monkeypatch):
    print("headroom: run log with vsd_m5 = nan-ish text")
    fake_ngspice(tmp_path, monkeypatch, "vsd_m5 = v(out)")
    with pytest.raises(headroom.HeadroomError, match="vsd_m5 is not a number"):
        headroom.run(tmp_path / "run", "* deck\n", ["vsd_m5"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("headroom: no ngspice on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(headroom.HeadroomError, match="not on PATH"):
        headroom.run(tmp_path / "run", "* deck\n")


@pytest.mark.parametrize("temp, expected", [(-40, 0.0804), (125, 0.1372)])
def test_four_ut(temp, expected):
    print(f"headroom: 4 UT at {temp} C")
    assert headroom.four_ut(temp) == pytest.approx(expected, abs=1e-4)
