# Sum-of-tanh model of the doublet

import argparse
import math
import sys

import numpy as np
from scipy.constants import e, k, zero_Celsius
from scipy.optimize import brentq
from scipy.special import expit

RATIO = 15 / 4
TAIL = 10e-6
LIMIT_1DB = 10 ** (-1 / 20)
DEFAULT_AMPLITUDES_MV = [10.0, 50.0]

# One period of POINTS samples is coherent, so there is no leakage, and tanh's
# harmonics fall fast enough that aliasing stays under the float64 residue up
# to MAX_SCALED_AMPLITUDE times 2 n UT. That residue is near -300 dBc (HD2 of
# the odd transfers reads -320 to -340 dBc), so figures are clipped at
# FLOOR_DBC, which is then an upper bound.
POINTS = 4096
MAX_SCALED_AMPLITUDE = 100.0
FLOOR_DBC = -250.0
SINE = np.sin(2 * np.pi * np.arange(POINTS) / POINTS)

# Search grids, in units of 2 n UT
SPAN_STEP = 1e-3
SPAN_REACH = 40.0
COMPRESSION_GRID = np.geomspace(1e-2, 20.0, 120)


class ModelError(Exception):
    pass


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number ({value!r})") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite ({value})")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise ModelError(f"{name} must be positive, got {value:g}")
    return value


def thermal_voltage(temp_c):
    kelvin = _number(temp_c, "temperature") + zero_Celsius
    if kelvin <= 0:
        raise ModelError(f"temperature {temp_c} C is below absolute zero")
    return k * kelvin / e


def _scale(n, temp_c):
    return 2 * _positive(n, "slope factor") * thermal_voltage(temp_c)


def _offset(ratio):
    return math.log(_positive(ratio, "width ratio")) / 2


# transfers and their Gm
def doublet(v, n, temp_c, ratio=RATIO, tail=TAIL):
    scale, offset = _scale(n, temp_c), _offset(ratio)
    u = np.asarray(v, dtype=float) / scale
    return tail * (np.tanh(u + offset) + np.tanh(u - offset))


def doublet_gm(v, n, temp_c, ratio=RATIO, tail=TAIL):
    scale, offset = _scale(n, temp_c), _offset(ratio)
    u = np.asarray(v, dtype=float) / scale
    return tail / scale * (np.cosh(u + offset) ** -2 + np.cosh(u - offset) ** -2)


def reference(v, n, temp_c, tail=TAIL):
    scale = _scale(n, temp_c)
    return 2 * tail * np.tanh(np.asarray(v, dtype=float) / scale)


def reference_gm(v, n, temp_c, tail=TAIL):
    scale = _scale(n, temp_c)
    return 2 * tail / scale * np.cosh(np.asarray(v, dtype=float) / scale) ** -2


def gm_ratio(n, temp_c, ratio=RATIO):
    return float(doublet_gm(0.0, n, temp_c, ratio) / reference_gm(0.0, n, temp_c))


# 1 dB Gm range
def _span_1db(gm, scale, offset, name):
    limit = gm(0.0) * LIMIT_1DB
    steps = np.arange(1, int((abs(offset) + SPAN_REACH) / SPAN_STEP) + 1)
    edges = []
    for direction in (-1.0, 1.0):
        # walk out to the first sample below the limit
        v = direction * scale * SPAN_STEP * np.concatenate(([0], steps))
        below = np.flatnonzero(gm(v) < limit)
        if below.size == 0:
            raise ModelError(f"Gm of the {name} stays above its 1 dB limit over the search")
        first = below[0]
        edges.append(brentq(lambda x: gm(x) - limit, v[first - 1], v[first], xtol=1e-15))
    return edges[1] - edges[0]


def range_1db_doublet(n, temp_c, ratio=RATIO):
    gm = lambda v: doublet_gm(v, n, temp_c, ratio)
    return _span_1db(gm, _scale(n, temp_c), _offset(ratio), "doublet")


def range_1db_reference(n, temp_c):
    gm = lambda v: reference_gm(v, n, temp_c)
    return _span_1db(gm, _scale(n, temp_c), 0.0, "reference pair")


