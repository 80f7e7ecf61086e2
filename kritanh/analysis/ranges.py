# Input common-mode range and output compliance post-processing

import math
import sys
from dataclasses import dataclass

import numpy as np

from .runs import figure_lines, pick_folder, read_columns, run_post

USAGE = """usage: python -m kritanh.analysis.ranges [RUN_FOLDER]

Reads the ranges testbench's cm_neg.txt, cm_pos.txt, out.txt and start.txt in the
run folder and prints the input common-mode range and the output compliance.
Without a folder it reads $SIGNOFF_DIR.
"""

HEADER = ["v-sweep", "vid", "idbl", "sdbl", "supply", "isup", "source"]
START_HEADER = ["time", "sdbl"]
NOMINAL = 1.2
TOLERANCE = 0.01
MIN_POINTS = 21
STEP_TOLERANCE = 1e-6
GRID_TOLERANCE = 1e-9
FLAT_TOLERANCE = 1e-6
START_END = 30e-6

FIGURES = ["cm_low_v", "cm_high_v", "out_low_v", "out_high_v"]
LOG_FIGURES = [
    "cm_tail_low_v", "cm_tail_high_v", "gm_us", "tail_sum_ua", "iout_ua", "supply_ua", "source_v", "vdd_v",
]


class RangesPostError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    source: str
    v: np.ndarray
    vid: float
    idbl: np.ndarray
    sdbl: np.ndarray
    supply: float
    isup: np.ndarray
    source_node: np.ndarray


def constant(values, name, source):
    # take a column that the deck holds fixed
    value = float(values[0])
    spread = float(np.max(np.abs(values - value)))
    if spread > FLAT_TOLERANCE * max(abs(value), 1e-3):
        raise RangesPostError(f"{source}: {name} is not constant ({value:.6g} to {value + spread:.6g})")
    return value


def read_sweep(path):
    table = read_columns(path, HEADER, RangesPostError)
    source = str(path)
    v = table[:, 0]
    if v.size < MIN_POINTS:
        raise RangesPostError(f"{source}: {v.size} points, at least {MIN_POINTS} are needed")

    # check the step
    steps = np.diff(v)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise RangesPostError(f"{source}: v-sweep is not strictly increasing at {v[index + 1]:.6g} V")
    step = (v[-1] - v[0]) / (v.size - 1)
    if np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise RangesPostError(f"{source}: v-sweep step is not uniform")

    supply = constant(table[:, 4], "supply", source)
    if not supply > 0:
        raise RangesPostError(f"{source}: supply is {supply:.6g} V, it must be positive")
    return Sweep(source, v, constant(table[:, 1], "vid", source), table[:, 2], table[:, 3], supply, table[:, 5],
                 table[:, 6])


def read_start(path):
    table = read_columns(path, START_HEADER, RangesPostError)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RangesPostError(f"{path}: time is not strictly increasing")
    if time[-1] < START_END:
        raise RangesPostError(f"{path}: record ends at {time[-1] * 1e6:.6g} us, it must reach {START_END * 1e6:.6g} us")
    value = float(table[-1, 1])
    if not value > 0:
        raise RangesPostError(f"{path}: final sdbl is {value:.6g} A, it must be positive")
    return value


def nominal_index(v, source):
    index = int(np.argmin(np.abs(v - NOMINAL)))
    step = v[1] - v[0]
    if abs(v[index] - NOMINAL) > 1e-3 * step:
        raise RangesPostError(f"{source}: no sample at {NOMINAL} V (nearest is {v[index]:.6g} V)")
    return index


def edge(v, supply, criteria, start, direction, source):
    """Voltage where the first criterion leaves its 1 % band, walking out from start.

    criteria maps a name to a value array; each is judged against its value at start.
    Returns (voltage, name), and the name is "supply" where every point up to vdd holds.
    """
    nominal = {name: values[start] for name, values in criteria.items()}
    departures = {name: np.abs(values / nominal[name] - 1) for name, values in criteria.items()}
    index = start
    while True:
        following = index + direction
        if following < 0 or following >= v.size:
            side = "low" if direction < 0 else "high"
            raise RangesPostError(
                f"{source}: every criterion holds out to the {side} end of the sweep ({v[index]:.6g} V), "
                f"so the edge is undecided"
            )
        if direction > 0 and v[following] > supply:
            return supply, "supply"

        # find the criteria that fail at the next point
        failing = [name for name in criteria if departures[name][following] > TOLERANCE]
        if failing:
            # interpolate each failing criterion and keep the nearest crossing
            crossings = []
            for name in failing:
                inner, outer = departures[name][index], departures[name][following]
                fraction = (TOLERANCE - inner) / (outer - inner)
                crossings.append((v[index] + fraction * (v[following] - v[index]), name))
            return min(crossings, key=lambda crossing: abs(crossing[0] - v[start]))
        index = following


