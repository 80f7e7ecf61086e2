# Tutorial figures recomputed for the doublet

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import e, zero_Celsius
from scipy.optimize import brentq

from ..analysis import model
from ..analysis.datasheet import DatasheetError, long_folder, read_config, read_run
from ..analysis.model_check import CheckError, read_figure

USAGE = """Recomputes the doublet figures of "The Multi-tanh Principle: A Tutorial Overview"
(Sections II to IV) for the bipolar cell at 300 K and for the MOS doublet with n UT, reads the
measured figures of a whole signoff run of signoff/doublet.toml and of the long testbenches
(make long), and writes doc/study.md."""

CONFIG = "signoff/doublet.toml"
RUN = "build/signoff/doublet"
LONG_RUN = "build/study/long"
OUT = "doc/study.md"

# The tutorial states every voltage in volts PTAT, normalised to 300 K
BIPOLAR_C = 300.0 - zero_Celsius
RATIO = 15 / 4
UNDULATING_RATIO = 4.0
TEST_DBV = -50.0
SPEC_AMPLITUDE = 10e-3
ONE_PERCENT_DBC = -40.0
COLD_C = -55.0
TAIL_MISMATCH = 0.01
AREA_STEP = 0.02
HD2_AMPLITUDES = (1e-3, 10e-3)
LOST_CASE_P1DB_DBV = -18.0

# Section II's dynamic range example and units
EXAMPLE_AMPLITUDE = 0.2
EXAMPLE_DENSITY = 2e-9
EXAMPLE_BANDWIDTH = 200e3
LOAD_OHM = 50.0

# A figure differs from another by more than 10 % in amplitude, or by this much in dB
TEN_PERCENT_DB = 20 * math.log10(1.1)

# Search brackets
OPTIMUM_BRACKET = (2.0, 6.0)
CURVATURE_STEP = 1e-4
HD3_BRACKET = (1e-3, 60e-3)
LOST_RATIO_BRACKET = (4.0, 12.0)


class StudyError(Exception):
    pass


@dataclass
class Figure:
    key: str
    title: str
    section: str
    unit: str
    kind: str
    paper: float | None
    recomputed: float
    note: str = ""


# transfer of the doublet and its Gm
def scale(n, temp_c):
    return 2 * n * model.thermal_voltage(temp_c)


def optimum_ratio(n=1.0, temp_c=BIPOLAR_C):
    """The area ratio at which Gm has no curvature at zero input, found from the Gm of the transfer."""
    step = CURVATURE_STEP * scale(n, temp_c)

    def curvature(ratio):
        gm = lambda v: model.doublet_gm(v, n, temp_c, ratio)
        return float((gm(step) + gm(-step) - 2 * gm(0.0)) / gm(0.0))

    return brentq(curvature, *OPTIMUM_BRACKET, xtol=1e-12)


def offset_voltage(ratio, n, temp_c):
    return n * model.thermal_voltage(temp_c) * math.log(ratio)


def gm_factor(ratio, n=1.0, temp_c=BIPOLAR_C):
    return model.gm_ratio(n, temp_c, ratio)


def gm_undulation(ratio, n, temp_c, reach=0.1, points=100001):
    """Largest rise of Gm over Gm(0) in dB, its input, and the input where Gm has fallen as far again."""
    v = np.linspace(0.0, reach, points)
    gm = model.doublet_gm(v, n, temp_c, ratio)
    level = 20 * np.log10(gm / gm[0])
    peak = int(np.argmax(level))
    if peak == 0 or level[peak] <= 0:
        raise StudyError(f"Gm of the doublet at A = {ratio:g} has no rise above its zero-input value")
    below = np.flatnonzero(level[peak:] < -level[peak])
    if below.size == 0:
        raise StudyError(f"Gm of the doublet at A = {ratio:g} does not fall by its rise within {reach:g} V")
    return float(level[peak]), float(v[peak]), float(v[peak + below[0]])


def pair_gm_db(v, n, temp_c):
    return float(20 * np.log10(model.reference_gm(v, n, temp_c) / model.reference_gm(0.0, n, temp_c)))