def range_1db_ratio(n, temp_c, ratio=RATIO):
    return range_1db_doublet(n, temp_c, ratio) / range_1db_reference(n, temp_c)


# harmonics of a sine input
def _spectrum(transfer, amplitude, scale):
    amplitude = np.asarray(amplitude, dtype=float)
    if not np.all(np.isfinite(amplitude)) or np.any(amplitude <= 0):
        raise ModelError("amplitude must be positive and finite")
    if np.any(amplitude / scale > MAX_SCALED_AMPLITUDE):
        raise ModelError(
            f"amplitude above {MAX_SCALED_AMPLITUDE:g} times 2 n UT "
            f"({MAX_SCALED_AMPLITUDE * scale:.4g} V) is beyond the FFT's accuracy"
        )
    output = transfer(amplitude[..., None] * SINE)
    return np.abs(np.fft.rfft(output, axis=-1)[..., :4]) * 2 / POINTS


def _distortion(transfer, amplitude, scale):
    lines = _spectrum(transfer, amplitude, scale)
    with np.errstate(divide="ignore"):
        hd2 = np.maximum(20 * np.log10(lines[..., 2] / lines[..., 1]), FLOOR_DBC)
        hd3 = np.maximum(20 * np.log10(lines[..., 3] / lines[..., 1]), FLOOR_DBC)
    return hd2[()], hd3[()]


def distortion(transfer, amplitude, scale):
    """HD2 and HD3 in dBc of any transfer under a sine of the given peak amplitude; scale is 2 n UT."""
    return _distortion(transfer, amplitude, scale)


def distortion_doublet(amplitude, n, temp_c, ratio=RATIO):
    transfer = lambda v: doublet(v, n, temp_c, ratio)
    return _distortion(transfer, amplitude, _scale(n, temp_c))


def distortion_reference(amplitude, n, temp_c):
    transfer = lambda v: reference(v, n, temp_c)
    return _distortion(transfer, amplitude, _scale(n, temp_c))


# 1 dB compression amplitude
def _compression(transfer, gm0, scale, name):
    def excess_db(amplitude):
        fundamental = _spectrum(transfer, amplitude, scale)[..., 1]
        return 20 * np.log10(fundamental / (gm0 * amplitude)) + 1

    # bracket the first crossing, then solve it
    grid = COMPRESSION_GRID * scale
    below = np.flatnonzero(excess_db(grid) < 0)
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"the {name}'s 1 dB compression is not bracketed by the search")
    first = below[0]
    return brentq(lambda a: float(excess_db(a)), grid[first - 1], grid[first], xtol=1e-15)


def p1db_doublet(n, temp_c, ratio=RATIO):
    transfer = lambda v: doublet(v, n, temp_c, ratio)
    gm0 = doublet_gm(0.0, n, temp_c, ratio)
    return _compression(transfer, gm0, _scale(n, temp_c), "doublet")


def p1db_reference(n, temp_c):
    transfer = lambda v: reference(v, n, temp_c)
    gm0 = reference_gm(0.0, n, temp_c)
    return _compression(transfer, gm0, _scale(n, temp_c), "reference pair")


def p1db_ratio(n, temp_c, ratio=RATIO):
    return p1db_doublet(n, temp_c, ratio) / p1db_reference(n, temp_c)


def slope_factor(drain_current, gm, temp_c):
    drain_current = _positive(drain_current, "drain current")
    gm = _positive(gm, "gm")
    return drain_current / (gm * thermal_voltage(temp_c))


# slope factor that varies with current
FINGERS = (15, 4)

# Newton steps fall back to bisection inside a bracket, and the tolerance on
# t = ln(I1/I2) is the relative tolerance on both currents.
BRACKET_STEPS = 60
SOLVER_STEPS = 100
SOLVER_TOLERANCE = 1e-15
SUM_STEPS = 4


def fit_beta(n_low, n_high, ratio=4.0):
    n_low = _positive(n_low, "low-current slope factor")
    n_high = _positive(n_high, "high-current slope factor")
    ratio = _number(ratio, "current ratio")
    if ratio <= 1:
        raise ModelError(f"current ratio must exceed 1, got {ratio:g}")
    return (n_high - n_low) / math.log(ratio)