def check_started(sweep, index, started, what):
    departure = sweep.sdbl[index] / started - 1
    if abs(departure) > TOLERANCE:
        raise RangesPostError(
            f"{sweep.source}: tail sum at {NOMINAL} V is {sweep.sdbl[index] * 1e6:.6g} uA, "
            f"{departure * 100:+.4g} % from the started state of {started * 1e6:.6g} uA, "
            f"limit {TOLERANCE * 100:g} % ({what})"
        )


def analyse(negative, positive, output, started):
    # check that the two common-mode sweeps share a grid and differ only in vid
    if negative.v.shape != positive.v.shape or np.max(np.abs(negative.v - positive.v)) > GRID_TOLERANCE:
        raise RangesPostError(f"{negative.source} and {positive.source} are not on the same grid")
    if not positive.vid > negative.vid:
        raise RangesPostError(
            f"{positive.source}: vid is {positive.vid:.6g} V, it must exceed {negative.vid:.6g} V "
            f"of {negative.source}"
        )
    if negative.supply != positive.supply or output.supply != positive.supply:
        raise RangesPostError(f"{output.source}: the three sweeps name different supplies")
    if not output.vid > 0:
        raise RangesPostError(f"{output.source}: vid is {output.vid:.6g} V, it must be positive")
    supply = positive.supply

    # judge the input common mode
    gm = (positive.idbl - negative.idbl) / (positive.vid - negative.vid)
    tails = (positive.sdbl + negative.sdbl) / 2
    cm = nominal_index(positive.v, positive.source)
    for name, values in (("Gm", gm), ("tail sum", tails)):
        if not values[cm] > 0:
            raise RangesPostError(f"{positive.source}: {name} at {NOMINAL} V is {values[cm]:.6g}, it must be positive")
    check_started(positive, cm, started, "common-mode sweep")
    criteria = {"gm": gm, "tail": tails}
    cm_low = edge(positive.v, supply, criteria, cm, -1, positive.source)
    cm_high = edge(positive.v, supply, criteria, cm, 1, positive.source)
    headroom = {"tail": tails}
    cm_tail_low = edge(positive.v, supply, headroom, cm, -1, positive.source)
    cm_tail_high = edge(positive.v, supply, headroom, cm, 1, positive.source)

    # judge the output voltage
    out = nominal_index(output.v, output.source)
    for name, values in (("idbl", output.idbl), ("tail sum", output.sdbl)):
        if not values[out] > 0:
            raise RangesPostError(f"{output.source}: {name} at {NOMINAL} V is {values[out]:.6g} A, it must be positive")
    check_started(output, out, started, "output sweep")
    criteria = {"idbl": output.idbl, "tail": output.sdbl}
    out_low = edge(output.v, supply, criteria, out, -1, output.source)
    out_high = edge(output.v, supply, criteria, out, 1, output.source)

    figures = {
        "cm_low_v": cm_low[0],
        "cm_high_v": cm_high[0],
        "out_low_v": out_low[0],
        "out_high_v": out_high[0],
        "cm_tail_low_v": cm_tail_low[0],
        "cm_tail_high_v": cm_tail_high[0],
        "gm_us": gm[cm] * 1e6,
        "tail_sum_ua": tails[cm] * 1e6,
        "iout_ua": output.idbl[out] * 1e6,
        "supply_ua": (positive.isup[cm] + negative.isup[cm]) / 2 * 1e6,
        "source_v": (positive.source_node[cm] + negative.source_node[cm]) / 2,
        "vdd_v": supply,
    }
    figures = {name: float(value) for name, value in figures.items()}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RangesPostError(f"{positive.source}: {name} is not finite")
    limits = {"cm_low_v": cm_low[1], "cm_high_v": cm_high[1], "out_low_v": out_low[1], "out_high_v": out_high[1],
              "cm_tail_low_v": cm_tail_low[1], "cm_tail_high_v": cm_tail_high[1]}
    return figures, limits


def work(argv):
    folder = pick_folder(argv, RangesPostError)
    figures, limits = analyse(
        read_sweep(folder / "cm_neg.txt"),
        read_sweep(folder / "cm_pos.txt"),
        read_sweep(folder / "out.txt"),
        read_start(folder / "start.txt"),
    )
    lines = [f"ranges: {name} set by {limit}" for name, limit in limits.items()]
    return figure_lines(figures, FIGURES + LOG_FIGURES, lines)


def main(argv=None):
    return run_post("ranges", argv, USAGE, RangesPostError, work)


if __name__ == "__main__":
    sys.exit(main())
