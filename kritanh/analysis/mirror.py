# Current mirror ratio error

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

SWEEP_NAME = "v-sweep"
EDGE_TOLERANCE = 1e-9
MIN_WINDOW_SAMPLES = 10


class MirrorPostError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    path: Path
    names: list[str]
    volts: list[float]
    currents: list[list[float]]


@dataclass(frozen=True)
class RatioError:
    magnitude_pct: float
    signed_pct: float
    output: int
    volts: float
    samples: int


def read_sweep(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MirrorPostError(f"{path}: cannot read ({error.strerror})") from None

    # check the header
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MirrorPostError(f"{path}: file is empty")
    header_line, header = lines[0]
    if header[0] != SWEEP_NAME:
        raise MirrorPostError(
            f"{path}: line {header_line}: header must start with {SWEEP_NAME}, found {header[0]!r}"
        )
    if len(header) < 2:
        raise MirrorPostError(f"{path}: line {header_line}: header names no current column")

    # parse the rows
    volts = []
    currents = [[] for _ in header[1:]]
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MirrorPostError(
                f"{path}: line {number}: {len(fields)} fields, header has {len(header)}"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MirrorPostError(f"{path}: line {number}: non-numeric field in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MirrorPostError(f"{path}: line {number}: non-finite value in {' '.join(fields)!r}")
        volts.append(values[0])
        for column, value in zip(currents, values[1:]):
            column.append(value)

    if not volts:
        raise MirrorPostError(f"{path}: no data rows after the header")
    return Sweep(path, header[1:], volts, currents)


def ratio_error(sweep, iin, ratios, low, high):
    path = sweep.path

    # check the request
    if not (math.isfinite(iin) and iin > 0):
        raise MirrorPostError(f"{path}: reference current must be positive, got {iin}")
    if not ratios or not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise MirrorPostError(f"{path}: ratios must be positive, got {ratios}")
    if not (math.isfinite(low) and math.isfinite(high) and high > low):
        raise MirrorPostError(f"{path}: empty window {low} V to {high} V")
    if len(sweep.currents) != len(ratios):
        raise MirrorPostError(
            f"{path}: {len(sweep.currents)} current columns ({' '.join(sweep.names)}) "
            f"for {len(ratios)} ratios"
        )

    # check the sweep
    for index in range(1, len(sweep.volts)):
        if sweep.volts[index] <= sweep.volts[index - 1]:
            raise MirrorPostError(
                f"{path}: sweep is not strictly increasing at {sweep.volts[index]} V (row {index + 1})"
            )
    if sweep.volts[0] > low + EDGE_TOLERANCE:
        raise MirrorPostError(f"{path}: sweep starts at {sweep.volts[0]} V, above the window's {low} V")
    if sweep.volts[-1] < high - EDGE_TOLERANCE:
        raise MirrorPostError(f"{path}: sweep stops at {sweep.volts[-1]} V, below the window's {high} V")
    inside = [
        index
        for index, volts in enumerate(sweep.volts)
        if low - EDGE_TOLERANCE <= volts <= high + EDGE_TOLERANCE
    ]
    if len(inside) < MIN_WINDOW_SAMPLES:
        raise MirrorPostError(
            f"{path}: {len(inside)} samples from {low} V to {high} V, at least {MIN_WINDOW_SAMPLES} needed"
        )

    # find the worst output and sample
    worst = None
    for index in inside:
        for output, (column, ratio) in enumerate(zip(sweep.currents, ratios), 1):
            signed = (column[index] / (ratio * iin) - 1) * 100
            if worst is None or abs(signed) > worst.magnitude_pct:
                worst = RatioError(abs(signed), signed, output, sweep.volts[index], len(inside))
    return worst


def supply_from_env(environ=None):
    environ = os.environ if environ is None else environ
    text = environ.get("SIGNOFF_VDD")
    if text is None:
        raise MirrorPostError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MirrorPostError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise MirrorPostError(f"SIGNOFF_VDD must be a positive voltage, got {text!r}")
    return vdd


def resolve_path(name, environ=None):
    environ = os.environ if environ is None else environ
    path = Path(name)
    run_folder = environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and run_folder:
        path = Path(run_folder) / path
    return path


def parse_args(argv):
    parser = argparse.ArgumentParser(
        prog="python -m kritanh.analysis.mirror",
        description=(
            "Print the worst ratio error of a current mirror from an ngspice wrdata file "
            "(header v-sweep then one current per output). The supply is read from SIGNOFF_VDD."
        ),
    )
    parser.add_argument(
        "path",
        help="wrdata file; a relative path is taken inside $SIGNOFF_DIR when that is set, "
        "else inside the current folder",
    )
    parser.add_argument("--iin", type=float, required=True, help="reference current in A")
    parser.add_argument(
        "--ratios", type=float, nargs="+", required=True, help="ratio of each output column, in column order"
    )
    parser.add_argument("--low", type=float, required=True, help="low end of the judged window in V")
    parser.add_argument(
        "--high-below-vdd",
        type=float,
        required=True,
        help="the judged window ends this many volts below the supply",
    )
    parser.add_argument("--name", default="ratio_error_pct", help="name of the printed figure")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        vdd = supply_from_env()
        sweep = read_sweep(resolve_path(args.path))
        worst = ratio_error(sweep, args.iin, args.ratios, args.low, vdd - args.high_below_vdd)
    except MirrorPostError as error:
        print(f"mirror: error: {error}", file=sys.stderr)
        return 2

    # print the figure, then the worst point for the log
    print(f"{args.name} = {worst.magnitude_pct:.6g}")
    print(f"ratio_error_signed_pct = {worst.signed_pct:.6g}")
    print(f"worst_output = {worst.output}")
    print(f"worst_v = {worst.volts:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
