# Hand checks of the drift study on the figures of two runs

import csv
from pathlib import Path

import pytest

from kritanh.study import drift_tc

CASES = Path(__file__).resolve().parent / "cases" / "drift_hand"
RUNS = ("composite", "xhigh")
ENDS = drift_tc.HAND_TEMPERATURES
REFERENCE = 27
TOLERANCE = drift_tc.HAND_TOLERANCE_PCT / 100
LIMIT = drift_tc.CHAIN_TOLERANCE
FAR = 10 * LIMIT


def read_points(run, name):
    with open(CASES / run / name, newline="") as handle:
        return [{"temp": int(row["temp_c"]), "gm": float(row["gm_us"]), "tail": float(row["tail_ua"])}
                for row in csv.DictReader(handle)]


def read_case(run):
    return drift_tc.read_hand(CASES / run / "hand.json")


def hand_chain(order, parts):
    return {temp: drift_tc.hand_resistance(order, parts, temp) for temp in drift_tc.PROBE_TEMPERATURES}


def comparison(run, key, parts=None):
    case_parts, chains, measured = read_case(run)
    return drift_tc.compare_chain(hand_chain(chains[key], parts or case_parts), measured[key], f"{run} {key}")


# chain from the cards against the measured chain
@pytest.mark.parametrize("key", ["tc", "kit"])
@pytest.mark.parametrize("run", RUNS)
def test_hand_chain_follows_the_measured_one(run, key):
    rows = comparison(run, key)
    assert [row["temp"] for row in rows] == list(ENDS)
    assert drift_tc.chain_failures(rows, key) == []
    for row in rows:
        print(f"drift hand: {run} chain {key} at {row['temp']} C: measured {row['measured'] * 100:+.4f}%, "
              f"hand {row['hand'] * 100:+.4f}%, {row['difference'] * 100:+.4f}% of it")


