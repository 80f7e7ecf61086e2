# Own drift run tests

import os
from pathlib import Path

import pytest

from kritanh.study import drift_tc
from kritanh.study.corners import header
from kritanh.study.drift_tc import DriftTcError

CARD = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/continuous/models_resistors.spice"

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
                       f"vth_{tag}": 0.62, f"kit_3p8_{tag}": 11984.0 + temp / 100})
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
    rows = drift_tc.hand_check(kit, own, {"tc1": -2.47e-3, "tc2": 2.7e-6}, 25)
    assert [row["temp"] for row in rows] == [-40, 125]
    assert rows[0]["error_pct"] == pytest.approx(2.0) and rows[1]["error_pct"] == pytest.approx(-3.0)
    print("drift_tc: hand check signs follow own over expected")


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


def test_missing_signoff_run_fails(tmp_path, capsys):
    code = drift_tc.main(["--signoff", str(tmp_path / "absent"), "--out", str(tmp_path / "out"),
                          "--report", str(tmp_path / "drift.md")])
    err = capsys.readouterr().err
    assert code == 1 and "drift_tc: error:" in err and "run.sp: file not found" in err
    assert not (tmp_path / "drift.md").exists()
    print("drift_tc: a missing signoff run is rejected")
