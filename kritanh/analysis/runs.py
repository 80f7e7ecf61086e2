# Run folder of a testbench post

import os
from pathlib import Path


def pick_folder(argv, error):
    """The folder named on the command line, or else $SIGNOFF_DIR; error is the post's exception."""
    if len(argv) > 1:
        raise error(f"expected at most one folder, got {len(argv)}")
    if argv:
        folder = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise error("no folder given and SIGNOFF_DIR is not set")
    return folder
