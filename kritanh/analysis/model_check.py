# Sum-of-tanh model against the extracted simulation

import argparse
import math
import re
import sys
from pathlib import Path

from . import model

CORNER = "tt"
TEMP_C = 27.0

# figures of the sign-off run and the log each one is printed in
SOURCES = {
    "gm_ratio": ("dc", "post.log"),
    "range_1db_ratio": ("dc", "post.log"),
    "unit_slope": ("dc", "run.log"),
    "unit_slope_low": ("dc", "run.log"),
    "unit_slope_high": ("dc", "run.log"),
    "hd3_dbc": ("sig", "post.log"),
    "hd3_ref_10mv_dbc": ("sig", "post.log"),
    "hd3_dbl_50mv_dbc": ("sig", "post.log"),
    "gm_per_tail_us_ua": ("bias", "post.log"),
}

# Gm per tail current of the doublet by hand, 4A/(1+A)^2 / (n UT), from the measured n
HAND_TOLERANCE = 0.02


class CheckError(Exception):
    pass


def read_figure(path, name):
    if not path.is_file():
        raise CheckError(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot be read ({error})") from error

    # take the last line that prints the name
    found = None
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            found = match.group(1)
    if found is None:
        raise CheckError(f"{path}: no line prints {name}")
    try:
        value = float(found)
    except ValueError as error:
        raise CheckError(f"{path}: {name} is not a number ({found!r})") from error
    if not math.isfinite(value):
        raise CheckError(f"{path}: {name} is not finite ({found})")
    return value


def read_run(folders, corner=CORNER):
    # take each bench from the first folder that holds it
    folders = [Path(folder) for folder in folders]
    figures = {}
    for name, (bench, log) in SOURCES.items():
        holders = [folder for folder in folders if (folder / bench / corner).is_dir()]
        if not holders:
            raise CheckError(f"no run of bench {bench} at {corner} under {', '.join(map(str, folders))}")
        figures[name] = read_figure(holders[0] / bench / corner / log, name)
    return figures


def check(simulated, temp_c=TEMP_C):
    # model with n from the unit finger at its share of the tail
    slope = simulated["unit_slope"]
    modelled = model.model_figures(slope, temp_c)
    rows = model.compare(simulated, modelled)

    # hand value of Gm per tail current
    hand = model.gm_ratio(slope, temp_c) / (slope * model.thermal_voltage(temp_c))
    measured = simulated["gm_per_tail_us_ua"]
    difference = measured / hand - 1
    rows.append(("gm_per_tail_us_ua", measured, hand, difference, HAND_TOLERANCE,
                 abs(difference) <= HAND_TOLERANCE))

    # the same cells with n varying as measured at 0.5 and 2 times that current
    beta = model.fit_beta(simulated["unit_slope_low"], simulated["unit_slope_high"])
    varying = model.model_figures(slope, temp_c, beta=beta)
    return slope, beta, rows, varying


def report(slope, beta, rows, varying):
    lines = [
        f"model: n = {slope:.4f} from the unit finger at tt, beta = {beta:.4f} per e-fold of current",
        "model: figure, simulated, modelled, difference, tolerance, result",
    ]
    for name, simulated, modelled, difference, tolerance, passed in rows:
        verdict = "recorded only" if passed is None else ("pass" if passed else "FAIL")
        lines.append(f"model: {name} {simulated:.5g} {modelled:.5g} {difference:+.4g} "
                     f"{tolerance if tolerance is not None else '-'} {verdict}")
    lines.append(f"model: doublet HD3 at 10 mV with n varying as measured {varying['model_varying_hd3_dbl_10mv_dbc']:.2f} dBc")
    lines.append(f"model: doublet HD3 at 50 mV with n varying as measured {varying['model_varying_hd3_dbl_50mv_dbc']:.2f} dBc")
    lines.append(f"model: reference HD3 at 10 mV with n varying as measured {varying['model_varying_hd3_ref_10mv_dbc']:.2f} dBc")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kritanh.analysis.model_check")
    parser.add_argument("folders", nargs="*", default=["build/signoff/doublet/spec"],
                        help="spec folders of signoff runs of signoff/doublet.toml")
    args = parser.parse_args(argv)
    try:
        simulated = read_run(args.folders)
        slope, beta, rows, varying = check(simulated)
    except (CheckError, model.ModelError) as error:
        print(f"model_check: error: {error}", file=sys.stderr)
        return 2
    for line in report(slope, beta, rows, varying):
        print(line)
    failed = [row[0] for row in rows if row[5] is False]
    if failed:
        print(f"model_check: the model and the extracted cells differ in {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
