# Tail bias sweep post-processing

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .runs import figure_lines, pick_folder, run_post

USAGE = """usage: python -m kritanh.analysis.bias [RUN_FOLDER]

Reads bias.txt of the bias testbench in the run folder and prints Gm per tail
current over the bias range. Without a folder it reads $SIGNOFF_DIR.
"""

KEYS = ["nominal_tail", "itune_low", "itune_high", "max_steps"]
HEADER = ["ratio", "target", "itune", "tail", "gm", "steps"]
RATIOS = [0.5, 0.71, 1.0, 1.41, 2.0]
RATIO_TOLERANCE = 1e-9
TARGET_TOLERANCE = 1e-5
TAIL_TOLERANCE = 0.01
END_TOLERANCE = 0.02
BOUND_MARGIN = 1e-3

FIGURES = ["gm_tracking_pct"]
LOG_FIGURES = ["gm_per_tail_us_ua", "bias_span"]


class BiasPostError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    ratio: float
    target: float
    itune: float
    tail: float
    gm: float
    steps: int


@dataclass(frozen=True)
class Sweep:
    path: Path
    nominal_tail: float
    itune_low: float
    itune_high: float
    max_steps: int
    points: list


def parse_number(text, what, path, number):
    try:
        value = float(text)
    except ValueError as error:
        raise BiasPostError(f"{path}: line {number}: {what} is not numeric ({text})") from error
    if not math.isfinite(value):
        raise BiasPostError(f"{path}: line {number}: {what} is not finite ({text})")
    return value


def parse_count(text, what, path, number):
    try:
        return int(text)
    except ValueError as error:
        raise BiasPostError(f"{path}: line {number}: {what} is not a whole number ({text})") from error


def read_bias(path):
    path = Path(path)

    # read the file
    if not path.is_file():
        raise BiasPostError(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BiasPostError(f"{path}: cannot be read ({error})") from error
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, line) for number, line in lines if line]
    if not lines:
        raise BiasPostError(f"{path}: file is empty")

    # read the keys up to the header
    keys = {}
    header_at = None
    for index, (number, line) in enumerate(lines):
        if line.split() == HEADER:
            header_at = index
            break
        parts = [part.strip() for part in line.split("=")]
        if len(parts) != 2 or not parts[0] or not parts[1]:
            raise BiasPostError(f"{path}: line {number}: expected 'name = value' or the header ({line})")
        name, value = parts
        if name not in KEYS:
            raise BiasPostError(f"{path}: line {number}: unknown key {name}")
        if name in keys:
            raise BiasPostError(f"{path}: line {number}: key {name} given twice")
        if name == "max_steps":
            keys[name] = parse_count(value, name, path, number)
        else:
            keys[name] = parse_number(value, name, path, number)
    for name in KEYS:
        if name not in keys:
            raise BiasPostError(f"{path}: key {name} is missing")
    if header_at is None:
        raise BiasPostError(f"{path}: no header line '{' '.join(HEADER)}'")

    # check the keys
    if not keys["nominal_tail"] > 0:
        raise BiasPostError(f"{path}: nominal_tail is {keys['nominal_tail']:.6g} A, it must be positive")
    if not keys["itune_high"] > keys["itune_low"]:
        raise BiasPostError(f"{path}: itune_high must lie above itune_low")
    if keys["max_steps"] < 1:
        raise BiasPostError(f"{path}: max_steps is {keys['max_steps']}, it must be at least 1")

    # parse the rows
    points = []
    for number, line in lines[header_at + 1:]:
        fields = line.split()
        if len(fields) != len(HEADER):
            raise BiasPostError(f"{path}: line {number} has {len(fields)} fields, expected {len(HEADER)}")
        values = [parse_number(text, name, path, number) for text, name in zip(fields[:-1], HEADER)]
        steps = parse_count(fields[-1], "steps", path, number)
        if not 0 <= steps <= keys["max_steps"]:
            raise BiasPostError(
                f"{path}: line {number}: steps is {steps}, outside 0 to max_steps {keys['max_steps']}"
            )
        points.append(Point(*values, steps))
    if len(points) != len(RATIOS):
        raise BiasPostError(f"{path}: {len(points)} rows, exactly {len(RATIOS)} are expected")
    ratios = [point.ratio for point in points]
    if any(abs(ratio - expected) > RATIO_TOLERANCE for ratio, expected in zip(ratios, RATIOS)):
        raise BiasPostError(
            f"{path}: ratios are {' '.join(f'{ratio:g}' for ratio in ratios)}, "
            f"expected {' '.join(f'{ratio:g}' for ratio in RATIOS)}"
        )
    return Sweep(path, keys["nominal_tail"], keys["itune_low"], keys["itune_high"], keys["max_steps"], points)


