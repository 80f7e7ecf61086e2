# Headroom run helpers

import pytest

from kritanh.analysis import headroom

NETLIST = """.subckt ptat vdd vss iout
XR1 rn1 r vss sky130_fd_pr__res_xhigh_po_0p69 L=1.9 mult=1 m=1
XR2 e8 rn1 vss sky130_fd_pr__res_xhigh_po_0p69 L=1.9 mult=1 m=1
XM1 ng ng e1 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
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
