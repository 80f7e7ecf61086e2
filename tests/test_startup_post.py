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

spec = importlib.util.spec_from_file_location("startup_cases", CASES / "generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)

US = generate.US
NOMINAL = generate.NOMINAL
FIGURE_NAMES = ["startup_us", "startup_tail_dbl_ua", "startup_tail_ref_ua", "startup_ripple_pct"]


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
    print("startup: committed cases match their generator")


# check the figures by hand
def test_good_case(capsys):
    # idbl is sampled at 13/15 and 14/15 of 9.8 uA at 23 and 24 us, so 90 % falls at 23.5 us
    values = expect_pass(*run_main(capsys, CASES / "good"))
    assert values["startup_us"] == pytest.approx(13.5, abs=1e-6)
    assert values["startup_tail_dbl_ua"] == pytest.approx(9.8, rel=1e-7)
    assert values["startup_tail_ref_ua"] == pytest.approx(10.3, rel=1e-7)
    assert values["startup_ripple_pct"] == pytest.approx(0.0, abs=1e-6)
    out = run_main(capsys, CASES / "good")[1]
    assert out.splitlines()[-1] == (
        "startup: idbl sets the time, last below 90 % of its final mean (idbl at 23.5 us, iref at 14.8 us)"
    )
    print(f"startup: good case gives {values['startup_us']:.6g} us, hand value 13.5 us")


def test_early_case(capsys):
    code, out, err = run_main(capsys, CASES / "early")
    assert expect_pass(code, out, err)["startup_us"] == 0
    assert "both tails hold 90 % of their final mean from the ramp end on" in out
    print("startup: tails settled before the ramp end give 0 us")


@pytest.mark.parametrize("name, later", [("dbl_later", "idbl"), ("ref_later", "iref")])
def test_later_tail_sets_time(capsys, name, later):
    code, out, err = run_main(capsys, CASES / name)
    values = expect_pass(code, out, err)
    assert values["startup_us"] == pytest.approx(22.5, abs=1e-6)
    assert f"startup: {later} sets the time" in out
    print(f"startup: {name} gives {values['startup_us']:.6g} us, set by {later}")


def test_equal_tails(tmp_path, capsys):
    time = generate.grid()
    tail = generate.ramp(time, 10, 25, generate.LEVEL_DBL)
    code, out, err = run_main(capsys, write_case(tmp_path, time, tail, tail))
    assert expect_pass(code, out, err)["startup_us"] == pytest.approx(13.5, abs=1e-6)
    assert "startup: both tails set the time" in out
    print("startup: equal tails both named as setting the time")


def test_late_rise(capsys):
    # 90 % of a ramp from 60 to 72 us falls at 70.8 us, past the 50 us limit of the sign-off
    values = expect_pass(*run_main(capsys, CASES / "late_rise"))
    assert values["startup_us"] > 50
    assert values["startup_us"] == pytest.approx(60.8, abs=1e-6)
    print(f"startup: late rise printed as {values['startup_us']:.6g} us")


def test_last_crossing_counts(tmp_path, capsys):
    # dip to 80 % at 44 us, so the last crossing is 46 us
    time, idbl, iref = generate.good()
    idbl[np.flatnonzero(np.isclose(time, 44 * US))] *= 0.8
    values = expect_pass(*run_main(capsys, write_case(tmp_path, time, idbl, iref)))
    assert values["startup_us"] == pytest.approx(36.0, abs=1e-6)
    print(f"startup: dip after the first crossing gives {values['startup_us']:.6g} us")


# check the limits of the final window
FAILING = [
    ("never_rises", ["idbl final mean is 0.001 uA, below half of nominal 10 uA", "iref final mean is 0.001 uA"]),
    ("rise_in_window", ["idbl ripple is 182.5 %"]),
    ("oscillating", ["idbl ripple is 29.89 %"]),
    ("ripple_over", ["idbl ripple is 1.01 % of its final mean 9.8 uA", "limit 1 %"]),
    ("mean_under", ["iref final mean is 4.99 uA, below half of nominal 10 uA"]),
]


@pytest.mark.parametrize("name, messages", FAILING)
def test_failing_record(capsys, name, messages):
    code, out, err = run_main(capsys, CASES / name)
    for message in messages:
        expect_fail(code, out, err, message)
    print(f"startup: {name} rejected ({messages[0]})")


def test_ripple_under(capsys):
    values = expect_pass(*run_main(capsys, CASES / "ripple_under"))
    assert values["startup_ripple_pct"] == pytest.approx(0.99, abs=1e-6)
    print(f"startup: ripple of {values['startup_ripple_pct']:.6g} % accepted")


def test_mean_over(capsys):
    values = expect_pass(*run_main(capsys, CASES / "mean_over"))
    assert values["startup_tail_ref_ua"] == pytest.approx(5.01, rel=1e-7)
    print(f"startup: iref mean of {values['startup_tail_ref_ua']:.6g} uA accepted")


@pytest.mark.parametrize("tail", ["idbl", "iref"])
@pytest.mark.parametrize("peak_to_peak, fails", [(0.0101, True), (0.0099, False)])
def test_ripple_limit_each_tail(tmp_path, capsys, tail, peak_to_peak, fails):
    time, idbl, iref = generate.good()
    if tail == "idbl":
        idbl = generate.ripple(time, idbl, peak_to_peak)
    else:
        iref = generate.ripple(time, iref, peak_to_peak)
    code, out, err = run_main(capsys, write_case(tmp_path, time, idbl, iref))
    if fails:
        expect_fail(code, out, err, f"{tail} ripple is 1.01 %")
    else:
        assert expect_pass(code, out, err)["startup_ripple_pct"] == pytest.approx(0.99, abs=1e-6)
    print(f"startup: {tail} ripple of {peak_to_peak * 100:.3g} % {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("tail", ["idbl", "iref"])
@pytest.mark.parametrize("fraction, fails", [(0.499, True), (0.501, False)])
def test_mean_limit_each_tail(tmp_path, capsys, tail, fraction, fails):
    time, idbl, iref = generate.good()
    low = generate.ramp(time, 10, 25, fraction * NOMINAL)
    if tail == "idbl":
        idbl = low
    else:
        iref = low
    code, out, err = run_main(capsys, write_case(tmp_path, time, idbl, iref))
    if fails:
        expect_fail(code, out, err, f"{tail} final mean is 4.99 uA, below half of nominal 10 uA")
    else:
        expect_pass(code, out, err)
    print(f"startup: {tail} at {fraction:g} of nominal {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("dbl, ref", [(0.006, 0.003), (0.003, 0.006)])
def test_larger_ripple_both_orders(tmp_path, capsys, dbl, ref):
    time, idbl, iref = generate.good()
    folder = write_case(tmp_path, time, generate.ripple(time, idbl, dbl), generate.ripple(time, iref, ref))
    values = expect_pass(*run_main(capsys, folder))
    assert values["startup_ripple_pct"] == pytest.approx(0.6, abs=1e-6)
    print(f"startup: ripples {dbl * 100:g} % and {ref * 100:g} % give {values['startup_ripple_pct']:.6g} %")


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
@pytest.mark.parametrize("end, fails", [(108, True), (112, False)])
def test_record_end(tmp_path, capsys, end, fails):
    # settle both tails before the ramp end, so the window may begin at 12 us
    time = generate.grid(end=end)
    idbl = generate.ramp(time, 2, 9, generate.LEVEL_DBL)
    iref = generate.ramp(time, 1, 8, generate.LEVEL_REF)
    code, out, err = run_main(capsys, write_case(tmp_path, time, idbl, iref))
    if fails:
        expect_fail(code, out, err, "record ends at 108 us, short of the ramp end plus the window (110 us)")
    else:
        expect_pass(code, out, err)
    print(f"startup: record ending at {end} us {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("step, count, fails", [(11.0, 9, True), (10.0, 10, False)])
def test_window_samples(tmp_path, capsys, step, count, fails):
    time = generate.grid()
    time = np.concatenate((time[time < 200 * US], np.arange(300.0 - (count - 1) * step, 301.0, step) * US))
    code, out, err = run_main(capsys, write_case(tmp_path, *generate.good(time)))
    if fails:
        expect_fail(code, out, err, f"{count} samples in the final 100 us, at least 10 are needed")
    else:
        expect_pass(code, out, err)
    print(f"startup: {count} samples in the final window {'rejected' if fails else 'accepted'}")


def test_record_begins_late(tmp_path, capsys):
    time, idbl, iref = generate.good()
    keep = time > 10.5 * US
    code, out, err = run_main(capsys, write_case(tmp_path, time[keep], idbl[keep], iref[keep]))
    expect_fail(code, out, err, "record begins at 10.75 us, after the ramp end at 10 us")
    print("startup: record that begins after the ramp end rejected")


@pytest.mark.parametrize("ramp_end, expected", [(20e-6, 3.5), (30e-6, 0.0)])
def test_ramp_end_option(capsys, ramp_end, expected):
    values = expect_pass(*run_main(capsys, CASES / "good", "--ramp-end", ramp_end))
    assert values["startup_us"] == pytest.approx(expected, abs=1e-6)
    print(f"startup: ramp end at {ramp_end * 1e6:g} us gives {values['startup_us']:.6g} us")


def test_window_option(capsys):
    # the last 40 us of rise_in_window are settled, and its ramp passes 90 % at 250 us
    values = expect_pass(*run_main(capsys, CASES / "rise_in_window", "--window", 40e-6))
    assert values["startup_us"] == pytest.approx(240.0, abs=1e-6)
    print(f"startup: 40 us window on rise_in_window gives {values['startup_us']:.6g} us")


@pytest.mark.parametrize(
    "argv, message",
    [
        (["--window", "0"], "--window is 0 s, it must be positive"),
        (["--window=-1e-6"], "--window is -1e-06 s, it must be positive"),
        (["--window", "-1e-6"], "argument --window: expected one argument"),
        (["--ramp-end", "nan"], "--ramp-end is nan s"),
        (["--ramp-end=-1e-6"], "--ramp-end is -1e-06 s"),
        (["--window", "100u"], "invalid float value"),
        (["--holdoff", "1"], "unrecognized arguments"),
        ([str(CASES / "early")], "unrecognized arguments"),
    ],
)
def test_bad_options(capsys, argv, message):
    expect_fail(*run_main(capsys, CASES / "good", *argv), message)
    print(f"startup: {' '.join(argv).replace(str(CASES), 'cases')} rejected")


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
        ("too_short", "record ends at 100 us, short of the ramp end plus the window (110 us)"),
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


# run the command line
def test_signoff_dir(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "good"))
    assert startup.main([]) == 0
    assert capsys.readouterr().out.startswith("startup_us = 13.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "absent"))
    expect_fail(*run_main(capsys), "file not found")
    monkeypatch.delenv("SIGNOFF_DIR")
    expect_fail(*run_main(capsys), "no path given and SIGNOFF_DIR is not set")
    print("startup: SIGNOFF_DIR read, and its absence rejected")


def test_module_entry_point(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    command = [sys.executable, "-m", "kritanh.analysis.startup"]
    run = subprocess.run(
        command + [str(CASES / "good" / "startup.txt"), "--ramp-end", "10e-6", "--window", "100e-6"],
        capture_output=True, text=True, env=environment, cwd=tmp_path,
    )
    assert run.returncode == 0 and run.stdout.startswith("startup_us = 13.5\n") and run.stderr == ""
    run = subprocess.run(command + [str(CASES / "oscillating")], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert run.returncode == 2 and run.stdout == "" and run.stderr.startswith("startup: error: ")
    print("startup: python -m kritanh.analysis.startup exits 0 on good and 2 on oscillating")
