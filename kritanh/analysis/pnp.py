# Delta-VBE testbench post-processing

import math
import sys
from pathlib import Path

from .runs import figure_lines, pick_folder, run_post

USAGE = """usage: python -m kritanh.analysis.pnp [PNP_TXT]

Reads the pnp testbench's operating point and prints the array's delta-VBE
error. Without a path it reads pnp.txt in $SIGNOFF_DIR.
"""

HEADER = ["i-sweep", "v(e1)", "v(e8)", "v(k8)", "v(k1)"]
DVBE_WINDOW_MV = (20.0, 120.0)

FIGURES = ["dvbe_error_pct"]
LOG_FIGURES = ["dvbe_array_mv", "dvbe_kit_mv"]


class PnpPostError(Exception):
    pass


def read_point(path):
    path = Path(path)

    # read the file
    if not path.is_file():
        raise PnpPostError(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PnpPostError(f"{path}: cannot be read ({error})") from error
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise PnpPostError(f"{path}: file is empty")

    # check the header
    names = lines[0].split()
    if names != HEADER:
        raise PnpPostError(
            f"{path}: header names {' '.join(names) or 'nothing'}, expected {' '.join(HEADER)}"
        )

    # parse the single operating point
    if len(lines) != 2:
        raise PnpPostError(f"{path}: {len(lines) - 1} data rows, expected exactly 1")
    fields = lines[1].split()
    if len(fields) != len(HEADER):
        raise PnpPostError(f"{path}: line 2 has {len(fields)} fields, expected {len(HEADER)}")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise PnpPostError(f"{path}: line 2 is not numeric ({lines[1].strip()})") from error
    if not all(math.isfinite(value) for value in values):
        raise PnpPostError(f"{path}: line 2 holds a non-finite value ({lines[1].strip()})")
    return dict(zip(HEADER, values))


def analyse(point, source="point"):
    for name in HEADER[1:]:
        if not math.isfinite(point[name]):
            raise PnpPostError(f"{source}: {name} is not finite")
    array = (point["v(e1)"] - point["v(e8)"]) * 1e3
    kit = (point["v(k8)"] - point["v(k1)"]) * 1e3

    # check both against a plausible delta-VBE
    if not kit > 0:
        raise PnpPostError(f"{source}: the kit's delta-VBE is {kit:.6g} mV, it must be positive")
    low, high = DVBE_WINDOW_MV
    for name, value in (("array", array), ("kit", kit)):
        if not low <= value <= high:
            raise PnpPostError(
                f"{source}: the {name}'s delta-VBE of {value:.6g} mV is outside {low:g} to {high:g} mV"
            )

    figures = {
        "dvbe_error_pct": abs(array / kit - 1) * 100,
        "dvbe_array_mv": array,
        "dvbe_kit_mv": kit,
    }
    return {name: float(value) for name, value in figures.items()}


def work(argv):
    # pick the input, a file named on the command line or pnp.txt in the run folder
    path = pick_folder(argv, PnpPostError, what="path")
    if not argv:
        path = path / "pnp.txt"
    figures = analyse(read_point(path), source=str(path))
    return figure_lines(figures, FIGURES + LOG_FIGURES)


def main(argv=None):
    return run_post("pnp", argv, USAGE, PnpPostError, work)


if __name__ == "__main__":
    sys.exit(main())