def pair_half_gm_input(n, temp_c):
    ratio = lambda v: model.reference_gm(v, n, temp_c) / model.reference_gm(0.0, n, temp_c) - 0.5
    return brentq(ratio, 0.0, 5 * scale(n, temp_c), xtol=1e-15)


# noise of the shot-noise-limited cell
def input_noise(sections, n, temp_c):
    """Input noise density in V/rtHz of parallel pairs, each given as (tail, area ratio).

    Every device carries shot noise 2 q I, which its own gate refers to the input through I/(n UT),
    and each pair passes it on with that pair's share of the cell's Gm.
    """
    slope = n * model.thermal_voltage(temp_c)
    output, gm = 0.0, 0.0
    for tail, ratio in sections:
        large, small = tail * ratio / (1 + ratio), tail / (1 + ratio)
        share = 2 * large * small / (tail * slope)
        output += share**2 * 2 * e * slope**2 * (1 / large + 1 / small)
        gm += share
    return math.sqrt(output) / gm


def noise_penalty(ratio):
    doublet = input_noise([(1.0, ratio), (1.0, ratio)], 1.0, BIPOLAR_C)
    pair = input_noise([(1.0, 1.0), (1.0, 1.0)], 1.0, BIPOLAR_C)
    return doublet / pair


# compression and distortion
def dbv(volts):
    return 20 * math.log10(volts)


def p1db_doublet_dbv(ratio, n, temp_c):
    return dbv(model.p1db_doublet(n, temp_c, ratio))


def p1db_pair_dbv(n, temp_c):
    return dbv(model.p1db_reference(n, temp_c))


def hd3_doublet(amplitude, ratio, n, temp_c):
    return float(model.distortion_doublet(amplitude, n, temp_c, ratio)[1])


def hd3_pair(amplitude, n, temp_c):
    return float(model.distortion_reference(amplitude, n, temp_c)[1])


def intercept_dbv(test_dbv, hd3_dbc):
    """Single-tone third-order intercept extrapolated on a slope of two from one test level."""
    return test_dbv - hd3_dbc / 2


def two_tone_step_db():
    return 10 * math.log10(3)


def pair_amplitude_for_hd3(target_dbc, n, temp_c):
    return brentq(lambda a: hd3_pair(a, n, temp_c) - target_dbc, *HD3_BRACKET, xtol=1e-12)


def ratio_for_p1db(target_dbv, n=1.0, temp_c=BIPOLAR_C):
    return brentq(lambda ratio: p1db_doublet_dbv(ratio, n, temp_c) - target_dbv, *LOST_RATIO_BRACKET, xtol=1e-9)


def tail_mismatch_hd2(amplitude, mismatch, ratio, n, temp_c):
    """HD2 of the doublet when pair A's tail is larger than pair B's by the given fraction."""
    width = scale(n, temp_c)
    offset = math.log(ratio) / 2

    def transfer(v):
        u = np.asarray(v, dtype=float) / width
        return (1 + mismatch) * np.tanh(u + offset) + np.tanh(u - offset)

    return float(model.distortion(transfer, amplitude, width)[0])


def area_mismatch(step, ratio, n, temp_c):
    """Effective ratio and one pair's shift when one pair's area ratio is larger by step.

    The Gm of pairs offset by a1 and a2 is the matched doublet's Gm at the mean offset, moved
    along the input, so the effective ratio is the geometric mean of the two ratios.
    """
    effective = math.sqrt(ratio * (1 + step) * ratio)
    return effective / ratio - 1, offset_voltage(1 + step, n, temp_c)


# Section II
def dynamic_range_db(amplitude, density, bandwidth=1.0):
    return dbv(amplitude / density) - 10 * math.log10(bandwidth)


def dbm_of_dbv(level_dbv, load=LOAD_OHM):
    amplitude = 10 ** (level_dbv / 20)
    return 10 * math.log10(amplitude**2 / (2 * load) / 1e-3)


def amplitude_of_dbm(level_dbm, load=LOAD_OHM):
    return math.sqrt(2 * load * 1e-3 * 10 ** (level_dbm / 10))


