# Bias post-processing tests

import dataclasses
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kritanh.analysis import bias
from kritanh.analysis.bias import BiasPostError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bias"

spec = importlib.util.spec_from_file_location("bias_cases", CASES / "generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)

NOMINAL = generate.NOMINAL
SPAN = generate.ITUNE_HIGH - generate.ITUNE_LOW


def run_main(folder, capsys):
    code = bias.main([str(folder)])
    output = capsys.readouterr()
    return code, output.out, output.err


def run_rows(tmp_path, capsys, rows, **options):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / "bias.txt").write_text(generate.bias_text(rows, **options))
    return run_main(folder, capsys)


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def with_spec(index, **changes):
    # change one point of the good sweep
    spec = [list(entry) for entry in generate.GOOD]
    fields = ["relative", "error", "itune", "steps"]
    for name, value in changes.items():
        spec[index][fields.index(name)] = value
    return generate.points(spec)


def test_committed_cases_match_generator():
    for name, text in generate.cases().items():
        assert (CASES / name).read_text() == text, name
    print("bias: committed cases match their generator")


# check the figures by hand
def test_good_case(capsys):
    code, out, err = run_main(CASES / "good", capsys)
    assert code == 0 and err == ""
    values = figures(out)
    assert list(values) == ["gm_tracking_pct", "gm_per_tail_us_ua", "bias_span"]

    # Gm/I was set to +4, +2, 0, -2 and -5 % of 25 uS/uA, the tails to 5.02 and 19.9 uA at the ends
    assert values["gm_tracking_pct"] == pytest.approx(5.0, abs=1e-6)
    assert values["gm_per_tail_us_ua"] == pytest.approx(25.0, rel=1e-6)
    assert values["bias_span"] == pytest.approx(19.9 / 5.02, rel=1e-6)
    table = [line for line in out.splitlines() if line.startswith("bias:")]
    assert all("=" not in line for line in table)
    assert table[1].split() == ["bias:", "0.5", "5.0200", "-4.9000", "+4.000", "9"]
    assert table[5].split() == ["bias:", "2", "19.9000", "+31.0000", "-5.000", "16"]
    assert table[-1] == "bias: Gm/I tracks worst at ratio 2"
    print(f"bias: good case gives tracking {values['gm_tracking_pct']:.6g} %, span {values['bias_span']:.6g}")


@pytest.mark.parametrize("low, high, worst", [(-0.06, 0.05, "0.5"), (0.05, -0.06, "2")])
def test_worst_point_both_orders(tmp_path, capsys, low, high, worst):
    spec = [list(entry) for entry in generate.GOOD]
    spec[0][0], spec[-1][0] = low, high
    code, out, _ = run_rows(tmp_path, capsys, generate.points(spec))
    assert code == 0
    assert figures(out)["gm_tracking_pct"] == pytest.approx(6.0, abs=1e-6)
    assert f"bias: Gm/I tracks worst at ratio {worst}" in out
    print(f"bias: -6 % at ratio {worst} beats +5 % at the other end")


# check the end points and the span
def test_span_short_of_four(tmp_path, capsys):
    # the per-point check fires as well, since the target equals 2 x nominal_tail
    code, out, err = run_rows(tmp_path, capsys, with_spec(4, error=-0.025))
    assert code == 2 and out == ""
    assert "tail at ratio 2 is -2.5 % from 2 x nominal_tail" in err and "span falls short of 4:1" in err
    assert "tail at ratio 2 is -2.5 % from its target" in err
    print("bias: tail 2.5 % short at ratio 2 rejected by the span and per-point checks")


@pytest.mark.parametrize("index", [0, 4])
@pytest.mark.parametrize("error, fails", [(-0.021, True), (-0.019, False), (0.021, True), (0.019, False)])
def test_end_point_limit(index, error, fails):
    sweep = bias.read_bias(CASES / "good" / "bias.txt")
    points = list(sweep.points)
    point = points[index]
    points[index] = dataclasses.replace(point, tail=point.ratio * NOMINAL * (1 + error))
    problems = bias.check_end_points(dataclasses.replace(sweep, points=points))
    assert bool(problems) == fails
    print(f"bias: end point at ratio {point.ratio:g} off by {error * 100:+.1f} % {'rejected' if fails else 'accepted'}")