def gate_voltage(current, unit_current, n0, beta, temp_c):
    n0, beta = _positive(n0, "slope factor"), _number(beta, "beta")
    level = np.log(np.asarray(current, dtype=float) / _positive(unit_current, "unit current"))
    return thermal_voltage(temp_c) * (n0 * level + beta / 2 * level**2)


def _log_edge(x):
    # ln(e^x - 1) without overflow
    return x + math.log(-math.expm1(-x))


def _pair_logit(v, w1, w2, tail, unit_current, n0, beta, temp_c):
    ut = thermal_voltage(temp_c)
    n0, beta = _positive(n0, "slope factor"), _number(beta, "beta")
    w1, w2 = _positive(w1, "width w1"), _positive(w2, "width w2")
    tail = _positive(tail, "tail current")
    unit_current = _positive(unit_current, "unit current")
    v = np.asarray(v, dtype=float)
    if not np.all(np.isfinite(v)):
        raise ModelError("input voltage is not finite")

    # check n_eff at the full tail, the top of each side's range
    top1, top2 = math.log(tail / (w1 * unit_current)), math.log(tail / (w2 * unit_current))
    if min(n0 + beta * top1, n0 + beta * top2) <= 0:
        raise ModelError(f"n_eff is not positive at the full tail (n0 {n0:g}, beta {beta:g})")
    skew = math.log(w2 / w1)

    def levels(t):
        return top1 - np.logaddexp(0.0, -t), top2 - np.logaddexp(0.0, t)

    def residual(t):
        level1, level2 = levels(t)
        return ut * (t + skew) * (n0 + beta / 2 * (level1 + level2)) - v

    def slope(t):
        level1, level2 = levels(t)
        return ut * ((n0 + beta * level1) * expit(-t) + (n0 + beta * level2) * expit(t))

    # limit t to where n_eff stays positive on both sides
    if beta > 0 and math.isfinite(n0 / beta):
        t_low, t_high = -_log_edge(top1 + n0 / beta), _log_edge(top2 + n0 / beta)
        with np.errstate(invalid="ignore"):
            reach = (residual(np.full_like(v, t_low)) < 0) & (residual(np.full_like(v, t_high)) > 0)
        if not np.all(reach):
            worst = np.max(np.abs(v[~reach]))
            raise ModelError(f"input of {worst:.4g} V is beyond the range where n_eff stays positive")
    else:
        t_low, t_high = -math.inf, math.inf

    # bracket the root around the constant-slope solution
    start = v / (n0 * ut) - skew
    low = np.maximum(start - 1, t_low)
    high = np.minimum(start + 1, t_high)
    for _ in range(BRACKET_STEPS):
        open_low, open_high = residual(low) > 0, residual(high) < 0
        if not (open_low.any() or open_high.any()):
            break
        width = high - low
        low = np.where(open_low, np.maximum(low - 2 * width, t_low), low)
        high = np.where(open_high, np.minimum(high + 2 * width, t_high), high)
    else:
        raise ModelError(f"pair solver found no bracket in {BRACKET_STEPS} steps")

    # polish with safeguarded Newton steps
    t = np.clip(start, low, high)
    with np.errstate(divide="ignore", invalid="ignore"):
        for _ in range(SOLVER_STEPS):
            error = residual(t)
            low = np.where(error < 0, t, low)
            high = np.where(error > 0, t, high)
            newton = t - error / slope(t)
            following = np.where((newton > low) & (newton < high), newton, (low + high) / 2)
            converged = np.abs(following - t) <= SOLVER_TOLERANCE * np.maximum(1.0, np.abs(t))
            t = following
            if np.all(converged):
                return t
    raise ModelError(f"pair solver did not converge in {SOLVER_STEPS} steps")


def solve_pair(v, w1, w2, tail, unit_current, n0, beta, temp_c):
    t = _pair_logit(v, w1, w2, tail, unit_current, n0, beta, temp_c)
    tail = float(tail)

    # take the larger current from the tail
    small = tail * expit(-np.abs(t))
    large = tail - small

    # Where tail - small is a rounding tie, I1 + I2 can miss the tail by one
    # ulp, so the small current is moved by one ulp of its own.
    for _ in range(SUM_STEPS):
        missed = large + small != tail
        if not missed.any():
            break
        small = np.where(missed, np.nextafter(small, 0.0), small)
        large = tail - small
    else:
        raise ModelError(f"pair currents miss the tail after {SUM_STEPS} steps")
    i1, i2 = np.where(t >= 0, large, small), np.where(t >= 0, small, large)
    return i1[()], i2[()]