# the bipolar cell at 300 K
def bipolar_figures():
    t, vt = BIPOLAR_C, model.thermal_voltage(BIPOLAR_C)
    optimum = optimum_ratio()
    test = 10 ** (TEST_DBV / 20)
    hd3_test = hd3_doublet(test, RATIO, 1.0, t)
    rise, rise_at, fall_at = gm_undulation(UNDULATING_RATIO, 1.0, t)
    lost_ratio = ratio_for_p1db(LOST_CASE_P1DB_DBV)
    effective_step, shift = area_mismatch(AREA_STEP, RATIO, 1.0, t)
    hd2_low, hd2_high = (tail_mismatch_hd2(a, TAIL_MISMATCH, RATIO, 1.0, t) for a in HD2_AMPLITUDES)
    pair_noise = input_noise([(1e-3, 1.0)], 1.0, t)
    parallel_noise = input_noise([(1e-3, 1.0), (1e-3, 1.0)], 1.0, t)
    doublet_noise = input_noise([(1e-3, UNDULATING_RATIO)] * 2, 1.0, t)
    range_1hz = dynamic_range_db(EXAMPLE_AMPLITUDE, EXAMPLE_DENSITY)

    figures = [
        Figure("dynamic_range_1hz", "dynamic range of 200 mV over 2 nV/rtHz in 1 Hz", "II", "dBc-Hz", "db",
               160.0, range_1hz),
        Figure("dynamic_range_band", "the same in 200 kHz", "II", "dB", "db", 107.0,
               dynamic_range_db(EXAMPLE_AMPLITUDE, EXAMPLE_DENSITY, EXAMPLE_BANDWIDTH)),
        Figure("dbm_of_0dbv", "power of a 0 dBV sine in 50 ohm", "II", "dBm", "db", 10.0, dbm_of_dbv(0.0)),
        Figure("amplitude_of_0dbm", "sine amplitude of 0 dBm in 50 ohm", "II (footnote)", "mV", "linear",
               316.2, 1e3 * amplitude_of_dbm(0.0)),
        Figure("two_tone_step", "two-tone intercept below the single-tone one", "II", "dB", "db", 4.77,
               two_tone_step_db()),
        Figure("pair_half_gm", "input at which a pair's Gm falls to half", "III", "mV", "linear", None,
               1e3 * pair_half_gm_input(1.0, t), "the value is lost in the text extraction"),
        Figure("pair_hd3_1pct", "sine amplitude at which a pair's HD3 is 1 %", "III", "mV", "linear", 18.0,
               1e3 * pair_amplitude_for_hd3(ONE_PERCENT_DBC, 1.0, t)),
        Figure("pair_hd3_1pct_cold", "the same at -55 C", "III", "mV", "linear", 13.0,
               1e3 * pair_amplitude_for_hd3(ONE_PERCENT_DBC, 1.0, COLD_C)),
        Figure("pair_noise_1ma", "input noise of a pair with a 1 mA tail", "III", "nV/rtHz", "linear", 0.93,
               1e9 * pair_noise),
        Figure("offset_4", "offset of each pair at A = 4", "IV", "mV", "linear", 36.0,
               1e3 * offset_voltage(UNDULATING_RATIO, 1.0, t), "the text says approximately 36 mVP"),
        Figure("gm_factor_4", "Gm factor 4A/(1+A)^2 at A = 4", "IV-A, (9)", "", "linear", 0.64,
               gm_factor(UNDULATING_RATIO)),
        Figure("optimum_ratio", "area ratio of zero Gm curvature, 2 + sqrt(3)", "IV-A, (16)", "", "linear", 3.732,
               optimum),
        Figure("offset_optimum", "offset of each pair at the optimum ratio", "IV-A", "mV", "linear", 34.043,
               1e3 * vt * math.log(optimum)),
        Figure("offset_15_4", "offset of each pair at A = 15/4", "IV-A", "mV", "linear", 34.17,
               1e3 * offset_voltage(RATIO, 1.0, t)),
        Figure("gm_factor_15_4", "Gm factor at A = 15/4", "IV-A", "", "linear", None, gm_factor(RATIO),
               "the text gives the factor at A = 4 only"),
        Figure("hd3_doublet_test", "doublet HD3 at -50 dBV, A = 15/4", "IV-A, Fig. 8", "dBc", "db", -110.0,
               hd3_test),
        Figure("p1db_doublet", "doublet 1-dB compression amplitude, A = 15/4", "IV-A, Fig. 8", "dBV", "db", -22.5,
               p1db_doublet_dbv(RATIO, 1.0, t)),
        Figure("hd3_pair_test", "pair HD3 at -50 dBV", "IV-A", "dBc", "db", -70.0, hd3_pair(test, 1.0, t)),
        Figure("p1db_pair", "pair 1-dB compression amplitude", "IV-A", "dBV", "db", -28.6, p1db_pair_dbv(1.0, t)),
        Figure("intercept_doublet", "doublet single-tone HD3 intercept from -50 dBV", "IV-A, (17)", "dBV", "db",
               5.0, intercept_dbv(TEST_DBV, hd3_test)),
        Figure("two_tone_doublet", "doublet two-tone intercept", "IV-A", "dBV", "db", 0.0,
               intercept_dbv(TEST_DBV, hd3_test) - two_tone_step_db(), "the text says about 0 dBVP"),
        Figure("undulation_4", "rise of Gm above Gm(0) at A = 4", "IV-A", "dB", "linear", 0.03, rise),
        Figure("undulation_4_at", "input of that rise", "IV-A", "mV", "linear", None, 1e3 * rise_at,
               "the value is lost in the text extraction"),
        Figure("undulation_4_fall", "input where Gm at A = 4 is down by as much", "IV-A", "mV", "linear", None,
               1e3 * fall_at, "the value is lost in the text extraction"),
        Figure("pair_at_fall", "a pair's Gm at that input", "IV-A", "dB", "linear", -1.957,
               pair_gm_db(fall_at, 1.0, t)),
        Figure("lost_ratio", "area ratio of the case with a -18 dBV compression", "IV-A", "", "linear", None,
               lost_ratio, "the ratio is lost in the text, so it is solved from the 1-dB amplitude"),
        Figure("intercept_lost", "HD3 intercept of that case", "IV-A", "dBV", "db", -12.5,
               intercept_dbv(TEST_DBV, hd3_doublet(test, lost_ratio, 1.0, t))),
        Figure("pair_noise_2ma", "input noise of two pairs with 1 mA tails each (A = 1)", "IV-B, (20)", "nV/rtHz",
               "linear", 0.654, 1e9 * parallel_noise),
        Figure("doublet_noise_4", "input noise of the doublet at A = 4, same tails", "IV-B", "nV/rtHz", "linear",
               0.817, 1e9 * doublet_noise),
        Figure("noise_penalty_4", "noise penalty (1+A)/(2 sqrt A) at A = 4", "IV-B", "dB", "db", 1.94,
               dbv(noise_penalty(UNDULATING_RATIO))),
        Figure("noise_penalty_15_4", "noise penalty at A = 15/4", "IV-B", "dB", "db", None,
               dbv(noise_penalty(RATIO)), "the text gives the penalty at A = 4 only"),
        Figure("area_step_ratio", "change of the effective ratio for 2 % more area in one pair", "IV-C", "%",
               "linear", 1.0, 100 * effective_step),
        Figure("area_step_shift", "shift of that pair along the input", "IV-C", "mV", "linear", 0.5, 1e3 * shift),
        Figure("hd2_tail", "doublet HD2 at 1 mV with tails 1 % apart", "IV-C", "dBc", "db", -91.0, hd2_low),
        Figure("hd2_tail_slope", "rise of that HD2 per dB of amplitude, 1 to 10 mV", "IV-C", "dB/dB", "linear",
               1.0, (hd2_high - hd2_low) / dbv(HD2_AMPLITUDES[1] / HD2_AMPLITUDES[0])),
        Figure("hd3_doublet_10mv", "doublet HD3 at 10 mV, A = 15/4", "(none)", "dBc", "db", None,
               hd3_doublet(SPEC_AMPLITUDE, RATIO, 1.0, t), "the specification's amplitude, not in the text"),
        Figure("hd3_pair_10mv", "pair HD3 at 10 mV", "(none)", "dBc", "db", None, hd3_pair(SPEC_AMPLITUDE, 1.0, t),
               "the specification's amplitude, not in the text"),
    ]
    return figures


