# Mirror ratio error post tests

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from kritanh.analysis import mirror

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mirror"
IIN = 10e-6
VDD = 1.8


def write_sweep(path, volts, columns, names=None):
    names = names or [f"iout{index}" for index in range(1, len(columns) + 1)]
    lines = [" v-sweep " + " ".join(names) + "\n"]
    for index, value in enumerate(volts):
        lines.append(" ".join(f"{field:.10e}" for field in [value] + [column[index] for column in columns]) + "\n")
    path.write_text("".join(lines))
    return path


def grid(start=0.0, stop=2.0, step=0.01):
    count = round((stop - start) / step)
    return [round(start + step * index, 10) for index in range(count + 1)]


def ideal(volts, ratios=(1, 2)):
    return [[ratio * IIN for _ in volts] for ratio in ratios]


def with_error(volts, columns, column, at, pct):
    # set one output's error at one sample
    index = volts.index(at)
    columns[column][index] *= 1 + pct / 100
    return columns


def judge(path, low=0.5, high=VDD, ratios=(1, 2)):
    return mirror.ratio_error(mirror.read_sweep(path), IIN, list(ratios), low, high)


def run_main(monkeypatch, capsys, argv, vdd="1.8"):
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = mirror.main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def mirror_n_args(path):
    return [str(path), "--iin", "10e-6", "--ratios", "1", "2", "--low", "0.5", "--high-below-vdd", "0"]