def varying_pair(v, w1, w2, tail, unit_current, n0, beta, temp_c):
    t = _pair_logit(v, w1, w2, tail, unit_current, n0, beta, temp_c)
    return (float(tail) * np.tanh(t / 2))[()]


def varying_pair_gm(v, w1, w2, tail, unit_current, n0, beta, temp_c):
    t = _pair_logit(v, w1, w2, tail, unit_current, n0, beta, temp_c)
    n0, beta, tail = float(n0), float(beta), float(tail)
    w1, w2, unit_current = float(w1), float(w2), float(unit_current)

    # take n_eff of each side at its own unit current
    share1, share2 = expit(t), expit(-t)
    n1 = n0 + beta * (math.log(tail / (w1 * unit_current)) - np.logaddexp(0.0, -t))
    n2 = n0 + beta * (math.log(tail / (w2 * unit_current)) - np.logaddexp(0.0, t))
    return (2 * tail * share1 * share2 / (thermal_voltage(temp_c) * (n1 * share2 + n2 * share1)))[()]


def _varying_cells(fingers, tail):
    wide, narrow = (_positive(count, "finger count") for count in fingers)
    unit_current = tail / (wide + narrow)
    doublet_pairs = [(wide, narrow, tail, unit_current), (narrow, wide, tail, unit_current)]
    reference_pair = (wide + narrow, wide + narrow, 2 * tail, unit_current)
    return doublet_pairs, reference_pair


def varying_doublet(v, n0, beta, temp_c, fingers=FINGERS, tail=TAIL):
    pairs, _ = _varying_cells(fingers, tail)
    return sum(varying_pair(v, *pair, n0, beta, temp_c) for pair in pairs)


def varying_doublet_gm(v, n0, beta, temp_c, fingers=FINGERS, tail=TAIL):
    pairs, _ = _varying_cells(fingers, tail)
    return sum(varying_pair_gm(v, *pair, n0, beta, temp_c) for pair in pairs)


def varying_reference(v, n0, beta, temp_c, fingers=FINGERS, tail=TAIL):
    _, pair = _varying_cells(fingers, tail)
    return varying_pair(v, *pair, n0, beta, temp_c)


def varying_reference_gm(v, n0, beta, temp_c, fingers=FINGERS, tail=TAIL):
    _, pair = _varying_cells(fingers, tail)
    return varying_pair_gm(v, *pair, n0, beta, temp_c)


def varying_gm_ratio(n0, beta, temp_c, fingers=FINGERS):
    doublet_gm0 = varying_doublet_gm(0.0, n0, beta, temp_c, fingers)
    return float(doublet_gm0 / varying_reference_gm(0.0, n0, beta, temp_c, fingers))


def distortion_varying_doublet(amplitude, n0, beta, temp_c, fingers=FINGERS):
    transfer = lambda v: varying_doublet(v, n0, beta, temp_c, fingers)
    return _distortion(transfer, amplitude, _scale(n0, temp_c))


def distortion_varying_reference(amplitude, n0, beta, temp_c, fingers=FINGERS):
    transfer = lambda v: varying_reference(v, n0, beta, temp_c, fingers)
    return _distortion(transfer, amplitude, _scale(n0, temp_c))


# figures of the command line
def amplitude_name(amplitude_mv):
    return f"{amplitude_mv:g}".replace(".", "p")