def difference(figure_kind, paper, value):
    """Difference of value from paper: in dB for dB figures, else relative; None where either is missing."""
    if paper is None or value is None:
        return None
    if figure_kind == "db":
        return value - paper
    if paper == 0:
        return value - paper
    return value / paper - 1


def differs(figure_kind, paper, value):
    gap = difference(figure_kind, paper, value)
    if gap is None:
        return False
    if figure_kind == "db":
        return abs(gap) > TEN_PERCENT_DB
    return abs(gap) > 0.1


# The causes of the differences that the runs of this study show
BIPOLAR_CAUSES = {
    "hd3_doublet_test": "Near A = 2 + sqrt(3) the small-signal HD3 falls into a notch, so at -50 dBV it swings "
                        "with the ratio (-109 dBc at A = 3.70, -128 dBc at 3.74 in this model). The paper's "
                        "figure came from a simulation of transistors, not from the ideal tanh sum.",
    "intercept_doublet": "It follows the doublet's HD3 at -50 dBV, which sits in the notch.",
    "two_tone_doublet": "It follows the doublet's HD3 at -50 dBV, which sits in the notch.",
}

MOS_CAUSES = {
    "offset": "The MOS doublet's offset is n UT ln A, so it scales with n and with the absolute temperature.",
    "p1db_doublet": "Amplitudes scale with n UT, which is n times larger than VT at 300 K and follows the "
                    "corner's temperature.",
    "p1db_pair": "Amplitudes scale with n UT, which is n times larger than VT at 300 K and follows the "
                 "corner's temperature.",
    "hd3_doublet_test": "The input is a smaller fraction of n UT than of VT, and the notch near the optimum "
                        "ratio makes the small-signal HD3 swing.",
    "hd3_pair_test": "HD3 of a pair rises with the square of the amplitude over n UT, so a larger n UT lowers it.",
    "intercept_doublet": "The intercept scales with n UT and follows the HD3 at -50 dBV.",
}

