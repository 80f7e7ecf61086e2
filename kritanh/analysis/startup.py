# Start-up testbench post-processing

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .runs import pick_folder, print_figures, read_columns

HEADER = ["time", "idbl", "iref", "nominal"]
TAILS = ["idbl", "iref"]
RAMP_END = 10e-6
WINDOW = 100e-6
MIN_WINDOW_SAMPLES = 10
RIPPLE_LIMIT = 0.01
MEAN_LIMIT = 0.5
SETTLED = 0.9
NOMINAL_TOLERANCE = 1e-9

FIGURES = ["startup_us"]
LOG_FIGURES = ["startup_tail_dbl_ua", "startup_tail_ref_ua", "startup_ripple_pct"]


class StartupPostError(Exception):
    pass


@dataclass(frozen=True)
class Record:
    path: Path
    time: np.ndarray
    tails: dict
    nominal: float


def read_record(path):
    path = Path(path)
    table = read_columns(path, HEADER, StartupPostError)
    time = table[:, 0]

    # check the time axis
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise StartupPostError(
            f"{path}: time is not strictly increasing at line {index + 2} "
            f"({time[index]:.8g} s after {time[index - 1]:.8g} s)"
        )

    # check that nominal is one value
    nominal = table[0, 3]
    spread = np.max(np.abs(table[:, 3] - nominal))
    if spread > NOMINAL_TOLERANCE * abs(nominal):
        index = int(np.argmax(np.abs(table[:, 3] - nominal)))
        raise StartupPostError(
            f"{path}: nominal changes from {nominal:.8g} A to {table[index, 3]:.8g} A at line {index + 2}"
        )

    tails = {name: table[:, column] for column, name in enumerate(TAILS, start=1)}
    return Record(path, time, tails, float(nominal))


def window_stats(time, values, start):
    # add the value at the window start unless a sample falls on it
    first = int(np.searchsorted(time, start, side="left"))
    times, inside = time[first:], values[first:]
    if times[0] > start:
        edge = np.interp(start, time[first - 1:first + 1], values[first - 1:first + 1])
        times = np.concatenate(([start], times))
        inside = np.concatenate(([edge], inside))

    # take the trapezoid mean
    area = np.sum(np.diff(times) * (inside[1:] + inside[:-1]) / 2)
    mean = float(area / (times[-1] - times[0]))
    return mean, float(np.min(inside)), float(np.max(inside))


def last_crossing(time, values, level, name, source):
    below = np.flatnonzero(values < level)
    if below.size == 0:
        return float(time[0])
    last = int(below[-1])
    if last == time.size - 1:
        raise StartupPostError(f"{source}: {name} ends below 90 % of its final mean")

    # interpolate between the last sample below and the next
    fraction = (level - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def analyse(record, ramp_end=RAMP_END, window=WINDOW):
    source = record.path
    time = record.time
    nominal = record.nominal
    if not nominal > 0:
        raise StartupPostError(f"{source}: nominal is {nominal:.6g} A, it must be positive")

    # check the reach of the record
    if time[0] > ramp_end:
        raise StartupPostError(
            f"{source}: record begins at {time[0] * 1e6:.6g} us, after the ramp end at {ramp_end * 1e6:.6g} us"
        )
    if time[-1] < ramp_end + window:
        raise StartupPostError(
            f"{source}: record ends at {time[-1] * 1e6:.6g} us, short of the ramp end plus the window "
            f"({(ramp_end + window) * 1e6:.6g} us)"
        )
    start = time[-1] - window
    count = int(np.count_nonzero(time >= start))
    if count < MIN_WINDOW_SAMPLES:
        raise StartupPostError(
            f"{source}: {count} samples in the final {window * 1e6:.6g} us, at least {MIN_WINDOW_SAMPLES} are needed"
        )

    # judge the final window of each tail
    means = {}
    ripples = {}
    problems = []
    for name, values in record.tails.items():
        mean, low, high = window_stats(time, values, start)
        means[name] = mean
        if mean < MEAN_LIMIT * nominal:
            problems.append(
                f"{name} final mean is {mean * 1e6:.6g} uA, below half of nominal {nominal * 1e6:.6g} uA"
            )
        if mean > 0:
            ripples[name] = (high - low) / mean
            if ripples[name] > RIPPLE_LIMIT:
                problems.append(
                    f"{name} ripple is {ripples[name] * 100:.4g} % of its final mean {mean * 1e6:.6g} uA "
                    f"(from {low * 1e6:.6g} to {high * 1e6:.6g} uA over the final {window * 1e6:.6g} us), "
                    f"limit {RIPPLE_LIMIT * 100:g} %"
                )
    if problems:
        raise StartupPostError(f"{source}: " + "; ".join(problems))

    # find the last crossing of 90 % of each final mean
    crossings = {
        name: last_crossing(time, values, SETTLED * means[name], name, source)
        for name, values in record.tails.items()
    }
    delays = {name: max(0.0, crossing - ramp_end) for name, crossing in crossings.items()}
    startup = max(delays.values())

    figures = {
        "startup_us": startup * 1e6,
        "startup_tail_dbl_ua": means["idbl"] * 1e6,
        "startup_tail_ref_ua": means["iref"] * 1e6,
        "startup_ripple_pct": max(ripples.values()) * 100,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise StartupPostError(f"{source}: {name} is not finite")

    # name the tail that set the time
    times = ", ".join(f"{name} at {crossing * 1e6:.6g} us" for name, crossing in crossings.items())
    if startup == 0:
        line = f"startup: both tails hold 90 % of their final mean from the ramp end on ({times})"
    elif delays["idbl"] == delays["iref"]:
        line = f"startup: both tails set the time, last below 90 % of their final mean ({times})"
    else:
        later = max(delays, key=delays.get)
        line = f"startup: {later} sets the time, last below 90 % of its final mean ({times})"
    return figures, [line]


# command line
class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise StartupPostError(message)


def parse_args(argv):
    parser = _Parser(
        prog="python -m kritanh.analysis.startup",
        description="Print the start-up time and the settled tail currents of the start-up testbench.",
    )
    parser.add_argument(
        "path", nargs="?", help="wrdata file or run folder (default $SIGNOFF_DIR/startup.txt)"
    )
    parser.add_argument("--ramp-end", type=float, default=RAMP_END, help="end of the vdd ramp in s")
    parser.add_argument("--window", type=float, default=WINDOW, help="length of the final window in s")
    args = parser.parse_args(argv)
    if not (math.isfinite(args.ramp_end) and args.ramp_end >= 0):
        raise StartupPostError(f"--ramp-end is {args.ramp_end:g} s, it must be zero or positive")
    if not (math.isfinite(args.window) and args.window > 0):
        raise StartupPostError(f"--window is {args.window:g} s, it must be positive")
    return args


def resolve_path(name):
    path = pick_folder([name] if name else [], StartupPostError, what="path")
    if path.is_dir():
        path = path / "startup.txt"
    return path


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    try:
        args = parse_args(argv)
        record = read_record(resolve_path(args.path))
        figures, lines = analyse(record, args.ramp_end, args.window)
    except StartupPostError as error:
        print(f"startup: error: {error}", file=sys.stderr)
        return 2

    # print only once every figure is known
    print_figures(figures, FIGURES + LOG_FIGURES, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