def test_committed_cases_match_generator():
    spec = importlib.util.spec_from_file_location("mirror_cases", CASES / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, lines in module.cases().items():
        assert (CASES / name).read_text() == "".join(lines), name
    print("mirror: committed cases match their generator")


def test_linear_drift_known_by_hand():
    # 0.4 %/V about 1 V peaks at +0.32 % at 1.8 V, out2 is exact
    worst = judge(CASES / "linear_out1.txt")
    assert worst.magnitude_pct == pytest.approx(0.32, abs=1e-6)
    assert worst.signed_pct == pytest.approx(0.32, abs=1e-6)
    assert worst.output == 1
    assert worst.volts == pytest.approx(1.8)
    assert worst.samples == 14
    print("mirror: linear drift gives 0.32 % at 1.8 V on out1")


def test_linear_drift_pfet_window():
    # window 0 V to 1.3 V peaks at -0.4 % at 0 V
    worst = judge(CASES / "linear_out1.txt", low=0.0, high=VDD - 0.5)
    assert worst.signed_pct == pytest.approx(-0.4, abs=1e-6)
    assert worst.volts == pytest.approx(0.0)
    print("mirror: pfet window gives -0.4 % at 0 V")


@pytest.mark.parametrize("pct", [1.0001, 0.9999, -1.0001, -0.9999])
def test_worst_near_one_percent(tmp_path, pct):
    volts = grid()
    columns = with_error(volts, ideal(volts), 1, 1.2, pct)
    worst = judge(write_sweep(tmp_path / "near.txt", volts, columns))
    assert abs(worst.magnitude_pct - abs(pct)) < 1e-6
    assert abs(worst.signed_pct - pct) < 1e-6
    assert worst.output == 2
    assert worst.volts == pytest.approx(1.2)
    print(f"mirror: worst of {pct:+} % reported as {worst.signed_pct:+.6g} %")


@pytest.mark.parametrize(
    "first, second, output, signed",
    [
        (0.8, 0.5, 1, 0.8),
        (0.5, 0.8, 2, 0.8),
        (-0.9, 0.6, 1, -0.9),
        (0.6, -0.9, 2, -0.9),
        (0.9, -0.6, 1, 0.9),
        (-0.6, 0.9, 2, 0.9),
    ],
)
def test_unequal_errors_both_orders(tmp_path, first, second, output, signed):
    volts = grid()
    columns = ideal(volts)
    with_error(volts, columns, 0, 0.8, first)
    with_error(volts, columns, 1, 1.4, second)
    worst = judge(write_sweep(tmp_path / "pair.txt", volts, columns))
    assert worst.output == output
    assert worst.signed_pct == pytest.approx(signed, abs=1e-6)
    assert worst.volts == pytest.approx(0.8 if output == 1 else 1.4)
    print(f"mirror: errors {first:+} % and {second:+} % give output {output} at {signed:+} %")


@pytest.mark.parametrize("first, second", [(-0.9, 0.6), (0.6, -0.9)])
def test_unequal_errors_within_one_output(tmp_path, first, second):
    volts = grid()
    columns = ideal(volts)
    with_error(volts, columns, 0, 0.7, first)
    with_error(volts, columns, 0, 1.5, second)
    worst = judge(write_sweep(tmp_path / "column.txt", volts, columns))
    expected_volts = 0.7 if abs(first) > abs(second) else 1.5
    assert worst.signed_pct == pytest.approx(-0.9, abs=1e-6)
    assert worst.volts == pytest.approx(expected_volts)
    print(f"mirror: within out1, -0.9 % found at {expected_volts} V")


@pytest.mark.parametrize(
    "at, low, high, counted",
    [
        (0.49, 0.5, VDD, False),
        (0.5, 0.5, VDD, True),
        (1.81, 0.5, VDD, False),
        (1.8, 0.5, VDD, True),
        (1.31, 0.0, VDD - 0.5, False),
        (1.3, 0.0, VDD - 0.5, True),
    ],
)
def test_window_edges(tmp_path, at, low, high, counted):
    volts = grid()
    columns = ideal(volts)
    with_error(volts, columns, 0, at, 5.0)
    with_error(volts, columns, 1, 1.0, 0.2)
    worst = judge(write_sweep(tmp_path / "edge.txt", volts, columns), low=low, high=high)
    if counted:
        assert worst.magnitude_pct == pytest.approx(5.0, abs=1e-6)
        assert worst.volts == pytest.approx(at)
    else:
        assert worst.magnitude_pct == pytest.approx(0.2, abs=1e-6)
        assert worst.output == 2
    print(f"mirror: spike at {at} V in window {low} V to {high:.6g} V counted={counted}")


def test_sweep_short_of_vdd():
    with pytest.raises(mirror.MirrorPostError, match="short_of_vdd.txt: sweep stops at 1.7 V"):
        judge(CASES / "short_of_vdd.txt")
    print("mirror: sweep stopping at 1.7 V refused")


def test_sweep_starts_above_window(tmp_path):
    volts = grid(0.6, 2.0)
    path = write_sweep(tmp_path / "late.txt", volts, ideal(volts))
    with pytest.raises(mirror.MirrorPostError, match="sweep starts at 0.6 V"):
        judge(path)
    print("mirror: sweep starting at 0.6 V refused")


def test_sweep_edges_within_tolerance(tmp_path):
    volts = grid(0.5, 1.8, 0.1)
    volts[0] += 5e-10
    volts[-1] -= 5e-10
    worst = judge(write_sweep(tmp_path / "edge.txt", volts, ideal(volts)))
    assert worst.samples == 14
    print("mirror: sweep edges 0.5 nV inside the window accepted")


@pytest.mark.parametrize("count, accepted", [(9, False), (10, True)])
def test_samples_in_window(tmp_path, count, accepted):
    step = (VDD - 0.5) / (count - 1)
    volts = [0.5 + step * index for index in range(count)]
    volts[-1] = VDD
    path = write_sweep(tmp_path / "few.txt", volts, ideal(volts))
    if accepted:
        assert judge(path).samples == count
    else:
        with pytest.raises(mirror.MirrorPostError, match="9 samples"):
            judge(path)
    print(f"mirror: {count} samples in the window accepted={accepted}")


@pytest.mark.parametrize("repeat", [True, False])
def test_sweep_not_increasing(tmp_path, repeat):
    volts = grid()
    index = volts.index(1.0)
    volts[index] = volts[index - 1] if repeat else volts[index - 1] - 0.005
    path = write_sweep(tmp_path / "order.txt", volts, ideal(volts))
    with pytest.raises(mirror.MirrorPostError, match="not strictly increasing"):
        judge(path)
    print(f"mirror: {'repeated' if repeat else 'falling'} sweep point refused")


def test_wrong_column_count():
    with pytest.raises(mirror.MirrorPostError, match="three_columns.txt: 3 current columns .* for 2 ratios"):
        judge(CASES / "three_columns.txt")
    print("mirror: three columns for two ratios refused")


def test_too_few_columns(tmp_path):
    volts = grid()
    path = write_sweep(tmp_path / "one.txt", volts, ideal(volts, ratios=(1,)))
    with pytest.raises(mirror.MirrorPostError, match="1 current columns"):
        judge(path)
    print("mirror: one column for two ratios refused")


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "missing.txt: cannot read"),
        ("empty.txt", "empty.txt: file is empty"),
        ("header_only.txt", "header_only.txt: no data rows"),
        ("non_numeric.txt", "non_numeric.txt: line 13: non-numeric"),
        ("nan.txt", "nan.txt: line 13: non-finite"),
        ("missing_field.txt", "missing_field.txt: line 13: 2 fields, header has 3"),
    ],
)
def test_bad_files(name, message):
    with pytest.raises(mirror.MirrorPostError, match=message):
        mirror.read_sweep(CASES / name)
    print(f"mirror: {name} refused")