MEASURED_CAUSES = {
    "hd3_doublet_test": "The kit's slope factor rises with current, which the constant-n recomputation leaves "
                        "out, as at 10 mV.",
    "intercept_doublet": "It follows the doublet's HD3 at -50 dBV, which the slope factor's change with current "
                         "sets.",
    "noise_penalty": "The measured excess counts each tail's own noise, which reaches the output through "
                     "(A - 1)/(A + 1), while the recomputed penalty counts only the pairs' shot noise.",
    "hd3_doublet_10mv": "The kit's slope factor rises with current, which the constant-n recomputation leaves "
                        "out. With n varying as measured at 0.5 and 2 times the unit current the model comes "
                        "within a few dB of the cell.",
}


# the MOS doublet at each corner
MEASURED = {
    "gm_factor": ("dc", "post.log", "gm_ratio"),
    "noise_penalty": ("noise", "post.log", "noise_excess_db"),
    "p1db_doublet": ("sig", "post.log", "p1db_dbv"),
    "p1db_pair": ("sig", "post.log", "p1db_ref_dbv"),
    "hd3_doublet_10mv": ("sig", "post.log", "hd3_dbc"),
    "hd3_pair_10mv": ("sig", "post.log", "hd3_ref_10mv_dbc"),
}
# Only the long form of the sig testbench records the tutorial's -50 dBV test level
MEASURED_LONG = {
    "hd3_doublet_test": "hd3_dbl_m50dbv_dbc",
    "hd3_pair_test": "hd3_ref_m50dbv_dbc",
}
SLOPES = ("unit_slope_low", "unit_slope", "unit_slope_high")


