# Run folder and printed figures of a testbench post

import math
import os
import sys
from pathlib import Path

import numpy as np


def help_asked(argv, usage):
    """Print the usage and say so when the command line asks for help."""
    if any(argument in ("-h", "--help") for argument in argv):
        print(usage.strip())
        return True
    return False


def pick_folder(argv, error, what="folder"):
    """The folder (or file) named on the command line, or else $SIGNOFF_DIR; error is the post's exception."""
    if len(argv) > 1:
        raise error(f"expected at most one {what}, got {len(argv)}")
    if argv:
        folder = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise error(f"no {what} given and SIGNOFF_DIR is not set")
    return folder


def figure_lines(figures, names, lines=()):
    """Each named figure as name = value, then the log lines."""
    return [f"{name} = {figures[name]:.6g}" for name in names] + list(lines)


def print_figures(figures, names, lines=()):
    """Print each named figure as name = value, then the log lines."""
    for line in figure_lines(figures, names, lines):
        print(line)


def run_post(name, argv, usage, error, work):
    """Run a post's work on its arguments and print its lines only once all are known.

    work takes the arguments and returns the lines; error is the post's exception,
    which is printed as name: error: ... with exit 2.
    """
    if argv is None:
        argv = sys.argv[1:]
    if help_asked(argv, usage):
        return 0
    try:
        lines = work(argv)
    except error as caught:
        print(f"{name}: error: {caught}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    return 0


def read_columns(path, header, error, min_rows=1):
    """Rows of an ngspice wrdata file whose header must equal header; error is the post's exception."""
    path = Path(path)

    # read the file
    if not path.is_file():
        raise error(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as caught:
        raise error(f"{path}: cannot be read ({caught})") from caught
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or not any(line.strip() for line in lines):
        raise error(f"{path}: file is empty")

    # check the header
    names = lines[0].split()
    if names != header:
        raise error(f"{path}: header names {' '.join(names) or 'nothing'}, expected {' '.join(header)}")

    # parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise error(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as caught:
            raise error(f"{path}: line {number} is not numeric ({line.strip()})") from caught
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}: line {number} holds a non-finite value ({line.strip()})")
        rows.append(values)
    if not rows:
        raise error(f"{path}: no data rows after the header")
    if len(rows) < min_rows:
        raise error(f"{path}: {len(rows)} data rows, at least {min_rows} are needed")
    return np.array(rows)
