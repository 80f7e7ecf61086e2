# PTAT loop study tests

import re
from pathlib import Path

import numpy as np
import pytest

from kritanh.study import ptat_loop
from kritanh.study.ptat_loop import (
    ALONE_NAMES, BOLTZMANN_OVER_CHARGE, LOOP_FLOOR, LOOP_HIGH, LOOP_LOW, LOOP_POINTS, METER_LINES,
    METER_TOLERANCE, LoopError, alone_deck, alone_results, amplifier_table, crossings, describe, hand_figures,
    judge, kick_settles, meter_balance, metered_netlist, ptat_segments, read_table, report, split_run, supply,
    worst_segment,
)

CASES = Path(__file__).parent / "cases" / "ptat_loop"
NAMES = ["v-sweep", "loop", "tail"]
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
THERMAL = BOLTZMANN_OVER_CHARGE * 300.15


def write_text(tmp_path, text, name="sweep.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def descending(count, first=1.0, step=0.1):
    return first - step * np.arange(count)


def log_sweep(low, high, count=1101):
    # order the loop currents as the study sweeps, high gate voltage first
    loop = np.logspace(np.log10(low), np.log10(high), count)
    return descending(count, 1.8, 1.8 / count), loop


def crossing_volts(volts, loop, current):
    # the gate voltage at which the linear interpolation of the loop current gives current
    return float(np.interp(current, loop, volts))


def alone_table(crossing=2.5e-6, resistance=20e3, sign=1.0, low=1e-12, high=5e-5):
    # a loop alone whose amplifier crosses zero at the given loop current
    volts, loop = log_sweep(low, high)
    amplifier = sign * 0.5 * (loop - crossing)
    return {"v-sweep": volts, "loop": loop, "amplifier": amplifier, "startup": np.zeros_like(loop),
            "force": amplifier.copy(), "vr": 0.6 + loop * resistance, "ve1": 0.6 + 1e3 * (loop - crossing),
            "ve8": np.full_like(loop, 0.6)}


# read data files
GOOD_TABLE = " v-sweep         loop            tail\n1.62 -2e-06 0\n1.61 -1e-06 5e-06\n\n"


def test_read_table_good(tmp_path):
    table = read_table(write_text(tmp_path, GOOD_TABLE), NAMES)
    assert list(table) == NAMES
    assert table["v-sweep"].tolist() == [1.62, 1.61]
    assert table["loop"].tolist() == [-2e-06, -1e-06]
    assert table["tail"].tolist() == [0.0, 5e-06]
    print("ptat_loop: two-row table read by header name")


BAD_TABLES = [
    ("", "file is empty"),
    ("\n  \n", "file is empty"),
    (" v-sweep tail loop\n1 2 3\n4 5 6\n", "header names v-sweep tail loop, expected v-sweep loop tail"),
    (" v-sweep loop\n1 2\n4 5\n", "header names v-sweep loop, expected v-sweep loop tail"),
    (" v-sweep loop tail\n1 2 3\n4 5\n", "line 3 has 2 fields, expected 3"),
    (" v-sweep loop tail\n1 2 3\n4 5 6 7\n", "line 3 has 4 fields, expected 3"),
    (" v-sweep loop tail\n1 2 3\n4 5e-6x 6\n", "line 3 is not numeric"),
    (" v-sweep loop tail\n1 2 3\n4 nan 6\n", "line 3 holds a non-finite value"),
    (" v-sweep loop tail\n1 2 3\n4 5 -inf\n", "line 3 holds a non-finite value"),
    (" v-sweep loop tail\n1 2 3\n", "1 data rows, at least 2 are needed"),
    (" v-sweep loop tail\n", "no data rows after the header"),
    (" v-sweep loop tail\n1 2 3\n\n4 5 6\n", "line 3 has 0 fields, expected 3"),
]


@pytest.mark.parametrize("text, message", BAD_TABLES)
def test_read_table_bad(tmp_path, text, message):
    path = write_text(tmp_path, text)
    with pytest.raises(LoopError, match=re.escape(message)):
        read_table(path, NAMES)
    print(f"ptat_loop: table rejected ({message})")


def test_read_table_missing(tmp_path):
    with pytest.raises(LoopError, match="absent.txt: file not found"):
        read_table(tmp_path / "absent.txt", NAMES)
    print("ptat_loop: missing table rejected")


# find equilibria on the forced node
def test_crossing_hand_value():
    # the current goes from -1 to +3 uA between 0.9 and 0.8 V, so the zero lies a quarter step below 0.9 V
    volts = descending(5)
    current = np.array([-3e-6, -1e-6, 3e-6, 5e-6, 7e-6])
    tails = np.array([0.0, 8e-6, 12e-6, 14e-6, 15e-6])
    found = crossings(volts, current, tails)
    assert len(found) == 1
    assert found[0]["volts"] == pytest.approx(0.875, abs=1e-12)
    assert found[0]["tail"] == pytest.approx(9e-6, rel=1e-12)
    assert found[0]["stable"] is True
    print(f"ptat_loop: crossing at {found[0]['volts']:.6g} V with tail {found[0]['tail'] * 1e6:.6g} uA")


@pytest.mark.parametrize("sign, stable", [(1, True), (-1, False)])
def test_crossing_stability(sign, stable):
    volts = descending(5)
    current = sign * np.array([-3e-6, -1e-6, 3e-6, 5e-6, 7e-6])
    found = crossings(volts, current, np.ones(5))
    assert [state["stable"] for state in found] == [stable]
    print(f"ptat_loop: current {'rising' if sign > 0 else 'falling'} towards ground gives stable {stable}")


@pytest.mark.parametrize("order", ["descending", "ascending"])
def test_two_crossings_in_sweep_order(order):
    volts = descending(7)
    current = np.array([-1.0, 1.0, 3.0, 1.0, -1.0, -3.0, -5.0]) * 1e-6
    tails = np.arange(7) * 1e-6
    if order == "ascending":
        volts, current, tails = volts[::-1], current[::-1], tails[::-1]
    found = crossings(volts, current, tails)
    expected = [(0.95, True), (0.65, False)]
    if order == "ascending":
        expected = expected[::-1]
    assert [(round(state["volts"], 12), state["stable"]) for state in found] == expected
    print(f"ptat_loop: {order} sweep gives " + ", ".join(f"{v:g} V stable {s}" for v, s in expected))


def test_exact_zero_crossing():
    volts = descending(5)
    current = np.array([-2e-6, -1e-6, 0.0, 1e-6, 2e-6])
    tails = np.array([1e-6, 2e-6, 3e-6, 4e-6, 5e-6])
    found = crossings(volts, current, tails)
    assert found == [{"volts": volts[2], "tail": 3e-6, "stable": True}]
    print(f"ptat_loop: exact zero sample at {volts[2]:g} V taken as one crossing")


def test_exact_zero_touch_refused():
    volts = descending(5)
    current = np.array([-2e-6, -1e-6, 0.0, -1e-6, -2e-6])
    with pytest.raises(LoopError, match="touches zero from 0.8 to 0.8 V without crossing"):
        crossings(volts, current, np.ones(5), "touch")
    print("ptat_loop: exact zero that only touches rejected")


def test_zero_run_touch_refused():
    # two adjacent zero samples with the same sign on both sides only touch zero
    volts = descending(6)
    current = np.array([-2e-6, -1e-6, 0.0, 0.0, -1e-6, -2e-6])
    with pytest.raises(LoopError, match="touches zero from 0.8 to 0.7 V without crossing"):
        crossings(volts, current, np.ones(6), "run")
    print("ptat_loop: zero run that only touches rejected")


def test_zero_run_crossing():
    # two adjacent zero samples between opposite signs are one crossing, placed in the run
    volts = descending(6)
    current = np.array([-2e-6, -1e-6, 0.0, 0.0, 1e-6, 2e-6])
    found = crossings(volts, current, np.ones(6), "run")
    assert len(found) == 1
    assert found[0]["volts"] == pytest.approx(0.8)
    assert found[0]["stable"]
    print("ptat_loop: zero run between opposite signs taken as one crossing")


@pytest.mark.parametrize("end", [0, -1])
def test_exact_zero_at_sweep_end(end):
    # a zero sample is an equilibrium by itself, at either end of the sweep
    volts = descending(5)
    current = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6]) if end == 0 else np.array([-4e-6, -3e-6, -2e-6, -1e-6, 0.0])
    found = crossings(volts, current, np.ones(5))
    assert [(state["volts"], state["stable"]) for state in found] == [(volts[end], True)]
    print(f"ptat_loop: exact zero at sample {end} taken as a crossing at {volts[end]:g} V")


