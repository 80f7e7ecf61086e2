# Drift testbench post-processing

import math
import sys
from pathlib import Path

import numpy as np

from .runs import figure_lines, pick_folder, read_columns, run_post

USAGE = """usage: python -m kritanh.analysis.drift [FOLDER]

Reads the drift testbench's sweep_T.txt and start_T.txt at every temperature,
prints gm_drift_pct with the figures of each temperature, and writes drift.csv
into the folder. Without a folder it reads $SIGNOFF_DIR.
"""

TEMPERATURES = (-40, 0, 27, 85, 125)
REFERENCE = 27
SWEEP_HEADER = ["v-sweep", "idiff", "tail", "celsius"]
START_HEADER = ["time", "tail", "celsius"]
NOMINAL_TAIL = 10e-6
LEAST_TAIL = 0.5
TAIL_TOLERANCE = 0.01
TEMP_TOLERANCE = 1e-3
STEP_TOLERANCE = 1e-6
ZERO_TOLERANCE = 1e-3
START_END = 30e-6
CSV_NAME = "drift.csv"
CSV_HEADER = "temp_c,gm_us,tail_ua"


class DriftPostError(Exception):
    pass


def label(temp):
    return f"m{-temp}" if temp < 0 else f"{temp}"


def sweep_name(temp):
    return f"sweep_{temp}.txt"


def start_name(temp):
    return f"start_{temp}.txt"


def check_celsius(celsius, temp, source):
    worst = float(np.max(np.abs(celsius - temp)))
    if worst > TEMP_TOLERANCE:
        found = celsius[int(np.argmax(np.abs(celsius - temp)))]
        raise DriftPostError(f"{source}: ran at {found:.6g} C, expected {temp} C")


def sweep_point(temp, table, source):
    """Gm and tail sum at zero input of one sweep, with the tail's departure along it."""
    v, idiff, tail, celsius = (table[:, column] for column in range(len(SWEEP_HEADER)))
    check_celsius(celsius, temp, source)

    # check the grid
    if v.size < 3:
        raise DriftPostError(f"{source}: {v.size} points, at least 3 are needed")
    steps = np.diff(v)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise DriftPostError(f"{source}: v-sweep is not strictly increasing at {v[index + 1]:.6g} V")
    step = (v[-1] - v[0]) / (v.size - 1)
    if np.max(np.abs(steps - step)) / step > STEP_TOLERANCE:
        raise DriftPostError(f"{source}: v-sweep step is not uniform")
    zero = int(np.argmin(np.abs(v)))
    if abs(v[zero]) > ZERO_TOLERANCE * step:
        raise DriftPostError(f"{source}: no sample at zero input (nearest is {v[zero]:.6g} V)")
    if zero == 0 or zero == v.size - 1:
        raise DriftPostError(f"{source}: zero input is at an end of the sweep")

    # differentiate about zero
    gm = (idiff[zero + 1] - idiff[zero - 1]) / (v[zero + 1] - v[zero - 1])
    if not gm > 0:
        raise DriftPostError(f"{source}: Gm at zero input is {gm:.6g} S, it must be positive")
    if not tail[zero] > 0:
        raise DriftPostError(f"{source}: tail sum at zero input is {tail[zero]:.6g} A, it must be positive")
    departure = np.abs(tail / tail[zero] - 1)
    worst = int(np.argmax(departure))
    if departure[worst] > TAIL_TOLERANCE:
        raise DriftPostError(
            f"{source}: tail sum departs by {departure[worst] * 100:.4g} % from its zero-input value "
            f"at {v[worst]:+.6g} V, limit {TAIL_TOLERANCE * 100:g} %"
        )
    return float(gm), float(tail[zero])


def started_sum(temp, table, source):
    """Tail sum at the end of the start-up transient."""
    time, tail, celsius = (table[:, column] for column in range(len(START_HEADER)))
    check_celsius(celsius, temp, source)
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise DriftPostError(f"{source}: time is not strictly increasing at {time[index + 1]:.6g} s")
    if time[-1] < START_END:
        raise DriftPostError(
            f"{source}: record ends at {time[-1] * 1e6:.6g} us, it must reach {START_END * 1e6:.6g} us"
        )
    if not tail[-1] > 0:
        raise DriftPostError(f"{source}: final tail sum is {tail[-1]:.6g} A, it must be positive")
    return float(tail[-1])