def read_corner(spec, long_run, corner):
    """The unit finger's slope factors and the measured figures of one corner of a whole run and the long run."""
    values = {}
    for name in SLOPES:
        values[name] = read_figure(Path(spec) / "dc" / corner / "run.log", name)
        if values[name] <= 0:
            raise StudyError(f"{spec}/dc/{corner}/run.log: {name} must be positive, got {values[name]:g}")
    for key, (bench, log, name) in MEASURED.items():
        values[key] = read_figure(Path(spec) / bench / corner / log, name)
    folder = long_folder(long_run, "sig", corner)
    for key, name in MEASURED_LONG.items():
        values[key] = read_figure(folder / "post.log", name)
    return values


@dataclass
class CornerStudy:
    name: str
    temp_c: float
    n: float
    beta: float
    rows: list


def mos_rows(n, beta, temp_c, measured, bipolar):
    test = 10 ** (TEST_DBV / 20)
    hd3_test = hd3_doublet(test, RATIO, n, temp_c)
    varying = float(model.distortion_varying_doublet(SPEC_AMPLITUDE, n, beta, temp_c)[1])
    varying_test = float(model.distortion_varying_doublet(test, n, beta, temp_c)[1])
    bipolar = {figure.key: figure for figure in bipolar}

    def row(key, title, unit, kind, bipolar_key, value, measured_value=None, note=""):
        source = bipolar[bipolar_key]
        return (key, title, unit, kind, source.recomputed, source.paper, value, measured_value, note)

    return [
        row("offset", "offset of each pair", "mV", "linear", "offset_15_4",
            1e3 * offset_voltage(RATIO, n, temp_c), None, "no bench sees one pair of the cell alone"),
        row("gm_factor", "Gm factor (gm_ratio)", "", "linear", "gm_factor_15_4", gm_factor(RATIO, n, temp_c),
            measured["gm_factor"]),
        row("noise_penalty", "noise penalty (noise_excess_db)", "dB", "db", "noise_penalty_15_4",
            dbv(noise_penalty(RATIO)), measured["noise_penalty"]),
        row("p1db_doublet", "doublet 1-dB amplitude (p1db_dbv)", "dBV", "db", "p1db_doublet",
            p1db_doublet_dbv(RATIO, n, temp_c), measured["p1db_doublet"]),
        row("p1db_pair", "reference pair 1-dB amplitude", "dBV", "db", "p1db_pair", p1db_pair_dbv(n, temp_c),
            measured["p1db_pair"]),
        row("hd3_doublet_test", "doublet HD3 at -50 dBV", "dBc", "db", "hd3_doublet_test", hd3_test,
            measured["hd3_doublet_test"], f"long form; {varying_test:.1f} dBc with n varying as measured"),
        row("hd3_pair_test", "reference pair HD3 at -50 dBV", "dBc", "db", "hd3_pair_test",
            hd3_pair(test, n, temp_c), measured["hd3_pair_test"], "long form"),
        row("intercept_doublet", "doublet HD3 intercept from -50 dBV", "dBV", "db", "intercept_doublet",
            intercept_dbv(TEST_DBV, hd3_test), intercept_dbv(TEST_DBV, measured["hd3_doublet_test"]),
            "from the long form's HD3"),
        row("hd3_doublet_10mv", "doublet HD3 at 10 mV (hd3_dbc)", "dBc", "db", "hd3_doublet_10mv",
            hd3_doublet(SPEC_AMPLITUDE, RATIO, n, temp_c), measured["hd3_doublet_10mv"],
            f"{varying:.1f} dBc with n varying as measured"),
        row("hd3_pair_10mv", "reference pair HD3 at 10 mV", "dBc", "db", "hd3_pair_10mv",
            hd3_pair(SPEC_AMPLITUDE, n, temp_c), measured["hd3_pair_10mv"]),
    ]


def study_corners(root, run_folder, long_run, bipolar, config=CONFIG):
    try:
        corners = read_config(Path(root) / config, root).corners
    except DatasheetError as error:
        raise StudyError(str(error)) from error
    spec = Path(run_folder) / "spec"
    studies = []
    for corner in corners:
        print(f"study: reading corner {corner.name}", file=sys.stderr)
        measured = read_corner(spec, long_run, corner.name)
        n = measured["unit_slope"]
        beta = model.fit_beta(measured["unit_slope_low"], measured["unit_slope_high"])
        rows = mos_rows(n, beta, corner.temp, measured, bipolar)
        studies.append(CornerStudy(corner.name, corner.temp, n, beta, rows))
    return studies