def test_no_crossing():
    volts = descending(5)
    assert crossings(volts, np.linspace(1e-6, 5e-6, 5), np.ones(5)) == []
    assert crossings(volts, -np.linspace(1e-6, 5e-6, 5), np.ones(5)) == []
    print("ptat_loop: one-signed current gives no crossing")


@pytest.mark.parametrize("volts", [[1.0, 0.9, 0.95, 0.8], [1.0, 0.9, 0.9, 0.8]])
def test_crossing_volts_not_monotonic(volts):
    with pytest.raises(LoopError, match="sweep: the forced voltage is not monotonic"):
        crossings(volts, [-1e-6, 1e-6, 2e-6, 3e-6], np.ones(4))
    print(f"ptat_loop: forced voltages {volts} rejected")


@pytest.mark.parametrize("column", ["current", "tails"])
def test_crossing_shapes_differ(column):
    columns = {"current": np.array([-1e-6, 1e-6, 2e-6, 3e-6]), "tails": np.ones(4)}
    columns[column] = columns[column][:-1]
    with pytest.raises(LoopError, match="differ in shape"):
        crossings(descending(4), columns["current"], columns["tails"])
    print(f"ptat_loop: short {column} column rejected")


@pytest.mark.parametrize("count, fails", [(2, True), (3, False)])
def test_crossing_point_count(count, fails):
    volts, current, tails = descending(count), np.linspace(-1e-6, 1e-6, count) + 1e-7, np.ones(count)
    if fails:
        with pytest.raises(LoopError, match="2 points, at least 3 are needed"):
            crossings(volts, current, tails)
    else:
        assert len(crossings(volts, current, tails)) == 1
    print(f"ptat_loop: {count} points {'rejected' if fails else 'accepted'}")