def test_end_point_closest_file_case(tmp_path, capsys):
    # a target just inside its own check and a tail just inside 1 % of it leave the end point 1.0001 % short
    rows = generate.points()
    rows[4][1] = 2 * NOMINAL * (1 - 0.99e-6)
    rows[4][3] = rows[4][1] * (1 - 0.0099)
    code, _, err = run_rows(tmp_path, capsys, rows)
    assert code == 0 and err == ""
    print("bias: closest reachable end point, 1.0 % short, passes every check")


def test_ngspice_echo_precision(tmp_path, capsys):
    # the deck echoes every value with 6 significant digits (ngspice prints 1.41 x 9.98123E-06 as 1.40735E-05)
    nominal = "9.98123E-06"
    lines = [
        f"nominal_tail = {nominal}",
        f"itune_low = {-0.9 * float(nominal):.6G}",
        f"itune_high = {4 * float(nominal):.6G}",
        "max_steps = 24",
        "ratio target itune tail gm steps",
    ]
    for ratio, itune in zip(generate.RATIOS, [-4.9e-06, 1.2e-06, 9.7e-06, 1.83e-05, 3.1e-05]):
        target = float(f"{ratio * float(nominal):.6G}")
        tail = target * 1.002
        lines.append(f"{ratio} {target:.6G} {itune:.6G} {tail:.6G} {25 * tail:.6g} 12")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "bias.txt").write_text("\n".join(lines) + "\n")
    code, out, err = run_main(folder, capsys)
    assert code == 0 and err == "", err
    print(f"bias: 6-digit echo from ngspice accepted, tracking {figures(out)['gm_tracking_pct']:.3g} %")


# check the bisection
@pytest.mark.parametrize("error, fails", [(0.011, True), (-0.011, True), (0.009, False), (-0.009, False)])
def test_tail_off_target_steps_ran_out(tmp_path, capsys, error, fails):
    code, _, err = run_rows(tmp_path, capsys, with_spec(2, error=error, steps=generate.MAX_STEPS))
    if fails:
        assert code == 2
        assert f"tail at ratio 1 is {error * 100:+.3g} % from its target" in err
        assert "ran out of steps (24 of 24)" in err
    else:
        assert code == 0
    print(f"bias: tail {error * 100:+.1f} % off with steps = max_steps {'rejected' if fails else 'accepted'}")


def test_tail_off_target_steps_left(tmp_path, capsys):
    code, _, err = run_rows(tmp_path, capsys, with_spec(1, error=0.011, steps=15))
    assert code == 2 and "the steps did not run out (15 of 24)" in err
    print("bias: tail 1.1 % off with steps to spare rejected")


