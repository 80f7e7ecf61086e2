# Start-up post-processing tests

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kritanh.analysis import startup
from kritanh.analysis.startup import StartupPostError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "startup"
DECK = ROOT / "benches" / "startup.sch"

spec = importlib.util.spec_from_file_location("startup_cases", CASES / "generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)

US = generate.US
NOMINAL = generate.NOMINAL
BEFORE_DIP = generate.BEFORE_DIP
FINAL = generate.FINAL
FIGURE_NAMES = [
    "startup_us", "startup_ramp_us", "startup_dip_us", "startup_tail_dbl_ua", "startup_tail_ref_ua",
    "startup_ripple_pct", "startup_return_pct",
]
WINDOWS = {"before": BEFORE_DIP, "final": FINAL}


def run_main(capsys, *argv):
    code = startup.main([str(arg) for arg in argv])
    output = capsys.readouterr()
    return code, output.out, output.err


def write_case(tmp_path, time, idbl, iref, nominal=NOMINAL):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / "startup.txt").write_text(generate.record_text(time, idbl, iref, nominal))
    return folder


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def expect_pass(code, out, err):
    assert code == 0 and err == "", err
    assert [line.split(" = ")[0] for line in out.splitlines() if " = " in line] == FIGURE_NAMES
    return figures(out)


def expect_fail(code, out, err, message):
    assert code == 2 and out == ""
    assert err.startswith("startup: error: ") and message in err, err


def test_committed_cases_match_generator():
    for name, text in generate.cases().items():
        assert (CASES / name / "startup.txt").read_text() == text, name
    folders = sorted(path.name for path in CASES.iterdir() if path.is_dir())
    assert folders == sorted(generate.cases()), folders
    print("startup: committed cases match their generator")


