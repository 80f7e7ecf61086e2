# Sum-of-tanh model tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from kritanh.analysis import model
from kritanh.analysis.model import (
    FLOOR_DBC,
    ModelError,
    compare,
    distortion_doublet,
    distortion_reference,
    doublet,
    doublet_gm,
    gm_ratio,
    model_figures,
    p1db_ratio,
    p1db_reference,
    range_1db_ratio,
    range_1db_reference,
    slope_factor,
)

ROOT = Path(__file__).parent.parent

SLOPE = 1.40
TEMP = 27.0
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
UT_27C = BOLTZMANN * 300.15 / CHARGE
SCALE = 2 * SLOPE * UT_27C
CONDITIONS = [(1.3, -40.0), (1.4, 27.0), (1.55, 125.0)]


# check Gm at zero input
@pytest.mark.parametrize("n, temp_c", CONDITIONS)
@pytest.mark.parametrize("ratio, expected", [(15 / 4, 4 * 3.75 / 4.75**2), (4.0, 0.64)])
def test_gm_ratio_hand_value(ratio, expected, n, temp_c):
    assert gm_ratio(n, temp_c, ratio) == pytest.approx(expected, rel=1e-12)
    assert doublet_gm(0.0, n, temp_c, ratio) > 0
    assert doublet(1e-3, n, temp_c, ratio) > 0 > doublet(-1e-3, n, temp_c, ratio)
    print(f"model: A = {ratio:g}, n = {n:g}, {temp_c:g} C gives gm_ratio {gm_ratio(n, temp_c, ratio):.6f}")


def test_range_reference_closed_form():
    # a single pair's Gm falls as sech^2, so its edge is at acosh(10^(1/40))
    expected = 2 * SCALE * math.acosh(10 ** (1 / 40))
    assert range_1db_reference(SLOPE, TEMP) == pytest.approx(expected, rel=1e-9)
    ratios = [range_1db_ratio(n, temp_c) for n, temp_c in CONDITIONS]
    assert max(ratios) - min(ratios) < 1e-9
    print(f"model: reference range {expected * 1e3:.4f} mV, range_1db_ratio {ratios[0]:.6f}")


# fit the slope factor
def test_slope_factor_hand_value():
    n = slope_factor(1e-6, 27.6e-6, 27.0)
    assert n == pytest.approx(1e-6 / (27.6e-6 * UT_27C), rel=1e-9)
    assert n == pytest.approx(1.40, abs=0.005)
    print(f"model: 1 uA at 27.6 uS and 27 C gives n = {n:.5f}")


@pytest.mark.parametrize(
    "drain_current, gm, temp_c, message",
    [
        (0.0, 27.6e-6, 27.0, "drain current must be positive"),
        (-1e-6, 27.6e-6, 27.0, "drain current must be positive"),
        (math.nan, 27.6e-6, 27.0, "drain current is not finite"),
        (1e-6, 0.0, 27.0, "gm must be positive"),
        (1e-6, -27.6e-6, 27.0, "gm must be positive"),
        (1e-6, math.nan, 27.0, "gm is not finite"),
        (1e-6, 27.6e-6, math.nan, "temperature is not finite"),
        (1e-6, 27.6e-6, -274.0, "below absolute zero"),
        ("1u", 27.6e-6, 27.0, "drain current is not a number"),
    ],
)
def test_slope_factor_rejects(drain_current, gm, temp_c, message):
    with pytest.raises(ModelError, match=message):
        slope_factor(drain_current, gm, temp_c)
    print(f"model: slope_factor({drain_current!r}, {gm!r}, {temp_c!r}) rejected")


# compare HD3 with the small-signal expansion
def test_hd3_reference_small_signal():
    # tanh(x) = x - x^3/3 + 2x^5/15, so the terms left out of x^2/12 are of
    # relative order x^2, about 2e-4 (0.002 dB) at 1 mV
    x = 1e-3 / SCALE
    expected = 20 * math.log10(x**2 / 12)
    hd3 = distortion_reference(1e-3, SLOPE, TEMP)[1]
    assert hd3 == pytest.approx(expected, abs=0.2)
    slope = hd3 - distortion_reference(1e-4, SLOPE, TEMP)[1]
    assert slope == pytest.approx(40.0, abs=0.05)
    print(f"model: reference HD3 at 1 mV {hd3:.4f} dBc, x^2/12 gives {expected:.4f} dBc, {slope:.4f} dB per decade")


