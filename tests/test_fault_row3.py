# Row 3 under the mirrored ratio

import csv
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from kritanh.analysis import sig

ROOT = Path(__file__).parent.parent
PATCH = ROOT / "tests" / "faults" / "ratio_mirrored.patch"
CORNERS = ["tt", "ss_hot", "ff_cold"]
HD3_LIMIT_DBC = -60.0

# The planted fault raises HD2 at 10 mV to about -29 dBc, far above row hd2_mismatch's -60 dBc
PLANTED_HD2_DBC = -40.0

KEEP_OUT = shutil.ignore_patterns(".git", "build", ".venv", "__pycache__", ".pytest_cache", "*.egg-info")

# Where signoff sim leaves the sig runs, inside the copy
RUNS = Path("build") / "signoff" / "doublet.sim.sig" / "spec"


def run(command, cwd, log):
    print(f"row3: {' '.join(command)}")
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} ended with {done.returncode}; see {log}")


def plant(copy):
    shutil.copytree(ROOT, copy, ignore=KEEP_OUT, symlinks=True)
    os.symlink(ROOT / ".venv", copy / ".venv")
    run(["patch", "-p1", "-i", str(PATCH)], copy, copy / "patch.log")
    run(["make", "build"], copy, copy / "build.log")


def hd3_by_corner(copy):
    values = copy / RUNS / "values.csv"
    if not values.is_file():
        raise RuntimeError(f"{values}: not written")
    with open(values, newline="") as handle:
        found = {row["where"]: float(row["value"]) for row in csv.DictReader(handle)
                 if row["row"] == "hd3" and row["netlist"] == "layout"}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise RuntimeError(f"{values}: no hd3 at {', '.join(missing)}")
    return found


def hd2_at_10mv(copy, corner):
    settings, gm, records = sig.load(copy / RUNS / "sig" / corner)
    return sig.measure(records[0], settings, gm).hd2["dbl"]


@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="misses:ratio_mirrored_row3, the odd part of the transfer does not move")
def test_mirrored_ratio_fails_row3(tmp_path):
    copy = tmp_path / "project"
    print("row3: planting ratio_mirrored in a copy")
    plant(copy)

    # simulate the extracted cells at three corners
    print("row3: sig testbench at " + ", ".join(CORNERS))
    run(["signoff", "sim", "signoff/doublet.toml", "sig", "--corner", ",".join(CORNERS),
         "--samples", "0", "-j", "3"], copy, copy / "sim.log")
    hd3 = hd3_by_corner(copy)

    # make sure the fault took before judging row 3
    for corner in CORNERS:
        hd2 = hd2_at_10mv(copy, corner)
        print(f"row3: {corner}: HD3 {hd3[corner]:.1f} dBc, HD2 {hd2:.1f} dBc")
        if hd2 < PLANTED_HD2_DBC:
            raise RuntimeError(f"{corner}: HD2 is {hd2:.1f} dBc, so the mirrored ratio was not planted")

    failing = [corner for corner in CORNERS if hd3[corner] > HD3_LIMIT_DBC]
    assert failing, "row 3 holds at every corner: " + ", ".join(f"{c} {hd3[c]:.1f} dBc" for c in CORNERS)
