# Corner crossings report

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "crossings"
ROOT = Path(__file__).parent.parent

spec = importlib.util.spec_from_file_location("crossings_cases", CASES / "generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)


def run(runs, out):
    return subprocess.run([sys.executable, "-m", "kritanh.study.crossings", "--runs", str(runs), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def copy(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "good", runs)
    return runs


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_committed_case_is_current(tmp_path):
    print("crossings: committed case matches its generator")
    generate.write(tmp_path)
    for path in sorted(p for p in tmp_path.rglob("*") if p.is_file()):
        assert path.read_text() == (CASES / "good" / path.relative_to(tmp_path)).read_text()


def test_good_runs(tmp_path):
    print("crossings: every row met gives a full table and exit 0")
    out = tmp_path / "crossings.md"
    result = run(CASES / "good", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "at commit 0701d7e" in text and "Every row holds at every crossing." in text
    assert "| `ff_hot` | ff | 1.62 | 125 | typical |" in text
    assert "| `ss_cold_low` | ss | 1.62 | -40 | low |" in text


@pytest.mark.parametrize("crossing", ["ff_hot", "tt_high"])
def test_missed_row_is_listed(tmp_path, crossing):
    print(f"crossings: a row that signoff calls missed at {crossing} is listed and shown in bold")
    runs = copy(tmp_path)
    spec = runs / f"primitives_{crossing}" / "spec"
    edit(spec / "table.md", "| at most 1 | 0.39 | % | " + crossing + " | 0.39 | 0.39 | met |",
         "| at most 1 | 1.01 | % | " + crossing + " | 1.01 | 1.01 | missed |")
    edit(spec / "values.csv", f"mirror_n_ratio,{crossing},0.39", f"mirror_n_ratio,{crossing},1.01")
    out = tmp_path / "crossings.md"
    result = run(runs, out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "**1.01 (missed)**" in text
    assert f"- `mirror_n_ratio` at `{crossing}` (1.01 %, at most 1 %) is missed." in text


def test_unmeasured_row_fails(tmp_path):
    print("crossings: a row without a value is written down and fails the run")
    runs = copy(tmp_path)
    spec = runs / "doublet_ss_cold_low" / "spec"
    edit(spec / "table.md", "| at most 50 | 0 | us | ss_cold_low | 0 | 0 | met |",
         "| at most 50 |  | us |  |  |  | not measured |")
    edit(spec / "values.csv", "startup,ss_cold_low,0,us,layout\n", "")
    out = tmp_path / "crossings.md"
    result = run(runs, out)
    assert result.returncode == 1
    assert "- `startup` at `ss_cold_low` has no value." in out.read_text()


@pytest.mark.parametrize("damage, message", [
    (lambda spec: (spec / "table.md").unlink(), "file not found"),
    (lambda spec: (spec / "values.csv").unlink(), "file not found"),
    (lambda spec: edit(spec / "values.csv", "gm_ratio,tt_low,0.6653", "gm_ratio,tt_low,0.66x"), "not numeric"),
    (lambda spec: edit(spec / "values.csv", "gm_ratio,tt_low,", "gm_ratio,tt_high,"), "not at tt_low"),
    (lambda spec: edit(spec / "table.md", "| met |\n", "|\n"), "cells"),
])
def test_broken_run_fails(tmp_path, damage, message):
    print(f"crossings: a broken run of the doublet at tt_low fails with '{message}'")
    runs = copy(tmp_path)
    damage(runs / "doublet_tt_low" / "spec")
    out = tmp_path / "crossings.md"
    result = run(runs, out)
    assert result.returncode == 2
    assert message in result.stderr
    assert not out.exists()


def test_missing_crossing_fails(tmp_path):
    print("crossings: a crossing without a run fails")
    runs = copy(tmp_path)
    shutil.rmtree(runs / "primitives_tt_low")
    result = run(runs, tmp_path / "crossings.md")
    assert result.returncode == 2
    assert "primitives_tt_low" in result.stderr