def point(temp, sweep, start, source="run"):
    """Figures at one temperature from its sweep and start-up tables."""
    gm, tail_sum = sweep_point(temp, sweep, f"{source}: {sweep_name(temp)}")
    started = started_sum(temp, start, f"{source}: {start_name(temp)}")

    # hold the sweep to the started state
    deviation = tail_sum / started - 1
    if abs(deviation) > TAIL_TOLERANCE:
        raise DriftPostError(
            f"{source}: at {temp} C the tail sum at zero input is {tail_sum * 1e6:.6g} uA, "
            f"{deviation * 100:+.4g} % from its started state of {started * 1e6:.6g} uA, "
            f"limit {TAIL_TOLERANCE * 100:g} %"
        )

    # refuse a tail that has not come up
    tail = tail_sum / 2
    if tail < LEAST_TAIL * NOMINAL_TAIL:
        raise DriftPostError(
            f"{source}: at {temp} C each tail carries {tail * 1e6:.6g} uA, "
            f"under half its nominal {NOMINAL_TAIL * 1e6:g} uA"
        )
    return {"temp": temp, "gm": gm, "tail": tail, "start_dev": deviation}


def drift(points, source="run"):
    """gm_drift_pct and its extremes from the points of every temperature."""
    by_temp = {entry["temp"]: entry for entry in points}
    missing = [temp for temp in TEMPERATURES if temp not in by_temp]
    if missing:
        raise DriftPostError(f"{source}: no point at {', '.join(f'{temp} C' for temp in missing)}")
    extra = sorted(set(by_temp) - set(TEMPERATURES))
    if extra or len(points) != len(TEMPERATURES):
        raise DriftPostError(f"{source}: expected one point at each of {TEMPERATURES} C")
    gm = {temp: by_temp[temp]["gm"] for temp in TEMPERATURES}
    for temp, value in gm.items():
        if not (math.isfinite(value) and value > 0):
            raise DriftPostError(f"{source}: Gm at {temp} C is {value:.6g} S")
    highest = max(TEMPERATURES, key=lambda temp: gm[temp])
    lowest = min(TEMPERATURES, key=lambda temp: gm[temp])
    spread = (gm[highest] - gm[lowest]) / gm[REFERENCE] * 100
    return {"gm_drift_pct": spread, "gm_max_temp_c": highest, "gm_min_temp_c": lowest}


def read_folder(folder):
    """The point of every temperature in a run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DriftPostError(f"{folder}: folder not found")
    points = []
    for temp in TEMPERATURES:
        sweep = read_columns(folder / sweep_name(temp), SWEEP_HEADER, DriftPostError, min_rows=3)
        start = read_columns(folder / start_name(temp), START_HEADER, DriftPostError, min_rows=2)
        points.append(point(temp, sweep, start, str(folder)))
    return points


def csv_text(points):
    lines = [CSV_HEADER]
    for entry in sorted(points, key=lambda entry: entry["temp"]):
        lines.append(f"{entry['temp']},{entry['gm'] * 1e6:.6f},{entry['tail'] * 1e6:.6f}")
    return "\n".join(lines) + "\n"


def figures(points, source="run"):
    """Every printed figure of a run, by name, in print order."""
    result = drift(points, source)
    for entry in sorted(points, key=lambda entry: entry["temp"]):
        name = label(entry["temp"])
        result[f"gm_{name}_us"] = entry["gm"] * 1e6
        result[f"tail_{name}_ua"] = entry["tail"] * 1e6
        result[f"tail_start_dev_{name}_pct"] = entry["start_dev"] * 100
    return result


def work(argv):
    folder = pick_folder(argv, DriftPostError)
    points = read_folder(folder)
    values = figures(points, str(folder))

    # write the table beside the records
    try:
        (folder / CSV_NAME).write_text(csv_text(points))
    except OSError as error:
        raise DriftPostError(f"{folder / CSV_NAME}: cannot be written ({error.strerror})") from error
    return figure_lines(values, list(values))


def main(argv=None):
    return run_post("drift", argv, USAGE, DriftPostError, work)


if __name__ == "__main__":
    sys.exit(main())