def test_hd3_doublet_against_fine_fft():
    # sample three periods 16 times finer and read bins 3 and 9
    points = 3 * 16 * 4096
    sine = np.sin(2 * np.pi * 3 * np.arange(points) / points)
    offset = math.log(3.75) / 2
    for amplitude in (9.25e-3, 10e-3, 50e-3):
        u = amplitude * sine / SCALE
        spectrum = np.abs(np.fft.rfft(np.tanh(u + offset) + np.tanh(u - offset)))
        expected = 20 * math.log10(spectrum[9] / spectrum[3])
        hd2, hd3 = distortion_doublet(amplitude, SLOPE, TEMP)
        assert hd3 == pytest.approx(expected, abs=0.01)
        assert hd2 == FLOOR_DBC
        print(f"model: doublet HD3 at {amplitude * 1e3:g} mV {hd3:.4f} dBc, fine FFT {expected:.4f} dBc")


@pytest.mark.parametrize("amplitude", [0.0, -1e-3, math.nan, 10.0])
def test_distortion_rejects_amplitude(amplitude):
    with pytest.raises(ModelError, match="amplitude"):
        distortion_reference(amplitude, SLOPE, TEMP)
    print(f"model: amplitude {amplitude!r} V rejected")


# find the 1 dB compression
def test_p1db_single_pair():
    def fundamental_over_linear(x):
        value, _ = quad(lambda t: math.tanh(x * math.sin(t)) * math.sin(t), 0, math.pi / 2, epsabs=1e-14)
        return 4 / math.pi * value / x

    expected = brentq(lambda x: fundamental_over_linear(x) - 10 ** (-1 / 20), 0.1, 5.0, xtol=1e-12)
    x = p1db_reference(SLOPE, TEMP) / SCALE
    assert x == pytest.approx(expected, rel=0.005)
    print(f"model: single pair compresses 1 dB at x = {x:.6f}, quadrature gives {expected:.6f}")


@pytest.mark.parametrize("n, temp_c", CONDITIONS)
def test_p1db_ratio_doublet(n, temp_c):
    ratio = p1db_ratio(n, temp_c)
    assert 1.8 <= ratio <= 2.2
    hd3_10mv = distortion_doublet(10e-3, n, temp_c)[1]
    hd3_50mv = distortion_doublet(50e-3, n, temp_c)[1]
    assert hd3_50mv > hd3_10mv
    print(f"model: n = {n:g}, {temp_c:g} C gives p1db_ratio {ratio:.4f}, HD3 {hd3_10mv:.2f} dBc at 10 mV, {hd3_50mv:.2f} dBc at 50 mV")


# compare with simulated figures
MODELLED = model_figures(SLOPE, TEMP)
SIMULATED_KEYS = {
    "gm_ratio": "model_gm_ratio",
    "range_1db_ratio": "model_range_1db_ratio",
    "hd3_ref_10mv_dbc": "model_hd3_ref_10mv_dbc",
    "hd3_dbl_50mv_dbc": "model_hd3_dbl_50mv_dbc",
    "hd3_dbc": "model_hd3_dbl_10mv_dbc",
}


def matching():
    return {name: MODELLED[model_name] for name, model_name in SIMULATED_KEYS.items()}


@pytest.mark.parametrize(
    "name, change, passed",
    [
        ("gm_ratio", 1.019, True),
        ("gm_ratio", 1.021, False),
        ("gm_ratio", 0.981, True),
        ("gm_ratio", 0.979, False),
        ("range_1db_ratio", 1.09, True),
        ("range_1db_ratio", 1.11, False),
        ("range_1db_ratio", 0.91, True),
        ("range_1db_ratio", 0.89, False),
        ("hd3_ref_10mv_dbc", 2.9, True),
        ("hd3_ref_10mv_dbc", 3.1, False),
        ("hd3_ref_10mv_dbc", -2.9, True),
        ("hd3_ref_10mv_dbc", -3.1, False),
        ("hd3_dbl_50mv_dbc", 2.9, True),
        ("hd3_dbl_50mv_dbc", 3.1, False),
        ("hd3_dbl_50mv_dbc", -2.9, True),
        ("hd3_dbl_50mv_dbc", -3.1, False),
    ],
)
def test_compare_tolerance(name, change, passed):
    simulated = matching()
    if name.endswith("_dbc"):
        simulated[name] += change
    else:
        simulated[name] *= change
    rows = {row[0]: row for row in compare(simulated, MODELLED)}
    assert list(rows) == list(SIMULATED_KEYS)
    assert rows[name][5] is passed
    assert all(row[5] is True for other, row in rows.items() if other not in (name, "hd3_dbc"))
    print(f"model: {name} moved by {change:g} gives difference {rows[name][3]:+.4g}, passed {passed}")


