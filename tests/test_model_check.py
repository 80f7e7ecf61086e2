# Model check against sign-off run logs

import copy
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from kritanh.analysis import model, model_check

CASES = Path(__file__).parent / "cases" / "model_check"
ROOT = Path(__file__).parent.parent

spec = importlib.util.spec_from_file_location("model_check_cases", CASES / "generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)


def run(*folders):
    return subprocess.run([sys.executable, "-m", "kritanh.analysis.model_check", *map(str, folders)],
                          cwd=ROOT, capture_output=True, text=True)


def test_committed_case_is_current(tmp_path):
    print("model check: committed case matches its generator")
    generate.write(tmp_path)
    for path in sorted(tmp_path.rglob("*.log")):
        assert path.read_text() == (CASES / "good" / path.relative_to(tmp_path)).read_text()


def test_good_run_passes():
    print("model check: a run close to the model passes and records the 10 mV doublet HD3")
    result = run(CASES / "good")
    assert result.returncode == 0, result.stderr
    assert "hd3_dbc -83.1" in result.stdout and "recorded only" in result.stdout
    assert "with n varying as measured" in result.stdout


@pytest.mark.parametrize("factor, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_gm_ratio_edge(factor, passes):
    print(f"model check: gm_ratio {factor:.3f} times the model")
    simulated = model_check.read_run([CASES / "good"])
    modelled = model.model_figures(simulated["unit_slope"], 27.0)
    simulated["gm_ratio"] = modelled["model_gm_ratio"] * factor
    _, _, rows, _ = model_check.check(simulated)
    row = next(row for row in rows if row[0] == "gm_ratio")
    assert row[5] is passes


@pytest.mark.parametrize("factor, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_hand_gm_per_tail_edge(factor, passes):
    print(f"model check: Gm per tail current {factor:.3f} times the hand value")
    simulated = model_check.read_run([CASES / "good"])
    slope = simulated["unit_slope"]
    hand = model.gm_ratio(slope, 27.0) / (slope * model.thermal_voltage(27.0))
    simulated["gm_per_tail_us_ua"] = hand * factor
    _, _, rows, _ = model_check.check(simulated)
    row = next(row for row in rows if row[0] == "gm_per_tail_us_ua")
    assert row[5] is passes


def test_hand_value_catches_a_factor_of_two(tmp_path):
    print("model check: Gm per tail current off by two fails with exit 1")
    figures = copy.deepcopy(generate.FIGURES)
    figures[("bias", "post.log")]["gm_per_tail_us_ua"] = 17.71 * 2
    generate.write(tmp_path, figures)
    result = run(tmp_path)
    assert result.returncode == 1 and "gm_per_tail_us_ua" in result.stderr


def test_bench_found_in_a_second_folder(tmp_path):
    print("model check: benches spread over two spec folders, as make characterise leaves them")
    first, second = tmp_path / "dc", tmp_path / "rest"
    generate.write(first, {key: value for key, value in generate.FIGURES.items() if key[0] == "dc"})
    generate.write(second, {key: value for key, value in generate.FIGURES.items() if key[0] != "dc"})
    assert run(first, second).returncode == 0


@pytest.mark.parametrize("change, message", [
    ("missing", "file not found"),
    ("garbled", "is not a number"),
    ("nan", "is not finite"),
    ("absent", "no line prints unit_slope_high"),
    ("no_bench", "no run of bench sig"),
])
def test_bad_inputs_fail(tmp_path, change, message):
    print(f"model check: {change} input exits 2")
    generate.write(tmp_path)
    run_log = tmp_path / "dc" / "tt" / "run.log"
    if change == "missing":
        (tmp_path / "bias" / "tt" / "post.log").unlink()
    elif change == "garbled":
        run_log.write_text(run_log.read_text().replace("unit_slope = 1.4517", "unit_slope = 1.45.17"))
    elif change == "nan":
        run_log.write_text(run_log.read_text().replace("unit_slope = 1.4517", "unit_slope = nan"))
    elif change == "absent":
        run_log.write_text(run_log.read_text().replace("unit_slope_high = 1.4939\n", ""))
    else:
        for path in sorted((tmp_path / "sig").rglob("*"), reverse=True):
            path.unlink() if path.is_file() else path.rmdir()
        (tmp_path / "sig").rmdir()
    result = run(tmp_path)
    assert result.returncode == 2 and message in result.stderr