# tabulate the amplifier against the loop current
def test_amplifier_table_hand_values():
    volts, loop = log_sweep(1e-12, 5e-5)
    rows = amplifier_table(volts, loop, 1e3 * (loop - 2e-6), -0.5 * loop)
    assert [row["current"] for row in rows] == LOOP_POINTS
    row = rows[LOOP_POINTS.index(1e-6)]
    assert row["difference"] == pytest.approx(-1e-3, rel=1e-3)
    assert row["amplifier"] == pytest.approx(-0.5e-6, rel=1e-3)
    assert rows[LOOP_POINTS.index(1e-5)]["difference"] == pytest.approx(8e-3, rel=1e-3)
    print(f"ptat_loop: at 1 uA the table gives {row['difference'] * 1e3:.4g} mV and {row['amplifier']:.4g} A")


def test_amplifier_table_ends_not_reached():
    # a hot sweep starts over 1 nA and a resistor-bound one ends under 100 uA
    volts, loop = log_sweep(2e-9, 5e-5)
    rows = amplifier_table(volts, loop, np.zeros_like(loop), np.ones_like(loop))
    reached = {row["current"]: row["difference"] is not None for row in rows}
    assert reached == {point: 1e-8 <= point <= 1e-5 for point in LOOP_POINTS}
    assert rows[0] == {"current": 1e-9, "difference": None, "amplifier": None}
    assert rows[-1] == {"current": 1e-3, "difference": None, "amplifier": None}
    print("ptat_loop: 1 nA, 100 uA and 1 mA outside a sweep of 2 nA to 50 uA come back as None")


@pytest.mark.parametrize("low, high, fails", [
    (1.01 * LOOP_LOW, 1e-3, True),
    (0.99 * LOOP_LOW, 1e-3, False),
    (1e-10, 0.99 * LOOP_HIGH, True),
    (1e-10, 1.01 * LOOP_HIGH, False),
])
def test_amplifier_table_span(low, high, fails):
    volts, loop = log_sweep(low, high)
    if fails:
        with pytest.raises(LoopError, match=f"spans {low:.3g} to {high:.3g} A, short of 1e-08 to 1e-05 A"):
            amplifier_table(volts, loop, loop, loop)
    else:
        assert len(amplifier_table(volts, loop, loop, loop)) == len(LOOP_POINTS)
    print(f"ptat_loop: loop span {low:.3g} to {high:.3g} A {'rejected' if fails else 'accepted'}")


def test_amplifier_table_floor_left_out():
    # the top of the sweep sits at the solver's resolution and repeats
    volts, loop = log_sweep(1e-11, 5e-5)
    plain = amplifier_table(volts, loop, 2 * loop, -loop)
    padded = np.concatenate(([0.0, -3e-18], np.full(20, 1e-17), loop))
    volts = descending(padded.size, 1.8, 1.8 / padded.size)
    assert amplifier_table(volts, padded, 2 * padded, -padded) == plain
    print("ptat_loop: 22 points under the floor left out, rows unchanged")


@pytest.mark.parametrize("repeat, fails", [(1.01 * LOOP_FLOOR, True), (0.99 * LOOP_FLOOR, False)])
def test_amplifier_table_repeat(repeat, fails):
    volts, loop = log_sweep(1e-10, 5e-5)
    loop = np.concatenate(([repeat, repeat], loop))
    volts = descending(loop.size, 1.8, 1.8 / loop.size)
    if fails:
        with pytest.raises(LoopError, match="does not rise steadily"):
            amplifier_table(volts, loop, loop, loop)
    else:
        amplifier_table(volts, loop, loop, loop)
    print(f"ptat_loop: loop current repeated at {repeat:.3g} A {'rejected' if fails else 'accepted'}")


