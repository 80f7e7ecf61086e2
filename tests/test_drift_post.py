# Drift post-processing tests

import importlib.util
import shutil
from pathlib import Path

import pytest

from kritanh.analysis import drift

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "drift"

spec = importlib.util.spec_from_file_location("drift_cases", CASES / "generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)

LABELS = ["m40", "0", "27", "85", "125"]
FIGURE_NAMES = ["gm_drift_pct", "gm_max_temp_c", "gm_min_temp_c"] + [
    name for label in LABELS for name in (f"gm_{label}_us", f"tail_{label}_ua", f"tail_start_dev_{label}_pct")
]


def copy_case(tmp_path, name):
    # the post writes drift.csv into its folder, so it runs on a copy
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def run_main(capsys, *argv):
    code = drift.main([str(arg) for arg in argv])
    output = capsys.readouterr()
    return code, output.out, output.err


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def expect_pass(code, out, err):
    assert code == 0 and err == "", err
    assert [line.split(" = ")[0] for line in out.splitlines()] == FIGURE_NAMES
    return figures(out)


def expect_fail(code, out, err, message):
    assert code == 2 and out == ""
    assert err.startswith("drift: error: ") and message in err, err


def hand_drift(gm):
    return (max(gm.values()) - min(gm.values())) / gm[27] * 100


def test_committed_cases_match_generator():
    for name, files in generate.cases().items():
        folder = CASES / name
        assert sorted(path.name for path in folder.iterdir()) == sorted(files), name
        for file_name, text in files.items():
            assert (folder / file_name).read_text() == text, (name, file_name)
    print("drift: committed cases match their generator")


# check the figures by hand
def test_good_case(tmp_path, capsys):
    folder = copy_case(tmp_path, "good")
    values = expect_pass(*run_main(capsys, folder))

    # (200 - 150) / 175 uS, the square term cancels in the central difference
    assert values["gm_drift_pct"] == pytest.approx(50 / 175 * 100, rel=1e-5)
    assert (values["gm_max_temp_c"], values["gm_min_temp_c"]) == (125, -40)
    for temp, label in zip(generate.TEMPERATURES, LABELS):
        assert values[f"gm_{label}_us"] == pytest.approx(generate.GM_RISING[temp], rel=1e-5)
        assert values[f"tail_{label}_ua"] == pytest.approx(generate.TAILS[temp], rel=1e-5)
        assert values[f"tail_start_dev_{label}_pct"] == pytest.approx(0, abs=1e-9)
    print(f"drift: good case gives {values['gm_drift_pct']:.6g} %, hand value {50 / 175 * 100:.6g} %")


def test_good_case_writes_csv(tmp_path, capsys):
    folder = copy_case(tmp_path, "good")
    expect_pass(*run_main(capsys, folder))
    lines = (folder / "drift.csv").read_text().splitlines()
    assert lines[0] == "temp_c,gm_us,tail_ua"
    assert [line.split(",")[0] for line in lines[1:]] == ["-40", "0", "27", "85", "125"]
    temp, gm, tail = lines[1].split(",")
    assert float(gm) == pytest.approx(150.0, rel=1e-6) and float(tail) == pytest.approx(7.0, rel=1e-6)
    print("drift: drift.csv holds one row for each temperature")


@pytest.mark.parametrize("name, gm, highest, lowest", [
    ("good", generate.GM_RISING, 125, -40),
    ("falling", generate.GM_FALLING, -40, 125),
    ("inner", generate.GM_INNER, 0, 85),
])
def test_extremes_in_either_order(tmp_path, capsys, name, gm, highest, lowest):
    values = expect_pass(*run_main(capsys, copy_case(tmp_path, name)))
    assert values["gm_drift_pct"] == pytest.approx(hand_drift(gm), rel=1e-5)
    assert (values["gm_max_temp_c"], values["gm_min_temp_c"]) == (highest, lowest)
    print(f"drift: {name} picks {highest} C as largest and {lowest} C as smallest, {values['gm_drift_pct']:.6g} %")


def test_signoff_dir_is_read(tmp_path, capsys, monkeypatch):
    folder = copy_case(tmp_path, "good")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    expect_pass(*run_main(capsys))
    assert (folder / "drift.csv").is_file()
    print("drift: $SIGNOFF_DIR is read when no folder is given")


# check each limit from both sides
PASSING = ["tail_over_half", "started_inside", "sweep_inside", "temp_just_inside"]

FAILING = [
    ("tail_under_half", "at -40 C each tail carries 4.999 uA, under half its nominal 10 uA"),
    ("started_over", "at 85 C the tail sum at zero input is 25 uA, +1.01 % from its started state"),
    ("started_under", "-1.01 % from its started state"),
    ("sweep_departs", "sweep_0.txt: tail sum departs by 1.01 % from its zero-input value at +0.001 V"),
    ("temp_not_set", "sweep_-40.txt: ran at 27 C, expected -40 C"),
    ("temp_just_off", "sweep_125.txt: ran at 125.001 C, expected 125 C"),
    ("start_temp_not_set", "start_125.txt: ran at 27 C, expected 125 C"),
    ("negative_gm", "sweep_27.txt: Gm at zero input is -0.000175 S, it must be positive"),
    ("no_zero_sample", "sweep_27.txt: no sample at zero input"),
    ("start_ends_early", "start_0.txt: record ends at 28 us, it must reach 30 us"),
]


@pytest.mark.parametrize("name", PASSING)
def test_inside_a_limit_passes(tmp_path, capsys, name):
    expect_pass(*run_main(capsys, copy_case(tmp_path, name)))
    print(f"drift: {name} accepted")


@pytest.mark.parametrize("name, message", FAILING)
def test_past_a_limit_fails(tmp_path, capsys, name, message):
    folder = copy_case(tmp_path, name)
    expect_fail(*run_main(capsys, folder), message)
    assert not (folder / "drift.csv").exists()
    print(f"drift: {name} rejected ({message})")


# check inputs that cannot be read
UNREADABLE = [
    ("missing_sweep", "sweep_85.txt: file not found"),
    ("missing_start", "start_0.txt: file not found"),
    ("garbled_sweep", "sweep_-40.txt: line 3 is not numeric"),
    ("short_line", "start_-40.txt: line 5 has 2 fields, expected 3"),
    ("nan_sweep", "sweep_-40.txt: line 2 holds a non-finite value"),
    ("wrong_header", "sweep_27.txt: header names v-sweep tail idiff celsius"),
    ("empty_start", "start_125.txt: file is empty"),
]


@pytest.mark.parametrize("name, message", UNREADABLE)
def test_unreadable_input_fails(tmp_path, capsys, name, message):
    folder = copy_case(tmp_path, name)
    expect_fail(*run_main(capsys, folder), message)
    assert not (folder / "drift.csv").exists()
    print(f"drift: {name} rejected ({message})")


def test_missing_folder_fails(tmp_path, capsys):
    expect_fail(*run_main(capsys, tmp_path / "absent"), "folder not found")
    print("drift: a missing folder is rejected")


def test_no_folder_and_no_signoff_dir_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    expect_fail(*run_main(capsys), "no folder given and SIGNOFF_DIR is not set")
    print("drift: no folder and no $SIGNOFF_DIR is rejected")


# check the spread over the points directly
def point(temp, gm):
    return {"temp": temp, "gm": gm * 1e-6, "tail": 10e-6, "start_dev": 0.0}


def test_missing_temperature_in_points_fails():
    points = [point(temp, 170.0) for temp in generate.TEMPERATURES if temp != 85]
    with pytest.raises(drift.DriftPostError, match="no point at 85 C"):
        drift.drift(points)
    print("drift: a missing temperature is rejected")


def test_repeated_temperature_in_points_fails():
    points = [point(temp, 170.0) for temp in generate.TEMPERATURES] + [point(27, 171.0)]
    with pytest.raises(drift.DriftPostError, match="one point at each"):
        drift.drift(points)
    print("drift: a repeated temperature is rejected")


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 0.0])
def test_non_finite_gm_in_points_fails(bad):
    points = [point(temp, 170.0) for temp in generate.TEMPERATURES]
    points[1]["gm"] = bad
    with pytest.raises(drift.DriftPostError, match="Gm at 0 C"):
        drift.drift(points)
    print(f"drift: Gm of {bad} is rejected")
