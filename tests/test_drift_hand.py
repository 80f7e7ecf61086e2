# Hand check of the own drift run against the signoff drift testbench

import csv
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "drift_hand"
ENDS = (-40, 125)
TOLERANCE = 0.05


def read_run(name):
    with open(CASES / name, newline="") as handle:
        return {int(row["temp_c"]): {"gm": float(row["gm_us"]), "tail": float(row["tail_ua"])}
                for row in csv.DictReader(handle)}


def read_card():
    with open(CASES / "card.csv", newline="") as handle:
        return {row["name"]: float(row["value"]) for row in csv.DictReader(handle)}


def conductance_ratio(temp, tc1, tc2, tnom):
    # R(tnom)/R(T); the kit resistor in the signoff run stays at its tnom value
    delta = temp - tnom
    return 1 / (1 + tc1 * delta + tc2 * delta * delta)


def departures(figure="gm", tc1_scale=1.0, own_scale=1.0):
    kit = read_run("signoff.csv")
    own = read_run("with_tc.csv")
    card = read_card()
    result = {}
    for temp in ENDS:
        expected = kit[temp][figure] * conductance_ratio(temp, tc1_scale * card["tc1"], card["tc2"], card["tnom"])
        result[temp] = own_scale * own[temp][figure] / expected - 1
    return result


def test_own_gm_follows_the_resistor_at_each_end():
    for temp, departure in departures().items():
        assert abs(departure) < TOLERANCE, (temp, departure)
        print(f"drift hand: Gm at {temp} C is {departure * 100:+.2f} % from the signoff Gm times R(25)/R(T)")


def test_own_tail_follows_the_resistor_at_each_end():
    for temp, departure in departures("tail").items():
        assert abs(departure) < TOLERANCE, (temp, departure)
        print(f"drift hand: tail at {temp} C is {departure * 100:+.2f} % from the signoff tail times R(25)/R(T)")


@pytest.mark.parametrize("what, changes", [
    ("coefficient of the wrong sign", {"tc1_scale": -1.0}),
    ("twice the coefficient", {"tc1_scale": 2.0}),
    ("Gm twice too large", {"own_scale": 2.0}),
    ("Gm half too small", {"own_scale": 0.5}),
])
def test_tolerance_catches_a_gross_error(what, changes):
    for temp, departure in departures(**changes).items():
        assert abs(departure) > TOLERANCE, (temp, departure)
        print(f"drift hand: {what} misses by {departure * 100:+.1f} % at {temp} C")


def test_runs_agree_at_27_c():
    # at 27 C the plain resistor is only 2 K from its tnom
    kit = read_run("signoff.csv")
    own = read_run("with_tc.csv")
    card = read_card()
    expected = kit[27]["gm"] * conductance_ratio(27, card["tc1"], card["tc2"], card["tnom"])
    assert own[27]["gm"] == pytest.approx(expected, rel=0.005)
    print(f"drift hand: Gm at 27 C is {own[27]['gm']:.2f} uS against {expected:.2f} uS")