def check_end_points(sweep):
    problems = []
    for point in (sweep.points[0], sweep.points[-1]):
        error = point.tail / (point.ratio * sweep.nominal_tail) - 1
        if abs(error) > END_TOLERANCE:
            problems.append(
                f"tail at ratio {point.ratio:g} is {error * 100:+.3g} % from {point.ratio:g} x nominal_tail, "
                f"limit {END_TOLERANCE * 100:g} %, so the span falls short of 4:1"
            )
    return problems


def check_points(sweep):
    problems = []
    margin = BOUND_MARGIN * (sweep.itune_high - sweep.itune_low)
    for point in sweep.points:
        name = f"ratio {point.ratio:g}"

        # check the target
        expected = point.ratio * sweep.nominal_tail
        deviation = point.target / expected - 1
        if abs(deviation) > TARGET_TOLERANCE:
            problems.append(
                f"target at {name} is {point.target:.9g} A, {deviation:+.3g} relative from "
                f"ratio x nominal_tail, limit {TARGET_TOLERANCE:g}"
            )

        # check the bisection end
        if point.itune <= sweep.itune_low + margin or point.itune >= sweep.itune_high - margin:
            problems.append(
                f"itune reached its bound at {name} ({point.itune * 1e6:.6g} uA, "
                f"bounds {sweep.itune_low * 1e6:.6g} uA and {sweep.itune_high * 1e6:.6g} uA)"
            )
        error = point.tail / point.target - 1
        if abs(error) > TAIL_TOLERANCE:
            if point.steps == sweep.max_steps:
                reason = f"the bisection ran out of steps ({point.steps} of {sweep.max_steps})"
            else:
                reason = f"the steps did not run out ({point.steps} of {sweep.max_steps})"
            problems.append(
                f"tail at {name} is {error * 100:+.3g} % from its target, limit "
                f"{TAIL_TOLERANCE * 100:g} %, {reason}"
            )
    return problems


def analyse(sweep):
    # reject values no figure can be taken from
    for point in sweep.points:
        for name in ("tail", "gm"):
            value = getattr(point, name)
            if not value > 0:
                raise BiasPostError(
                    f"{sweep.path}: {name} at ratio {point.ratio:g} is {value:.6g}, it must be positive"
                )
    problems = check_points(sweep) + check_end_points(sweep)
    if problems:
        raise BiasPostError(f"{sweep.path}: " + "; ".join(problems))

    # compare Gm/I with the nominal point
    efficiency = [point.gm / point.tail for point in sweep.points]
    nominal = efficiency[RATIOS.index(1.0)]
    tracking = [value / nominal - 1 for value in efficiency]
    worst = max(range(len(tracking)), key=lambda index: abs(tracking[index]))

    figures = {
        "gm_tracking_pct": abs(tracking[worst]) * 100,
        "gm_per_tail_us_ua": nominal,
        "bias_span": sweep.points[-1].tail / sweep.points[0].tail,
    }
    lines = ["bias: ratio  tail uA  itune uA  Gm/I vs nominal %  steps"]
    for point, relative in zip(sweep.points, tracking):
        lines.append(
            f"bias: {point.ratio:<5g}  {point.tail * 1e6:7.4f}  {point.itune * 1e6:+8.4f}  "
            f"{relative * 100:+7.3f}  {point.steps}"
        )
    lines.append(f"bias: Gm/I tracks worst at ratio {sweep.points[worst].ratio:g}")
    return figures, lines


def work(argv):
    folder = pick_folder(argv, BiasPostError)
    figures, lines = analyse(read_bias(folder / "bias.txt"))
    return figure_lines(figures, FIGURES + LOG_FIGURES, lines)


def main(argv=None):
    return run_post("bias", argv, USAGE, BiasPostError, work)


if __name__ == "__main__":
    sys.exit(main())
