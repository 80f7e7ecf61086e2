# PTAT loop study tests

import re
from pathlib import Path

import numpy as np
import pytest

from kritanh.analysis import ptat_loop
from kritanh.analysis.ptat_loop import (
    RATIO_FLOOR, RATIO_HIGH, RATIO_LOW, RATIO_POINTS, LoopError, crossings, describe, kick_settles,
    metered_netlist, ptat_segments, read_table, report, return_ratio, split_run, supply, worst_segment,
)

CASES = Path(__file__).parent / "cases" / "ptat_loop"
NAMES = ["v-sweep", "loop", "tail"]
METER_LINES = ["Vm3 vdd vdd_Vm3 0", "Vm2 pg pg_Vm2 0", "Vst pg pg_Vst 0"]


def write_text(tmp_path, text, name="sweep.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def descending(count, first=1.0, step=0.1):
    return first - step * np.arange(count)


def log_sweep(low, high, count=1101):
    # order the mirror currents as the study sweeps, high gate voltage first
    mirror = np.logspace(np.log10(low), np.log10(high), count)
    return descending(count, 1.8, 1.8 / count), mirror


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


# measure the return ratio
def test_return_ratio_constant():
    volts, mirror = log_sweep(1e-13, 1e-2)
    rows = return_ratio(volts, mirror, 0.7 * mirror)
    assert [row["current"] for row in rows] == RATIO_POINTS
    for row in rows:
        assert row["ratio"] == pytest.approx(0.7, rel=1e-9)
        assert row["return_ratio"] == pytest.approx(0.7, rel=1e-3)
    print("ptat_loop: returned current of 0.7 times the mirror gives 0.7 at every point")


def test_return_ratio_power_law():
    scale, power = 3.0, 1.1
    volts, mirror = log_sweep(1e-13, 1e-2)
    rows = return_ratio(volts, mirror, scale * mirror ** power)
    row = rows[RATIO_POINTS.index(1e-6)]
    expected = scale * power * 1e-6 ** (power - 1)
    assert row["ratio"] == pytest.approx(scale * 1e-6 ** (power - 1), rel=1e-3)
    assert row["return_ratio"] == pytest.approx(expected, rel=1e-3)
    print(f"ptat_loop: return ratio at 1 uA is {row['return_ratio']:.6g}, hand value {expected:.6g}")


@pytest.mark.parametrize("low, high, fails", [
    (1.01 * RATIO_LOW, 1e-2, True),
    (0.99 * RATIO_LOW, 1e-2, False),
    (1e-10, 0.99 * RATIO_HIGH, True),
    (1e-10, 1.01 * RATIO_HIGH, False),
])
def test_return_ratio_span(low, high, fails):
    volts, mirror = log_sweep(low, high)
    if fails:
        with pytest.raises(LoopError, match=f"spans {low:.3g} to {high:.3g} A, short of 1e-09 to 0.0001 A"):
            return_ratio(volts, mirror, 0.5 * mirror)
    else:
        assert return_ratio(volts, mirror, 0.5 * mirror)[0]["ratio"] == pytest.approx(0.5)
    print(f"ptat_loop: mirror span {low:.3g} to {high:.3g} A {'rejected' if fails else 'accepted'}")


def test_return_ratio_above_sweep():
    volts, mirror = log_sweep(1e-13, 5e-4)
    rows = return_ratio(volts, mirror, 0.5 * mirror)
    reached = {row["current"]: row["ratio"] is not None for row in rows}
    assert reached == {point: point < 1e-3 for point in RATIO_POINTS}
    assert rows[-1] == {"current": 1e-3, "ratio": None, "return_ratio": None}
    print("ptat_loop: 1 mA above a sweep that ends at 0.5 mA comes back as None")


def test_return_ratio_floor_left_out():
    # the low end of the sweep sits at the solver's resolution and repeats
    volts, mirror = log_sweep(1e-12, 1e-2)
    plain = return_ratio(volts, mirror, 0.6 * mirror ** 1.05)
    mirror = np.concatenate((mirror[::-1], np.full(20, 1e-17), [-3e-18, 0.0]))[::-1]
    volts = descending(mirror.size, 1.8, 1.8 / mirror.size)
    floored = return_ratio(volts, mirror, 0.6 * np.abs(mirror) ** 1.05)
    assert floored == plain
    print("ptat_loop: 22 points under the floor left out, rows unchanged")


@pytest.mark.parametrize("repeat, fails", [(1.01 * RATIO_FLOOR, True), (0.99 * RATIO_FLOOR, False)])
def test_return_ratio_repeat(repeat, fails):
    volts, mirror = log_sweep(1e-10, 1e-2)
    mirror = np.concatenate((mirror, [repeat, repeat]))
    volts = descending(mirror.size, 1.8, 1.8 / mirror.size)
    if fails:
        with pytest.raises(LoopError, match="repeats a value|does not rise steadily"):
            return_ratio(volts, mirror, 0.5 * mirror)
    else:
        return_ratio(volts, mirror, 0.5 * mirror)
    print(f"ptat_loop: mirror current repeated at {repeat:.3g} A {'rejected' if fails else 'accepted'}")


def test_return_ratio_bad_columns():
    volts, mirror = log_sweep(1e-13, 1e-2)
    with pytest.raises(LoopError, match="differ in shape"):
        return_ratio(volts, mirror[:-1], 0.5 * mirror[:-1])
    with pytest.raises(LoopError, match="differ in shape"):
        return_ratio(volts, mirror, 0.5 * mirror[:-1])
    with pytest.raises(LoopError, match="under 3 points"):
        return_ratio(volts[:2], mirror[:2], mirror[:2])
    low = np.full(volts.shape, 1e-12)
    low[:2] = [1e-4, 1e-5]
    with pytest.raises(LoopError, match="under 3 points carry a mirror current of 1e-11 A or more"):
        return_ratio(volts, low, low)
    print("ptat_loop: unequal columns and too few points over the floor rejected")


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
        line.replace("pg pg vdd vdd", "pg pg vdd_Vm3 vdd") if line.startswith("XM3")
        else line.replace("pg ng r", "pg_Vm2 ng r") if line.startswith("XM2")
        else line.replace("XMST pg", "XMST pg_Vst") if line.startswith("XMST")
        else line
        for line in original[:-1]
    ]
    assert "XM3[1] pg pg vdd_Vm3 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=1" in lines
    assert "XM2[2] pg_Vm2 ng r vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1" in lines
    assert "XM4[1] ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=1" in lines
    assert lines[-4:] == METER_LINES + [".ends"]
    print("ptat_loop: three meters placed before .ends")


