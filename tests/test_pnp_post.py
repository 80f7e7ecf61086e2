# Delta-VBE post-processing tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

from kritanh.analysis.pnp import PnpPostError, analyse, main, read_point

CASES = Path(__file__).parent / "cases" / "pnp"
ROOT = Path(__file__).parent.parent


def figures_of(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


# report the error about the 1 % limit, array above and below the kit
@pytest.mark.parametrize("name, expected", [
    ("past_limit_high.txt", 1.01), ("past_limit_low.txt", 1.01),
    ("under_limit_high.txt", 0.99), ("under_limit_low.txt", 0.99),
])
def test_error_about_the_limit(name, expected, capsys):
    assert main([str(CASES / name)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["dvbe_error_pct"] == pytest.approx(expected, abs=1e-4)
    assert (figures["dvbe_error_pct"] > 1) == (expected > 1)
    assert figures["dvbe_kit_mv"] == pytest.approx(56.0, abs=1e-4)
    side = "above" if figures["dvbe_array_mv"] > figures["dvbe_kit_mv"] else "below"
    print(f"pnp: {name}, array {side} the kit, error {figures['dvbe_error_pct']:.4f} %")


def test_figures_in_order(capsys):
    assert main([str(CASES / "good.txt")]) == 0
    output = capsys.readouterr()
    assert [line.split(" = ")[0] for line in output.out.splitlines()] == [
        "dvbe_error_pct", "dvbe_array_mv", "dvbe_kit_mv"]
    figures = figures_of(output.out)
    assert figures["dvbe_array_mv"] == pytest.approx(56.112, abs=1e-4)
    assert figures["dvbe_error_pct"] == pytest.approx(0.2, abs=1e-4)
    assert output.err == ""
    print("pnp: good.txt printed " + ", ".join(output.out.splitlines()))


# hold both delta-VBEs to the plausible window
@pytest.mark.parametrize("name, message", [
    ("array_below_window.txt", "array's delta-VBE of 19.9 mV is outside"),
    ("array_above_window.txt", "array's delta-VBE of 120.1 mV is outside"),
    ("kit_below_window.txt", "kit's delta-VBE of 19.9 mV is outside"),
    ("kit_above_window.txt", "kit's delta-VBE of 120.1 mV is outside"),
    ("array_negative.txt", "array's delta-VBE of -56 mV is outside"),
    ("kit_zero.txt", "kit's delta-VBE is 0 mV, it must be positive"),
    ("kit_negative.txt", "kit's delta-VBE is -56 mV, it must be positive"),
])
def test_implausible_delta_vbe(name, message, capsys):
    with pytest.raises(PnpPostError, match=message):
        analyse(read_point(CASES / name))
    assert main([str(CASES / name)]) == 2
    output = capsys.readouterr()
    assert output.out == "" and output.err.startswith("pnp: error: ") and name in output.err
    print(f"pnp: {name} rejected ({message})")


@pytest.mark.parametrize("name", ["inside_window_low.txt", "inside_window_high.txt"])
def test_inside_window(name, capsys):
    assert main([str(CASES / name)]) == 0
    assert figures_of(capsys.readouterr().out)["dvbe_error_pct"] == pytest.approx(0.0, abs=1e-4)
    print(f"pnp: {name} accepted")


# reject bad input files
BAD_FILES = [
    ("absent.txt", "file not found"),
    ("empty.txt", "file is empty"),
    ("header_only.txt", "0 data rows, expected exactly 1"),
    ("two_rows.txt", "2 data rows, expected exactly 1"),
    ("wrong_header.txt", r"header names i-sweep v\(e1\) v\(e8\) v\(k8\) v\(k2\), expected"),
    ("missing_field.txt", "line 2 has 4 fields"),
    ("non_numeric.txt", "line 2 is not numeric"),
    ("nan.txt", "line 2 holds a non-finite"),
    ("inf.txt", "line 2 holds a non-finite"),
]


@pytest.mark.parametrize("name, message", BAD_FILES)
def test_bad_file(name, message, capsys):
    path = CASES / name
    assert path.exists() == (name != "absent.txt")
    with pytest.raises(PnpPostError, match=message) as caught:
        read_point(path)
    assert name in str(caught.value)
    assert main([str(path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("pnp: error: ") and name in output.err
    print(f"pnp: {name} rejected ({message})")


# run the command line
def test_main_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "pnp.txt").write_text((CASES / "good.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    assert figures_of(capsys.readouterr().out)["dvbe_error_pct"] == pytest.approx(0.2, abs=1e-4)
    print("pnp: SIGNOFF_DIR run read pnp.txt")


def test_main_no_input(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
    output = capsys.readouterr()
    assert output.out == "" and "SIGNOFF_DIR" in output.err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 2
    output = capsys.readouterr()
    assert output.out == "" and "file not found" in output.err
    assert main([str(tmp_path / "a.txt"), str(tmp_path / "b.txt")]) == 2
    assert capsys.readouterr().out == ""
    print("pnp: no input, SIGNOFF_DIR without pnp.txt and two paths rejected")


def test_module_entry_point(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    command = [sys.executable, "-m", "kritanh.analysis.pnp"]
    run = subprocess.run(command + [str(CASES / "good.txt")], capture_output=True, text=True,
                         env=environment, cwd=tmp_path)
    assert run.returncode == 0 and run.stdout.startswith("dvbe_error_pct = ")
    run = subprocess.run(command + [str(CASES / "nan.txt")], capture_output=True, text=True,
                         env=environment, cwd=tmp_path)
    assert run.returncode == 2 and run.stdout == "" and run.stderr.startswith("pnp: error: ")
    print("pnp: python -m kritanh.analysis.pnp exits 0 on a good file and 2 on a non-finite one")
