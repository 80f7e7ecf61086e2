# Spread of testbench figures over mismatch samples

import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


class SpreadError(Exception):
    pass


def read_post(path, names):
    """The named figures of one post log; a missing or garbled figure fails."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path}: file not found")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpreadError(f"{path}: {match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpreadError(f"{path}: no {', '.join(missing)}")
    return found


def samples(bench):
    """Sample folders of one corner in a testbench's run folder, in sample order."""
    bench = Path(bench)
    folders = {}
    for path in bench.glob("*_sample_*"):
        match = SAMPLE.match(path.name)
        if match and path.is_dir():
            folders[int(match.group(2))] = path
    if len(folders) < 2:
        raise SpreadError(f"{bench}: {len(folders)} sample folders, at least 2 are needed")
    numbers = sorted(folders)
    if numbers != list(range(1, len(numbers) + 1)):
        raise SpreadError(f"{bench}: samples {numbers[0]} to {numbers[-1]} have gaps")
    return [folders[number] for number in numbers]


def spread(values):
    """Mean, sample sigma, sigma over mean in %, least and greatest."""
    if len(values) < 2:
        raise SpreadError("at least 2 values are needed")
    mean = statistics.mean(values)
    if mean == 0:
        raise SpreadError("the mean is zero, so no relative sigma")
    sigma = statistics.stdev(values)
    return {"count": len(values), "mean": mean, "sigma": sigma, "relative_pct": sigma / abs(mean) * 100,
            "least": min(values), "greatest": max(values)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kritanh.study.spread",
                                     description="Print the spread of figures over a testbench's mismatch samples.")
    parser.add_argument("bench", help="a testbench's run folder, for example build/signoff/doublet/spec/dc")
    parser.add_argument("figures", nargs="+", help="figure names as the post prints them")
    args = parser.parse_args(argv)
    try:
        folders = samples(args.bench)
        columns = {name: [] for name in args.figures}
        for folder in folders:
            for name, value in read_post(folder / "post.log", args.figures).items():
                columns[name].append(value)
        rows = {name: spread(values) for name, values in columns.items()}
    except SpreadError as error:
        print(f"spread: error: {error}", file=sys.stderr)
        return 2
    print(f"spread: {len(folders)} samples in {args.bench}")
    print("| figure | samples | mean | sigma | sigma over mean (%) | least | greatest |")
    print("|---|---|---|---|---|---|---|")
    for name, row in rows.items():
        print(f"| {name} | {row['count']} | {row['mean']:.4g} | {row['sigma']:.4g} | {row['relative_pct']:.2f} | "
              f"{row['least']:.4g} | {row['greatest']:.4g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