@pytest.mark.parametrize(
    "itune, fails",
    [
        (generate.ITUNE_HIGH, True),
        (generate.ITUNE_HIGH - 0.9e-3 * SPAN, True),
        (generate.ITUNE_HIGH - 1.1e-3 * SPAN, False),
        (generate.ITUNE_LOW, True),
        (generate.ITUNE_LOW + 0.9e-3 * SPAN, True),
        (generate.ITUNE_LOW + 1.1e-3 * SPAN, False),
    ],
)
def test_itune_bound(tmp_path, capsys, itune, fails):
    code, _, err = run_rows(tmp_path, capsys, with_spec(3, itune=itune))
    if fails:
        assert code == 2 and "itune reached its bound at ratio 1.41" in err
    else:
        assert code == 0
    print(f"bias: itune {itune * 1e6:.4g} uA {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("factor, fails", [(1 + 1.1e-5, True), (1 - 1.1e-5, True), (1 + 0.9e-5, False)])
def test_target_check(tmp_path, capsys, factor, fails):
    rows = generate.points()
    rows[1][1] *= factor
    rows[1][3] = rows[1][1]
    code, _, err = run_rows(tmp_path, capsys, rows)
    if fails:
        assert code == 2 and "target at ratio 0.71" in err
    else:
        assert code == 0
    print(f"bias: target scaled by {factor:.7f} {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("column, name", [(4, "gm"), (3, "tail")])
def test_non_positive(tmp_path, capsys, column, name):
    rows = generate.points()
    rows[2][column] = 0.0
    code, _, err = run_rows(tmp_path, capsys, rows)
    assert code == 2 and f"{name} at ratio 1 is 0, it must be positive" in err
    print(f"bias: zero {name} rejected")


# reject bad files
BAD_FOLDERS = [
    ("absent", "bias.txt: file not found"),
    ("missing_key", "key itune_high is missing"),
    ("garbled_row", "line 8 has 7 fields, expected 6"),
    ("four_rows", "4 rows, exactly 5 are expected"),
]


@pytest.mark.parametrize("name, message", BAD_FOLDERS)
def test_bad_folder(name, message, capsys):
    with pytest.raises(BiasPostError, match=re.escape(message)):
        bias.read_bias(CASES / name / "bias.txt")
    code, out, err = run_main(CASES / name, capsys)
    assert code == 2 and out == ""
    assert err.startswith("bias: error: ") and message in err
    print(f"bias: {name} rejected ({message})")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("0.71 7.1e-06", "0.7 7.1e-06", "ratios are 0.5 0.7 1 1.41 2"),
        ("max_steps = 24", "max_steps = 24.5", "max_steps is not a whole number"),
        ("nominal_tail = 1e-05", "nominal_tail = nan", "nominal_tail is not finite"),
        ("itune_low = -9e-06", "itune_low -9e-06", "expected 'name = value'"),
        ("ratio target itune tail gm steps", "ratio target itune tail gm", "line 5: expected 'name = value' or the header"),
        (" 12\n", " 25\n", "steps is 25, outside 0 to max_steps 24"),
        (" 12\n", " x\n", "steps is not a whole number"),
        ("9.99e-06", "9.99e-06x", "tail is not numeric"),
    ],
)
def test_garbled_text(tmp_path, capsys, old, new, message):
    text = generate.bias_text()
    assert old in text
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "bias.txt").write_text(text.replace(old, new, 1))
    code, out, err = run_main(folder, capsys)
    assert code == 2 and out == "" and message in err
    print(f"bias: {message} rejected")


def test_keys_only(tmp_path, capsys):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "bias.txt").write_text("".join(generate.bias_text().splitlines(keepends=True)[:4]))
    code, _, err = run_main(folder, capsys)
    assert code == 2 and "no header line" in err
    print("bias: keys without header rejected")


def test_six_rows(tmp_path, capsys):
    rows = generate.points()
    code, _, err = run_rows(tmp_path, capsys, rows + rows[-1:])
    assert code == 2 and "6 rows" in err
    print("bias: six rows rejected")


# run the command line
def test_signoff_dir(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "good"))
    assert bias.main([]) == 0
    assert capsys.readouterr().out.startswith("gm_tracking_pct = 5")
    monkeypatch.delenv("SIGNOFF_DIR")
    assert bias.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    print("bias: SIGNOFF_DIR read, and its absence rejected")


def test_module_entry_point(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    command = [sys.executable, "-m", "kritanh.analysis.bias"]
    run = subprocess.run(command + [str(CASES / "good")], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert run.returncode == 0 and run.stdout.startswith("gm_tracking_pct = 5") and run.stderr == ""
    run = subprocess.run(command + [str(CASES / "four_rows")], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert run.returncode == 2 and run.stdout == "" and run.stderr.startswith("bias: error: ")
    print("bias: python -m kritanh.analysis.bias exits 0 on good and 2 on four_rows")