# check the figures by hand
def test_good_case(capsys):
    # idbl is sampled at 13/15 and 14/15 of 9.8 uA at 23 and 24 us, so 90 % falls at 23.5 us (13.5 us
    # after the ramp end). After the dip iref rises from 318 to 328 us, so it passes 90 % at 327 us (11 us
    # after the return end), later than idbl, which rises from 316 to 326 us and passes 90 % at 325 us.
    code, out, err = run_main(capsys, CASES / "good")
    values = expect_pass(code, out, err)
    assert values["startup_us"] == pytest.approx(13.5, abs=1e-6)
    assert values["startup_ramp_us"] == pytest.approx(13.5, abs=1e-6)
    assert values["startup_dip_us"] == pytest.approx(11.0, abs=1e-6)
    assert values["startup_tail_dbl_ua"] == pytest.approx(9.8, rel=1e-7)
    assert values["startup_tail_ref_ua"] == pytest.approx(10.3, rel=1e-7)
    assert values["startup_ripple_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["startup_return_pct"] == pytest.approx(0.0, abs=1e-6)
    assert out.splitlines()[-3:] == [
        "startup: after the ramp, idbl sets the time, last below 90 % of its mean before the dip "
        "(idbl at 23.5 us, iref at 14.8 us)",
        "startup: after the dip, iref sets the time, last below 90 % of its mean before the dip "
        "(idbl at 325 us, iref at 327 us)",
        "startup: the ramp sets startup_us (13.5 us after the ramp end, 11 us after the return end)",
    ]
    print(f"startup: good case gives {values['startup_us']:.6g} us, hand value 13.5 us from the ramp")


def test_early_case(capsys):
    # both tails pass 90 % before the ramp end (8.3 and 7.3 us) and before the return end (313.2 and 312.2 us)
    code, out, err = run_main(capsys, CASES / "early")
    values = expect_pass(code, out, err)
    assert values["startup_us"] == 0 and values["startup_ramp_us"] == 0 and values["startup_dip_us"] == 0
    assert "after the ramp, both tails hold 90 % of their mean before the dip from the ramp end on" in out
    assert "after the dip, both tails hold 90 % of their mean before the dip from the return end on" in out
    assert out.splitlines()[-1] == (
        "startup: the ramp and the dip both set startup_us (0 us after the ramp end, 0 us after the return end)"
    )
    print("startup: tails settled before the ramp end and the return end give 0 us")


@pytest.mark.parametrize("name, later", [("dbl_later", "idbl"), ("ref_later", "iref")])
def test_later_tail_sets_ramp(capsys, name, later):
    # the later tail rises from 10 to 35 us and passes 90 % at 32.5 us, the other passes it at 23.5 us
    code, out, err = run_main(capsys, CASES / name)
    values = expect_pass(code, out, err)
    assert values["startup_ramp_us"] == pytest.approx(22.5, abs=1e-6)
    assert values["startup_us"] == pytest.approx(22.5, abs=1e-6)
    assert f"startup: after the ramp, {later} sets the time" in out
    assert "startup: the ramp sets startup_us" in out
    print(f"startup: {name} gives {values['startup_ramp_us']:.6g} us after the ramp, set by {later}")


@pytest.mark.parametrize("name, later", [("dip_dbl_later", "idbl"), ("dip_ref_later", "iref")])
def test_later_tail_sets_dip(capsys, name, later):
    # the later tail returns from 320 to 340 us and passes 90 % at 338 us, 22 us after the return end,
    # the other returns from 316 to 326 us and passes it at 325 us; the ramp gives 13.5 us
    code, out, err = run_main(capsys, CASES / name)
    values = expect_pass(code, out, err)
    assert values["startup_dip_us"] == pytest.approx(22.0, abs=1e-6)
    assert values["startup_ramp_us"] == pytest.approx(13.5, abs=1e-6)
    assert values["startup_us"] == pytest.approx(22.0, abs=1e-6)
    assert f"startup: after the dip, {later} sets the time" in out
    assert "startup: the dip sets startup_us (13.5 us after the ramp end, 22 us after the return end)" in out
    print(f"startup: {name} gives {values['startup_dip_us']:.6g} us after the dip, set by {later}")


def test_equal_tails(tmp_path, capsys):
    time = generate.grid()
    tail = generate.good_dbl(time)
    code, out, err = run_main(capsys, write_case(tmp_path, time, tail, tail))
    values = expect_pass(code, out, err)
    assert values["startup_ramp_us"] == pytest.approx(13.5, abs=1e-6)
    assert values["startup_dip_us"] == pytest.approx(9.0, abs=1e-6)
    assert "startup: after the ramp, both tails set the time" in out
    assert "startup: after the dip, both tails set the time" in out
    print("startup: equal tails both named as setting each time")


def test_late_rise(capsys):
    # 90 % of a ramp from 60 to 72 us falls at 70.8 us, past the 50 us limit of the sign-off
    values = expect_pass(*run_main(capsys, CASES / "late_rise"))
    assert values["startup_us"] > 50
    assert values["startup_us"] == pytest.approx(60.8, abs=1e-6)
    print(f"startup: late rise printed as {values['startup_us']:.6g} us")


def test_slow_return(capsys):
    # idbl returns from 480 to 492 us and passes 90 % at 490.8 us, iref returns from 476 to 488 us and
    # passes it at 486.8 us, so the dip gives 174.8 us, past the 50 us limit of the sign-off
    code, out, err = run_main(capsys, CASES / "slow_return")
    values = expect_pass(code, out, err)
    assert values["startup_us"] == pytest.approx(174.8, abs=1e-6)
    assert values["startup_dip_us"] == pytest.approx(174.8, abs=1e-6)
    assert values["startup_ramp_us"] == pytest.approx(13.5, abs=1e-6)
    assert "(idbl at 490.8 us, iref at 486.8 us)" in out
    assert "startup: the dip sets startup_us" in out
    print(f"startup: slow return printed as {values['startup_us']:.6g} us")


def test_dip_level_from_mean_before_dip(tmp_path, capsys):
    # idbl returns from 316 to 336 us to 0.9901 of its mean before the dip, so 90 % of that mean is
    # reached at 316 + 20 * 0.9 / 0.9901 = 334.18 us (printed to six digits), and 90 % of the final
    # mean would give 334 us
    time = generate.grid()
    idbl = generate.good_dbl(time, back=(316, 336), final=0.9901 * generate.LEVEL_DBL)
    values = expect_pass(*run_main(capsys, write_case(tmp_path, time, idbl, generate.good_ref(time))))
    assert values["startup_dip_us"] == pytest.approx(20 * 0.9 / 0.9901, abs=1e-4)
    assert values["startup_return_pct"] == pytest.approx(0.99, rel=1e-6)
    print(f"startup: return to 99.01 % gives {values['startup_dip_us']:.6g} us after the dip")


def test_last_crossing_counts_after_ramp(tmp_path, capsys):
    # drop to 80 % at 44 us between full samples at 40 and 48 us, so the last crossing is 46 us
    time, idbl, iref = generate.good()
    idbl[np.flatnonzero(np.isclose(time, 44 * US))] *= 0.8
    values = expect_pass(*run_main(capsys, write_case(tmp_path, time, idbl, iref)))
    assert values["startup_ramp_us"] == pytest.approx(36.0, abs=1e-6)
    assert values["startup_us"] == pytest.approx(36.0, abs=1e-6)
    print(f"startup: drop after the first crossing gives {values['startup_ramp_us']:.6g} us")


def test_last_crossing_counts_after_dip(tmp_path, capsys):
    # drop to 80 % at 400 us between full samples at 396 and 404 us, so the last crossing is 402 us
    time, idbl, iref = generate.good()
    iref[np.flatnonzero(np.isclose(time, 400 * US))] *= 0.8
    code, out, err = run_main(capsys, write_case(tmp_path, time, idbl, iref))
    values = expect_pass(code, out, err)
    assert values["startup_dip_us"] == pytest.approx(86.0, abs=1e-6)
    assert "startup: after the dip, iref sets the time" in out
    print(f"startup: drop after the return gives {values['startup_dip_us']:.6g} us")


def test_tail_that_ends_low():
    # the windows keep a tail near its mean, so call the search on a tail that ends under 90 %
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(StartupPostError, match="idbl ends below 90 % of its mean before the dip at the record end"):
        startup.last_crossing(time, np.array([0.0, 1.0, 1.0, 0.85]), 0.9, "idbl", "run", "at the record end")
    assert startup.last_crossing(time, np.array([0.0, 0.5, 1.0, 1.0]), 0.9, "idbl", "run", "") == pytest.approx(1.8)
    assert startup.last_crossing(time, np.ones(4), 0.9, "idbl", "run", "") == 0.0
    print("startup: a tail ending under 90 % rejected by the crossing search")


# check the limits of both windows, the dip and the return
FAILING = [
    ("never_rises", [
        "idbl mean before the dip is 0.001 uA, below half of nominal 10 uA",
        "iref mean before the dip is 0.001 uA", "idbl mean in the final window is 0.001 uA",
        "iref is not turned off by the dip",
    ]),
    ("no_dip", [
        "idbl is not turned off by the dip, its lowest value between 300 and 316 us is 9.8 uA, "
        "100 % of its mean before the dip 9.8 uA, limit 10 %",
        "iref is not turned off by the dip, its lowest value between 300 and 316 us is 10.3 uA",
    ]),
    # the mean over 200 to 300 us of a rise from 240 to 252 us is 0.54 of 9.8 uA
    ("rise_in_window", [
        "idbl ripple before the dip is 185.2 % of its mean 5.292 uA",
        "idbl final mean 9.8 uA is 85.19 % above its mean before the dip 5.292 uA",
    ]),
    # the mean over 516 to 616 us of a return from 540 to 552 us is 0.7 of 9.8 uA
    ("return_in_window", [
        "idbl ripple in the final window is 142.9 % of its mean 6.86 uA",
        "idbl final mean 6.86 uA is 30 % below its mean before the dip 9.8 uA",
    ]),
    ("oscillating", ["idbl ripple before the dip is 29.89 %"]),
    ("ripple_over", ["idbl ripple before the dip is 1.01 % of its mean 9.8 uA", "over 200 to 300 us), limit 1 %"]),
    ("final_ripple_over", ["iref ripple in the final window is 1.01 % of its mean 10.3 uA", "over 516 to 616 us"]),
    ("mean_under", ["iref mean before the dip is 4.99 uA, below half of nominal 10 uA"]),
    ("floor_over", [
        "idbl is not turned off by the dip, its lowest value between 300 and 316 us is 0.9898 uA, "
        "10.1 % of its mean before the dip 9.8 uA, limit 10 %",
    ]),
    ("return_over", ["iref final mean 10.196 uA is 1.01 % below its mean before the dip 10.3 uA, limit 1 %"]),
]


@pytest.mark.parametrize("name, messages", FAILING)
def test_failing_record(capsys, name, messages):
    code, out, err = run_main(capsys, CASES / name)
    for message in messages:
        expect_fail(code, out, err, message)
    print(f"startup: {name} rejected ({messages[0]})")


@pytest.mark.parametrize(
    "name, figure, expected",
    [
        ("ripple_under", "startup_ripple_pct", 0.99),
        ("final_ripple_under", "startup_ripple_pct", 0.99),
        ("mean_over", "startup_tail_ref_ua", 5.01),
        ("return_under", "startup_return_pct", 0.99),
    ],
)
def test_passing_record(capsys, name, figure, expected):
    values = expect_pass(*run_main(capsys, CASES / name))
    assert values[figure] == pytest.approx(expected, rel=1e-6)
    print(f"startup: {name} accepted with {figure} = {values[figure]:.6g}")


def test_floor_under(capsys):
    expect_pass(*run_main(capsys, CASES / "floor_under"))
    print("startup: floor_under accepted (idbl at 9.9 % during the dip)")


@pytest.mark.parametrize("window", ["before", "final"])
@pytest.mark.parametrize("tail", ["idbl", "iref"])
@pytest.mark.parametrize("peak_to_peak, fails", [(0.0101, True), (0.0099, False)])
def test_ripple_limit(tmp_path, capsys, window, tail, peak_to_peak, fails):
    time, idbl, iref = generate.good()
    if tail == "idbl":
        idbl = generate.ripple(time, idbl, peak_to_peak, WINDOWS[window])
    else:
        iref = generate.ripple(time, iref, peak_to_peak, WINDOWS[window])
    code, out, err = run_main(capsys, write_case(tmp_path, time, idbl, iref))
    where = "before the dip" if window == "before" else "in the final window"
    if fails:
        expect_fail(code, out, err, f"{tail} ripple {where} is 1.01 %")
    else:
        assert expect_pass(code, out, err)["startup_ripple_pct"] == pytest.approx(0.99, abs=1e-6)
    print(f"startup: {tail} ripple {where} of {peak_to_peak * 100:.3g} % {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("window", ["before", "final"])
@pytest.mark.parametrize("tail", ["idbl", "iref"])
@pytest.mark.parametrize("fraction, fails", [(0.499, True), (0.501, False)])
def test_mean_limit(tmp_path, capsys, window, tail, fraction, fails):
    # hold the other window at 0.502 of nominal, so the return stays within 1 %
    time, idbl, iref = generate.good()
    levels = {"level": fraction * NOMINAL, "final": 0.502 * NOMINAL}
    if window == "final":
        levels = {"level": 0.502 * NOMINAL, "final": fraction * NOMINAL}
    low = generate.tail(time, (10, 25), (316, 326), **levels)
    if tail == "idbl":
        idbl = low
    else:
        iref = low
    code, out, err = run_main(capsys, write_case(tmp_path, time, idbl, iref))
    where = "before the dip" if window == "before" else "in the final window"
    other = "in the final window" if window == "before" else "before the dip"
    if fails:
        expect_fail(code, out, err, f"{tail} mean {where} is 4.99 uA, below half of nominal 10 uA")
        assert f"mean {other}" not in err
    else:
        expect_pass(code, out, err)
    print(f"startup: {tail} at {fraction:g} of nominal {where} {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("tail", ["idbl", "iref"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("departure, fails", [(0.0101, True), (0.0099, False)])
def test_return_limit(tmp_path, capsys, tail, sign, departure, fails):
    time, idbl, iref = generate.good()
    if tail == "idbl":
        idbl = generate.good_dbl(time, final=(1 + sign * departure) * generate.LEVEL_DBL)
    else:
        iref = generate.good_ref(time, final=(1 + sign * departure) * generate.LEVEL_REF)
    code, out, err = run_main(capsys, write_case(tmp_path, time, idbl, iref))
    side = "above" if sign > 0 else "below"
    if fails:
        expect_fail(code, out, err, f"{tail} final mean")
        expect_fail(code, out, err, f"is 1.01 % {side} its mean before the dip")
    else:
        assert expect_pass(code, out, err)["startup_return_pct"] == pytest.approx(0.99, rel=1e-6)
    print(f"startup: {tail} return {sign * departure * 100:+.3g} % {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("tail", ["idbl", "iref"])
@pytest.mark.parametrize("floor, fails", [(0.101, True), (0.099, False)])
def test_floor_limit(tmp_path, capsys, tail, floor, fails):
    time, idbl, iref = generate.good()
    if tail == "idbl":
        idbl = generate.good_dbl(time, floor=floor)
    else:
        iref = generate.good_ref(time, floor=floor)
    code, out, err = run_main(capsys, write_case(tmp_path, time, idbl, iref))
    if fails:
        expect_fail(code, out, err, f"{tail} is not turned off by the dip")
        expect_fail(code, out, err, "10.1 % of its mean before the dip")
    else:
        expect_pass(code, out, err)
    print(f"startup: {tail} floor of {floor * 100:.3g} % {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize(
    "largest",
    [("idbl", "before"), ("iref", "before"), ("idbl", "final"), ("iref", "final")],
)
def test_larger_ripple_any_tail_and_window(tmp_path, capsys, largest):
    # put 0.6 % on one tail in one window and 0.3 % everywhere else
    time, idbl, iref = generate.good()
    tails = {"idbl": idbl, "iref": iref}
    for name in tails:
        for window, span in WINDOWS.items():
            peak_to_peak = 0.006 if (name, window) == largest else 0.003
            tails[name] = generate.ripple(time, tails[name], peak_to_peak, span)
    values = expect_pass(*run_main(capsys, write_case(tmp_path, time, tails["idbl"], tails["iref"])))
    assert values["startup_ripple_pct"] == pytest.approx(0.6, abs=1e-6)
    print(f"startup: largest ripple on {largest[0]} {largest[1]} gives {values['startup_ripple_pct']:.6g} %")


@pytest.mark.parametrize("dbl, ref", [(0.006, 0.003), (0.003, 0.006), (-0.006, 0.003), (0.003, -0.006)])
def test_larger_return_both_orders(tmp_path, capsys, dbl, ref):
    time = generate.grid()
    idbl = generate.good_dbl(time, final=(1 + dbl) * generate.LEVEL_DBL)
    iref = generate.good_ref(time, final=(1 + ref) * generate.LEVEL_REF)
    values = expect_pass(*run_main(capsys, write_case(tmp_path, time, idbl, iref)))
    assert values["startup_return_pct"] == pytest.approx(0.6, rel=1e-6)
    print(f"startup: returns {dbl * 100:+g} % and {ref * 100:+g} % give {values['startup_return_pct']:.6g} %")


@pytest.mark.parametrize("nominal, message", [(0.0, "nominal is 0 A"), (-NOMINAL, "nominal is -1e-05 A")])
def test_nominal_not_positive(tmp_path, capsys, nominal, message):
    code, out, err = run_main(capsys, write_case(tmp_path, *generate.good(), nominal=nominal))
    expect_fail(code, out, err, f"{message}, it must be positive")
    print(f"startup: {message} rejected")


def test_nominal_changes(tmp_path, capsys):
    text = generate.record_text(*generate.good())
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "startup.txt").write_text(generate.replace_line(text, 60, "1.00000000e-05 \n", "1.00000100e-05 \n"))
    expect_fail(*run_main(capsys, folder), "nominal changes from 1e-05 A to 1.000001e-05 A at line 60")
    print("startup: nominal that changes within the record rejected")


# check the reach of the record and the options
@pytest.mark.parametrize(
    "end, message",
    [
        (296, "record ends at 296 us, short of the dip start (300 us) that closes the window after the ramp"),
        (300, "record ends at 300 us, short of the return end plus the window (416 us)"),
        (412, "record ends at 412 us, short of the return end plus the window (416 us)"),
        (416, None),
    ],
)
def test_record_end(tmp_path, capsys, end, message):
    # settle both tails before the return end, so the final window may begin at 316 us
    time = generate.grid(end=end)
    idbl = generate.good_dbl(time, rise=(2, 9), back=(306, 314))
    iref = generate.good_ref(time, rise=(1, 8), back=(305, 313))
    code, out, err = run_main(capsys, write_case(tmp_path, time, idbl, iref))
    if message:
        expect_fail(code, out, err, message)
    else:
        expect_pass(code, out, err)
    print(f"startup: record ending at {end} us {'rejected' if message else 'accepted'}")


@pytest.mark.parametrize("window", ["before", "final"])
@pytest.mark.parametrize("step, count, fails", [(11.0, 9, True), (10.0, 10, False)])
def test_window_samples(tmp_path, capsys, window, step, count, fails):
    time = generate.thin(generate.grid(), WINDOWS[window], step, count)
    code, out, err = run_main(capsys, write_case(tmp_path, *generate.good(time)))
    where = "in the 100 us before the dip" if window == "before" else "in the final 100 us"
    if fails:
        expect_fail(code, out, err, f"{count} samples {where}, at least 10 are needed")
    else:
        expect_pass(code, out, err)
    print(f"startup: {count} samples {where} {'rejected' if fails else 'accepted'}")


def test_window_edges_interpolated(tmp_path, capsys):
    # move the dip start to 298 us, so both edges of the window before the dip fall between samples 4 us
    # apart, and add 0.05 uA to idbl along a line from 244 to 256 us; the window then holds 6 us of half
    # the step and 42 us of all of it, so its mean is 9.8 + 0.05 * 0.48 = 9.824 uA
    time, idbl, iref = generate.good()
    idbl = idbl + 0.05e-6 * np.clip((time / US - 244) / 12, 0, 1) * (time <= 300 * US)
    values = expect_pass(*run_main(capsys, write_case(tmp_path, time, idbl, iref), "--dip-start", 298e-6))
    assert values["startup_tail_dbl_ua"] == pytest.approx(9.824, abs=1e-9)
    print(f"startup: window between samples gives a mean of {values['startup_tail_dbl_ua']:.6g} uA")


def test_record_begins_late(tmp_path, capsys):
    time, idbl, iref = generate.good()
    keep = time > 10.5 * US
    code, out, err = run_main(capsys, write_case(tmp_path, time[keep], idbl[keep], iref[keep]))
    expect_fail(code, out, err, "record begins at 10.75 us, after the ramp end at 10 us")
    print("startup: record that begins after the ramp end rejected")


@pytest.mark.parametrize("ramp_end, ramp, total", [(20e-6, 3.5, 11.0), (30e-6, 0.0, 11.0)])
def test_ramp_end_option(capsys, ramp_end, ramp, total):
    values = expect_pass(*run_main(capsys, CASES / "good", "--ramp-end", ramp_end))
    assert values["startup_ramp_us"] == pytest.approx(ramp, abs=1e-6)
    assert values["startup_us"] == pytest.approx(total, abs=1e-6)
    print(f"startup: ramp end at {ramp_end * 1e6:g} us gives {values['startup_ramp_us']:.6g} us")


@pytest.mark.parametrize("return_end, dip", [(320e-6, 7.0), (330e-6, 0.0)])
def test_return_end_option(capsys, return_end, dip):
    # iref passes 90 % at 327 us and idbl at 325 us
    values = expect_pass(*run_main(capsys, CASES / "good", "--return-end", return_end))
    assert values["startup_dip_us"] == pytest.approx(dip, abs=1e-6)
    print(f"startup: return end at {return_end * 1e6:g} us gives {values['startup_dip_us']:.6g} us")


def test_dip_start_option(capsys):
    # a dip start at 302 us puts the fall inside the window before the dip
    expect_fail(*run_main(capsys, CASES / "good", "--dip-start", 302e-6), "idbl ripple before the dip is")
    expect_fail(*run_main(capsys, CASES / "good", "--dip-start", 302e-6), "over 202 to 302 us")
    values = expect_pass(*run_main(capsys, CASES / "good", "--dip-start", 290e-6))
    assert values["startup_us"] == pytest.approx(13.5, abs=1e-6)
    print("startup: --dip-start moves the window before the dip")


@pytest.mark.parametrize("name, crossing", [("rise_in_window", 240.8), ("return_in_window", 234.8)])
def test_window_option(capsys, name, crossing):
    # the last 40 us of each window are settled, and the rise passes 90 % at 250.8 us or 550.8 us
    values = expect_pass(*run_main(capsys, CASES / name, "--window", 40e-6))
    assert values["startup_us"] == pytest.approx(crossing, abs=1e-6)
    print(f"startup: 40 us window on {name} gives {values['startup_us']:.6g} us")


def test_window_fills_ramp_part(capsys):
    # early settles by 9 us and by 314 us, so a 290 us window just fits between 10 and 300 us
    expect_pass(*run_main(capsys, CASES / "early", "--window", 290e-6))
    expect_fail(*run_main(capsys, CASES / "early", "--window", 290.1e-6),
                "--ramp-end plus --window is 300.1 us, past --dip-start at 300 us")
    print("startup: a window that overruns the dip start rejected")


@pytest.mark.parametrize(
    "argv, message",
    [
        (["--window", "0"], "--window is 0 s, it must be positive"),
        (["--window=-1e-6"], "--window is -1e-06 s, it must be positive"),
        (["--window", "-1e-6"], "argument --window: expected one argument"),
        (["--window", "inf"], "--window is inf s, it must be finite"),
        (["--ramp-end", "nan"], "--ramp-end is nan s, it must be finite"),
        (["--ramp-end=-1e-6"], "--ramp-end is -1e-06 s, it must be zero or positive"),
        (["--dip-start", "inf"], "--dip-start is inf s, it must be finite"),
        (["--return-end", "nan"], "--return-end is nan s, it must be finite"),
        (["--dip-start", "100e-6"], "--ramp-end plus --window is 110 us, past --dip-start at 100 us"),
        (["--return-end", "300e-6"], "--return-end is 300 us, it must come after --dip-start at 300 us"),
        (["--return-end", "250e-6"], "--return-end is 250 us, it must come after --dip-start at 300 us"),
        (["--return-end", "520e-6"], "record ends at 616 us, short of the return end plus the window (620 us)"),
        (["--window", "100u"], "invalid float value"),
        (["--holdoff", "1"], "unrecognized arguments"),
        ([str(CASES / "early")], "unrecognized arguments"),
    ],
)
def test_bad_options(capsys, argv, message):
    expect_fail(*run_main(capsys, CASES / "good", *argv), message)
    print(f"startup: {' '.join(argv).replace(str(CASES), 'cases')} rejected")


def test_bad_times_in_analyse():
    record = startup.read_record(CASES / "good" / "startup.txt")
    with pytest.raises(StartupPostError, match="--return-end is 300 us, it must come after --dip-start at 300 us"):
        startup.analyse(record, return_end=300e-6)
    print("startup: analyse rejects bad times when called directly")


# reject bad files
BAD_FILES = [
    ("absent", "startup.txt: file not found"),
    ("wrong_header", "header names time iref idbl nominal, expected time idbl iref nominal"),
    ("garbled_line", "line 51 has 8 fields, expected 4"),
    ("non_numeric", "line 51 is not numeric"),
    ("nan", "line 51 holds a non-finite value"),
    ("not_increasing", "time is not strictly increasing at line 123"),
]


@pytest.mark.parametrize("name, message", BAD_FILES)
def test_bad_file(capsys, name, message):
    path = CASES / name / "startup.txt"
    assert path.exists() == (name != "absent")
    with pytest.raises(StartupPostError, match=re.escape(message)):
        startup.read_record(path)
    expect_fail(*run_main(capsys, path), message)
    print(f"startup: {name} rejected ({message})")


@pytest.mark.parametrize(
    "name, message",
    [
        ("too_short", "record ends at 296 us, short of the dip start (300 us) that closes the window after the ramp"),
        ("too_short_dip", "record ends at 412 us, short of the return end plus the window (416 us)"),
        ("sparse_before_dip", "9 samples in the 100 us before the dip, at least 10 are needed"),
        ("sparse_window", "9 samples in the final 100 us, at least 10 are needed"),
    ],
)
def test_short_record(capsys, name, message):
    startup.read_record(CASES / name / "startup.txt")
    expect_fail(*run_main(capsys, CASES / name), message)
    print(f"startup: {name} rejected ({message})")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "file is empty"),
        ("\n\n", "file is empty"),
        (generate.HEADER + "\n", "no data rows after the header"),
        (generate.HEADER + "\n0 0 0 1e-05\n1e-06 inf 0 1e-05\n", "line 3 holds a non-finite value"),
    ],
)
def test_empty_text(tmp_path, capsys, text, message):
    path = tmp_path / "startup.txt"
    path.write_text(text)
    expect_fail(*run_main(capsys, path), message)
    print(f"startup: {message} rejected")


