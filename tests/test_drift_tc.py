# Own drift run tests

import os
import shutil
from pathlib import Path

import pytest

from kritanh.study import drift_tc
from kritanh.study.corners import header
from kritanh.study.drift_tc import DriftTcError

PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined"
CARD = PDK / "continuous/models_resistors.spice"
WRAPPERS = PDK / "rescap/sky130_fd_pr__model__res.model.spice"
CASES = Path(__file__).resolve().parent / "cases"
BENCH_TABLES = CASES / "drift_tc"
GOOD_RUN = CASES / "drift" / "good"

CELLS = """* The cells of bench drift
.subckt doublet vdd vss inp inn outp outn itune
X0 outp inp x1_sa vss sky130_fd_pr__nfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=0.5
X4 x2_e8 net_a vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
X5 net_b net_c vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
X13 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
X53 x2_r net_c vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
X85 net_b net_a vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
C0 outp vss 1.5f
.ends
.subckt other a b
X1 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=9
.ends
"""

COEFFICIENTS = {"tc1": "{-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "tc2": "2.7e-6", "tnom": 25.0}

CARD_TEXT = """* a card
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rbody t1 t2 resbody r = {1000}
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
"""


# read the card
def test_kit_card_gives_the_body_coefficients():
    coefficients = drift_tc.card_coefficients(CARD.read_text(), str(CARD))
    assert coefficients == COEFFICIENTS
    print(f"drift_tc: kit card gives tc1 = {coefficients['tc1']}, tc2 = {coefficients['tc2']}, tnom = 25")


def test_card_text_gives_the_body_coefficients_not_the_heads():
    assert drift_tc.card_coefficients(CARD_TEXT) == COEFFICIENTS
    print("drift_tc: resbody read, reshead left alone")


@pytest.mark.parametrize("card, message", [
    (CARD_TEXT.replace("sky130_fd_pr__res_xhigh_po r0", "sky130_fd_pr__res_high_po r0"), "no subcircuit"),
    (CARD_TEXT.replace(".model resbody", ".model resother"), "has no .model resbody"),
    (CARD_TEXT.replace(" tc2 = 2.7e-6 tnom", " tnom"), "gives no tc2"),
    (CARD_TEXT.replace("tnom = 25\n.model reshead", "tnom = 2x5\n.model reshead"), "tnom = 2x5 is not a number"),
])
def test_bad_card_fails(card, message):
    with pytest.raises(DriftTcError, match=message):
        drift_tc.card_coefficients(card)
    print(f"drift_tc: card rejected ({message})")


def test_card_path_comes_from_the_deck():
    deck = f".include /kit/parameters_res_nom.spice\n.include {CARD}\n.include cells.spice\n"
    assert drift_tc.card_path(deck) == CARD
    with pytest.raises(DriftTcError, match="includes no models_resistors.spice"):
        drift_tc.card_path(".include cells.spice\n")
    print("drift_tc: the card is the one the run deck includes")


# find and replace the segments
def test_segments_skip_dummies_and_other_cells():
    found = drift_tc.segments(CELLS)
    assert [name for name, *_ in found] == ["X4", "X5", "X53", "X85"]
    assert found[0] == ("X4", "x2_e8", "net_a", "3.8")
    print("drift_tc: four segments found, the shorted dummy and the other cell left out")


@pytest.mark.parametrize("cells, message", [
    (CELLS.replace("X5 net_b net_c vss sky130_fd_pr__res_xhigh_po_0p69", "X5 net_b net_c vss sky130_fd_pr__res_xhigh_po_0p35"),
     "X5 is a sky130_fd_pr__res_xhigh_po_0p35"),
    (CELLS.replace("net_c vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8\nX13", "net_c vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8 mult=2\nX13"),
     "X5 has parameters 'l=3.8 mult=2'"),
    (CELLS.replace(".subckt doublet", ".subckt refpair"), "no subcircuit doublet"),
    (".subckt doublet a b\nX13 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8\n.ends\n", "no sky130_fd_pr__res_xhigh_po_0p69 segment"),
])
def test_bad_segments_fail(cells, message):
    with pytest.raises(DriftTcError, match=message):
        drift_tc.segments(cells)
    print(f"drift_tc: netlist rejected ({message})")


def test_plain_cells_carry_the_card_coefficients():
    plain = drift_tc.plain_cells(CELLS, COEFFICIENTS, {"3.8": 11984.3})
    lines = plain.splitlines()
    assert lines[0] == (".model rtc_xhigh_po r tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} "
                        "tc2=2.7e-6 tnom=25")
    assert "RtcX4 x2_e8 net_a rtc_xhigh_po r=11984.300000" in lines
    assert "RtcX85 net_b net_a rtc_xhigh_po r=11984.300000" in lines
    assert sum("sky130_fd_pr__res_xhigh_po_0p69" in line for line in lines) == 2
    assert "X13 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8" in lines
    assert "X1 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=9" in lines
    print("drift_tc: four plain resistors in, the dummy and the other cell untouched")


def test_segments_of_two_lengths_take_their_own_values():
    cells = CELLS.replace("X53 x2_r net_c vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8",
                          "X53 x2_r net_c vss sky130_fd_pr__res_xhigh_po_0p69 l=7.5")
    plain = drift_tc.plain_cells(cells, COEFFICIENTS, {"3.8": 12000.0, "7.5": 23000.0})
    assert "RtcX53 x2_r net_c rtc_xhigh_po r=23000.000000" in plain
    assert "RtcX4 x2_e8 net_a rtc_xhigh_po r=12000.000000" in plain
    with pytest.raises(DriftTcError, match="no kit value for a segment of l=7.5"):
        drift_tc.plain_cells(cells, COEFFICIENTS, {"3.8": 12000.0})
    print("drift_tc: each length takes its own kit value")


def test_deck_splits_at_its_cells():
    models, rest = drift_tc.split_deck("* title\n.temp 27\n.include cells.spice\nx1 a b doublet\n")
    assert models == "* title\n.temp 27\n" and rest.startswith(".include cells.spice\n")
    with pytest.raises(DriftTcError, match="does not include cells.spice"):
        drift_tc.split_deck("* title\n.include other.spice\n")
    print("drift_tc: run deck split at .include cells.spice")


# judge the probe
def probe_values(**changes):
    values = {"tc1": -2.47e-3, "tc2": 2.7e-6}
    for temp in drift_tc.PROBE_TEMPERATURES:
        tag = drift_tc.label(temp)
        values.update({f"celsius_{tag}": float(temp), f"plain_{tag}": drift_tc.resistance_ratio(values, 25, temp),
                       f"vth_{tag}": 0.62, f"kit_3p8_{tag}": 11984.0 + temp / 100,
                       f"low_3p8_{tag}": 11990.0 + temp / 100})
    values.update(changes)
    return values


def test_probe_gives_the_kit_value_at_tnom():
    assert drift_tc.probe_figures(probe_values(), ["3.8"], 25.0) == {"3.8": 11984.25}
    print("drift_tc: the plain value is the kit segment's at 25 C")


@pytest.mark.parametrize("changes, message", [
    ({"celsius_m40": 27.0}, "the probe ran at 27 C, expected -40 C"),
    ({"celsius_125": 125.0011}, "the probe ran at 125.001 C, expected 125 C"),
    ({"kit_3p8_25": -5.0}, "kit segment of l=3.8 reads -5 ohm"),
])
def test_bad_probe_fails(changes, message):
    with pytest.raises(DriftTcError, match=message):
        drift_tc.probe_figures(probe_values(**changes), ["3.8"], 25.0)
    print(f"drift_tc: probe rejected ({message})")


def test_probe_missing_a_value_fails():
    values = probe_values()
    del values["vth_85"]
    with pytest.raises(DriftTcError, match="printed no vth_85"):
        drift_tc.probe_figures(values, ["3.8"], 25.0)
    print("drift_tc: probe without a value rejected")


def test_probe_without_tnom_fails():
    with pytest.raises(DriftTcError, match="tnom of 30 C is not a probe temperature"):
        drift_tc.probe_figures(probe_values(), ["3.8"], 30.0)
    print("drift_tc: a tnom the probe did not run at is rejected")


# check the hand ratio
def test_resistance_ratio_by_hand():
    coefficients = {"tc1": -2.47e-3, "tc2": 2.7e-6}
    # 1 - 2.47e-3 * 100 + 2.7e-6 * 1e4 and 1 + 2.47e-3 * 65 + 2.7e-6 * 4225
    assert drift_tc.resistance_ratio(coefficients, 25, 125) == pytest.approx(0.780, abs=1e-12)
    assert drift_tc.resistance_ratio(coefficients, 25, -40) == pytest.approx(1.1719575, abs=1e-12)
    print("drift_tc: R(T)/R(25 C) matches the hand values at -40 and 125 C")


def test_hand_check_compares_each_end():
    kit = [{"temp": temp, "gm": 100e-6} for temp in (-40, 0, 27, 85, 125)]
    own = [{"temp": -40, "gm": 100e-6 / 1.1719575 * 1.02}, {"temp": 125, "gm": 100e-6 / 0.78 * 0.97}]
    hand_kit = {-40: 1000.0, 125: 1000.0}
    hand_tc = {-40: 1171.9575, 125: 780.0}
    rows = drift_tc.hand_check(kit, own, hand_kit, hand_tc)
    assert [row["temp"] for row in rows] == [-40, 125]
    assert rows[0]["error_pct"] == pytest.approx(2.0) and rows[1]["error_pct"] == pytest.approx(-3.0)
    print("drift_tc: hand check signs follow own over expected")


def test_hand_check_takes_the_kit_chain_too():
    # a kit chain 1% up at 125 C raises the expected Gm by 1%
    kit = [{"temp": temp, "gm": 100e-6} for temp in (-40, 0, 27, 85, 125)]
    own = [{"temp": -40, "gm": 100e-6}, {"temp": 125, "gm": 101e-6}]
    rows = drift_tc.hand_check(kit, own, {-40: 1000.0, 125: 1010.0}, {-40: 1000.0, 125: 1000.0})
    assert rows[1]["expected"] == pytest.approx(101e-6) and rows[1]["error_pct"] == pytest.approx(0.0)
    print("drift_tc: the expected Gm follows R_kit(T)/R_tc(T)")


# run ngspice
def test_probe_run_sees_each_temperature(tmp_path):
    models = "* probe test\n" + header({"process": "tt", "temp": 27, "name": "tt"}) + "\n"
    spiceinit = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
    folder = drift_tc.fresh_folder(tmp_path / "probe", spiceinit)
    log = drift_tc.run_ngspice(folder, drift_tc.probe_deck(models, COEFFICIENTS, ["3.8"], 25.0), "probe.sp", spiceinit)
    values = drift_tc.parse_values(log)
    ohms = drift_tc.probe_figures(values, ["3.8"], 25.0)

    # the kit device and the plain resistor move, the kit segment barely does
    assert values["vth_m40"] - values["vth_125"] > 0.1
    for temp in drift_tc.PROBE_TEMPERATURES:
        tag = drift_tc.label(temp)
        assert values[f"plain_{tag}"] == pytest.approx(drift_tc.resistance_ratio(values, 25, temp), rel=1e-6)
        assert values[f"kit_3p8_{tag}"] == pytest.approx(ohms["3.8"], rel=5e-3)
    assert values["tc1"] == pytest.approx(-2.47e-3, rel=1e-9)
    print(f"drift_tc: vth {values['vth_m40']:.4f} V at -40 C and {values['vth_125']:.4f} V at 125 C, "
          f"kit segment {values['kit_3p8_m40']:.1f} and {values['kit_3p8_125']:.1f} ohm")


def test_ngspice_error_fails(tmp_path):
    spiceinit = "set ngbehavior=hsa\n"
    folder = drift_tc.fresh_folder(tmp_path / "bad", spiceinit)
    deck = "* bad deck\nV1 a 0 1\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(DriftTcError, match="bad.sp"):
        drift_tc.run_ngspice(folder, deck, "bad.sp", spiceinit)
    print("drift_tc: an ngspice error fails the run")


def test_unread_spiceinit_fails(tmp_path):
    folder = drift_tc.fresh_folder(tmp_path / "plain", "set num_threads=1\n")
    deck = "* plain deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(DriftTcError, match="did not read the .spiceinit"):
        drift_tc.run_ngspice(folder, deck, "plain.sp", "set ngbehavior=hsa\n")
    print("drift_tc: a run without signoff's .spiceinit settings fails")


# judge the signoff folders
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "doublet.limits.toml"


def signoff_folder(root, supplies=drift_tc.SUPPLIES, tables=None):
    """A signoff output folder with the good drift records at each named supply."""
    tables = tables or {}
    (root / "spice").mkdir(parents=True)
    (root / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    for supply in supplies:
        folder = root / "spec" / "drift" / f"tt_vdd_{supply}"
        shutil.copytree(GOOD_RUN, folder)
        (folder / "run.sp").write_text("* run\n.include cells.spice\n")
        (folder / "cells.spice").write_text(CELLS)
        shutil.copy(BENCH_TABLES / tables.get(supply, "good.csv"), folder / "drift.csv")
    return root


def run_main(tmp_path, signoff):
    return drift_tc.main(["--signoff", str(signoff), "--out", str(tmp_path / "out"), "--limits", str(LIMITS),
                          "--report", str(tmp_path / "drift.md")])


def test_missing_signoff_run_fails(tmp_path, capsys):
    code = run_main(tmp_path, tmp_path / "absent")
    err = capsys.readouterr().err
    assert code == 1 and "drift_tc: error:" in err
    assert all(f"vdd = {supply} V" in err for supply in drift_tc.SUPPLIES)
    assert not (tmp_path / "drift.md").exists()
    print("drift_tc: a missing signoff run is rejected with every supply named")


@pytest.mark.parametrize("missing", drift_tc.SUPPLIES)
def test_missing_supply_fails(tmp_path, capsys, missing):
    present = [supply for supply in drift_tc.SUPPLIES if supply != missing]
    code = run_main(tmp_path, signoff_folder(tmp_path / "signoff", present))
    err = capsys.readouterr().err
    assert code == 1 and f"no drift run at vdd = {missing} V" in err and f"tt_vdd_{missing}" in err
    assert not any(f"vdd = {supply} V" in err for supply in present)
    assert not (tmp_path / "drift.md").exists() and not (tmp_path / "out" / "drift.csv").exists()
    print(f"drift_tc: a run without vdd = {missing} V is rejected")


@pytest.mark.parametrize("table, message", [
    ("not_numeric.csv", "line 4 is not numeric"),
    ("short_row.csv", "line 4 is '27,175.000000', expected three fields at 27 C"),
    ("missing_row.csv", "4 rows, expected 5"),
    ("wrong_header.csv", "header is not temp_c,gm_us,tail_ua"),
    ("other_run.csv", "line 6 gives 200.1 uS and 14.3 uA, the sweeps give 200.000000 uS"),
])
@pytest.mark.parametrize("supply", ["1.62", "1.98"])
def test_garbled_bench_table_of_one_supply_fails(tmp_path, capsys, table, message, supply):
    code = run_main(tmp_path, signoff_folder(tmp_path / "signoff", tables={supply: table}))
    err = capsys.readouterr().err
    assert code == 1 and f"tt_vdd_{supply}/drift.csv: {message}" in err
    assert not (tmp_path / "drift.md").exists()
    print(f"drift_tc: {table} at vdd = {supply} V rejected ({message})")


def test_bench_table_matches_its_sweeps(tmp_path):
    points = drift_tc.drift.read_folder(GOOD_RUN)
    drift_tc.check_bench_table(BENCH_TABLES / "good.csv", points)
    with pytest.raises(DriftTcError, match="drift.csv: file not found"):
        drift_tc.check_bench_table(tmp_path / "drift.csv", points)
    print("drift_tc: the bench's own drift.csv agrees with its sweeps, a missing one fails")


@pytest.mark.parametrize("shift, fails", [(1.5e-12, True), (-1.5e-12, True), (0.5e-12, False), (-0.5e-12, False)])
def test_bench_table_tolerance(shift, fails):
    # 1e-12 S is one unit of the table's last digit in uS
    points = drift_tc.drift.read_folder(GOOD_RUN)
    points[2]["gm"] += shift
    if fails:
        with pytest.raises(DriftTcError, match="line 4 gives 175 uS"):
            drift_tc.check_bench_table(BENCH_TABLES / "good.csv", points)
    else:
        drift_tc.check_bench_table(BENCH_TABLES / "good.csv", points)
    print(f"drift_tc: a sweep Gm {shift * 1e12:+.1f} pS from the table {'fails' if fails else 'passes'}")


@pytest.mark.parametrize("deviation, fails", [(0.99e-5, True), (-0.99e-5, True), (1.01e-5, False), (-1.01e-5, False)])
def test_least_hand_deviation(deviation, fails):
    hand = {27: 1000.0, -40: 1000.0 * (1 + deviation), 125: 1000.0 * (1 - 2 * deviation)}
    measured = dict(hand)
    if fails:
        with pytest.raises(DriftTcError, match="so no relative difference can be judged"):
            drift_tc.compare_chain(hand, measured, "chain")
    else:
        assert drift_tc.chain_failures(drift_tc.compare_chain(hand, measured, "chain"), "chain") == []
    print(f"drift_tc: a hand deviation of {deviation:+.3g} {'is undecided' if fails else 'is judged'}")


@pytest.mark.parametrize("value, word", [(10.0, "within"), (10.001, "over"), (9.999, "within")])
def test_verdict_against_the_row(value, word):
    assert drift_tc.verdict(value, 10.0) == word
    print(f"drift_tc: {value}% is {word} 10%")


def test_limit_comes_from_the_row():
    assert drift_tc.read_limit(LIMITS) == (10.0, True)
    print("drift_tc: gm_drift allows at most 10% and is a stretch row")


def test_limit_without_the_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gm_other"\nmax = 10\n')
    with pytest.raises(DriftTcError, match="expected one row gm_drift with a max"):
        drift_tc.read_limit(path)
    print("drift_tc: limits without gm_drift rejected")


# read both cards and their wrappers
HIGH_CARD = """* a card
.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
.param  weff = {w-0.001}
+ leff = {l+0.247} ;  effective length
rhead r0 rb rhead_model w = {weff+0.1558} l = 1
rbody rb r1 rbody_model w = {weff} l = {leff}
.model rhead_model r
+ rsh = {345.8312}
.model rbody_model r
+ rsh = {325}
+ tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2 = {tc2sky130_fd_pr__res_generic_pobody} tnom = 30
.ends sky130_fd_pr__res_high_po
"""


def test_kit_cards_give_heads_bodies_and_coefficients():
    text = CARD.read_text()
    xhigh = drift_tc.read_card(text, drift_tc.XHIGH, str(CARD))
    high = drift_tc.read_card(text, drift_tc.HIGH, str(CARD))
    assert [(item["name"], item["body"]) for item in xhigh["resistors"]] == [
        ("rend1", False), ("rend2", False), ("rbody", True)]
    assert xhigh["resistors"][0]["coefficients"] == {"tc1": "-4.3e-4", "tc2": "-1.3e-5", "tnom": 25.0}
    assert [(item["name"], item["body"]) for item in high["resistors"]] == [("rhead", False), ("rbody", True)]
    assert high["resistors"][0]["coefficients"] is None
    assert high["body"] == {"tc1": "{tc1sky130_fd_pr__res_generic_pobody}",
                            "tc2": "{tc2sky130_fd_pr__res_generic_pobody}", "tnom": 30.0}
    assert high["resistors"][1]["value"].endswith(")*(leff)/(weff)")
    assert high["defaults"] == "mult=1 w=1 l=1"
    print("drift_tc: kit res_xhigh_po has two heads with their own tc, res_high_po one head without")


def test_high_po_card_text_gives_its_parts():
    card = drift_tc.read_card(HIGH_CARD, drift_tc.HIGH)
    assert [item["value"] for item in card["resistors"]] == ["(345.8312)*(1)/(weff+0.1558)", "(325)*(leff)/(weff)"]
    assert card["parameters"] == [".param  weff = {w-0.001} leff = {l+0.247}"]
    print("drift_tc: res_high_po head and body are sheet resistance times squares")


@pytest.mark.parametrize("card, message", [
    (HIGH_CARD.replace("+ tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2", "+ tc2"), "rbody_model gives no tc1"),
    (HIGH_CARD.replace(" tnom = 30", ""), "rbody_model gives no tnom"),
    (HIGH_CARD.replace(".model rbody_model", ".model rother_model"), "has no .model rbody_model"),
    (HIGH_CARD.replace("rbody rb r1 rbody_model", "rbody rb r1 rhead_model"), "0 resistors of rbody_model"),
    (HIGH_CARD.replace("+ rsh = {325}", "+ rsh = {325} narrow = 0.01"), "gives narrow"),
    (HIGH_CARD.replace("w = {weff} l = {leff}", "l = {leff}"), "gives neither r nor rsh, l and w"),
])
def test_bad_high_po_card_fails(card, message):
    with pytest.raises(DriftTcError, match=message):
        drift_tc.read_card(card, drift_tc.HIGH)
    print(f"drift_tc: res_high_po card rejected ({message})")


def test_kit_high_po_body_without_tc1_fails():
    text = CARD.read_text().replace("+ tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2", "+ tc2", 1)
    assert text != CARD.read_text()
    with pytest.raises(DriftTcError, match="rbody_model gives no tc1"):
        drift_tc.card_coefficients(text, "kit card", drift_tc.HIGH)
    print("drift_tc: the kit card without the res_high_po body's tc1 is rejected")


def test_wrappers_give_their_widths():
    text = WRAPPERS.read_text()
    assert drift_tc.wrapper_width(text, drift_tc.XHIGH) == 0.69
    assert drift_tc.wrapper_width(text, drift_tc.HIGH) == 0.35
    bad = text.replace("x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=0.35", "x0 r0 r1 sub sky130_fd_pr__res_high_po l=2 w=0.35")
    with pytest.raises(DriftTcError, match="does not pass its l"):
        drift_tc.wrapper_width(bad, drift_tc.HIGH)
    print("drift_tc: wrappers give w = 0.69 and 0.35 um")


def test_wrapper_is_found_through_the_deck():
    deck = f".include {PDK}/rescap/res_typical__cap_typical.spice\n.include cells.spice\n"
    path, _ = drift_tc.find_wrapper(drift_tc.included_files(deck, "."), drift_tc.HIGH)
    assert path.name == WRAPPERS.name
    with pytest.raises(DriftTcError, match="defines sky130_fd_pr__res_high_po_0p35"):
        drift_tc.find_wrapper(drift_tc.included_files(".include cells.spice\n", "."), drift_tc.HIGH)
    print("drift_tc: the wrappers come from the deck's own includes")


# find the chain
COMPOSITE = """* The cells of bench drift
.subckt doublet vdd vss inp inn outp outn itune
X0 outp inp x1_sa vss sky130_fd_pr__nfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=0.5
X6 x2_od x2_r x2_ot vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X9 vss vss x2_e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X12 x2_r net_a vss sky130_fd_pr__res_high_po_0p35 l=2.3
X13 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=0.7
X36 net_b net_a vss sky130_fd_pr__res_high_po_0p35 l=2.3
X100 net_b net_c vss sky130_fd_pr__res_xhigh_po_0p69 l=0.7
X80 net_c x2_e8 vss sky130_fd_pr__res_high_po_0p35 l=2.3
C0 net_a vss 1.5f
C1 net_b net_c 0.2f
.ends
"""


def test_chain_runs_from_end_to_end():
    order, ends = drift_tc.chain(COMPOSITE)
    assert ends == ["x2_e8", "x2_r"]
    assert [item["name"] for item in order] == ["X80", "X100", "X36", "X12"]
    assert [item["kind"] for item in order] == ["high", "xhigh", "high", "high"]
    print("drift_tc: four segments of two kinds in one series path from x2_e8 to x2_r")


def test_chain_of_plain_cells_keeps_the_high_po():
    plain = drift_tc.plain_cells(COMPOSITE, COEFFICIENTS, {"0.7": 2200.0})
    order, _ = drift_tc.chain(plain)
    assert [(item["name"], item["kind"]) for item in order] == [
        ("X80", "high"), ("RtcX100", "plain"), ("X36", "high"), ("X12", "high")]
    assert order[1]["ohms"] == 2200.0
    print("drift_tc: only the res_xhigh_po segment is replaced")


def test_all_xhigh_chain_is_found():
    order, ends = drift_tc.chain(CELLS)
    assert sorted(item["name"] for item in order) == ["X4", "X5", "X53", "X85"]
    assert sorted(ends) == ["x2_e8", "x2_r"]
    print("drift_tc: a chain of res_xhigh_po alone is a chain too")


@pytest.mark.parametrize("change, message", [
    (("X80 net_c x2_e8", "X80 net_c x2_r"), "they have 0 open ends"),
    (("C0 net_a vss 1.5f", "X14 x2_r net_a vss sky130_fd_pr__res_high_po_0p35 l=2.3"), "net net_a joins 3"),
    (("C0 net_a vss 1.5f", "X14 net_a x2_q vss sky130_fd_pr__res_high_po_0p35 l=2.3"), "net net_a joins 3"),
    (("C0 net_a vss 1.5f", "X14 y_a y_b vss sky130_fd_pr__res_high_po_0p35 l=2.3"), "4 open ends"),
    (("C1 net_b net_c 0.2f", "X14 net_b net_c vss sky130_fd_pr__res_high_po_0p35 l=2.3"), "net net_b joins 3"),
    (("C0 net_a vss 1.5f", "X7 x2_od net_b x2_ot vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4"), "net net_b also reaches X7"),
    (("X13 vss vss vss", "X13 vss vss net_c"), "net net_c also reaches X13"),
    (("X100 net_b net_c vss", "X100 net_b net_c net_a"), "net net_a also reaches X100"),
])
def test_chain_that_is_not_one_series_path_fails(change, message):
    cells = COMPOSITE.replace(*change)
    assert cells != COMPOSITE
    with pytest.raises(DriftTcError, match=message):
        drift_tc.chain(cells)
    print(f"drift_tc: resistors rejected as a chain ({message})")


def test_ring_beside_the_chain_fails():
    ring = ("C0 net_a vss 1.5f\nX14 y_a y_b vss sky130_fd_pr__res_high_po_0p35 l=2.3\n"
            "X15 y_b y_c vss sky130_fd_pr__res_high_po_0p35 l=2.3\nX16 y_c y_a vss sky130_fd_pr__res_high_po_0p35 l=2.3")
    with pytest.raises(DriftTcError, match="X14 lies off the path"):
        drift_tc.chain(COMPOSITE.replace("C0 net_a vss 1.5f", ring))
    print("drift_tc: a ring of resistors beside the chain is rejected")


@pytest.mark.parametrize("change, message", [
    (("sky130_fd_pr__res_high_po_0p35 l=2.3\nX13", "sky130_fd_pr__res_high_po_0p69 l=2.3\nX13"),
     "X12 is a sky130_fd_pr__res_high_po_0p69, which the hand check has no card for"),
    (("X36 net_b net_a vss sky130_fd_pr__res_high_po_0p35 l=2.3", "X36 net_b net_a vss sky130_fd_pr__res_high_po_0p35 l=2.3 mult=2"),
     "X36 has parameters 'l=2.3 mult=2'"),
    (("C1 net_b net_c 0.2f", "R1 net_b net_c 1k"), "R1 is not a plain resistor"),
    (("C1 net_b net_c 0.2f", "D1 net_b vss diode"), "cannot tell the nodes of D1"),
    ((".subckt doublet", ".subckt refpair"), "no subcircuit doublet"),
])
def test_unreadable_chain_fails(change, message):
    with pytest.raises(DriftTcError, match=message):
        drift_tc.chain(COMPOSITE.replace(*change))
    print(f"drift_tc: netlist rejected ({message})")


# run the card and the chain through ngspice
def models_header():
    return "* probe test\n" + header({"process": "tt", "temp": 27, "name": "tt"}) + "\n"


def card_values(tmp_path, lengths):
    text = CARD.read_text()
    cards = {kind: drift_tc.read_card(text, kind, str(CARD)) for kind in lengths}
    widths = {drift_tc.XHIGH: 0.69, drift_tc.HIGH: 0.35}
    spiceinit = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
    folder = drift_tc.fresh_folder(tmp_path / "card", spiceinit)
    log = drift_tc.run_ngspice(folder, drift_tc.card_deck(models_header(), cards, widths, lengths), "card.sp", spiceinit)
    return cards, drift_tc.parse_values(log), spiceinit


def test_card_deck_gives_the_card_values(tmp_path):
    cards, values, _ = card_values(tmp_path, {drift_tc.XHIGH: ["0.7"], drift_tc.HIGH: ["2.3"]})

    # weff = 0.35 - 0.001 - 0.0672 * 0.34 = 0.326152 at tt; head 345.8312 / (weff + 0.1558), body 325 * 2.547 / weff
    assert values["card_high_2p3_r_rhead"] == pytest.approx(345.8312 / 0.481952, rel=1e-9)
    assert values["card_high_2p3_r_rbody"] == pytest.approx(325 * 2.547 / 0.326152, rel=1e-9)
    assert values["card_high_2p3_tc1_rbody_model"] == pytest.approx(0.514e-3, rel=1e-9)
    assert values["card_high_2p3_tc2_rbody_model"] == pytest.approx(0.122e-5, rel=1e-9)

    # xhigh head 188.2 / (0.69 - 0.056 + 1.41), with the head's and body's own coefficients
    assert values["card_xhigh_0p7_r_rend1"] == pytest.approx(188.2 / 2.044, rel=1e-9)
    assert values["card_xhigh_0p7_tc1_reshead"] == pytest.approx(-4.3e-4, rel=1e-9)
    assert values["card_xhigh_0p7_tc1_resbody"] == pytest.approx(-2.47e-3, rel=1e-9)
    assert "card_xhigh_0p7_r_rbody" not in values
    print(f"drift_tc: res_high_po l=2.3 head {values['card_high_2p3_r_rhead']:.2f} and body "
          f"{values['card_high_2p3_r_rbody']:.2f} ohm, res_xhigh_po head {values['card_xhigh_0p7_r_rend1']:.3f} ohm")


def test_measured_chains_follow_the_cards(tmp_path):
    lengths = {drift_tc.XHIGH: ["0.7"], drift_tc.HIGH: ["2.3"]}
    cards, values, spiceinit = card_values(tmp_path, lengths)
    folder = drift_tc.fresh_folder(tmp_path / "probe", spiceinit)
    log = drift_tc.run_ngspice(folder, drift_tc.probe_deck(models_header(), COEFFICIENTS, ["0.7"], 25.0),
                               "probe.sp", spiceinit)
    ohms = drift_tc.probe_figures(drift_tc.parse_values(log), ["0.7"], 25.0)
    parts = drift_tc.hand_parts(values, cards, lengths, ohms)

    # measure the kit chain and the plain one
    plain = drift_tc.plain_cells(COMPOSITE, COEFFICIENTS, ohms)
    chains = {"kit": drift_tc.chain(COMPOSITE)[0], "tc": drift_tc.chain(plain)[0]}
    folder = drift_tc.fresh_folder(tmp_path / "chain", spiceinit)
    log = drift_tc.run_ngspice(folder, drift_tc.chain_deck(models_header(), drift_tc.outer_models(plain), chains),
                               "chain.sp", spiceinit)
    measured = drift_tc.chain_figures(drift_tc.parse_values(log), list(chains))
    for key, order in chains.items():
        hand = {temp: drift_tc.hand_resistance(order, parts, temp) for temp in drift_tc.PROBE_TEMPERATURES}
        rows = drift_tc.compare_chain(hand, measured[key], key)
        assert drift_tc.chain_failures(rows, key) == []
        for row in rows:
            print(f"drift_tc: chain {key} at {row['temp']} C: measured {row['measured'] * 100:+.4f}%, "
                  f"hand {row['hand'] * 100:+.4f}%")
