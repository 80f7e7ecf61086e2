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


# slope factor that varies with current
TAIL = model.TAIL
UNIT_CURRENT = TAIL / 19
DOUBLET_GM_SHARE = 4 * 3.75 / 4.75**2
SWEEP = np.linspace(-0.3, 0.3, 601)
PAIRS = [(15, 4, TAIL), (4, 15, TAIL), (19, 19, 2 * TAIL)]


@pytest.mark.parametrize("n, temp_c", CONDITIONS)
def test_varying_beta_zero_is_tanh(n, temp_c):
    # the doublet crosses zero, so its error is taken against full scale
    scale = 2 * n * BOLTZMANN * (temp_c + 273.15) / CHARGE
    offset = math.log(3.75) / 2
    pair = model.varying_pair(SWEEP, 15, 4, TAIL, UNIT_CURRENT, n, 0.0, temp_c)
    assert pair == pytest.approx(TAIL * np.tanh(SWEEP / scale + offset), rel=1e-12, abs=0)
    doublet_error = model.varying_doublet(SWEEP, n, 0.0, temp_c) - doublet(SWEEP, n, temp_c)
    reference_error = model.varying_reference(SWEEP, n, 0.0, temp_c) - model.reference(SWEEP, n, temp_c)
    assert np.max(np.abs(doublet_error)) <= 1e-12 * 2 * TAIL
    assert np.max(np.abs(reference_error)) <= 1e-12 * 2 * TAIL

    # compare HD3, the doublet also at its 10 mV notch
    for amplitude in (10e-3, 50e-3):
        plain = distortion_doublet(amplitude, n, temp_c)[1]
        varying = model.distortion_varying_doublet(amplitude, n, 0.0, temp_c)[1]
        assert varying == pytest.approx(plain, abs=0.01)
        print(f"model: n = {n:g}, {temp_c:g} C, beta 0 doublet HD3 at {amplitude * 1e3:g} mV {varying:.4f} dBc, tanh {plain:.4f} dBc")
    plain = distortion_reference(50e-3, n, temp_c)[1]
    varying = model.distortion_varying_reference(50e-3, n, 0.0, temp_c)[1]
    assert varying == pytest.approx(plain, abs=0.01)
    print(f"model: n = {n:g}, {temp_c:g} C, beta 0 reference HD3 at 50 mV {varying:.4f} dBc, tanh {plain:.4f} dBc")


@pytest.mark.parametrize("beta", [0.04, -0.04, 0.0])
@pytest.mark.parametrize("w1, w2, tail", PAIRS)
def test_varying_solver_residual(w1, w2, tail, beta):
    v = np.linspace(-0.4, 0.4, 801)
    i1, i2 = model.solve_pair(v, w1, w2, tail, UNIT_CURRENT, SLOPE, beta, TEMP)
    voltage = lambda current, width: model.gate_voltage(current / width, UNIT_CURRENT, SLOPE, beta, TEMP)
    residual = voltage(i1, w1) - voltage(i2, w2) - v
    assert np.max(np.abs(residual)) < 1e-12
    assert np.all(i1 + i2 == tail)
    assert np.all(np.diff(i1) > 0)
    output = model.varying_pair(v, w1, w2, tail, UNIT_CURRENT, SLOPE, beta, TEMP)
    assert np.max(np.abs(output - (i1 - i2))) <= 1e-14 * tail
    print(f"model: {w1}:{w2} pair, beta {beta:g}, largest residual {np.max(np.abs(residual)):.3g} V over 801 points")


def test_varying_solver_against_decimal():
    # bisect I1 in 50-digit arithmetic as an independent reference
    from decimal import Decimal, localcontext

    beta = 0.04
    with localcontext() as context:
        context.prec = 50
        ut, n0, b = Decimal(UT_27C), Decimal(SLOPE), Decimal(beta)
        tail, unit = Decimal(TAIL), Decimal(UNIT_CURRENT)

        def voltage(current):
            level = (current / unit).ln()
            return ut * (n0 * level + b / 2 * level * level)

        for v in (-0.2, -0.01, 0.0, 0.01, 0.2):
            low, high = tail * Decimal("1e-12"), tail * (1 - Decimal("1e-12"))
            for _ in range(200):
                middle = (low + high) / 2
                if voltage(middle / 15) - voltage((tail - middle) / 4) > Decimal(v):
                    high = middle
                else:
                    low = middle
            i1, i2 = model.solve_pair(v, 15, 4, TAIL, UNIT_CURRENT, SLOPE, beta, TEMP)
            assert i1 == pytest.approx(float(low), rel=1e-13, abs=0)
            assert i2 == pytest.approx(float(tail - low), rel=1e-13, abs=0)
            print(f"model: 15:4 pair at {v:+g} V, I2 {i2:.15e} A, decimal {float(tail - low):.15e} A")