@pytest.mark.parametrize("device", ["XM3", "XM2", "XMST"])
def test_metered_netlist_missing_device(device):
    text = "\n".join(line for line in (CASES / "ptat.spice").read_text().splitlines()
                     if line.split("[")[0].split(" ")[0] != device)
    with pytest.raises(LoopError, match=f"the PTAT netlist has no {device}$"):
        metered_netlist(text)
    print(f"ptat_loop: netlist without {device} rejected")


def test_metered_netlist_no_ends():
    text = (CASES / "ptat.spice").read_text().replace(".ends\n", "")
    with pytest.raises(LoopError, match=r"no \.ends"):
        metered_netlist(text)
    print("ptat_loop: netlist without .ends rejected")


# render the report
def test_report_smoke():
    held = {"volts": 1.234, "tail": 10e-6, "stable": True}
    rows = [{"current": point, "ratio": 1.0, "return_ratio": 0.5} for point in RATIO_POINTS[:-1]]
    rows.append({"current": RATIO_POINTS[-1], "ratio": None, "return_ratio": None})
    alone = [{"corner": "tt", "with_startup": [held], "loop_only": [], "rows": rows, "rows_startup": rows}]
    state = {"volts": 0.8, "tail": 20e-6, "stable": True, "kicks": [(20.1e-6, True), (19.9e-6, True)]}
    tops = [{"run": "tt", "top": "doublet", "states": [state], "start_current": -1e-6,
             "previous": {"departure": 0.003, "tail": 20e-6, "input": -0.3, "segment": (0.42, "net_a", "net_b")}}]
    lines = report(alone, tops, "python -m kritanh.analysis.ptat_loop --runs runs").splitlines()
    assert "| tt | 10 uA at 1.234 V, stable | none |" in lines
    assert "| tt | " + " | ".join(["1 / 0.5"] * 6 + ["not reached"]) + " |" in lines
    assert "| tt | doublet | 20 uA at 0.800 V, stable | yes | 0.3% | -300 mV | 0.42 V |" in lines
    assert lines[0] == "# PTAT loop equilibria"
    print("ptat_loop: report rows rendered, 1 mA shown as not reached")


def test_describe():
    states = [{"volts": 1.5, "tail": 1e-9, "stable": False}, {"volts": 0.8, "tail": 20e-6, "stable": True}]
    assert describe(states) == "0.001 uA at 1.500 V, unstable, 20 uA at 0.800 V, stable"
    assert describe([]) == "none"
    print(f"ptat_loop: two states described as '{describe(states)}'")


def test_return_ratio_fold_refused():
    # a mirror current that falls back while the gate keeps falling is a fold in the sweep
    volts, mirror = log_sweep(1e-10, 1e-2)
    mirror = mirror.copy()
    mirror[600], mirror[601] = mirror[601], mirror[600]
    with pytest.raises(LoopError, match="does not rise steadily"):
        return_ratio(volts, mirror, 0.5 * mirror)
    print("ptat_loop: folded mirror current rejected")


def test_ptat_segments_missing(tmp_path):
    with pytest.raises(LoopError, match="cells.spice: file not found"):
        ptat_segments(tmp_path / "cells.spice", "doublet")
    print("ptat_loop: missing cell netlist rejected")
