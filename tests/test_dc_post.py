# DC post-processing tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from kritanh.analysis.dc import DcPostError, analyse, main, read_sweep

CASES = Path(__file__).parent / "cases" / "dc"
ROOT = Path(__file__).parent.parent

SLOPE = 1.4
UT = 25.85e-3
TAIL = 10e-6
STEP = 0.5e-3
RATIO = 15 / 4
LIMIT_1DB = 10 ** (-1 / 20)


# model the weak-inversion transfers
def pair(v, tail, ratio, slope=SLOPE):
    return tail * np.tanh((v + slope * UT * np.log(ratio)) / (2 * slope * UT))


def pair_gm(v, tail, ratio, slope=SLOPE):
    scale = 2 * slope * UT
    return tail / scale / np.cosh((v + slope * UT * np.log(ratio)) / scale) ** 2


def doublet(v, ratio_a=RATIO, ratio_b=RATIO):
    return pair(v, TAIL, ratio_a) + pair(v, TAIL, 1 / ratio_b)


def doublet_gm(v, ratio_a=RATIO, ratio_b=RATIO):
    return pair_gm(v, TAIL, ratio_a) + pair_gm(v, TAIL, 1 / ratio_b)


def reference(v, slope=SLOPE):
    return pair(v, 2 * TAIL, 1.0, slope)


def reference_gm(v, slope=SLOPE):
    return pair_gm(v, 2 * TAIL, 1.0, slope)


def grid(first=-600, last=600, step=STEP, shift=0.0):
    return step * np.arange(first, last + 1) + shift


def analytic_edges(gm):
    limit = gm(0.0) * LIMIT_1DB
    edges = []
    for direction in (-1, 1):
        x = direction * np.linspace(0.0, 0.3, 6001)
        first = np.flatnonzero(gm(x) < limit)[0]
        edges.append(brentq(lambda u: gm(u) - limit, x[first - 1], x[first], xtol=1e-12))
    return edges


