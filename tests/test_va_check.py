# Verilog-A model check tests

import csv
import importlib.util
from pathlib import Path

import pytest

from kritanh.analysis import va_check

CASES = Path(__file__).resolve().parent / "cases" / "va"
CHECK = CASES / "check"
PENDING = CASES / "pending"

spec = importlib.util.spec_from_file_location("va_cases", CASES / "generate.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def check(capsys, tmp_path, case, pending="none", commit="abc1234"):
    capsys.readouterr()
    code = va_check.main(["--run", str(CHECK / case), "--pending", str(PENDING / pending),
                          "--out", str(tmp_path), "--commit", commit])
    output = capsys.readouterr()
    return code, output.out, output.err


def results(tmp_path):
    with open(tmp_path / "compare.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == va_check.COLUMNS
    return {row["figure"]: row for row in rows}


def test_good_run_passes(capsys, tmp_path):
    print("va check: the model close to the cell passes on every figure")
    code, out, err = check(capsys, tmp_path, "good")
    assert code == 0, err
    rows = results(tmp_path)
    assert list(rows) == ["gm0", "p1db", "hd3_50mv", "cin", "cincm"]
    assert all(row["result"] == "pass" for row in rows.values())
    assert rows["gm0"]["extracted"] == "178.247" and rows["gm0"]["model"] == "178.231"
    assert rows["gm0"]["difference"] == "-0.009%" and rows["gm0"]["tolerance"] == "5%"
    assert rows["hd3_50mv"]["difference"] == "-1.312 dB" and rows["hd3_50mv"]["tolerance"] == "3 dB"
    assert (tmp_path / "run.txt").read_text().splitlines()[:2] == ["command = make va-check", "commit = abc1234"]
    assert sum(line.startswith("va_check: ") for line in out.splitlines()) == 6
    assert "PASS" in out.splitlines()[-1]


@pytest.mark.parametrize("figure", [edge[0] for edge in cases.EDGES])
@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("reach", ["past", "inside"])
def test_model_at_each_tolerance(capsys, tmp_path, figure, side, reach):
    print(f"va check: model {side} the cell, just {reach} the {figure} tolerance")
    code, out, err = check(capsys, tmp_path, f"{figure}_{side}_{reach}")
    rows = results(tmp_path)
    if reach == "past":
        assert code == 1
        assert rows[figure]["result"] == "FAIL"
        assert f"{figure} outside tolerance" in err
        assert (rows[figure]["difference"][0] == "+") is (side == "above")
    else:
        assert code == 0, err
        assert rows[figure]["result"] == "pass"
    assert all(row["result"] == "pass" for name, row in rows.items() if name != figure)


@pytest.mark.parametrize("case, message", [
    ("none", "file not found"),
    ("garbled", "gm0_va_us is not a number"),
    ("short", "no line prints p1db_va_mv"),
])
def test_missing_or_garbled_log_fails(capsys, tmp_path, case, message):
    print(f"va check: the {case} log fails")
    (tmp_path / "compare.csv").write_text("left from a run before\n")
    code, out, err = check(capsys, tmp_path, case)
    assert code == 2 and message in err and out == ""
    assert not (tmp_path / "compare.csv").exists() and not (tmp_path / "run.txt").exists()


def test_missing_pending_list_and_empty_commit_fail(capsys, tmp_path):
    print("va check: no pending list, and no commit")
    code, _, err = check(capsys, tmp_path, "good", pending="nothing")
    assert code == 2 and "file not found" in err
    code, _, err = check(capsys, tmp_path, "good", commit="")
    assert code == 2 and "must be one word" in err


def test_listed_miss_does_not_fail(capsys, tmp_path):
    print("va check: Gm(0) past its tolerance, listed as misses:va_gm0")
    code, out, err = check(capsys, tmp_path, "gm0_above_past", pending="gm0")
    assert code == 0, err
    assert results(tmp_path)["gm0"]["result"] == "listed miss"
    assert "listed in" in out and "misses:va_gm0" in out and "OPEN" in out.splitlines()[-1]

    # the row names one figure only
    code, out, err = check(capsys, tmp_path, "p1db_below_past", pending="gm0")
    assert code == 1 and "p1db outside tolerance" in err and "misses:va_gm0 listed with nothing failing" in err


def test_stale_listed_miss_fails(capsys, tmp_path):
    print("va check: misses:va_gm0 listed while Gm(0) passes")
    code, out, err = check(capsys, tmp_path, "good", pending="gm0")
    assert code == 1
    assert "lists misses:va_gm0, but no figure under it fails" in out
    assert results(tmp_path)["gm0"]["result"] == "pass"


def test_wildcard_row(capsys, tmp_path):
    print("va check: misses:va_* covers a failing figure and is stale when none fails")
    code, _, err = check(capsys, tmp_path, "hd3_50mv_below_past", pending="wild")
    assert code == 0, err
    code, _, err = check(capsys, tmp_path, "good", pending="wild")
    assert code == 1 and "misses:va_* listed with nothing failing" in err