@pytest.mark.parametrize("beta", [0.04, -0.04, 0.06])
def test_varying_gm_at_zero(beta):
    # every unit carries I0 at zero input, where n_eff = n0
    expected = TAIL / (SLOPE * UT_27C)
    reference_gm0 = model.varying_reference_gm(0.0, SLOPE, beta, TEMP)
    doublet_gm0 = model.varying_doublet_gm(0.0, SLOPE, beta, TEMP)
    assert reference_gm0 == pytest.approx(expected, rel=1e-9)
    assert doublet_gm0 == pytest.approx(240 / 361 * expected, rel=1e-9)

    # compare Gm with a central difference of the transfer
    step = 1e-5
    for v in (0.0, 0.02, -0.05):
        for transfer, gm in (
            (model.varying_doublet, model.varying_doublet_gm),
            (model.varying_reference, model.varying_reference_gm),
        ):
            rise = transfer(v + step, SLOPE, beta, TEMP) - transfer(v - step, SLOPE, beta, TEMP)
            assert gm(v, SLOPE, beta, TEMP) == pytest.approx(rise / (2 * step), rel=1e-6)
    print(f"model: beta {beta:g}, Gm(0) {reference_gm0 * 1e6:.6f} uS reference, {doublet_gm0 * 1e6:.6f} uS doublet")


def test_varying_hd3_against_brentq():
    # solve I1 per point with brentq on the plain law and take a 256-point FFT
    beta, points = 0.04, 256
    sine = np.sin(2 * np.pi * np.arange(points) / points)

    def voltage(current):
        level = math.log(current / UNIT_CURRENT)
        return UT_27C * (SLOPE * level + beta / 2 * level**2)

    def pair(v, w1, w2, tail):
        residual = lambda i: voltage(i / w1) - voltage((tail - i) / w2) - v
        return 2 * brentq(residual, tail * 1e-9, tail * (1 - 1e-9), xtol=1e-24) - tail

    cells = [
        ("doublet", [(15, 4, TAIL), (4, 15, TAIL)], model.distortion_varying_doublet),
        ("reference", [(19, 19, 2 * TAIL)], model.distortion_varying_reference),
    ]
    for name, pairs, distortion in cells:
        for amplitude in (10e-3, 50e-3):
            output = [sum(pair(amplitude * s, *cell) for cell in pairs) for s in sine]
            spectrum = np.abs(np.fft.rfft(output))
            expected = 20 * math.log10(spectrum[3] / spectrum[1])
            hd3 = distortion(amplitude, SLOPE, beta, TEMP)[1]
            assert hd3 == pytest.approx(expected, abs=0.01)
            print(f"model: beta {beta:g} {name} HD3 at {amplitude * 1e3:g} mV {hd3:.4f} dBc, brentq {expected:.4f} dBc")


@pytest.mark.parametrize("beta", [0.04, -0.04])
def test_varying_doublet_leaves_notch(beta):
    notch = distortion_doublet(10e-3, SLOPE, TEMP)[1]
    hd2, hd3 = model.distortion_varying_doublet(10e-3, SLOPE, beta, TEMP)
    assert hd3 > notch + 20
    assert hd2 == FLOOR_DBC
    ratio = model.varying_gm_ratio(SLOPE, beta, TEMP)
    assert abs(ratio / DOUBLET_GM_SHARE - 1) < 0.02
    print(f"model: beta {beta:g} doublet HD3 at 10 mV {hd3:.2f} dBc against the {notch:.2f} dBc notch, gm_ratio {ratio:.6f}")


@pytest.mark.parametrize("beta", [0.04, -0.04])
def test_varying_hd3_clear_of_residue(beta):
    # HD3 keeps its 40 dB per decade well below -140 dBc
    hd3 = model.distortion_varying_doublet(np.array([1e-4, 3e-5]), SLOPE, beta, TEMP)[1]
    assert hd3[0] - hd3[1] == pytest.approx(40 * math.log10(1e-4 / 3e-5), abs=0.05)
    assert hd3[1] < -140
    print(f"model: beta {beta:g} doublet HD3 {hd3[0]:.3f} dBc at 0.1 mV, {hd3[1]:.3f} dBc at 0.03 mV")


def test_varying_limits():
    # n_eff at the full tail of the 4-finger side, ln(19/4) above I0
    edge = -SLOPE / math.log(19 / 4)
    assert np.isfinite(model.distortion_varying_doublet(10e-3, SLOPE, edge * 0.999, TEMP)[1])
    with pytest.raises(ModelError, match="n_eff is not positive at the full tail"):
        model.distortion_varying_doublet(10e-3, SLOPE, edge * 1.001, TEMP)

    # V of the starved side bottoms out at -UT n0^2 / (2 beta)
    beta, level = 0.04, math.log(19 / 15)
    reach = UT_27C * (SLOPE * level + beta / 2 * level**2 + SLOPE**2 / (2 * beta))
    i1, i2 = model.solve_pair(reach * (1 - 1e-6), 15, 4, TAIL, UNIT_CURRENT, SLOPE, beta, TEMP)
    assert 0 < i2 < 1e-12 * TAIL
    with pytest.raises(ModelError, match="beyond the range where n_eff stays positive"):
        model.solve_pair(reach * (1 + 1e-6), 15, 4, TAIL, UNIT_CURRENT, SLOPE, beta, TEMP)
    print(f"model: beta edge {edge:.5f} at the full tail, input reach {reach:.6f} V at beta {beta:g}")


