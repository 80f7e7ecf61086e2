# Run folder and printed figures of a testbench post

import os
from pathlib import Path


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


def print_figures(figures, names, lines=()):
    """Print each named figure as name = value, then the log lines."""
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    for line in lines:
        print(line)
