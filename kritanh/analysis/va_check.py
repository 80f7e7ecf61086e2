# Verilog-A model against the extracted doublet

import argparse
import csv
import fnmatch
import io
import sys
from pathlib import Path

from .model_check import CheckError, read_figure

CORNER = "tt"
BENCH = "va"
COMMAND = "make va-check"
SIMULATION = "signoff sim signoff/doublet.toml va --corner tt -j 2 --out build/study/va"
MISS_PREFIX = "misses:va_"
COLUMNS = ["figure", "extracted", "model", "difference", "unit", "tolerance", "result"]

# figure, extracted and model names in the post's log, unit, kind, tolerance
FIGURES = [
    ("gm0", "gm0_dbl_us", "gm0_va_us", "uS", "relative", 0.05),
    ("p1db", "p1db_dbl_mv", "p1db_va_mv", "mV", "relative", 0.05),
    ("hd3_50mv", "hd3_50mv_dbl_dbc", "hd3_50mv_va_dbc", "dBc", "db", 3.0),
    ("cin", "cin_dbl_ff", "cin_va_ff", "fF", "relative", 0.05),
    ("cincm", "cincm_dbl_ff", "cincm_va_ff", "fF", "relative", 0.05),
]


class VaCheckError(Exception):
    pass


def read_log(run, corner=CORNER):
    path = Path(run) / "spec" / BENCH / corner / "post.log"
    values = {}
    try:
        for _, extracted, modelled, _, _, _ in FIGURES:
            values[extracted] = read_figure(path, extracted)
            values[modelled] = read_figure(path, modelled)
    except CheckError as error:
        raise VaCheckError(str(error)) from error
    return values


def read_pending(path):
    """Keys of the pending list's rows that can name a miss of this check."""
    path = Path(path)
    if not path.is_file():
        raise VaCheckError(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VaCheckError(f"{path}: cannot be read ({error})") from error
    keys = []
    for line in text.splitlines():
        words = line.split()
        if words and not words[0].startswith("#") and words[0].startswith("misses:"):
            keys.append(words[0])
    return keys


def compare(values):
    rows = []
    for figure, extracted_name, model_name, unit, kind, tolerance in FIGURES:
        extracted, modelled = values[extracted_name], values[model_name]

        # judge relative figures against the extracted cell
        if kind == "relative":
            if not extracted > 0:
                raise VaCheckError(f"{extracted_name} is {extracted:g}, it must be positive")
            difference = modelled / extracted - 1
            shown, limit = f"{difference * 100:+.3f}%", f"{tolerance * 100:g}%"
        else:
            difference = modelled - extracted
            shown, limit = f"{difference:+.3f} dB", f"{tolerance:g} dB"
        rows.append({
            "figure": figure, "extracted": extracted, "model": modelled, "difference": shown,
            "unit": unit, "tolerance": limit, "passed": abs(difference) <= tolerance,
        })
    return rows


def judge(rows, keys):
    """Each row's result and the stale rows of the pending list; a listed miss does not fail."""
    for row in rows:
        listed = [key for key in keys if fnmatch.fnmatchcase(MISS_PREFIX + row["figure"], key)]
        row["listed"] = listed
        if row["passed"]:
            row["result"] = "pass"
        else:
            row["result"] = "listed miss" if listed else "FAIL"

    # find the rows of this check under which nothing fails
    stale = []
    for key in keys:
        if not key.startswith(MISS_PREFIX):
            continue
        if not any(key in row["listed"] and not row["passed"] for row in rows):
            stale.append(key)
    return stale


def csv_text(rows):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow([row["figure"], f"{row['extracted']:.6g}", f"{row['model']:.6g}", row["difference"],
                         row["unit"], row["tolerance"], row["result"]])
    return buffer.getvalue()


def report(rows, stale, pending):
    lines = []
    for row in rows:
        line = (f"va_check: {row['figure']}: extracted {row['extracted']:.6g} {row['unit']}, model "
                f"{row['model']:.6g} {row['unit']}, difference {row['difference']}, tolerance {row['tolerance']}: ")
        if row["result"] == "listed miss":
            line += f"FAIL, listed in {pending} as {', '.join(row['listed'])}, so it does not fail the check"
        else:
            line += row["result"]
        lines.append(line)
    for key in stale:
        lines.append(f"va_check: {pending} lists {key}, but no figure under it fails; remove the row")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kritanh.analysis.va_check",
                                     description="Compare the Verilog-A model with the extracted doublet.")
    parser.add_argument("--run", default="build/study/va", help="folder of signoff sim signoff/doublet.toml va")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", help="folder for compare.csv and run.txt (default: the run folder)")
    parser.add_argument("--commit", required=True, help="commit of the run (git describe --always --dirty)")
    args = parser.parse_args(argv)
    out = Path(args.out or args.run)

    # drop the last verdict before judging anew
    for name in ("compare.csv", "run.txt"):
        (out / name).unlink(missing_ok=True)
    try:
        if not args.commit or any(character.isspace() for character in args.commit):
            raise VaCheckError(f"commit {args.commit!r} must be one word")
        rows = compare(read_log(args.run))
        stale = judge(rows, read_pending(args.pending))
    except VaCheckError as error:
        print(f"va_check: error: {error}", file=sys.stderr)
        return 2

    for line in report(rows, stale, args.pending):
        print(line)
    out.mkdir(parents=True, exist_ok=True)
    (out / "compare.csv").write_text(csv_text(rows))
    (out / "run.txt").write_text(f"command = {COMMAND}\ncommit = {args.commit}\nsimulation = {SIMULATION}\n")
    failed = [row["figure"] for row in rows if row["result"] == "FAIL"]
    if failed or stale:
        problems = [f"{', '.join(failed)} outside tolerance"] if failed else []
        problems += [f"{', '.join(stale)} listed with nothing failing"] if stale else []
        print(f"va_check: FAIL: {'; '.join(problems)}", file=sys.stderr)
        return 1
    listed = [row["figure"] for row in rows if row["result"] == "listed miss"]
    if listed:
        print(f"va_check: OPEN, {', '.join(listed)} fail and are listed in {args.pending}; written to {out / 'compare.csv'}")
    else:
        print(f"va_check: PASS, written to {out / 'compare.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