@pytest.mark.parametrize("simulated_dbc", [-83.2, MODELLED["model_hd3_dbl_10mv_dbc"]])
def test_compare_records_doublet_10mv(simulated_dbc):
    simulated = matching()
    simulated["hd3_dbc"] = simulated_dbc
    name, simulated_value, modelled_value, difference, tolerance, passed = compare(simulated, MODELLED)[-1]
    assert name == "hd3_dbc" and tolerance is None and passed is None
    assert modelled_value == MODELLED["model_hd3_dbl_10mv_dbc"]
    assert difference == pytest.approx(simulated_dbc - modelled_value)
    print(f"model: doublet HD3 at 10 mV {simulated_value:g} dBc recorded beside {modelled_value:.4g} dBc")


@pytest.mark.parametrize("side", ["simulated", "modelled"])
@pytest.mark.parametrize("name", list(SIMULATED_KEYS))
def test_compare_missing_key(side, name):
    simulated, modelled = matching(), dict(MODELLED)
    if side == "simulated":
        del simulated[name]
        missing = name
    else:
        missing = SIMULATED_KEYS[name]
        del modelled[missing]
    with pytest.raises(ModelError, match=f"{side} {missing}"):
        compare(simulated, modelled)
    print(f"model: {side} {missing} missing rejected")


@pytest.mark.parametrize("value, message", [(math.nan, "not finite"), ("-60 dBc", "not a number"), (None, "not a number")])
def test_compare_garbled_value(value, message):
    simulated = matching()
    simulated["hd3_dbl_50mv_dbc"] = value
    with pytest.raises(ModelError, match=f"hd3_dbl_50mv_dbc is {message}"):
        compare(simulated, MODELLED)
    print(f"model: simulated value {value!r} rejected")


# run the command line
FIGURE_NAMES = [
    "model_gm_ratio", "model_range_1db_ratio", "model_p1db_ratio", "model_p1db_dbv",
    "model_hd3_dbl_10mv_dbc", "model_hd3_ref_10mv_dbc",
    "model_hd3_dbl_50mv_dbc", "model_hd3_ref_50mv_dbc",
    "model_hd3_dbl_2p5mv_dbc", "model_hd3_ref_2p5mv_dbc",
]


def run_model(arguments, tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "kritanh.analysis.model", *arguments]
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=tmp_path)


def test_main_prints_every_figure(tmp_path):
    amplitudes = ["--amplitude-mv", "10", "--amplitude-mv", "50", "--amplitude-mv", "2.5"]
    run = run_model(["--slope", "1.40", "--temp", "27", *amplitudes], tmp_path)
    assert run.returncode == 0 and run.stderr == ""
    lines = run.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURE_NAMES
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["model_gm_ratio"] == pytest.approx(4 * 3.75 / 4.75**2, rel=1e-5)
    assert values["model_hd3_ref_10mv_dbc"] == pytest.approx(MODELLED["model_hd3_ref_10mv_dbc"], abs=1e-3)
    print("model: command line printed " + ", ".join(lines[:4]))


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--slope", "-1.4", "--temp", "27"], "slope factor must be positive"),
        (["--temp", "27"], "--slope"),
        (["--slope", "1.4", "--temp", "27", "--amplitude-mv", "0"], "amplitude must be positive"),
    ],
)
def test_main_rejects(arguments, message, tmp_path):
    run = run_model(arguments, tmp_path)
    assert run.returncode == 2 and run.stdout == ""
    assert run.stderr.startswith("model: error: ") and message in run.stderr
    print(f"model: {' '.join(arguments)} exits 2")


def test_main_notes_floor(monkeypatch, capsys):
    # raise the floor over the doublet's 10 mV notch to reach the note
    monkeypatch.setattr(model, "FLOOR_DBC", -100.0)
    assert model.main(["--slope", "1.40", "--temp", "27", "--amplitude-mv", "10"]) == 0
    output = capsys.readouterr()
    assert "model_hd3_dbl_10mv_dbc = -100\n" in output.out
    assert output.err == "model: model_hd3_dbl_10mv_dbc is at the FFT floor, so it is an upper bound\n"
    print("model: HD3 at the floor printed as the floor with a note")