def test_amplifier_table_fold_refused():
    # a loop current that falls back while the gate keeps falling is a fold in the sweep
    volts, loop = log_sweep(1e-10, 5e-5)
    loop = loop.copy()
    loop[600], loop[601] = loop[601], loop[600]
    with pytest.raises(LoopError, match="does not rise steadily as the gate falls"):
        amplifier_table(volts, loop, loop, loop)
    print("ptat_loop: folded loop current rejected")


def test_amplifier_table_bad_columns():
    volts, loop = log_sweep(1e-12, 5e-5)
    with pytest.raises(LoopError, match="differ in shape"):
        amplifier_table(volts, loop[:-1], loop[:-1], loop[:-1])
    with pytest.raises(LoopError, match="differ in shape"):
        amplifier_table(volts, loop, loop, loop[:-1])
    low = np.full(volts.shape, 1e-12)
    low[-2:] = [1e-5, 1e-4]
    with pytest.raises(LoopError, match="under 3 points carry a loop current of 1e-11 A or more"):
        amplifier_table(volts, low, low, low)
    print("ptat_loop: unequal columns and too few points over the floor rejected")


# check the hand figures
def hand_case(deviation, sign=1.0):
    resistance = 20e3
    current = (1 + deviation) * THERMAL * np.log(8) / resistance
    table = alone_table(current, resistance, sign)
    volts = crossing_volts(table["v-sweep"], table["loop"], current)
    figures = hand_figures(table["v-sweep"], table["loop"], table["vr"] - table["ve8"], table["amplifier"], volts, 27)
    return current, resistance, figures


def test_hand_figures_values():
    current, resistance, figures = hand_case(0.0)
    assert figures["current"] == pytest.approx(current, rel=1e-9)
    assert figures["resistance"] == pytest.approx(resistance, rel=1e-9)
    assert figures["expected"] == pytest.approx(0.025865 * np.log(8) / 20e3, rel=1e-4)
    assert figures["deviation"] == pytest.approx(0.0, abs=1e-9)
    assert figures["below"] == pytest.approx(-0.25 * current, rel=1e-3)
    assert figures["above"] == pytest.approx(0.5 * current, rel=1e-3)
    assert figures["within"] and figures["signs"]
    print(f"ptat_loop: hand current {figures['expected'] * 1e6:.4g} uA over 20 kohm at 27 C")