# report
def number(value, unit):
    if value is None:
        return "—"
    if unit in ("dBc", "dBV", "dB", "dBm", "dBc-Hz"):
        return f"{value:.2f}"
    return f"{value:.4g}"


def gap_text(kind, gap):
    if gap is None:
        return "—"
    return f"{gap:+.2f} dB" if kind == "db" else f"{100 * gap:+.1f} %"


def bipolar_table(figures):
    lines = ["| figure | section | unit | paper | recomputed | difference |", "|---|---|---|---|---|---|"]
    for figure in figures:
        paper = number(figure.paper, figure.unit)
        if figure.note:
            paper = f"{paper} ({figure.note})"
        gap = difference(figure.kind, figure.paper, figure.recomputed)
        lines.append(f"| {figure.title} | {figure.section} | {figure.unit} | {paper} | "
                     f"{number(figure.recomputed, figure.unit)} | {gap_text(figure.kind, gap)} |")
    return lines


def corner_table(study):
    lines = ["| figure | unit | paper | bipolar, recomputed | MOS, recomputed | measured | note |",
             "|---|---|---|---|---|---|---|"]
    for key, title, unit, kind, bipolar, paper, value, measured, note in study.rows:
        shown = "not measured" if measured is None else number(measured, unit)
        lines.append(f"| {title} | {unit} | {number(paper, unit)} | {number(bipolar, unit)} | "
                     f"{number(value, unit)} | {shown} | {note} |")
    return lines


def span(values, unit):
    low, high = min(values), max(values)
    return number(low, unit) if low == high else f"{number(low, unit)} to {number(high, unit)}"


def gap_span(kind, gaps):
    low, high = min(gaps), max(gaps)
    return gap_text(kind, low) if low == high else f"{gap_text(kind, low)} to {gap_text(kind, high)}"


def difference_lines(figures, studies):
    lines = []
    for figure in figures:
        if differs(figure.kind, figure.paper, figure.recomputed):
            gap = gap_text(figure.kind, difference(figure.kind, figure.paper, figure.recomputed))
            cause = BIPOLAR_CAUSES.get(figure.key, "The cause is not established.")
            lines.append(f"- Bipolar, {figure.title}: {number(figure.recomputed, figure.unit)} against "
                         f"{number(figure.paper, figure.unit)} {figure.unit} ({gap}). {cause}")

    # group the MOS differences by figure over the corners
    for against, causes in (("paper", MOS_CAUSES), ("measured", MEASURED_CAUSES)):
        found = {}
        for study in studies:
            for key, title, unit, kind, _, paper, value, measured, _ in study.rows:
                pair = (paper, value) if against == "paper" else (value, measured)
                if differs(kind, *pair):
                    entry = found.setdefault(key, (title, unit, kind, [], [], [], []))
                    entry[3].append(study.name)
                    entry[4].append(value)
                    entry[5].append(pair[0] if against == "paper" else measured)
                    entry[6].append(difference(kind, *pair))
        for key, (title, unit, kind, corners, values, others, gaps) in found.items():
            cause = causes.get(key, "The cause is not established.")
            where = ", ".join(corners)
            if against == "paper":
                lines.append(f"- MOS, {title}: recomputed {span(values, unit)} {unit} at {where}, against the "
                             f"paper's {number(others[0], unit)} ({gap_span(kind, gaps)}). {cause}")
            else:
                lines.append(f"- MOS, {title}: measured {span(others, unit)} {unit} at {where}, against the "
                             f"recomputed {span(values, unit)} ({gap_span(kind, gaps)}). {cause}")
    return lines


