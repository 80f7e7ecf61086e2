# DC testbench post-processing

import math
import os
import sys
from pathlib import Path

import numpy as np

from .runs import print_figures

HEADER = ["v-sweep", "idbl", "iref"]
MIN_POINTS = 101
STEP_TOLERANCE = 1e-6
ZERO_TOLERANCE = 1e-3
LIMIT_1DB = 10 ** (-1 / 20)

FIGURES = ["gm_ratio", "vos_mv", "vos_signed_mv", "range_1db_ratio"]
LOG_FIGURES = ["gm0_dbl_us", "gm0_ref_us", "range_1db_dbl_mv", "range_1db_ref_mv"]


class DcPostError(Exception):
    pass


def read_sweep(path):
    path = Path(path)

    # read the file
    if not path.is_file():
        raise DcPostError(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DcPostError(f"{path}: cannot be read ({error})") from error
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise DcPostError(f"{path}: file is empty")

    # check the header
    names = lines[0].split()
    if names != HEADER:
        raise DcPostError(
            f"{path}: header names {' '.join(names) or 'nothing'}, "
            f"expected {' '.join(HEADER)}"
        )

    # parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(HEADER):
            raise DcPostError(
                f"{path}: line {number} has {len(fields)} fields, expected {len(HEADER)}"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise DcPostError(f"{path}: line {number} is not numeric ({line.strip()})") from error
        if not all(math.isfinite(value) for value in values):
            raise DcPostError(f"{path}: line {number} holds a non-finite value ({line.strip()})")
        rows.append(values)
    if not rows:
        raise DcPostError(f"{path}: no data rows after the header")

    table = np.array(rows)
    return table[:, 0], table[:, 1], table[:, 2]


def check_grid(v, idbl, iref, source):
    if v.ndim != 1 or v.shape != idbl.shape or v.shape != iref.shape:
        raise DcPostError(f"{source}: v-sweep, idbl and iref differ in shape")
    if v.size < MIN_POINTS:
        raise DcPostError(f"{source}: {v.size} points, at least {MIN_POINTS} are needed")
    for name, values in (("v-sweep", v), ("idbl", idbl), ("iref", iref)):
        if not np.all(np.isfinite(values)):
            raise DcPostError(f"{source}: {name} holds a non-finite value")

    # check the step
    steps = np.diff(v)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise DcPostError(
            f"{source}: v-sweep is not strictly increasing at {v[index + 1]:.6g} V"
        )
    step = (v[-1] - v[0]) / (v.size - 1)
    deviation = np.max(np.abs(steps - step)) / step
    if deviation > STEP_TOLERANCE:
        raise DcPostError(
            f"{source}: v-sweep step is not uniform "
            f"({deviation:.3g} relative, limit {STEP_TOLERANCE:g})"
        )

    # find the zero sample
    zero = int(np.argmin(np.abs(v)))
    if abs(v[zero]) > ZERO_TOLERANCE * step:
        raise DcPostError(
            f"{source}: no sample at zero input (nearest is {v[zero]:.6g} V)"
        )
    return zero


def find_offset(v, idbl, source):
    # collect sign changes across the nonzero samples
    nonzero = np.flatnonzero(idbl != 0.0)
    crossings = []
    for left, right in zip(nonzero[:-1], nonzero[1:]):
        if np.sign(idbl[left]) == np.sign(idbl[right]):
            continue
        if right == left + 1:
            crossings.append(v[left] - idbl[left] * (v[right] - v[left]) / (idbl[right] - idbl[left]))
        elif right == left + 2:
            crossings.append(v[left + 1])
        else:
            raise DcPostError(
                f"{source}: idbl is exactly zero over {right - left - 1} samples "
                f"from {v[left + 1]:.6g} V, so the crossing is undecided"
            )
    if len(crossings) != 1:
        raise DcPostError(
            f"{source}: idbl has {len(crossings)} sign changes, exactly 1 is needed"
        )
    return crossings[0]


def find_1db_span(v, gm, zero, name, source):
    limit = gm[zero] * LIMIT_1DB
    edges = []
    for side, direction, indices in (
        ("negative", -1, range(zero - 1, -1, -1)),
        ("positive", 1, range(zero + 1, v.size)),
    ):
        # walk out to the first sample below the limit
        for index in indices:
            if gm[index] < limit:
                inner = index - direction
                fraction = (gm[inner] - limit) / (gm[inner] - gm[index])
                edges.append(v[inner] + fraction * (v[index] - v[inner]))
                break
        else:
            raise DcPostError(
                f"{source}: Gm of {name} stays above its 1 dB limit "
                f"out to the {side} end of the sweep"
            )
    return edges[1] - edges[0]


def analyse(v, idbl, iref, source="sweep"):
    v = np.asarray(v, dtype=float)
    idbl = np.asarray(idbl, dtype=float)
    iref = np.asarray(iref, dtype=float)
    zero = check_grid(v, idbl, iref, source)

    # differentiate the transfers
    gm_dbl = np.gradient(idbl, v)
    gm_ref = np.gradient(iref, v)
    for name, gm in (("idbl", gm_dbl), ("iref", gm_ref)):
        if not gm[zero] > 0:
            raise DcPostError(
                f"{source}: Gm of {name} at zero input is {gm[zero]:.6g} S, it must be positive"
            )

    offset = find_offset(v, idbl, source)
    span_dbl = find_1db_span(v, gm_dbl, zero, "idbl", source)
    span_ref = find_1db_span(v, gm_ref, zero, "iref", source)

    figures = {
        "gm_ratio": gm_dbl[zero] / gm_ref[zero],
        "vos_mv": abs(offset) * 1e3,
        "vos_signed_mv": offset * 1e3,
        "range_1db_ratio": span_dbl / span_ref,
        "gm0_dbl_us": gm_dbl[zero] * 1e6,
        "gm0_ref_us": gm_ref[zero] * 1e6,
        "range_1db_dbl_mv": span_dbl * 1e3,
        "range_1db_ref_mv": span_ref * 1e3,
    }
    figures = {name: float(value) for name, value in figures.items()}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DcPostError(f"{source}: {name} is not finite")
    return figures


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    try:
        # pick the input
        if len(argv) > 1:
            raise DcPostError(f"expected at most one path, got {len(argv)}")
        if argv:
            path = Path(argv[0])
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "dc.txt"
        else:
            raise DcPostError("no path given and SIGNOFF_DIR is not set")

        v, idbl, iref = read_sweep(path)
        figures = analyse(v, idbl, iref, source=str(path))
    except DcPostError as error:
        print(f"dc: error: {error}", file=sys.stderr)
        return 2

    # print only once every figure is known
    print_figures(figures, FIGURES + LOG_FIGURES)
    return 0


if __name__ == "__main__":
    sys.exit(main())
