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
DIP_START = 300e-6
RETURN_END = 316e-6
WINDOW = 100e-6
MIN_WINDOW_SAMPLES = 10
RIPPLE_LIMIT = 0.01
MEAN_LIMIT = 0.5
FLOOR_LIMIT = 0.1
RETURN_LIMIT = 0.01
SETTLED = 0.9
NOMINAL_TOLERANCE = 1e-9
TIME_TOLERANCE = 1e-12

FIGURES = ["startup_us"]
LOG_FIGURES = [
    "startup_ramp_us", "startup_dip_us", "startup_tail_dbl_ua", "startup_tail_ref_ua",
    "startup_ripple_pct", "startup_return_pct",
]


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


def check_times(ramp_end, window, dip_start, return_end):
    values = {"--ramp-end": ramp_end, "--window": window, "--dip-start": dip_start, "--return-end": return_end}
    for option, value in values.items():
        if not math.isfinite(value):
            raise StartupPostError(f"{option} is {value:g} s, it must be finite")
    if ramp_end < 0:
        raise StartupPostError(f"--ramp-end is {ramp_end:g} s, it must be zero or positive")
    if window <= 0:
        raise StartupPostError(f"--window is {window:g} s, it must be positive")
    if ramp_end + window > dip_start + TIME_TOLERANCE:
        raise StartupPostError(
            f"--ramp-end plus --window is {(ramp_end + window) * 1e6:.6g} us, "
            f"past --dip-start at {dip_start * 1e6:.6g} us"
        )
    if return_end <= dip_start:
        raise StartupPostError(
            f"--return-end is {return_end * 1e6:.6g} us, it must come after --dip-start at {dip_start * 1e6:.6g} us"
        )


def edge_value(time, values, moment):
    return float(np.interp(moment, time, values))


def clip(time, values, start, end):
    """The record from start to end, closed on values interpolated at both edges."""
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([edge_value(time, values, start)], values[inside], [edge_value(time, values, end)]))
    return times, samples


def window_stats(time, values, start, end):
    times, samples = clip(time, values, start, end)

    # take the trapezoid mean
    area = np.sum(np.diff(times) * (samples[1:] + samples[:-1]) / 2)
    mean = float(area / (end - start))
    return mean, float(np.min(samples)), float(np.max(samples))