def test_infinite_value(tmp_path):
    volts = grid()
    columns = ideal(volts)
    columns[0][50] = float("inf")
    with pytest.raises(mirror.MirrorPostError, match="non-finite"):
        mirror.read_sweep(write_sweep(tmp_path / "inf.txt", volts, columns))
    print("mirror: inf refused")


def test_wrong_header(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text((CASES / "linear_out1.txt").read_text().replace("v-sweep", "i-sweep", 1))
    with pytest.raises(mirror.MirrorPostError, match="header must start with v-sweep"):
        mirror.read_sweep(path)
    print("mirror: header without v-sweep refused")


def test_main_prints_figures(monkeypatch, capsys):
    code, out, err = run_main(monkeypatch, capsys, mirror_n_args(CASES / "linear_out1.txt"))
    assert code == 0, err
    assert out.splitlines() == [
        "ratio_error_pct = 0.32",
        "ratio_error_signed_pct = 0.32",
        "worst_output = 1",
        "worst_v = 1.8",
    ]
    print("mirror: main prints the figure and the worst point")


def test_main_uses_supply(monkeypatch, capsys):
    # at 1.5 V the window ends at 1.5 V and the worst is +0.2 %
    code, out, _ = run_main(monkeypatch, capsys, mirror_n_args(CASES / "linear_out1.txt"), vdd="1.5")
    assert code == 0
    assert out.splitlines()[0] == "ratio_error_pct = 0.2"
    print("mirror: window follows SIGNOFF_VDD")


def test_main_figure_name(monkeypatch, capsys):
    argv = mirror_n_args(CASES / "linear_out1.txt") + ["--name", "ratio_error_p_pct"]
    code, out, _ = run_main(monkeypatch, capsys, argv)
    assert code == 0
    assert out.splitlines()[0] == "ratio_error_p_pct = 0.32"
    print("mirror: figure name taken from --name")


def test_main_reads_run_folder(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    code = mirror.main(mirror_n_args("linear_out1.txt"))
    out = capsys.readouterr().out
    assert code == 0
    assert out.startswith("ratio_error_pct = 0.32\n")
    print("mirror: relative path read inside SIGNOFF_DIR")


@pytest.mark.parametrize("vdd", [None, "", "1.8V", "nan", "-1.8"])
def test_main_bad_supply(monkeypatch, capsys, vdd):
    code, out, err = run_main(monkeypatch, capsys, mirror_n_args(CASES / "linear_out1.txt"), vdd=vdd)
    assert code == 2
    assert out == ""
    assert err.startswith("mirror: error: SIGNOFF_VDD")
    print(f"mirror: SIGNOFF_VDD={vdd!r} refused")


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "non_numeric.txt", "nan.txt", "short_of_vdd.txt"])
def test_main_bad_file(monkeypatch, capsys, name):
    code, out, err = run_main(monkeypatch, capsys, mirror_n_args(CASES / name))
    assert code == 2
    assert out == ""
    assert err.startswith("mirror: error: ") and name in err
    print(f"mirror: main refuses {name} with exit 2")


def run_module(environment):
    return subprocess.run(
        [sys.executable, "-m", "kritanh.analysis.mirror", *mirror_n_args("linear_out1.txt")],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
    )


def test_module_entry_point(tmp_path):
    environment = dict(os.environ, SIGNOFF_VDD="1.8", SIGNOFF_DIR=str(CASES))
    result = run_module(environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("ratio_error_pct = 0.32\n")

    environment["SIGNOFF_VDD"] = "garbled"
    result = run_module(environment)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "mirror: error: SIGNOFF_VDD" in result.stderr
    print("mirror: python -m entry point exits 0, then 2 on a garbled supply")
