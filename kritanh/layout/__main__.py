# Layout build command

import argparse
import sys

from .cells import CELLS, build
from .magic import LayoutError, MagicError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kritanh.layout", description="Draw kritanh cells with Magic.")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--out", default="build/layout", help="output folder")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"layout: error: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    for name in names:
        print(f"layout: drawing {name}", flush=True)
        try:
            width, height = build(name, args.out)
        except (LayoutError, MagicError) as error:
            print(f"layout: error: {name}: {error}", file=sys.stderr)
            return 1
        print(f"layout: {name} is {width:.2f} x {height:.2f} um", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