@pytest.mark.parametrize("deviation, within", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_hand_figures_limit(deviation, within):
    _, _, figures = hand_case(deviation)
    assert figures["deviation"] == pytest.approx(deviation, abs=1e-9)
    assert figures["within"] is within
    print(f"ptat_loop: crossing {deviation * 100:+.1f}% from UT ln 8 / R, within {within}")


def test_hand_figures_sign_reversed():
    _, _, figures = hand_case(0.0, sign=-1.0)
    assert figures["below"] > 0 > figures["above"]
    assert figures["signs"] is False
    print("ptat_loop: an amplifier that pushes the wrong way fails the sign figure")


def test_hand_figures_outside_sweep():
    table = alone_table()
    with pytest.raises(LoopError, match="the crossing at 1.9 V lies outside the swept gate voltages"):
        hand_figures(table["v-sweep"], table["loop"], table["vr"] - table["ve8"], table["amplifier"], 1.9, 27)
    print("ptat_loop: crossing above the sweep rejected")


@pytest.mark.parametrize("low, high", [(1.5e-6, 5e-5), (1e-12, 4e-6)])
def test_hand_figures_short_sweep(low, high):
    # the amplifier is read at half and twice the 2.5 uA crossing, both of which must lie in the sweep
    table = alone_table(2.5e-6, 20e3, 1.0, low, high)
    volts = crossing_volts(table["v-sweep"], table["loop"], 2.5e-6)
    with pytest.raises(LoopError, match="short of 1.25e-06 to 5e-06 A"):
        hand_figures(table["v-sweep"], table["loop"], table["vr"] - table["ve8"], table["amplifier"], volts, 27)
    print(f"ptat_loop: sweep of {low:.3g} to {high:.3g} A too short for the sign figures")


def test_hand_figures_no_drop():
    table = alone_table()
    volts = crossing_volts(table["v-sweep"], table["loop"], 2.5e-6)
    with pytest.raises(LoopError, match="carries -0.001 V at the crossing, it must be positive"):
        hand_figures(table["v-sweep"], table["loop"], np.full_like(table["loop"], -1e-3), table["amplifier"],
                     volts, 27)
    print("ptat_loop: negative resistor drop rejected")


# balance the meters
@pytest.mark.parametrize("departure, fails", [(1.01 * METER_TOLERANCE, True), (0.99 * METER_TOLERANCE, False)])
def test_meter_balance_limit(departure, fails):
    amplifier = np.array([1e-6, -2e-6, 3e-6])
    startup = np.array([1e-4, 0.0, 0.0])
    force = amplifier - startup
    force[1] += departure
    if fails:
        with pytest.raises(LoopError, match="departs 1.01e-12 A from the amplifier's less the start-up device's "
                                            "at row 2, over 1e-12 A"):
            meter_balance(force, amplifier, startup)
    else:
        assert meter_balance(force, amplifier, startup) == (pytest.approx(departure, rel=1e-3), 1)
    print(f"ptat_loop: meters off by {departure:.3g} A {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("order", ["first", "last"])
def test_meter_balance_worst(order):
    amplifier = np.zeros(4)
    startup = np.zeros(4)
    force = np.array([0.9e-12, 0.0, 0.0, -0.5e-12])
    if order == "last":
        force = force[::-1]
    worst, row = meter_balance(force, amplifier, startup)
    assert worst == pytest.approx(0.9e-12)
    assert row == (0 if order == "first" else 3)
    print(f"ptat_loop: larger meter departure picked with it {order}")


def test_meter_balance_bad_columns():
    with pytest.raises(LoopError, match="differ in shape or are empty"):
        meter_balance([1.0, 2.0], [1.0], [0.0, 0.0])
    with pytest.raises(LoopError, match="differ in shape or are empty"):
        meter_balance([], [], [])
    print("ptat_loop: unequal and empty meter columns rejected")

# judge the kicks
@pytest.mark.parametrize("departure, settled", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_kick_tolerance(departure, settled):
    target = 20e-6
    tails = np.array([25e-6, 18e-6, target * (1 + departure)])
    final, holds = kick_settles(tails, target)
    assert final == tails[-1] and holds is settled
    print(f"ptat_loop: final tail {departure * 100:+.3g} % from the equilibrium, settled {settled}")


@pytest.mark.parametrize("target", [0.0, -20e-6, float("nan")])
def test_kick_target_not_positive(target):
    with pytest.raises(LoopError, match="it must be positive"):
        kick_settles([20e-6, 20e-6], target)
    print(f"ptat_loop: equilibrium tail {target:g} A rejected")


@pytest.mark.parametrize("tails", [[], [20e-6], [20e-6, float("nan")], [float("inf"), 20e-6]])
def test_kick_record_bad(tails):
    with pytest.raises(LoopError, match="kick: the kick record is short or not finite"):
        kick_settles(tails, 20e-6)
    print(f"ptat_loop: kick record {tails} rejected")


# find the largest segment voltage
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_segment(reverse):
    volts = {"a": 1.0, "b": 0.7, "c": 0.2, "d": 0.9}
    segments = [("a", "b"), ("b", "c"), ("c", "d")]
    if reverse:
        segments = segments[::-1]
    assert worst_segment(volts, segments) == pytest.approx((0.7, "c", "d"))
    volts["b"] = 0.05
    assert worst_segment(volts, segments) == pytest.approx((0.95, "a", "b"))
    print(f"ptat_loop: worst segment picked with the segments in {'reverse' if reverse else 'file'} order")


def test_worst_segment_bad():
    with pytest.raises(LoopError, match="no voltage for the segment from b to e"):
        worst_segment({"a": 1.0, "b": 0.5}, [("a", "b"), ("b", "e")])
    with pytest.raises(LoopError, match="no resistor segment"):
        worst_segment({"a": 1.0}, [])
    print("ptat_loop: missing net and empty segment list rejected")


# read the decks
def test_split_run_and_supply():
    head, rest = split_run(CASES / "run.sp")
    text = (CASES / "run.sp").read_text()
    assert head == text[:text.index(".control")]
    assert head.endswith("Vdn outn_d 0 1.2\n")
    assert rest == "\n.subckt tc_makeup vdd out\n.ends\n.end\n"
    assert supply(head) == 1.62
    print(f"ptat_loop: run deck split, supply {supply(head)} V")


@pytest.mark.parametrize("cut", [".control", ".endc"])
def test_split_run_no_control(tmp_path, cut):
    text = (CASES / "run.sp").read_text().replace(cut + "\n", "")
    with pytest.raises(LoopError, match="no control block"):
        split_run(write_text(tmp_path, text, "run.sp"))
    print(f"ptat_loop: deck without {cut} rejected")


def test_split_run_missing(tmp_path):
    with pytest.raises(LoopError, match="run.sp: file not found"):
        split_run(tmp_path / "run.sp")
    print("ptat_loop: missing run deck rejected")


@pytest.mark.parametrize("line, message", [
    ("", "deck: no .param vdd line"),
    (".param vdd={supply}", "deck: no .param vdd line"),
    ("* .param vdd=1.62", "deck: no .param vdd line"),
    (".param vdd=1.6.2", "deck: .param vdd=1.6.2 is not a number"),
])
def test_supply_bad(line, message):
    head = f"* run at tt\n.temp 27\n{line}\n.include cells.spice\n"
    with pytest.raises(LoopError, match=re.escape(message)):
        supply(head)
    print(f"ptat_loop: head with '{line}' rejected")


# find the PTAT resistor segments
def test_ptat_segments():
    segments = ptat_segments(CASES / "cells.spice", "doublet")
    assert segments == [("x2_e8", "net_a"), ("net_b", "net_c"), ("x2_r", "net_c"), ("net_b", "net_a")]
    print(f"ptat_loop: {len(segments)} segments found in doublet, dummies and refpair left out")


@pytest.mark.parametrize("top", ["bare", "absent"])
def test_ptat_segments_none(top):
    with pytest.raises(LoopError, match=f"no resistor segment of the PTAT source in {top}"):
        ptat_segments(CASES / "cells.spice", top)
    print(f"ptat_loop: {top} without segments rejected")


# meter the loop
def test_metered_netlist():
    text = (CASES / "ptat.spice").read_text()
    lines = metered_netlist(text).splitlines()
    original = text.splitlines()
    assert lines[:-4] == [
        line.replace(" pg vdd vdd ", " pg vdd_Vm3 vdd ") if line.startswith("XM3")
        else line.replace(" pg ", " pg_Vamp ", 1) if line.startswith(("XM7 ", "XM2"))
        else line.replace("XMST pg", "XMST pg_Vst") if line.startswith("XMST")
        else line
        for line in original[:-1]
    ]
    assert "XM3[1] r pg vdd_Vm3 vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1" in lines
    assert "XM7 pg_Vamp od vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1" in lines
    assert "XM2[2] pg_Vamp e1 ot vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1" in lines
    assert "XMST pg_Vst st vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1" in lines
    assert "XM4[1] e1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1" in lines
    assert lines[-4:] == ["Vm3 vdd vdd_Vm3 0", "Vamp pg_Vamp pg 0", "Vst pg pg_Vst 0", ".ends"]
    assert METER_LINES == lines[-4:-1]
    print("ptat_loop: meters placed in M3, in the amplifier's output and in MST")


def test_metered_netlist_self_biased_refused():
    with pytest.raises(LoopError, match=r"is the self-biased loop \(XM3 is a diode on pg\), "
                                        "and this study supports only the amplifier-held loop"):
        metered_netlist((CASES / "ptat_self_biased.spice").read_text())
    print("ptat_loop: netlist of the self-biased loop refused")


@pytest.mark.parametrize("device", ["XM3", "XM7", "XM2", "XMST"])
def test_metered_netlist_missing_device(device):
    text = "\n".join(line for line in (CASES / "ptat.spice").read_text().splitlines()
                     if line.split("[")[0].split(" ")[0] != device)
    with pytest.raises(LoopError, match=f"the PTAT netlist has no {device}$"):
        metered_netlist(text)
    print(f"ptat_loop: netlist without {device} rejected")


@pytest.mark.parametrize("old, new, message", [
    ("XM2[1] pg e1", "XM2[1] od e1", "has XM2[1] with drain od, expected pg"),
    ("XM7 pg od", "XM7 od od", "has XM7 with drain od, expected pg"),
    ("XMST pg st", "XMST st st", "has XMST with drain st, expected pg"),
    ("XM3[2] r pg vdd", "XM3[2] r pg nb2", "has XM3[2] with source nb2, expected vdd"),
    ("XM3[1] r pg vdd vdd", "XM3[1] r pg", "has XM3[1] with source nothing, expected vdd"),
])
def test_metered_netlist_wrong_terminal(old, new, message):
    text = (CASES / "ptat.spice").read_text()
    assert old in text
    with pytest.raises(LoopError, match=re.escape(message)):
        metered_netlist(text.replace(old, new))
    print(f"ptat_loop: {message} rejected")


def test_metered_netlist_missing_net():
    text = (CASES / "ptat.spice").read_text().replace(" e8 ", " e9 ")
    with pytest.raises(LoopError, match="the PTAT netlist has no net e8$"):
        metered_netlist(text)
    print("ptat_loop: netlist without e8 rejected")


def test_metered_netlist_no_ends():
    text = (CASES / "ptat.spice").read_text().replace(".ends\n", "")
    with pytest.raises(LoopError, match=r"no \.ends"):
        metered_netlist(text)
    print("ptat_loop: netlist without .ends rejected")


def test_alone_deck():
    deck = alone_deck(TT, "* netlist\n")
    assert deck.startswith("* PTAT loop alone at tt\n")
    assert "set num_threads=1" in deck
    assert "Vforce x1.pg 0 1.3" in deck
    assert "dc Vforce 1.8 0 -0.001" in deck
    assert "wrdata alone.txt " + " ".join(ALONE_NAMES[1:]) in deck
    assert "let vr = v(x1.r)" in deck and "let amplifier = i(v.x1.vamp)" in deck
    print("ptat_loop: deck of the loop alone forces pg and writes the named columns")


# judge the loop alone
def test_alone_results_one_crossing():
    results = alone_results(TT, alone_table(), "alone tt")
    assert [state["stable"] for state in results["with_startup"]] == [True]
    assert results["with_startup"][0]["tail"] == pytest.approx(2.5e-6, rel=1e-3)
    assert [state["stable"] for state in results["amplifier_only"]] == [True]
    assert results["hand"]["signs"]
    rows = {row["current"]: row["amplifier"] for row in results["rows"]}
    assert rows[1e-6] < 0 < rows[1e-5]
    print(f"ptat_loop: synthetic loop alone crosses once at {results['with_startup'][0]['tail'] * 1e6:.3g} uA")


def test_alone_results_second_crossing():
    # an amplifier whose bias collapses under 10 nA gives a second state below the designed one
    table = alone_table()
    low = table["loop"] < 1e-8
    table["amplifier"][low] = 1e-10
    table["force"] = table["amplifier"] - table["startup"]
    results = alone_results(TT, table, "alone tt")
    assert [state["stable"] for state in results["with_startup"]] == [False, True]
    assert results["hand"] is None
    assert len(judge([results], [])) == 2
    print("ptat_loop: collapsed amplifier bias found as a second, unstable crossing")


def test_alone_results_unbalanced_meters():
    table = alone_table()
    table["force"] = table["force"] + 1e-9
    with pytest.raises(LoopError, match="alone tt: the forcing current departs"):
        alone_results(TT, table, "alone tt")
    print("ptat_loop: a meter on the wrong terminal rejected")


def test_alone_record_garbled(tmp_path):
    # a record without the start-up column and a missing record must both fail
    lines = [" ".join(name for name in ALONE_NAMES if name != "startup")] + ["1 2 3 4 5 6 7"] * 3
    with pytest.raises(LoopError, match="expected v-sweep loop amplifier startup force vr ve1 ve8"):
        read_table(write_text(tmp_path, "\n".join(lines) + "\n", "alone.txt"), ALONE_NAMES)
    with pytest.raises(LoopError, match="alone.txt: file not found"):
        read_table(tmp_path / "absent" / "alone.txt", ALONE_NAMES)
    print("ptat_loop: garbled and missing records of the loop alone rejected")


def good_alone(corner="tt", **hand):
    figures = {"current": 2.5e-6, "resistance": 21e3, "expected": 2.48e-6, "deviation": 0.008, "within": True,
               "below": -2e-7, "above": 2e-6, "signs": True}
    figures.update(hand)
    state = {"volts": 1.25, "tail": 2.5e-6, "stable": True}
    return {"corner": corner, "with_startup": [state], "amplifier_only": [state],
            "rows": [{"current": point, "difference": -0.05, "amplifier": -1e-9} for point in LOOP_POINTS],
            "hand": figures if corner == "tt" else None}


def good_top():
    state = {"volts": 1.25, "tail": 20e-6, "stable": True, "kicks": [(20e-6, True), (20e-6, True)]}
    return {"run": "tt", "top": "doublet", "states": [state],
            "previous": {"departure": 0.002, "input": 0.3, "segment": (0.01, "a", "b")}}


def test_judge_passes():
    assert judge([good_alone(), good_alone("ss_hot")], [good_top()]) == []
    print("ptat_loop: one held state everywhere and hand figures within the limit pass")


@pytest.mark.parametrize("change, message", [
    ({"deviation": 0.051, "within": False}, "departs +5.10% from UT ln 8 / R = 2.48 uA, over 5%"),
    ({"deviation": -0.051, "within": False}, "departs -5.10% from UT ln 8 / R"),
    ({"below": 2e-7, "signs": False}, "drives 2e-07 A below the crossing and 2e-06 A above it"),
    ({"above": -2e-6, "signs": False}, "drives -2e-07 A below the crossing and -2e-06 A above it"),
])
def test_judge_hand_fails(change, message):
    problems = judge([good_alone(**change)], [good_top()])
    assert len(problems) == 1 and message in problems[0]
    print(f"ptat_loop: judge flags '{problems[0]}'")


def test_judge_states_fail():
    unstable = good_alone("ss_cold")
    unstable["with_startup"] = [dict(unstable["with_startup"][0], stable=False)]
    none = good_alone("ff_cold")
    none["with_startup"] = []
    undecided = good_alone()
    undecided["hand"] = None
    top = good_top()
    top["states"][0]["kicks"][1] = (25e-6, False)
    problems = judge([undecided, unstable, none], [top])
    assert problems == ["alone tt: hand figures undecided", "alone ss_cold: 2.5 uA at 1.250 V, unstable",
                        "alone ff_cold: none", "tt doublet: 20 uA at 1.250 V, stable"]
    assert judge([good_alone("ss_hot")], []) == ["no run of the loop alone at tt, so the hand figures are undecided"]
    print(f"ptat_loop: judge flags {len(problems)} problems and a missing tt run")


# render the report
def test_report_smoke():
    alone = [good_alone()]
    alone[0]["rows"][0] = {"current": 1e-9, "difference": None, "amplifier": None}
    alone[0]["rows"][-1] = {"current": 1e-3, "difference": None, "amplifier": None}
    lines = report(alone, [good_top()], "python -m kritanh.study.ptat_loop --runs runs").splitlines()
    assert lines[0] == "# PTAT loop equilibria"
    assert "| tt | 2.5 uA at 1.250 V, stable | 2.5 uA at 1.250 V, stable |" in lines
    assert "| tt | not reached | " + " | ".join(["-50 mV / -1e-09 A"] * 5) + " | not reached |" in lines
    assert "| loop current at the crossing | 2.5 uA | 2.48 uA (R = 21 kohm) | 5% | yes (+0.80%) |" in lines
    assert "| amplifier current below the crossing | -2e-07 A | negative | sign | yes |" in lines
    assert "| amplifier current above the crossing | 2e-06 A | positive | sign | yes |" in lines
    assert "| tt | doublet | 20 uA at 1.250 V, stable | yes | 0.2% | 300 mV | 0.01 V |" in lines
    print("ptat_loop: report rows rendered, ends of the table shown as not reached")


def test_report_hand_undecided():
    alone = [good_alone()]
    alone[0]["hand"] = None
    text = report(alone, [], "python -m kritanh.study.ptat_loop --runs runs")
    assert "The hand figures are undecided, because tt has not exactly one equilibrium" in text
    print("ptat_loop: report says when the hand figures are undecided")

def test_describe():
    states = [{"volts": 1.5, "tail": 1e-9, "stable": False}, {"volts": 0.8, "tail": 20e-6, "stable": True}]
    assert describe(states) == "0.001 uA at 1.500 V, unstable, 20 uA at 0.800 V, stable"
    assert describe([]) == "none"
    print(f"ptat_loop: two states described as '{describe(states)}'")


def test_ptat_segments_missing(tmp_path):
    with pytest.raises(LoopError, match="cells.spice: file not found"):
        ptat_segments(tmp_path / "cells.spice", "doublet")
    print("ptat_loop: missing cell netlist rejected")


# Kick deck

HEAD = """* run at tt
.param vdd=1.8
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
x2 vdd 0 inp inn outp outn itune refpair
"""


def test_kick_holds_the_supply():
    print("ptat_loop: the kick deck drops the supply ramp, so the gate is released at full supply")
    deck = ptat_loop.kick_deck(HEAD, ".end\n", "x2", "Vrp", "Vrn", 1.235)
    assert "Vdd vdd 0 dc {vdd}\n" in deck
    assert "pwl" not in deck
    assert ".ic v(x2.x2_pg)=1.235000" in deck
    assert "option method=gear" in deck


@pytest.mark.parametrize("head", [HEAD.replace(" pwl(0 0 10u {vdd})", ""),
                                  HEAD + "Vdd2 vdd2 0 dc 1 pwl(0 0 1u 1)\nVdd vdd3 0 dc {vdd} pwl(0 0 1u 1)\n"])
def test_kick_needs_one_supply_ramp(head):
    print("ptat_loop: a head without a ramped supply, or with two, is refused")
    with pytest.raises(ptat_loop.LoopError, match="Vdd"):
        ptat_loop.held_supply(head)
