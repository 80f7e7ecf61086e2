# Verilog-A view generator tests

import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kritanh.analysis import veriloga
from kritanh.analysis.veriloga import VerilogAError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "va"
STAND_IN = CASES / "stand_in.spice"

spec = importlib.util.spec_from_file_location("va_cases", CASES / "generate.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

PARAMETERS = {"tail": 10e-6, "ratio": 3.75, "slope": 1.45, "vos": 1e-4, "cin": 7e-13, "cpair": 3e-13,
              "vtune": 0.86, "rtune": 16e3}


def report_of(run):
    return json.loads((run / "report.json").read_text())


def rewrite_report(run, **changes):
    report = report_of(run)
    report.update(changes)
    (run / "report.json").write_text(json.dumps(report))


def kit_and_tools():
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
    assert kit.is_dir(), f"no sky130A under {kit.parents[2]}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"


# the run folder
def test_whole_run_is_taken(tmp_path):
    print("veriloga: a whole PASS run on the current build is taken")
    run, root = cases.write_run(tmp_path)
    assert veriloga.check_run(run, root)["verdict"] == "PASS"
    rewrite_report(run, verdict="OPEN")
    assert veriloga.check_run(run, root)["verdict"] == "OPEN"


@pytest.mark.parametrize("changes, message", [
    ({"verdict": "PARTIAL"}, "verdict 'PARTIAL'"),
    ({"verdict": "FAIL"}, "verdict 'FAIL'"),
    ({"not_run": ["spec"]}, "left out spec"),
    ({"name": "primitives"}, "not doublet"),
    ({"checks": {"lvs": {}}}, "no spec check"),
])
def test_run_that_is_not_whole_or_good_is_refused(tmp_path, changes, message):
    print(f"veriloga: a run with {changes} is refused")
    run, root = cases.write_run(tmp_path)
    rewrite_report(run, **changes)
    with pytest.raises(VerilogAError, match=message):
        veriloga.check_run(run, root)


def test_run_on_another_build_is_refused(tmp_path):
    print("veriloga: a layout changed after the run, a missing built file and an input the run did not read")
    run, root = cases.write_run(tmp_path)
    (root / "build/layout/doublet.gds").write_text("another layout\n")
    with pytest.raises(VerilogAError, match="is not the file the run read"):
        veriloga.check_run(run, root)
    (root / "build/layout/doublet.gds").unlink()
    with pytest.raises(VerilogAError, match="file not found"):
        veriloga.check_run(run, root)

    run, root = cases.write_run(tmp_path / "other")
    inputs = report_of(run)["inputs"]
    del inputs["build/benches/dc.spice"]
    rewrite_report(run, inputs=inputs)
    with pytest.raises(VerilogAError, match="did not read build/benches/dc.spice"):
        veriloga.check_run(run, root)


def test_missing_or_garbled_report_is_refused(tmp_path):
    print("veriloga: no report.json, and one that is not JSON")
    run, root = cases.write_run(tmp_path)
    (run / "report.json").write_text("{verdict: PASS")
    with pytest.raises(VerilogAError, match="cannot be read"):
        veriloga.check_run(run, root)
    (run / "report.json").unlink()
    with pytest.raises(VerilogAError, match="no finished signoff run"):
        veriloga.check_run(run, root)


# figures of the run
def test_figures_of_the_run(tmp_path):
    print("veriloga: tail per pair, offset and slope from the dc logs")
    run, _ = cases.write_run(tmp_path)
    figures = veriloga.read_figures(run)
    assert figures["tail"] == pytest.approx(20.1325e-6 / 2, rel=1e-12)
    assert figures["vos"] == pytest.approx(9.34315e-12, rel=1e-12)
    assert figures["slope"] == pytest.approx(1.4517, rel=1e-12)


@pytest.mark.parametrize("log, name, value, message", [
    ("post.log", "tail_dbl_ua", "20.1.325", "not a number"),
    ("post.log", "tail_dbl_ua", "0", "must be positive"),
    ("run.log", "unit_slope", "nan", "not finite"),
    ("run.log", "unit_slope", "0.999", "outside 1 to 3"),
    ("run.log", "unit_slope", "3.001", "outside 1 to 3"),
])
def test_garbled_or_implausible_figure_is_refused(tmp_path, log, name, value, message):
    print(f"veriloga: {name} = {value} in {log} is refused")
    figures = {key: dict(values) for key, values in cases.RUN_FIGURES.items()}
    figures[log][name] = value
    run, _ = cases.write_run(tmp_path, figures)
    with pytest.raises(VerilogAError, match=message):
        veriloga.read_figures(run)


@pytest.mark.parametrize("slope", [1.001, 2.999])
def test_slope_just_inside_is_taken(tmp_path, slope):
    print(f"veriloga: unit_slope {slope} is taken")
    figures = {key: dict(values) for key, values in cases.RUN_FIGURES.items()}
    figures["run.log"]["unit_slope"] = slope
    run, _ = cases.write_run(tmp_path, figures)
    assert veriloga.read_figures(run)["slope"] == slope


def test_missing_log_is_refused(tmp_path):
    print("veriloga: a run without the dc post log is refused")
    run, _ = cases.write_run(tmp_path)
    (run / "spec/dc/tt/post.log").unlink()
    with pytest.raises(VerilogAError, match="file not found"):
        veriloga.read_figures(run)


# the capacitance run
@pytest.mark.parametrize("tails, passes", [(20.1e-6 * 1.0099, True), (20.1e-6 * 1.0101, False),
                                           (20.1e-6 * 0.9901, True), (20.1e-6 * 0.9899, False)])
def test_tail_sum_is_held_to_the_run(tails, passes):
    print(f"veriloga: tail sum {tails / 20.1e-6:.4f} times the run's")
    if passes:
        veriloga.check_tails(tails, 10.05e-6)
    else:
        with pytest.raises(VerilogAError, match="limit 1 %"):
            veriloga.check_tails(tails, 10.05e-6)


def test_tune_file(tmp_path):
    print("veriloga: itune node from a two-point sweep, and garbled sweeps")
    path = tmp_path / "tune.txt"
    header = " i-sweep          vtune            tails\n"
    path.write_text(header + " 0 0.86 2.0e-05\n 1e-06 0.876 2.2e-05\n")
    tune = veriloga.read_tune(path)
    assert tune["vtune"] == 0.86 and tune["rtune"] == pytest.approx(16e3) and tune["tails"] == 2.0e-5
    for rows, message in [(" 0 0.86 2.0e-05\n 1e-06 0.85 2.2e-05\n", "falls"),
                          (" 0 0.86 2.0e-05\n", "expected 2"),
                          (" 1e-06 0.86 2.0e-05\n 0 0.876 2.2e-05\n", "expected 0 to a positive step"),
                          (" 0 0.86 2.0e-05\n 1e-06 x 2.2e-05\n", "not numeric")]:
        path.write_text(header + rows)
        with pytest.raises(VerilogAError, match=message):
            veriloga.read_tune(path)
    path.unlink()
    with pytest.raises(VerilogAError, match="file not found"):
        veriloga.read_tune(path)


def test_capacitance_run_on_a_stand_in_by_hand(tmp_path):
    # Under a common-mode drive Cx carries nothing, so each input shows Cp. Under a
    # differential drive Cx sees twice the input's voltage, so each shows Cp + 2 Cx.
    kit_and_tools()
    print("veriloga: capacitance run on a stand-in of 700 fF to vss and 300 fF across, itune 0.5 V behind 10 kohm")
    measured = veriloga.measure(STAND_IN, tmp_path, 10e-6)
    assert measured["cin"] == pytest.approx(700e-15, rel=1e-6)
    assert measured["cpair"] == pytest.approx(300e-15, rel=1e-6)
    assert measured["differential"] == pytest.approx(1300e-15, rel=1e-6)
    assert measured["vtune"] == pytest.approx(0.5, rel=1e-9)
    assert measured["rtune"] == pytest.approx(10e3, rel=1e-6)

    # a tail 2% away from the run's is another state
    with pytest.raises(VerilogAError, match="from the sign-off run's"):
        veriloga.measure(STAND_IN, tmp_path, 10.2e-6)
    with pytest.raises(VerilogAError, match="file not found"):
        veriloga.measure(tmp_path / "none.spice", tmp_path, 10e-6)


# the view
def test_render_names_its_source_and_values():
    print("veriloga: the view names its command and commit and carries every value")
    text = veriloga.render(PARAMETERS, "abc1234-dirty")
    lines = text.splitlines()
    assert lines[0] == "// Verilog-A model of the doublet"
    assert "Generated by `make veriloga`" in lines[1] and "signoff run signoff/doublet.toml" in lines[1]
    assert "at commit abc1234-dirty" in lines[2]
    assert "parameter real tail = 1.000000e-05 from (0:inf);" in text
    assert "parameter real slope = 1.45 from (0:inf);" in text
    assert "parameter real cpair = 3.000000e-13 from [0:inf);" in text
    assert "module doublet_va(vdd, vss, inp, inn, outp, outn, itune);" in text


@pytest.mark.parametrize("change, commit, message", [
    ({"tail": float("nan")}, "abc1234", "tail is not finite"),
    ({"cin": None}, "abc1234", "no value for cin"),
    ({}, "", "must be one word"),
    ({}, "abc 1234", "must be one word"),
])
def test_render_refuses_bad_values(change, commit, message):
    print(f"veriloga: render with {change} and commit {commit!r} is refused")
    parameters = {name: value for name, value in {**PARAMETERS, **change}.items() if value is not None}
    with pytest.raises(VerilogAError, match=message):
        veriloga.render(parameters, commit)


def test_generator_writes_a_view_that_compiles(tmp_path):
    kit_and_tools()
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    print("veriloga: the command line on a stand-in run writes a view that OpenVAF compiles")
    run, root = cases.write_run(tmp_path)
    (run / "netlists").mkdir()
    shutil.copy(STAND_IN, run / "netlists" / "doublet.spice")
    out = tmp_path / "doublet.va"

    # the stand-in's tails are 20 uA, within 1% of the run's 20.1325 uA
    result = subprocess.run(
        [sys.executable, "-m", "kritanh.analysis.veriloga", "--run", str(run), "--root", str(root),
         "--out", str(out), "--work", str(tmp_path / "work"), "--commit", "abc1234"],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "parameter real cin = 7.000000e-13" in text and "parameter real rtune = 10000" in text
    compiled = subprocess.run(["openvaf", str(out), "-o", str(tmp_path / "doublet.osdi")],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr

    # a run that is not whole writes nothing
    out.unlink()
    rewrite_report(run, verdict="PARTIAL")
    result = subprocess.run(
        [sys.executable, "-m", "kritanh.analysis.veriloga", "--run", str(run), "--root", str(root),
         "--out", str(out), "--work", str(tmp_path / "work"), "--commit", "abc1234"],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 2 and "verdict 'PARTIAL'" in result.stderr
    assert not out.exists()