NOT_RECOMPUTED = [
    "Section III, the cell of 25 pairs (Figs. 1 to 4): its Gm 10.85 dB below a pair, flat within 0.15 dB up to "
    "137.5 mVP, its 1-dB compression at 13.3 dBVP, its ripple under 0.04 dB, its 28 dB gain range and its HD3 "
    "100 dB below the fundamental. It is not the doublet, and the text extraction lost its offsets and part of "
    "its tail currents.",
    "Section III, the ripple and gain expressions (5) and (6): the text extraction lost both.",
    "Section IV-A, Fig. 6 and Fig. 7 (HD3 against A at 1, 5 and 25 mV): the text gives no values from them.",
    "Section IV-B, Table I (dynamic range improvements): the text extraction lost its values.",
    "Sections IV-D and IV-E, the hybrid and series-connected doublets (emitter resistors of 138 to 193 ohm, "
    "ripples of 0.007 to 0.057 dB and 0.0015 dB, noise of 1.83 to 2.06 nV/rtHz, compression at 20.9 and "
    "11.2 dBVP, intercept at 0.8 dBVP, 1.46 dB more noise, HD3 under -120 dBc up to -40 dBVP, and the 160 mVP "
    "offset): those cells have emitter resistors, a split current source or series-connected pairs, which the "
    "project's doublet does not have.",
]


def write_report(figures, studies, run, long_run, out):
    lines = [
        "# The tutorial recomputed",
        "",
        "<!-- Generated by python -m kritanh.study.paper (make study); do not edit by hand. -->",
        "",
        "This page recomputes the doublet figures of \"The Multi-tanh Principle: A Tutorial Overview\" "
        "(Sections II to IV) in code, once for the bipolar cell with VT at 300 K and once for the project's "
        "MOS doublet, where n UT takes the place of VT. No figure here is a pass mark. The recomputation is the "
        "sum-of-tanh model of `kritanh/analysis/model.py`, with every device's shot noise for the noise figures, "
        "and `kritanh/study/paper.py` holds it.",
        "",
        f"The measured figures come from `{run.command}` at commit {run.commit}, whose logs the study reads. "
        "At each corner n is the slope factor of a unit finger at its share of the nominal tail "
        "(`unit_slope` of the dc testbench), at the corner's temperature. HD3 at the tutorial's -50 dBV test "
        f"level comes from the long form of the sig testbench, `{long_run.command}` at commit {long_run.commit}, "
        "because the short form that CI runs starts at 10 mV. Where no testbench measures a figure, the "
        "table says so.",
        "",
        "A figure differs when its amplitude differs by more than 10 %, which is "
        f"{TEN_PERCENT_DB:.2f} dB for the figures given in dB.",
        "",
        "## The bipolar doublet at 300 K",
        "",
    ]
    lines += bipolar_table(figures)
    lines += ["", "## The MOS doublet", ""]
    lines.append("The area ratio of zero Gm curvature does not depend on n, because n UT scales the whole input "
                 "axis, so the MOS doublet has the same optimum as the bipolar one. Its figures at every corner "
                 "of `signoff/doublet.toml` follow.")
    for study in studies:
        lines += ["", f"### {study.name}", "",
                  f"n = {study.n:.4f} at {study.temp_c:g} C, rising by {study.beta:.4f} per e-fold of current.",
                  ""]
        lines += corner_table(study)
    lines += ["", "## Differences of more than 10 %", ""]
    lines += difference_lines(figures, studies) or ["None."]
    lines += ["", "## Figures not recomputed", ""]
    lines += [f"- {text}" for text in NOT_RECOMPUTED]
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kritanh.study.paper", description=USAGE)
    parser.add_argument("--root", default=".", help="project root (default .)")
    parser.add_argument("--run", default=RUN, help=f"whole signoff run of {CONFIG} (default {RUN})")
    parser.add_argument("--long", default=LONG_RUN, help=f"long testbench run (default {LONG_RUN})")
    parser.add_argument("--out", default=OUT, help=f"report to write (default {OUT})")
    args = parser.parse_args(argv)
    try:
        print("study: recomputing the bipolar figures", file=sys.stderr)
        figures = bipolar_figures()
        run = read_run(args.run, "whole signoff run")
        long_run = read_run(args.long, "long testbench run")
        studies = study_corners(args.root, args.run, long_run, figures)
        write_report(figures, studies, run, long_run, args.out)
    except (StudyError, CheckError, DatasheetError, model.ModelError) as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 2
    print(f"study: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