# hold the testbench to the post's defaults
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
DECK_TIMES = [0.0, 10e-6, 300e-6, 301e-6, 306e-6, 316e-6]
DECK_LEVELS = ["0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text} is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def deck_problems(text):
    problems = []

    # read the pwl of each supply
    for source in ("Vdd", "Vddr"):
        match = re.search(rf"\{{name={source} value=\"pwl\(([^)]*)\)\"", text)
        if not match:
            problems.append(f"{source} has no pwl")
            continue
        fields = match.group(1).replace("\\{", "{").replace("\\}", "}").split()
        if len(fields) % 2:
            problems.append(f"{source} pwl has {len(fields)} fields, expected pairs")
            continue
        try:
            times = [spice_number(field) for field in fields[0::2]]
        except ValueError as error:
            problems.append(f"{source} pwl: {error}")
            continue
        if len(times) != len(DECK_TIMES) or not np.allclose(times, DECK_TIMES, rtol=1e-9, atol=0):
            problems.append(f"{source} pwl times are {fields[0::2]}, expected 0 10u 300u 301u 306u 316u")
        if fields[1::2] != DECK_LEVELS:
            problems.append(f"{source} pwl levels are {fields[1::2]}, expected {DECK_LEVELS}")
        elif len(times) == len(DECK_TIMES):
            if not np.isclose(times[1], startup.RAMP_END, rtol=1e-9, atol=0):
                problems.append(f"{source} ramp ends at {fields[2]}, the post's ramp end is {startup.RAMP_END:g} s")
            if not np.isclose(times[2], startup.DIP_START, rtol=1e-9, atol=0):
                problems.append(f"{source} dip starts at {fields[4]}, the post's dip start is {startup.DIP_START:g} s")
            if not np.isclose(times[5], startup.RETURN_END, rtol=1e-9, atol=0):
                problems.append(f"{source} return ends at {fields[10]}, the post's return end is "
                                f"{startup.RETURN_END:g} s")

    # read the stop time of the transient
    match = re.search(r"^tran\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not match:
        problems.append("no tran line")
    else:
        try:
            stop = spice_number(match.group(2))
        except ValueError as error:
            problems.append(f"tran stop: {error}")
        else:
            if stop < startup.RETURN_END + startup.WINDOW:
                problems.append(f"tran stops at {match.group(2)}, short of the return end plus the window")
            if not np.isclose(stop, 616e-6, rtol=1e-9, atol=0):
                problems.append(f"tran stops at {match.group(2)}, expected 616u")
    return problems


def test_deck_matches_post():
    assert startup.RAMP_END + startup.WINDOW <= startup.DIP_START
    problems = deck_problems(DECK.read_text())
    assert problems == [], problems
    print("startup: benches/startup.sch pwl and tran stop agree with the post's defaults")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('name=Vddr value="pwl(0 0', 'name=Vddr value="dc(0 0', "Vddr has no pwl"),
        ("301u 0 306u 0 316u", "301u 0 306u 316u", "Vdd pwl has 11 fields"),
        ("306u 0 316u", "306x 0 316u", "Vdd pwl: 306x is not a number"),
        ("306u 0 316u", "306u 0 320u", "Vdd pwl times are"),
        ("10u \\{vdd\\} 300u", "10u \\{vdd\\} 300u \\{vdd\\} 310u", "Vdd pwl times are"),
        ("301u 0 306u", "301u 0.1 306u", "Vdd pwl levels are"),
        ("tran 0.1u 616u", "tran 0.1u 400u", "tran stops at 400u, short of the return end plus the window"),
        ("tran 0.1u 616u", "tran 0.1u 6x16u", "tran stop: 6x16u is not a number"),
        ("tran 0.1u 616u", "* tran 0.1u 616u", "no tran line"),
    ],
)
def test_deck_garbled(old, new, message):
    text = DECK.read_text()
    assert old in text, old
    problems = deck_problems(text.replace(old, new, 1))
    assert any(message in problem for problem in problems), problems
    print(f"startup: deck with {new!r} rejected ({message})")