@pytest.mark.parametrize("margin, fails", [(1.01, True), (0.99, False)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("key", ["tc", "kit"])
@pytest.mark.parametrize("run", RUNS)
def test_limit_on_the_chain(run, key, sign, margin, fails):
    parts, chains, _ = read_case(run)
    hand = hand_chain(chains[key], parts)

    # a measured chain whose deviation is the hand one times 1 plus or minus the margin's share of the limit
    measured = {REFERENCE: 20e3}
    for temp in ENDS:
        deviation = hand[temp] / hand[REFERENCE] - 1
        measured[temp] = measured[REFERENCE] * (1 + deviation * (1 + sign * margin * LIMIT))
    failures = drift_tc.chain_failures(drift_tc.compare_chain(hand, measured, key), key)
    assert len(failures) == (len(ENDS) if fails else 0), failures
    print(f"drift hand: {run} chain {key} at {sign * margin * LIMIT * 100:+.2f}% of its deviation "
          f"{'fails' if fails else 'passes'}")


# (chain, kind, part) whose tc1 a netlist uses in each run
USED = [
    ("composite", "tc", "xhigh", "body"),
    ("composite", "tc", "high", "body"),
    ("composite", "kit", "high", "body"),
    ("xhigh", "tc", "xhigh", "body"),
    ("xhigh", "kit", "xhigh", "head"),
]


@pytest.mark.parametrize("factor", [-1, 2])
@pytest.mark.parametrize("run, key, kind, part", USED)
def test_wrong_coefficient_misses_by_far(run, key, kind, part, factor):
    parts, _, _ = read_case(run)
    rows = comparison(run, key, drift_tc.changed_parts(parts, kind, part, factor))
    smallest = min(abs(row["difference"]) for row in rows)
    assert smallest > FAR, rows
    assert len(drift_tc.chain_failures(rows, key)) == len(ENDS)
    print(f"drift hand: {run} chain {key} with the {kind} {part} tc1 times {factor} misses by "
          f"{smallest * 100:.1f}% or more of the hand deviation")


@pytest.mark.parametrize("run", RUNS)
def test_kit_chain_has_no_xhigh_body_coefficient(run):
    # ngspice drops that coefficient, so the hand chain of the kit's netlist must not use it
    parts, chains, _ = read_case(run)
    changed = drift_tc.changed_parts(parts, "xhigh", "body", 2)
    assert hand_chain(chains["kit"], changed) == hand_chain(chains["kit"], parts)
    assert hand_chain(chains["tc"], changed) != hand_chain(chains["tc"], parts)
    print(f"drift hand: {run} kit chain is blind to the res_xhigh_po body's tc1, the plain chain is not")


def test_chain_kinds_of_each_run():
    _, composite, _ = read_case("composite")
    _, xhigh, _ = read_case("xhigh")
    assert sorted(item["kind"] for item in composite["kit"]) == ["high"] * 6 + ["xhigh"]
    assert sorted(item["kind"] for item in composite["tc"]) == ["high"] * 6 + ["plain"]
    assert sorted(item["kind"] for item in xhigh["kit"]) == ["xhigh"] * 4
    print("drift hand: the composite holds one res_xhigh_po and six res_high_po, the other run four res_xhigh_po")


# Gm with the coefficient against the signoff Gm times R_kit(T)/R_tc(T)
def gm_rows(run, parts=None, own_scale=1.0, figure="gm"):
    case_parts, chains, _ = read_case(run)
    parts = parts or case_parts
    kit = [{"temp": item["temp"], "gm": item[figure]} for item in read_points(run, "signoff.csv")]
    own = [{"temp": item["temp"], "gm": item[figure] * own_scale} for item in read_points(run, "with_tc.csv")]
    return drift_tc.hand_check(kit, own, hand_chain(chains["kit"], parts), hand_chain(chains["tc"], parts))


@pytest.mark.parametrize("figure", ["gm", "tail"])
@pytest.mark.parametrize("run", RUNS)
def test_own_run_follows_the_chain_at_each_end(run, figure):
    for row in gm_rows(run, figure=figure):
        assert abs(row["error_pct"]) < TOLERANCE * 100, row
        print(f"drift hand: {run} {figure} at {row['temp']} C is {row['error_pct']:+.2f}% from the signoff "
              f"figure times R_kit/R_tc")


@pytest.mark.parametrize("what, changes", [
    ("coefficient of the wrong sign", {"factor": -1}),
    ("twice the coefficient", {"factor": 2}),
    ("Gm twice too large", {"own_scale": 2.0}),
    ("Gm half too small", {"own_scale": 0.5}),
])
def test_tolerance_catches_a_gross_error(what, changes):
    parts, _, _ = read_case("xhigh")
    if "factor" in changes:
        parts = drift_tc.changed_parts(parts, "xhigh", "body", changes["factor"])
    for row in gm_rows("xhigh", parts, changes.get("own_scale", 1.0)):
        assert abs(row["error_pct"]) > TOLERANCE * 100, row
        print(f"drift hand: {what} misses by {row['error_pct']:+.1f}% at {row['temp']} C")


@pytest.mark.parametrize("own_scale", [2.0, 0.5])
def test_composite_gm_check_catches_a_wrong_gm(own_scale):
    for row in gm_rows("composite", own_scale=own_scale):
        assert abs(row["error_pct"]) > TOLERANCE * 100, row
        print(f"drift hand: composite Gm times {own_scale:g} misses by {row['error_pct']:+.1f}% at {row['temp']} C")


@pytest.mark.parametrize("factor", [-1, 2])
def test_composite_gm_check_sees_the_coefficient_only_in_its_share(factor):
    # only one of seven segments differs between the runs, so the chain comparisons hold its coefficient
    parts, _, _ = read_case("composite")
    rows = gm_rows("composite", drift_tc.changed_parts(parts, "xhigh", "body", factor))
    worst = max(abs(row["error_pct"]) for row in rows)
    assert 0.5 < worst < TOLERANCE * 100, rows
    print(f"drift hand: composite with the res_xhigh_po tc1 times {factor} moves the Gm check by {worst:.2f}% "
          f"only, under its {TOLERANCE * 100:g}%")


@pytest.mark.parametrize("run", RUNS)
def test_runs_agree_at_27_c(run):
    parts, chains, _ = read_case(run)
    kit = {item["temp"]: item for item in read_points(run, "signoff.csv")}
    own = {item["temp"]: item for item in read_points(run, "with_tc.csv")}
    ratio = (drift_tc.hand_resistance(chains["kit"], parts, REFERENCE)
             / drift_tc.hand_resistance(chains["tc"], parts, REFERENCE))
    expected = kit[REFERENCE]["gm"] * ratio
    assert own[REFERENCE]["gm"] == pytest.approx(expected, rel=0.005)
    print(f"drift hand: {run} Gm at 27 C is {own[REFERENCE]['gm']:.2f} uS against {expected:.2f} uS")
