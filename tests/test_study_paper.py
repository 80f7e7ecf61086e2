# Tutorial figures against hand calculations

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import e, k
from scipy.integrate import quad
from scipy.optimize import brentq

from kritanh.study import paper

CASES = Path(__file__).parent / "cases" / "study"
ROOT = Path(__file__).parent.parent
VT = k * 300.0 / e

spec = importlib.util.spec_from_file_location("study_cases", CASES / "generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)


def run(*args):
    return subprocess.run([sys.executable, "-m", "kritanh.study.paper", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# figures by hand
def test_optimum_ratio():
    print("study: the ratio of zero Gm curvature is 2 + sqrt(3), where (A - 1)/(A + 1) = 1/sqrt(3)")
    ratio = paper.optimum_ratio()
    assert ratio == pytest.approx(2 + math.sqrt(3), abs=1e-6)
    assert (ratio - 1) / (ratio + 1) == pytest.approx(1 / math.sqrt(3), abs=1e-7)
    assert paper.optimum_ratio(1.45, 125.0) == pytest.approx(ratio, abs=1e-6)


@pytest.mark.parametrize("ratio, factor", [(4.0, 0.64), (15 / 4, 15 / 4.75**2), (1.0, 1.0)])
def test_gm_factor(ratio, factor):
    print(f"study: Gm factor at A = {ratio:g} is 4A/(1+A)^2 = {factor:.5f}")
    assert paper.gm_factor(ratio) == pytest.approx(factor, rel=1e-9)


def test_offset_voltage():
    print("study: offset VT ln A at 300 K is 34.17 mV for 15/4, and n times that at n")
    assert paper.offset_voltage(15 / 4, 1.0, paper.BIPOLAR_C) == pytest.approx(VT * math.log(3.75), rel=1e-9)
    assert 1e3 * paper.offset_voltage(15 / 4, 1.0, paper.BIPOLAR_C) == pytest.approx(34.17, abs=0.01)
    assert paper.offset_voltage(15 / 4, 1.45, 27.0) == pytest.approx(1.45 * k * 300.15 / e * math.log(3.75))


def test_noise_by_hand():
    print("study: a pair with a 1 mA tail has 8 q VT^2 / I of input noise, and the penalty is (1+A)/(2 sqrt A)")
    pair = paper.input_noise([(1e-3, 1.0)], 1.0, paper.BIPOLAR_C)
    assert pair == pytest.approx(math.sqrt(8 * e * VT**2 / 1e-3), rel=1e-9)
    assert pair == pytest.approx(0.9255e-9, rel=1e-3)
    assert paper.noise_penalty(4.0) == pytest.approx(1.25, rel=1e-12)
    assert paper.noise_penalty(3.75) == pytest.approx(4.75 / (2 * math.sqrt(3.75)), rel=1e-12)

    # the doublet at A with tails I: q VT^2 (1+A)^2 / (I A)
    doublet = paper.input_noise([(1e-3, 4.0)] * 2, 1.0, paper.BIPOLAR_C)
    assert doublet == pytest.approx(math.sqrt(e * VT**2 * 25 / 4e-3), rel=1e-9)


def fundamental(transfer, amplitude):
    return quad(lambda theta: transfer(amplitude * math.sin(theta)) * math.sin(theta), 0, 2 * math.pi,
                limit=200)[0] / math.pi


def p1db_by_quadrature(transfer, gm0):
    excess = lambda a: 20 * math.log10(fundamental(transfer, a) / (gm0 * a)) + 1
    return 20 * math.log10(brentq(excess, 1e-3, 0.3, xtol=1e-12))


def test_compression_by_quadrature():
    print("study: 1-dB amplitudes against a fundamental integrated by quadrature")
    offset = math.log(3.75) / 2
    doublet = lambda v: math.tanh(v / (2 * VT) + offset) + math.tanh(v / (2 * VT) - offset)
    pair = lambda v: 2 * math.tanh(v / (2 * VT))
    doublet_gm0 = 2 / (2 * VT) / math.cosh(offset) ** 2
    pair_gm0 = 2 / (2 * VT)
    assert paper.p1db_doublet_dbv(3.75, 1.0, paper.BIPOLAR_C) == pytest.approx(
        p1db_by_quadrature(doublet, doublet_gm0), abs=0.01)
    assert paper.p1db_pair_dbv(1.0, paper.BIPOLAR_C) == pytest.approx(p1db_by_quadrature(pair, pair_gm0), abs=0.01)


def test_hd3_by_series():
    print("study: HD3 at 10 mV against the cubic term of the series, a^2/12 and a^2 (3t^2 - 1)/12")
    a = 10e-3 / (2 * VT)
    pair = 20 * math.log10(a**2 / 12)
    assert paper.hd3_pair(10e-3, 1.0, paper.BIPOLAR_C) == pytest.approx(pair, abs=0.5)

    # the doublet's cubic nearly cancels, so its fifth-order term moves it by a dB or two
    t = 2.75 / 4.75
    doublet = 20 * math.log10(a**2 * (3 * t**2 - 1) / 12)
    assert paper.hd3_doublet(10e-3, 3.75, 1.0, paper.BIPOLAR_C) == pytest.approx(doublet, abs=3.0)


def test_tail_mismatch_hd2_by_series():
    print("study: HD2 with tails 1 % apart is d t a / 4 by the series")
    a = 1e-3 / (2 * VT)
    t = 2.75 / 4.75
    hand = 20 * math.log10(0.01 * t * a / 4)
    assert paper.tail_mismatch_hd2(1e-3, 0.01, 3.75, 1.0, paper.BIPOLAR_C) == pytest.approx(hand, abs=0.2)


def test_pair_half_gm():
    print("study: a pair's Gm halves at 2 VT acosh(sqrt 2)")
    assert paper.pair_half_gm_input(1.0, paper.BIPOLAR_C) == pytest.approx(2 * VT * math.acosh(math.sqrt(2)))


def test_section_two_figures():
    print("study: the dynamic range, dBm and intercept arithmetic of Section II")
    assert paper.dynamic_range_db(0.2, 2e-9) == pytest.approx(160.0)
    assert paper.dynamic_range_db(0.2, 2e-9, 200e3) == pytest.approx(160 - 10 * math.log10(2e5))
    assert paper.dbm_of_dbv(0.0) == pytest.approx(10.0)
    assert paper.amplitude_of_dbm(0.0) == pytest.approx(0.3162, abs=1e-4)
    assert paper.two_tone_step_db() == pytest.approx(4.771, abs=1e-3)
    assert paper.intercept_dbv(-50.0, -110.0) == pytest.approx(5.0)


def test_area_mismatch():
    print("study: 2 % more area in one pair moves the effective ratio by sqrt(1.02) - 1")
    step, shift = paper.area_mismatch(0.02, 3.75, 1.0, paper.BIPOLAR_C)
    assert step == pytest.approx(math.sqrt(1.02) - 1)
    assert shift == pytest.approx(VT * math.log(1.02))


def test_undulation_at_four():
    print("study: at A = 4 Gm rises by 0.03 dB and falls as far near 25 mV")
    rise, rise_at, fall_at = paper.gm_undulation(4.0, 1.0, paper.BIPOLAR_C)
    assert rise == pytest.approx(0.030, abs=0.001)
    assert 10e-3 < rise_at < 20e-3 < fall_at < 30e-3


def test_undulation_refuses_a_peaked_gm():
    print("study: a ratio whose Gm peaks at zero input has no undulation")
    with pytest.raises(paper.StudyError, match="no rise"):
        paper.gm_undulation(3.0, 1.0, paper.BIPOLAR_C)


def test_lost_case_ratio():
    print("study: the ratio that compresses at -18 dBV lies between 5 and 7")
    ratio = paper.ratio_for_p1db(-18.0)
    assert 5.0 < ratio < 7.0
    assert paper.p1db_doublet_dbv(ratio, 1.0, paper.BIPOLAR_C) == pytest.approx(-18.0, abs=1e-6)


@pytest.mark.parametrize("kind, paper_value, value, result", [
    ("linear", 10.0, 11.01, True), ("linear", 10.0, 10.99, False),
    ("linear", 10.0, 8.99, True), ("linear", 10.0, 9.01, False),
    ("db", -60.0, -60.0 + 0.84, True), ("db", -60.0, -60.0 + 0.82, False),
    ("db", -60.0, -60.84, True), ("db", -60.0, -60.82, False),
    ("db", None, -60.0, False), ("linear", 1.0, None, False),
])
def test_ten_percent_edge(kind, paper_value, value, result):
    print(f"study: {value} against {paper_value} ({kind}) differs: {result}")
    assert paper.differs(kind, paper_value, value) is result


# reading a run
def test_committed_case_is_current(tmp_path):
    print("study: committed cases match their generator")
    generate.write(tmp_path / "good")
    generate.write_long(tmp_path / "long")
    for path in sorted(p for p in tmp_path.rglob("*") if p.is_file()):
        assert path.read_text() == (CASES / path.relative_to(tmp_path)).read_text()


def test_report_from_good_run(tmp_path):
    print("study: the report of the committed case names the run and every corner")
    out = tmp_path / "study.md"
    result = run("--run", CASES / "good", "--long", CASES / "long", "--out", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "at commit 0701d7e" in text
    for corner in generate.CORNERS:
        assert f"### {corner}" in text
    assert "| doublet HD3 at -50 dBV | dBc | -110.00 | -117.48 | -122.72 | -103.93 | long form;" in text
    assert "| doublet HD3 intercept from -50 dBV | dBV | 5.00 | 8.74 | 11.36 | 1.97 |" in text
    assert "not measured" in text and "## Figures not recomputed" in text


def test_group_picks_span_in_both_orders(tmp_path):
    print("study: the span of a grouped difference is the same whichever corner comes first")
    long_run = paper.read_run(CASES / "long", "long run")
    studies = paper.study_corners(ROOT, CASES / "good", long_run, paper.bipolar_figures())
    forward = paper.difference_lines([], studies)
    backward = paper.difference_lines([], list(reversed(studies)))
    offset = [line for line in forward if "offset of each pair" in line][0]
    assert "39.24 to 65.8 mV" in offset
    reversed_offset = [line for line in backward if "offset of each pair" in line][0]
    assert "39.24 to 65.8 mV" in reversed_offset


def broken_copy(tmp_path, corner, bench, log, text, case="good"):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    path = folder / "spec" / bench / corner / log
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    return folder


@pytest.mark.parametrize("bench, log, text, message", [
    ("dc", "run.log", None, "file not found"),
    ("sig", "post.log", "hd3_dbc = -83.2\n", "no line prints p1db_dbv"),
    ("noise", "post.log", "noise_excess_db = two\n", "is not a number"),
    ("dc", "run.log", "unit_slope_low = 1.4\nunit_slope = -1.45\nunit_slope_high = 1.5\n", "must be positive"),
    ("dc", "post.log", "gm_ratio = nan\n", "is not finite"),
])
def test_broken_run_fails(tmp_path, bench, log, text, message):
    print(f"study: a broken {bench} {log} at ss_cold fails with '{message}'")
    out = tmp_path / "study.md"
    result = run("--run", broken_copy(tmp_path, "ss_cold", bench, log, text), "--long", CASES / "long", "--out", out)
    assert result.returncode == 2
    assert message in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("text, message", [
    (None, "file not found"),
    ("hd3_dbl_m50dbv_dbc = -103.0\n", "no line prints hd3_ref_m50dbv_dbc"),
    ("hd3_dbl_m50dbv_dbc = -10x3\nhd3_ref_m50dbv_dbc = -77.0\n", "is not a number"),
])
def test_broken_long_run_fails(tmp_path, text, message):
    print(f"study: a broken long sig post.log at tt fails with '{message}'")
    out = tmp_path / "study.md"
    long_run = broken_copy(tmp_path, "tt_long_1.0", "sig", "post.log", text, case="long")
    result = run("--run", CASES / "good", "--long", long_run, "--out", out)
    assert result.returncode == 2
    assert message in result.stderr
    assert not out.exists()


def test_missing_long_corner_fails(tmp_path):
    print("study: a long run without a corner's sig folder fails")
    folder = tmp_path / "long"
    shutil.copytree(CASES / "long", folder)
    shutil.rmtree(folder / "spec" / "sig" / "ff_cold_long_1.0")
    result = run("--run", CASES / "good", "--long", folder, "--out", tmp_path / "study.md")
    assert result.returncode == 2
    assert "0 folders for ff_cold in the long form" in result.stderr


def test_missing_run_names_fails(tmp_path):
    print("study: a run without run.txt fails")
    folder = tmp_path / "run"
    shutil.copytree(CASES / "good", folder)
    (folder / "run.txt").unlink()
    result = run("--run", folder, "--long", CASES / "long", "--out", tmp_path / "study.md")
    assert result.returncode == 2
    assert "run.txt" in result.stderr
