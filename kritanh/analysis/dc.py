# DC testbench post-processing

import math
import os
import sys
from pathlib import Path

import numpy as np

from .runs import figure_lines, read_columns, run_post

USAGE = """usage: python -m kritanh.analysis.dc [DC_TXT]

Reads the dc testbench's sweep (dc.txt, with start.txt beside it) and prints its
figures. Without a path it reads dc.txt in $SIGNOFF_DIR.
"""

HEADER = ["v-sweep", "idbl", "iref", "sdbl", "sref"]
START_HEADER = ["time", "sdbl", "sref"]
START_NAME = "start.txt"
MIN_POINTS = 101
STEP_TOLERANCE = 1e-6
ZERO_TOLERANCE = 1e-3
LIMIT_1DB = 10 ** (-1 / 20)
TAIL_TOLERANCE = 0.01
START_END = 30e-6

FIGURES = ["gm_ratio", "vos_mv", "vos_signed_mv", "range_1db_ratio"]
LOG_FIGURES = [
    "gm0_dbl_us", "gm0_ref_us", "range_1db_dbl_mv", "range_1db_ref_mv",
    "tail_dbl_ua", "tail_ref_ua", "tail_dev_dbl_pct", "tail_dev_ref_pct",
    "tail_start_dev_dbl_pct", "tail_start_dev_ref_pct",
]
CELLS = ["sdbl", "sref"]


class DcPostError(Exception):
    pass


def read_table(path, header):
    return read_columns(path, header, DcPostError)


def read_sweep(path):
    table = read_table(path, HEADER)
    return tuple(table[:, column] for column in range(len(HEADER)))


def read_start(path):
    table = read_table(path, START_HEADER)
    time = table[:, 0]

    # check the time axis
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise DcPostError(
            f"{path}: time is not strictly increasing at line {index + 3} ({time[index + 1]:.6g} s)"
        )
    if time[-1] < START_END:
        raise DcPostError(
            f"{path}: record ends at {time[-1] * 1e6:.6g} us, it must reach {START_END * 1e6:.6g} us"
        )

    # take the last sample as the started state
    start = (float(table[-1, 1]), float(table[-1, 2]))
    for name, value in zip(CELLS, start):
        if not value > 0:
            raise DcPostError(f"{path}: final {name} is {value:.6g} A, it must be positive")
    return start


def check_grid(v, columns, source):
    if v.ndim != 1 or any(values.shape != v.shape for values in columns.values()):
        raise DcPostError(f"{source}: {', '.join(HEADER[:-1])} and {HEADER[-1]} differ in shape")
    if v.size < MIN_POINTS:
        raise DcPostError(f"{source}: {v.size} points, at least {MIN_POINTS} are needed")
    for name, values in [("v-sweep", v), *columns.items()]:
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


def check_tails(v, tails, start, zero, source):
    for name, value in zip(CELLS, start):
        if not (math.isfinite(value) and value > 0):
            raise DcPostError(f"{source}: started {name} is {value:.6g} A, it must be positive")
    for name, sums in tails.items():
        if not sums[zero] > 0:
            raise DcPostError(
                f"{source}: tail sum {name} at zero input is {sums[zero]:.6g} A, it must be positive"
            )

    # measure each departure
    sweep = {}
    started = {}
    for (name, sums), value in zip(tails.items(), start):
        departure = np.abs(sums / sums[zero] - 1)
        worst = int(np.argmax(departure))
        sweep[name] = (float(departure[worst]), float(v[worst]))
        started[name] = float(sums[zero] / value - 1)

    # report the worse cell of each check
    name = max(CELLS, key=lambda cell: sweep[cell][0])
    departure, volts = sweep[name]
    if departure > TAIL_TOLERANCE:
        raise DcPostError(
            f"{source}: tail sum {name} departs by {departure * 100:.4g} % from its zero-input value "
            f"at {volts:+.6g} V, limit {TAIL_TOLERANCE * 100:g} %"
        )
    name = max(CELLS, key=lambda cell: abs(started[cell]))
    if abs(started[name]) > TAIL_TOLERANCE:
        value = start[CELLS.index(name)]
        raise DcPostError(
            f"{source}: tail sum {name} at zero input is {tails[name][zero] * 1e6:.6g} uA, "
            f"{started[name] * 100:+.4g} % from its started state of {value * 1e6:.6g} uA, "
            f"limit {TAIL_TOLERANCE * 100:g} %"
        )
    return {name: departure for name, (departure, _) in sweep.items()}, started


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


def analyse(v, idbl, iref, sdbl, sref, start, source="sweep"):
    """Figures of one sweep; start is the started (sdbl, sref) pair in A."""
    v = np.asarray(v, dtype=float)
    idbl = np.asarray(idbl, dtype=float)
    iref = np.asarray(iref, dtype=float)
    tails = {"sdbl": np.asarray(sdbl, dtype=float), "sref": np.asarray(sref, dtype=float)}
    start = tuple(float(value) for value in start)
    if len(start) != len(CELLS):
        raise DcPostError(f"{source}: started state has {len(start)} values, expected {len(CELLS)}")
    zero = check_grid(v, {"idbl": idbl, "iref": iref, **tails}, source)
    sweep_departure, start_departure = check_tails(v, tails, start, zero, source)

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
        "tail_dbl_ua": start[0] * 1e6,
        "tail_ref_ua": start[1] * 1e6,
        "tail_dev_dbl_pct": sweep_departure["sdbl"] * 100,
        "tail_dev_ref_pct": sweep_departure["sref"] * 100,
        # signed, positive where the sweep carries more than the started state
        "tail_start_dev_dbl_pct": start_departure["sdbl"] * 100,
        "tail_start_dev_ref_pct": start_departure["sref"] * 100,
    }
    figures = {name: float(value) for name, value in figures.items()}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DcPostError(f"{source}: {name} is not finite")
    return figures


def work(argv):
    # pick the input
    if len(argv) > 1:
        raise DcPostError(f"expected at most one path, got {len(argv)}")
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "dc.txt"
    else:
        raise DcPostError("no path given and SIGNOFF_DIR is not set")

    v, idbl, iref, sdbl, sref = read_sweep(path)
    start = read_start(path.parent / START_NAME)
    figures = analyse(v, idbl, iref, sdbl, sref, start, source=str(path))
    return figure_lines(figures, FIGURES + LOG_FIGURES)


def main(argv=None):
    return run_post("dc", argv, USAGE, DcPostError, work)


if __name__ == "__main__":
    sys.exit(main())