# run the command line
def test_signoff_dir(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "good"))
    assert startup.main([]) == 0
    assert capsys.readouterr().out.startswith("startup_us = 13.5\nstartup_ramp_us = 13.5\nstartup_dip_us = 11\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "absent"))
    expect_fail(*run_main(capsys), "file not found")
    monkeypatch.delenv("SIGNOFF_DIR")
    expect_fail(*run_main(capsys), "no path given and SIGNOFF_DIR is not set")
    print("startup: SIGNOFF_DIR read, and its absence rejected")


def test_module_entry_point(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    command = [sys.executable, "-m", "kritanh.analysis.startup"]
    options = ["--ramp-end", "10e-6", "--window", "100e-6", "--dip-start", "300e-6", "--return-end", "316e-6"]
    run = subprocess.run(
        command + [str(CASES / "good" / "startup.txt")] + options,
        capture_output=True, text=True, env=environment, cwd=tmp_path,
    )
    assert run.returncode == 0 and run.stdout.startswith("startup_us = 13.5\n") and run.stderr == ""
    for name in ("oscillating", "no_dip"):
        run = subprocess.run(
            command + [str(CASES / name)], capture_output=True, text=True, env=environment, cwd=tmp_path
        )
        assert run.returncode == 2 and run.stdout == "" and run.stderr.startswith("startup: error: ")
    print("startup: python -m kritanh.analysis.startup exits 0 on good and 2 on oscillating and no_dip")