def last_crossing(time, values, level, name, source, where):
    below = np.flatnonzero(values < level)
    if below.size == 0:
        return float(time[0])
    last = int(below[-1])
    if last == time.size - 1:
        raise StartupPostError(f"{source}: {name} ends below 90 % of its mean before the dip {where}")

    # interpolate between the last sample below and the next
    fraction = (level - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def judge_window(record, start, end, where, problems):
    means = {}
    ripples = {}
    span = f"{start * 1e6:.6g} to {end * 1e6:.6g} us"
    for name, values in record.tails.items():
        mean, low, high = window_stats(record.time, values, start, end)
        means[name] = mean
        if mean < MEAN_LIMIT * record.nominal:
            problems.append(
                f"{name} mean {where} is {mean * 1e6:.6g} uA, below half of nominal {record.nominal * 1e6:.6g} uA"
            )
        if mean > 0:
            ripples[name] = (high - low) / mean
            if ripples[name] > RIPPLE_LIMIT:
                problems.append(
                    f"{name} ripple {where} is {ripples[name] * 100:.4g} % of its mean {mean * 1e6:.6g} uA "
                    f"(from {low * 1e6:.6g} to {high * 1e6:.6g} uA over {span}), limit {RIPPLE_LIMIT * 100:g} %"
                )
    return means, ripples


def count_samples(record, start, end, where):
    count = int(np.count_nonzero((record.time >= start) & (record.time <= end)))
    if count < MIN_WINDOW_SAMPLES:
        raise StartupPostError(f"{record.path}: {count} samples {where}, at least {MIN_WINDOW_SAMPLES} are needed")


def name_setter(part, delays, crossings, origin):
    times = ", ".join(f"{name} at {crossing * 1e6:.6g} us" for name, crossing in crossings.items())
    head = f"startup: after the {part},"
    if max(delays.values()) == 0:
        return f"{head} both tails hold 90 % of their mean before the dip from the {origin} on ({times})"
    if delays["idbl"] == delays["iref"]:
        return f"{head} both tails set the time, last below 90 % of their mean before the dip ({times})"
    later = max(delays, key=delays.get)
    return f"{head} {later} sets the time, last below 90 % of its mean before the dip ({times})"


def analyse(record, ramp_end=RAMP_END, window=WINDOW, dip_start=DIP_START, return_end=RETURN_END):
    check_times(ramp_end, window, dip_start, return_end)
    source = record.path
    time = record.time
    nominal = record.nominal
    if not nominal > 0:
        raise StartupPostError(f"{source}: nominal is {nominal:.6g} A, it must be positive")

    # check the reach of the record
    if time[0] > ramp_end + TIME_TOLERANCE:
        raise StartupPostError(
            f"{source}: record begins at {time[0] * 1e6:.6g} us, after the ramp end at {ramp_end * 1e6:.6g} us"
        )
    if time[-1] < dip_start - TIME_TOLERANCE:
        raise StartupPostError(
            f"{source}: record ends at {time[-1] * 1e6:.6g} us, short of the dip start "
            f"({dip_start * 1e6:.6g} us) that closes the window after the ramp"
        )
    if time[-1] < return_end + window - TIME_TOLERANCE:
        raise StartupPostError(
            f"{source}: record ends at {time[-1] * 1e6:.6g} us, short of the return end plus the window "
            f"({(return_end + window) * 1e6:.6g} us)"
        )
    before_start = dip_start - window
    final_start = time[-1] - window
    count_samples(record, before_start, dip_start, f"in the {window * 1e6:.6g} us before the dip")
    count_samples(record, final_start, time[-1], f"in the final {window * 1e6:.6g} us")

    # judge the window before the dip and the final window
    problems = []
    before, ripples_before = judge_window(record, before_start, dip_start, "before the dip", problems)

    # check that the dip turned each tail off
    span = f"{dip_start * 1e6:.6g} and {return_end * 1e6:.6g} us"
    for name, values in record.tails.items():
        if before[name] <= 0:
            continue
        lowest = float(np.min(clip(time, values, dip_start, return_end)[1]))
        if lowest >= FLOOR_LIMIT * before[name]:
            problems.append(
                f"{name} is not turned off by the dip, its lowest value between {span} is {lowest * 1e6:.6g} uA, "
                f"{lowest / before[name] * 100:.4g} % of its mean before the dip {before[name] * 1e6:.6g} uA, "
                f"limit {FLOOR_LIMIT * 100:g} %"
            )

    final, ripples_final = judge_window(record, final_start, time[-1], "in the final window", problems)

    # compare each final mean with its mean before the dip
    departures = {}
    for name in TAILS:
        if before[name] <= 0 or final[name] <= 0:
            continue
        departures[name] = final[name] / before[name] - 1
        if abs(departures[name]) > RETURN_LIMIT:
            side = "above" if departures[name] > 0 else "below"
            problems.append(
                f"{name} final mean {final[name] * 1e6:.6g} uA is {abs(departures[name]) * 100:.4g} % {side} "
                f"its mean before the dip {before[name] * 1e6:.6g} uA, limit {RETURN_LIMIT * 100:g} %"
            )
    if problems:
        raise StartupPostError(f"{source}: " + "; ".join(problems))

    # find the last crossing of 90 % of each mean before the dip, before the dip start and after it
    def crossings(start, end, where):
        return {
            name: last_crossing(*clip(time, values, start, end), SETTLED * before[name], name, source, where)
            for name, values in record.tails.items()
        }

    ramp_crossings = crossings(time[0], dip_start, "at the dip start")
    ramp_delays = {name: max(0.0, crossing - ramp_end) for name, crossing in ramp_crossings.items()}
    dip_crossings = crossings(dip_start, time[-1], "at the record end")
    dip_delays = {name: max(0.0, crossing - return_end) for name, crossing in dip_crossings.items()}

    ramp = max(ramp_delays.values())
    dip = max(dip_delays.values())
    ripples = list(ripples_before.values()) + list(ripples_final.values())
    figures = {
        "startup_us": max(ramp, dip) * 1e6,
        "startup_ramp_us": ramp * 1e6,
        "startup_dip_us": dip * 1e6,
        "startup_tail_dbl_ua": before["idbl"] * 1e6,
        "startup_tail_ref_ua": before["iref"] * 1e6,
        "startup_ripple_pct": max(ripples) * 100,
        "startup_return_pct": max(abs(value) for value in departures.values()) * 100,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise StartupPostError(f"{source}: {name} is not finite")

    # name the tail that set each time, and the part that set startup_us
    lines = [
        name_setter("ramp", ramp_delays, ramp_crossings, "ramp end"),
        name_setter("dip", dip_delays, dip_crossings, "return end"),
    ]
    both = f"{ramp * 1e6:.6g} us after the ramp end, {dip * 1e6:.6g} us after the return end"
    if ramp == dip:
        lines.append(f"startup: the ramp and the dip both set startup_us ({both})")
    else:
        lines.append(f"startup: the {'ramp' if ramp > dip else 'dip'} sets startup_us ({both})")
    return figures, lines


# command line
class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise StartupPostError(message)


def parse_args(argv):
    parser = _Parser(
        prog="python -m kritanh.analysis.startup",
        description="Print the start-up times after the supply ramp and after the supply dip, "
        "and the settled tail currents of the start-up testbench.",
    )
    parser.add_argument(
        "path", nargs="?", help="wrdata file or run folder (default $SIGNOFF_DIR/startup.txt)"
    )
    parser.add_argument("--ramp-end", type=float, default=RAMP_END, help="end of the vdd ramp in s")
    parser.add_argument("--window", type=float, default=WINDOW, help="length of each averaging window in s")
    parser.add_argument("--dip-start", type=float, default=DIP_START, help="start of the vdd dip in s")
    parser.add_argument("--return-end", type=float, default=RETURN_END, help="end of the vdd return ramp in s")
    args = parser.parse_args(argv)
    check_times(args.ramp_end, args.window, args.dip_start, args.return_end)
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
        figures, lines = analyse(record, args.ramp_end, args.window, args.dip_start, args.return_end)
    except StartupPostError as error:
        print(f"startup: error: {error}", file=sys.stderr)
        return 2

    # print only once every figure is known
    print_figures(figures, FIGURES + LOG_FIGURES, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
