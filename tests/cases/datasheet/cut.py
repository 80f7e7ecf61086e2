# Datasheet test case cutter
#
# Every file under tests/cases/datasheet/good is written by this script from the runs
# named below, cut down. Run it from the project root after those runs:
#
#     .venv/bin/python tests/cases/datasheet/cut.py

import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
CASE = Path(__file__).resolve().parent / "good"
SIGNOFF = Path("build/signoff/doublet")
LONG = Path("build/study/long")
DRIFT_STUDY = Path("build/study/drift_tc")
VA = Path("build/study/va")
VA_LOG = Path("spec/va/tt/post.log")
GDS = "build/layout/doublet.gds"

# The whole signoff run had no drift bench yet, so its drift row comes from a
# signoff sim of that bench alone when the run lacks it
DRIFT_BENCH_RUNS = [SIGNOFF, Path("build/study/drift_sim")]
DRIFT_LABEL = "Gm spread from -40 to 125 C over Gm at 27 C"

DECK_BENCHES = ["dc", "sig", "noise", "bias"]
DECK_SOURCES = ("Vdd ", "Vcm ", "Vid ", "Vdp ", "Vdn ", "Vrp ", "Vrn ")
DC_STRIDE = 12
SIG_STRIDE = 8
SIG_RECORDS = [1, 16, 23]
DENSITY_STRIDE = 4

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def strided(path, stride, keep_header=True):
    lines = path.read_text().splitlines()
    header, rows = lines[:1], lines[1:]
    return "\n".join((header if keep_header else []) + rows[::stride]) + "\n"


def corners_of(report):
    item = [item for item in report["checks"]["spec"]["items"] if item["name"] == "corners"][0]
    return [name.strip() for name in item["text"].split(",")]


def cut_signoff(source, target):
    report = json.loads((source / "report.json").read_text())
    corners = corners_of(report)

    # keep the parts of the report the datasheet reads
    small = {
        "name": report["name"],
        "verdict": report["verdict"],
        "figures": report["figures"],
        "checks": {"spec": {"items": report["checks"]["spec"]["items"]}},
        "inputs": {GDS: report["inputs"][GDS]},
    }
    write(target / "report.json", json.dumps(small, indent=1) + "\n")
    for name in ("run.txt", "spec/values.csv", "spec/table.md"):
        write(target / name, (source / name).read_text())

    # keep the title and the sources of each deck
    for bench in DECK_BENCHES:
        for corner in corners:
            lines = (source / "spec" / bench / corner / "run.sp").read_text().splitlines()
            kept = lines[:1] + [line for line in lines if line.startswith(DECK_SOURCES)]
            write(target / "spec" / bench / corner / "run.sp", "\n".join(kept) + "\n")
    for corner in corners:
        name = f"spec/bias/{corner}/bias.txt"
        write(target / name, (source / name).read_text())
    return corners


def cut_drift_bench(target):
    # take the drift bench's table, value and status from the first run that has them
    run = next(ROOT / run for run in DRIFT_BENCH_RUNS if (ROOT / run / "spec/drift/tt/drift.csv").is_file())
    write(target / "spec/drift/tt/drift.csv", (run / "spec/drift/tt/drift.csv").read_text())
    if run == ROOT / SIGNOFF:
        return run
    value = [line for line in (run / "spec/values.csv").read_text().splitlines() if line.startswith("gm_drift,")]
    status = [line for line in (run / "spec/table.md").read_text().splitlines() if line.startswith(f"| {DRIFT_LABEL} |")]
    assert len(value) == 1 and len(status) == 1
    values = target / "spec/values.csv"
    values.write_text(values.read_text() + value[0] + "\n")
    table = target / "spec/table.md"
    lines = [status[0] if line.startswith(f"| {DRIFT_LABEL} |") else line for line in table.read_text().splitlines()]
    table.write_text("\n".join(lines) + "\n")
    return run


def cut_sig(source, target):
    settings = (source / "sig.txt").read_text()
    settings = settings.replace("points = 512", f"points = {512 // SIG_STRIDE}")
    settings = settings.replace("count = 32", f"count = {len(SIG_RECORDS)}")
    assert f"points = {512 // SIG_STRIDE}" in settings and f"count = {len(SIG_RECORDS)}" in settings
    write(target / "sig.txt", settings)
    write(target / "sig_ac.txt", (source / "sig_ac.txt").read_text())
    for number, record in enumerate(SIG_RECORDS, start=1):
        write(target / f"sig_{number}.txt", strided(source / f"sig_{record}.txt", SIG_STRIDE))


def cut_long(source, target, corners):
    write(target / "run.txt", (source / "run.txt").read_text())
    write(target / "spec/values.csv", (source / "spec/values.csv").read_text())
    for corner in corners:
        name = f"{corner}_long_1.0"
        write(target / "spec/dc" / name / "dc.txt", strided(source / "spec/dc" / name / "dc.txt", DC_STRIDE))
        cut_sig(source / "spec/sig" / name, target / "spec/sig" / name)
        for cell in ("dbl", "ref"):
            path = f"spec/noise/{name}/density_{cell}.txt"
            write(target / path, strided(source / path, DENSITY_STRIDE))


def main():
    if CASE.exists():
        shutil.rmtree(CASE)
    shutil.copytree(ROOT / "signoff", CASE / "signoff", ignore=shutil.ignore_patterns("pending", "primitives*", "biquad*"))
    corners = cut_signoff(ROOT / SIGNOFF, CASE / SIGNOFF)
    drift = cut_drift_bench(CASE / SIGNOFF)
    cut_long(ROOT / LONG, CASE / LONG, corners)
    drift_tables = ["run.txt", "drift.csv", "drift_1.62.csv", "drift_1.8.csv", "drift_1.98.csv"]
    for run, names in ((DRIFT_STUDY, drift_tables), (VA, ["run.txt", "compare.csv"])):
        for name in names:
            write(CASE / run / name, (ROOT / run / name).read_text())
    write(CASE / VA / VA_LOG, (ROOT / VA / VA_LOG).read_text())
    print(f"cut: wrote {CASE.relative_to(ROOT)} for corners {', '.join(corners)}, drift bench from {drift.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