def model_figures(n, temp_c, amplitudes_mv=DEFAULT_AMPLITUDES_MV, beta=None):
    amplitudes_mv = [_positive(amplitude, "amplitude") for amplitude in amplitudes_mv]
    names = [amplitude_name(amplitude) for amplitude in amplitudes_mv]
    if len(set(names)) != len(names):
        raise ModelError(f"amplitudes repeat ({', '.join(names)} mV)")

    p1db = p1db_doublet(n, temp_c)
    figures = {
        "model_gm_ratio": gm_ratio(n, temp_c),
        "model_range_1db_ratio": range_1db_ratio(n, temp_c),
        "model_p1db_ratio": p1db / p1db_reference(n, temp_c),
        "model_p1db_dbv": 20 * math.log10(p1db),
    }
    amplitudes = np.array(amplitudes_mv, dtype=float) * 1e-3
    hd3_doublet = np.atleast_1d(distortion_doublet(amplitudes, n, temp_c)[1])
    hd3_reference = np.atleast_1d(distortion_reference(amplitudes, n, temp_c)[1])
    for name, doublet_dbc, reference_dbc in zip(names, hd3_doublet, hd3_reference):
        figures[f"model_hd3_dbl_{name}mv_dbc"] = doublet_dbc
        figures[f"model_hd3_ref_{name}mv_dbc"] = reference_dbc

    # add the varying-slope figures when beta is given
    if beta is not None:
        figures["model_varying_gm_ratio"] = varying_gm_ratio(n, beta, temp_c)
        hd3_doublet = np.atleast_1d(distortion_varying_doublet(amplitudes, n, beta, temp_c)[1])
        hd3_reference = np.atleast_1d(distortion_varying_reference(amplitudes, n, beta, temp_c)[1])
        for name, doublet_dbc, reference_dbc in zip(names, hd3_doublet, hd3_reference):
            figures[f"model_varying_hd3_dbl_{name}mv_dbc"] = doublet_dbc
            figures[f"model_varying_hd3_ref_{name}mv_dbc"] = reference_dbc
    return {name: float(value) for name, value in figures.items()}


# comparison with the simulation
CHECKS = [
    ("gm_ratio", "model_gm_ratio", "relative", 0.02),
    ("range_1db_ratio", "model_range_1db_ratio", "relative", 0.10),
    ("hd3_ref_10mv_dbc", "model_hd3_ref_10mv_dbc", "db", 3.0),
    ("hd3_dbl_50mv_dbc", "model_hd3_dbl_50mv_dbc", "db", 3.0),
    ("hd3_dbc", "model_hd3_dbl_10mv_dbc", "record", None),
]


def compare(simulated, modelled):
    missing = [f"simulated {name}" for name, _, _, _ in CHECKS if name not in simulated]
    missing += [f"modelled {name}" for _, name, _, _ in CHECKS if name not in modelled]
    if missing:
        raise ModelError(f"missing figures: {', '.join(missing)}")

    rows = []
    for name, model_name, kind, tolerance in CHECKS:
        simulated_value = _number(simulated[name], f"simulated {name}")
        modelled_value = _number(modelled[model_name], f"modelled {model_name}")

        # judge relative rows against the model's value
        if kind == "relative":
            if modelled_value <= 0:
                raise ModelError(f"modelled {model_name} must be positive, got {modelled_value:g}")
            difference = simulated_value / modelled_value - 1
        else:
            difference = simulated_value - modelled_value
        passed = None if tolerance is None else bool(abs(difference) <= tolerance)
        rows.append((name, simulated_value, modelled_value, difference, tolerance, passed))
    return rows


# command line
class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ModelError(message)


def parse_args(argv):
    parser = _Parser(
        prog="python -m kritanh.analysis.model",
        description="Print the sum-of-tanh model's figures of the doublet and its reference pair.",
    )
    parser.add_argument("--slope", type=float, required=True, help="weak-inversion slope factor n")
    parser.add_argument("--temp", type=float, required=True, help="temperature in C")
    parser.add_argument(
        "--amplitude-mv",
        type=float,
        action="append",
        help="peak differential sine amplitude for HD3 in mV, repeatable (default 10 and 50)",
    )
    parser.add_argument(
        "--beta",
        type=float,
        help="change of n per e-fold of unit current, for the varying-slope figures",
    )
    return parser.parse_args(argv)


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    try:
        args = parse_args(argv)
        amplitudes = args.amplitude_mv or DEFAULT_AMPLITUDES_MV
        figures = model_figures(args.slope, args.temp, amplitudes, args.beta)
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 2

    # print only once every figure is known
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        if "_hd3_" in name and value <= FLOOR_DBC:
            print(f"model: {name} is at the FFT floor, so it is an upper bound", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