def write_sweep(path, v, idbl, iref):
    lines = [" v-sweep         idbl            iref           "]
    for row in zip(v, idbl, iref):
        lines.append("".join(f"{value:.8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def expect(fails, message, v, idbl, iref):
    # analyse, expecting the named error only where the case fails
    if fails:
        with pytest.raises(DcPostError, match=message):
            analyse(v, idbl, iref)
    else:
        analyse(v, idbl, iref)


# check the gain ratio at zero input
@pytest.mark.parametrize("ratio", [RATIO, 2 + math.sqrt(3)])
def test_gm_ratio_hand_value(ratio):
    v = grid()
    figures = analyse(v, doublet(v, ratio, ratio), reference(v))
    expected = 4 * ratio / (1 + ratio) ** 2
    assert figures["gm_ratio"] == pytest.approx(expected, rel=1e-3)
    assert figures["gm0_ref_us"] == pytest.approx(reference_gm(0.0) * 1e6, rel=1e-3)
    assert figures["gm0_dbl_us"] == pytest.approx(doublet_gm(0.0, ratio, ratio) * 1e6, rel=1e-3)
    print(f"dc: A = {ratio:.6g} gives gm_ratio {figures['gm_ratio']:.6g}, hand value {expected:.6g}")


# recover the input offset
@pytest.mark.parametrize("offset_mv", [2.0, -2.0, 1.23, -1.23])
def test_offset_recovered(offset_mv):
    v = grid()
    figures = analyse(v, doublet(v - offset_mv * 1e-3), reference(v))
    assert figures["vos_signed_mv"] == pytest.approx(offset_mv, abs=0.01)
    assert figures["vos_mv"] == pytest.approx(abs(offset_mv), abs=0.01)
    print(f"dc: offset of {offset_mv:+.3g} mV recovered as {figures['vos_signed_mv']:+.6g} mV")


def test_offset_exact_zero_sample():
    v = grid()
    idbl = doublet(v - 1e-3)
    idbl[np.argmin(np.abs(v - 1e-3))] = 0.0
    figures = analyse(v, idbl, reference(v))
    assert figures["vos_signed_mv"] == pytest.approx(1.0, abs=1e-9)
    print("dc: exact zero sample taken as the single crossing")


def test_offset_zero_run_rejected():
    v = grid()
    idbl = doublet(v)
    idbl[600:602] = 0.0
    with pytest.raises(DcPostError, match="undecided"):
        analyse(v, idbl, reference(v))
    print("dc: two adjacent zero samples rejected")


# measure the 1 dB range
def test_range_symmetric():
    v = grid()
    figures = analyse(v, doublet(v), reference(v))
    negative, positive = analytic_edges(doublet_gm)
    span_dbl = positive - negative
    negative, positive = analytic_edges(reference_gm)
    span_ref = positive - negative
    assert figures["range_1db_dbl_mv"] == pytest.approx(span_dbl * 1e3, rel=0.01)
    assert figures["range_1db_ref_mv"] == pytest.approx(span_ref * 1e3, rel=0.01)
    assert figures["range_1db_ratio"] == pytest.approx(span_dbl / span_ref, rel=0.01)
    print(f"dc: range_1db_ratio {figures['range_1db_ratio']:.6g}, analytic {span_dbl / span_ref:.6g}")


@pytest.mark.parametrize("ratio_a, ratio_b, nearer", [(RATIO, 6.0, "negative"), (6.0, RATIO, "positive")])
def test_range_asymmetric(ratio_a, ratio_b, nearer):
    v = grid()
    gm = lambda u: doublet_gm(u, ratio_a, ratio_b)
    negative, positive = analytic_edges(gm)
    assert (abs(negative) < abs(positive)) == (nearer == "negative")
    span_ref = np.subtract(*analytic_edges(reference_gm)[::-1])
    figures = analyse(v, doublet(v, ratio_a, ratio_b), reference(v))
    assert figures["range_1db_dbl_mv"] == pytest.approx((positive - negative) * 1e3, rel=0.01)
    assert figures["range_1db_ratio"] == pytest.approx((positive - negative) / span_ref, rel=0.01)
    print(
        f"dc: {nearer} edge nearer ({negative * 1e3:.4g} mV, {positive * 1e3:.4g} mV), "
        f"span {figures['range_1db_dbl_mv']:.6g} mV"
    )


# probe the limits of the post
def wide_reference_slope(edge):
    return edge / (2 * UT * math.acosh(10 ** (1 / 40)))


@pytest.mark.parametrize("side", ["positive", "negative"])
def test_range_reference_beyond_sweep(side):
    slope = wide_reference_slope(0.3 + 2 * STEP)
    v = grid(-700, 600) if side == "positive" else grid(-600, 700)
    with pytest.raises(DcPostError, match=f"iref stays above its 1 dB limit out to the {side} end"):
        analyse(v, doublet(v), reference(v, slope))
    print(f"dc: reference 1 dB point 2 steps past the {side} end rejected")


@pytest.mark.parametrize("side", ["positive", "negative"])
def test_range_reference_inside_sweep(side):
    edge = 0.3 - 2 * STEP
    slope = wide_reference_slope(edge)
    v = grid(-700, 600) if side == "positive" else grid(-600, 700)
    figures = analyse(v, doublet(v), reference(v, slope))
    assert figures["range_1db_ref_mv"] == pytest.approx(2 * edge * 1e3, rel=0.01)
    print(f"dc: reference 1 dB point 2 steps inside the {side} end gives {figures['range_1db_ref_mv']:.6g} mV")


@pytest.mark.parametrize("error, fails", [(1.05e-6, True), (0.95e-6, False), (-1.05e-6, True), (-0.95e-6, False)])
def test_step_uniformity(error, fails):
    v = grid()
    v[300] += error * STEP
    idbl, iref = doublet(v), reference(v)
    expect(fails, "not uniform", v, idbl, iref)
    print(f"dc: step error {error:+.3g} relative {'rejected' if fails else 'accepted'}")


def test_sweep_not_increasing():
    v = grid()[::-1]
    with pytest.raises(DcPostError, match="strictly increasing"):
        analyse(v, doublet(v), reference(v))
    v = grid()
    v[301] = v[300]
    with pytest.raises(DcPostError, match="strictly increasing"):
        analyse(v, doublet(v), reference(v))
    print("dc: reversed sweep and repeated point rejected")


@pytest.mark.parametrize("shift, fails", [(1.1e-3, True), (0.9e-3, False), (-1.1e-3, True), (-0.9e-3, False), (0.5, True)])
def test_zero_sample(shift, fails):
    v = grid(shift=shift * STEP)
    idbl, iref = doublet(v), reference(v)
    expect(fails, "no sample at zero", v, idbl, iref)
    print(f"dc: grid shifted by {shift:+.3g} step {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("end", [-1, 0])
@pytest.mark.parametrize("margin, fails", [(1e-9, True), (-1e-9, False)])
def test_two_sign_changes(end, margin, fails):
    # bend one end back through zero by a margin of 1 nA
    v = grid()
    base = doublet(v)
    bend = (base[end] + margin * np.sign(base[end])) * (v / v[end]) ** 2
    idbl = base - bend
    expect(fails, "2 sign changes", v, idbl, reference(v))
    print(f"dc: bent end sample {idbl[end]:+.3g} A at {v[end]:+.3g} V {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("end", [-1, 0])
@pytest.mark.parametrize("margin, fails", [(1e-9, True), (-1e-9, False)])
def test_no_sign_change(end, margin, fails):
    # lift or drop the transfer so that it just clears zero at one end
    v = grid()
    base = doublet(v)
    idbl = base - base[end] - margin * np.sign(base[end])
    expect(fails, "0 sign changes", v, idbl, reference(v))
    print(f"dc: shifted end sample {idbl[end]:+.3g} A at {v[end]:+.3g} V {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("cell", ["idbl", "iref"])
@pytest.mark.parametrize("scale, fails", [(-1e-6, True), (1e-6, False)])
def test_gm_zero_sign(cell, scale, fails):
    v = grid()
    idbl, iref = doublet(v), reference(v)
    if cell == "idbl":
        idbl = scale * idbl
    else:
        iref = scale * iref
    expect(fails, f"Gm of {cell} at zero input .* must be positive", v, idbl, iref)
    print(f"dc: {cell} scaled by {scale:+.3g} {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("first, last, fails", [(-50, 49, True), (-50, 50, False)])
def test_point_count(first, last, fails):
    v = grid(first, last, step=6e-3)
    expect(fails, "100 points", v, doublet(v), reference(v))
    print(f"dc: {v.size} points {'rejected' if fails else 'accepted'}")


# reject bad input files
BAD_FILES = [
    ("absent.txt", "file not found"),
    ("empty.txt", "file is empty"),
    ("header_two_columns.txt", "header names v-sweep idbl, expected"),
    ("non_numeric.txt", "line 3 is not numeric"),
    ("two_fields.txt", "line 3 has 2 fields"),
    ("nan.txt", "line 3 holds a non-finite"),
    ("inf.txt", "line 3 holds a non-finite"),
]


@pytest.mark.parametrize("name, message", BAD_FILES)
def test_bad_file(name, message, capsys):
    path = CASES / name
    assert path.exists() == (name != "absent.txt")
    with pytest.raises(DcPostError, match=message) as caught:
        read_sweep(path)
    assert name in str(caught.value)
    assert main([str(path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("dc: error: ") and name in output.err
    print(f"dc: {name} rejected ({message})")


def test_header_only(tmp_path, capsys):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep         idbl            iref           \n")
    assert main([str(path)]) == 2
    output = capsys.readouterr()
    assert output.out == "" and "no data rows" in output.err
    print("dc: header without rows rejected")


def test_short_file_from_disk(tmp_path, capsys):
    v = grid(-50, 49, step=6e-3)
    path = write_sweep(tmp_path / "dc.txt", v, doublet(v), reference(v))
    assert main([str(path)]) == 2
    output = capsys.readouterr()
    assert output.out == "" and "100 points" in output.err and str(path) in output.err
    print("dc: 100-point file rejected by main")


# run the command line
FIGURE_NAMES = [
    "gm_ratio", "vos_mv", "vos_signed_mv", "range_1db_ratio",
    "gm0_dbl_us", "gm0_ref_us", "range_1db_dbl_mv", "range_1db_ref_mv",
]


def test_main_signoff_dir(tmp_path, monkeypatch, capsys):
    v = grid()
    write_sweep(tmp_path / "dc.txt", v, doublet(v), reference(v))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    output = capsys.readouterr()
    lines = output.out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURE_NAMES
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["gm_ratio"] == pytest.approx(4 * RATIO / (1 + RATIO) ** 2, rel=1e-3)
    assert values["vos_mv"] < 0.01
    assert output.err == ""
    print("dc: SIGNOFF_DIR run printed " + ", ".join(lines[:4]))


def test_main_no_input(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
    output = capsys.readouterr()
    assert output.out == "" and "SIGNOFF_DIR" in output.err
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert main([]) == 2
    output = capsys.readouterr()
    assert output.out == "" and "SIGNOFF_DIR" in output.err
    print("dc: no path and no SIGNOFF_DIR rejected")


def test_main_signoff_dir_without_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 2
    output = capsys.readouterr()
    assert output.out == "" and "file not found" in output.err
    print("dc: SIGNOFF_DIR without dc.txt rejected")


def test_main_too_many_arguments(tmp_path, capsys):
    assert main([str(tmp_path / "a.txt"), str(tmp_path / "b.txt")]) == 2
    assert capsys.readouterr().out == ""
    print("dc: two paths rejected")


def test_module_entry_point(tmp_path):
    v = grid()
    good = write_sweep(tmp_path / "dc.txt", v, doublet(v), reference(v))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    command = [sys.executable, "-m", "kritanh.analysis.dc"]
    run = subprocess.run(command + [str(good)], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert run.returncode == 0 and run.stdout.startswith("gm_ratio = ")
    run = subprocess.run(command + [str(tmp_path / "absent.txt")], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert run.returncode == 2 and run.stdout == "" and run.stderr.startswith("dc: error: ")
    print("dc: python -m kritanh.analysis.dc exits 0 on a good file and 2 on a missing one")