@pytest.mark.parametrize(
    "inputs, worst",
    [([0.0, 0.70, -0.75], "0.75 V"), ([0.0, -0.75, 0.70], "0.75 V"), ([0.80, -0.75], "0.8 V")],
)
def test_varying_reach_names_worst(inputs, worst):
    with pytest.raises(ModelError, match=f"input of {worst}"):
        model.varying_pair(inputs, 19, 19, 2 * TAIL, UNIT_CURRENT, SLOPE, 0.04, TEMP)
    print(f"model: inputs {inputs} rejected naming {worst}")


@pytest.mark.parametrize(
    "v, beta, message",
    [(math.nan, 0.04, "input voltage is not finite"), (0.01, math.inf, "beta is not finite"), (0.01, "0.04x", "beta is not a number")],
)
def test_varying_rejects(v, beta, message):
    with pytest.raises(ModelError, match=message):
        model.varying_pair(v, 15, 4, TAIL, UNIT_CURRENT, SLOPE, beta, TEMP)
    print(f"model: v {v!r}, beta {beta!r} rejected")


# fit beta from two slope factors
@pytest.mark.parametrize(
    "n_low, n_high, ratio, expected",
    [(1.38, 1.44, 4, 0.06 / math.log(4)), (1.44, 1.38, 4, -0.06 / math.log(4)), (1.38, 1.44, 1 + 1e-9, 0.06 / math.log(1 + 1e-9))],
)
def test_fit_beta(n_low, n_high, ratio, expected):
    beta = model.fit_beta(n_low, n_high, ratio)
    assert beta == pytest.approx(expected, rel=1e-6)
    print(f"model: n {n_low:g} and {n_high:g} over {ratio:g} give beta {beta:.6g}")


def test_fit_beta_hand_value():
    assert model.fit_beta(1.38, 1.44) == pytest.approx(0.04328, abs=5e-6)
    print(f"model: fit_beta(1.38, 1.44) = {model.fit_beta(1.38, 1.44):.5f}")


@pytest.mark.parametrize(
    "n_low, n_high, ratio, message",
    [
        (math.nan, 1.44, 4, "low-current slope factor is not finite"),
        (1.38, math.inf, 4, "high-current slope factor is not finite"),
        (1.38, 1.44, math.nan, "current ratio is not finite"),
        (1.38, 1.44, 1.0, "current ratio must exceed 1"),
        (0.0, 1.44, 4, "low-current slope factor must be positive"),
        ("n=1.38", 1.44, 4, "low-current slope factor is not a number"),
    ],
)
def test_fit_beta_rejects(n_low, n_high, ratio, message):
    with pytest.raises(ModelError, match=message):
        model.fit_beta(n_low, n_high, ratio)
    print(f"model: fit_beta({n_low!r}, {n_high!r}, {ratio!r}) rejected")


# run the command line with beta
def test_main_prints_varying_figures(tmp_path):
    run = run_model(["--slope", "1.40", "--temp", "27", "--beta", "0.04"], tmp_path)
    assert run.returncode == 0 and run.stderr == ""
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in run.stdout.splitlines()}
    varying = [
        "model_varying_gm_ratio",
        "model_varying_hd3_dbl_10mv_dbc", "model_varying_hd3_ref_10mv_dbc",
        "model_varying_hd3_dbl_50mv_dbc", "model_varying_hd3_ref_50mv_dbc",
    ]
    assert list(values) == FIGURE_NAMES[:8] + varying
    hd3 = model.distortion_varying_doublet(10e-3, SLOPE, 0.04, TEMP)[1]
    assert values["model_varying_hd3_dbl_10mv_dbc"] == pytest.approx(hd3, abs=1e-3)
    assert values["model_varying_gm_ratio"] == pytest.approx(DOUBLET_GM_SHARE, rel=1e-5)
    print("model: command line with beta printed " + ", ".join(f"{name} = {values[name]:.6g}" for name in varying))


@pytest.mark.parametrize("beta, message", [("nan", "beta is not finite"), ("-0.95", "n_eff is not positive"), ("0.04x", "--beta")])
def test_main_rejects_beta(beta, message, tmp_path):
    run = run_model(["--slope", "1.40", "--temp", "27", "--beta", beta], tmp_path)
    assert run.returncode == 2 and run.stdout == ""
    assert run.stderr.startswith("model: error: ") and message in run.stderr
    print(f"model: --beta {beta} exits 2")
